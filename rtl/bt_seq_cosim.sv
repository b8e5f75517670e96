// bt_seq_cosim: bt_seq behind one input vector and one output vector, for ngspice's d_cosim
// with Verilator (vlnggen reorders separate ports; a single vector each way keeps the order).
//   din  [3:0] = {cmp, req, rst_n, clk}
//   dout[19:0] = {busy, ovf, valid, code[13:0], hold_b, rst_b, pd_b}
// pd, rst and hold leave inverted (_b): d_cosim drives every output 0 until its first evaluation,
// which is after the operating point, so the deck's bridges invert them back (out_low = VDD) and
// the operating point sees SLEEP (pd = rst = hold = 1), as the sequencer's reset state gives.
// In a deck (d_cosim lists vector bits most significant first):
//   adut [cmp_d req_d rstn_d clk_d] [busy ovf valid c13 ... c0 hold_b rst_b pd_b] seq
module bt_seq_cosim (
  input  logic [3:0]  din,
  output logic [19:0] dout
);
  logic        pd, rst, hold, valid, ovf, busy;
  logic [13:0] code;

  bt_seq u_seq (
    .clk   (din[0]),
    .rst_n (din[1]),
    .req   (din[2]),
    .cmp   (din[3]),
    .pd    (pd),
    .rst   (rst),
    .hold  (hold),
    .code  (code),
    .valid (valid),
    .ovf   (ovf),
    .busy  (busy)
  );

  assign dout = {busy, ovf, valid, code, ~hold, ~rst, ~pd};
endmodule
