* bt_macro_cosim: bench wrapper of the whole macro for whole-circuit decks (convert, convert_hi, sweep, wakeup, dip).
* bt_core on transistors, and the sequencer bt_seq compiled by Verilator (make cosim) and run by
* ngspice's d_cosim. The host side of the core's pins is bt_drive (benches/bt_drive.spice): pd, rst,
* hold and rng through the kit's standard-cell buffers on their own supply VDDL, cmp and ovr each
* loaded by a flip-flop's D input, vref and vthr through the host's source resistance.
* Range: the sequencer does not drive rng yet. RNGI is the host's range level (ideal logic from the
* deck, 0 or VDDL), buffered by bt_drive to the core's RNG; OVR is the core's over-range flag at the
* core's pin (VDD levels, no bridge: the sequencer has no input for it yet).
* The 100 MHz clock is a digital oscillator (d_osc, 50% duty) inside this wrapper: it reaches only
* the sequencer, so no analog node carries it (bt_drive says why).
* Bridges: req, rst_n and the comparator into the sequencer at vdd/2; pd, rst and
* hold back to the buffers' inputs at VDDL/VSS levels. The sequencer's wrapper gives these three
* inverted (d_cosim drives 0 until its first evaluation, after the operating point), and their
* bridge inverts them back (out_low = VDD): the operating point sees SLEEP.
* The code, valid, ovf and busy come out at 0/1 V for measurement, the code also as one node CODE
* (volts = counts). Bridge and d_cosim delays are 10 ps, the bridge's edges 0.1 ns into the buffers:
* the gate delays and edges that reach the core are the standard cells' own.
* Ports: VDD (analog) VDDL (standard cells) VSS VREF VTHR (the host's ideal levels) IIN RSTN REQ RNGI
* | PD RST HOLD CMP OVR (the core's pins) CODE VALID OVF BUSY.
.include ../ip/bt_core.spice
.include bt_drive.spice
.subckt bt_macro_cosim VDD VDDL VSS VREF VTHR IIN RSTN REQ RNGI PD RST HOLD CMP OVR CODE VALID OVF BUSY
xcore VDD VSS vref_c vthr_c IIN PD RST HOLD rng CMP OVR bt_core
xdrv  VDDL VSS pd_i rst_i hold_i RNGI VREF VTHR PD RST HOLD rng CMP OVR vref_c vthr_c bt_drive
aadc [CMP REQ RSTN] [cmp_d req_d rstn_d] bt_adc
vosc  osc_c VSS 0.5
aosc  osc_c clk_d bt_osc
.model bt_osc d_osc cntl_array=[0 1] freq_array=[100e6 100e6] duty_cycle=0.5 init_phase=180 rise_delay=1p fall_delay=1p
.model bt_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
adut [cmp_d req_d rstn_d clk_d] [busy_d ovf_d valid_d c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 hold_b rst_b pd_b] bt_seq
.model bt_seq d_cosim simulation="$ROOT/build/cosim/bt_seq_cosim.so" delay=10p
adacv [pd_b rst_b hold_b] [pd_i rst_i hold_i] bt_dac_inv
.model bt_dac_inv dac_bridge out_low={vdd} out_high=0 t_rise=0.1n t_fall=0.1n
adac1 [valid_d ovf_d busy_d c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0] [VALID OVF BUSY b13 b12 b11 b10 b9 b8 b7 b6 b5 b4 b3 b2 b1 b0] bt_dac_1v
.model bt_dac_1v dac_bridge out_low=0 out_high=1 t_rise=0.1n t_fall=0.1n
bcode CODE VSS V = v(b13)*8192 + v(b12)*4096 + v(b11)*2048 + v(b10)*1024 + v(b9)*512 + v(b8)*256 + v(b7)*128 + v(b6)*64 + v(b5)*32 + v(b4)*16 + v(b3)*8 + v(b2)*4 + v(b1)*2 + v(b0)*1
.ends bt_macro_cosim
