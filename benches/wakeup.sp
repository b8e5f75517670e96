wakeup: first code after the 600-cycle wake-up against the steady code (row wakeup, design review R1, R2)
* Whole circuit (bt_core on transistors, the sequencer through d_cosim). The macro sleeps for
* 20 us (pd = rst = hold = 1, the sense current returning into vref through S1 and S3), then req
* goes high and stays: WAKE (600 cycles, hold for the first 300), then back-to-back readings at
* 1 uA. first = the first code, steady = the fourth; code_step = |first - steady|.
* Also printed: peak v(iin) and v(vint) over sleep and wake (R1), and v(iin) - v(vint) at the end
* of WAKE and at the end of each RESET, just before rst falls (R2: settling against the state a
* long reset reaches).
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include bt_macro_cosim.spice
.param vdd=1.8 vref=1.0 vthr=0.5

vdd  vdd  0 {vdd}
vref vref 0 {vref}
vthr vthr 0 {vthr}
vclk clk  0 PULSE(0 {vdd} 5n 0.1n 0.1n 4.9n 10n)
vrstn rstn 0 PWL(0 0 50n 0 50.1n {vdd})
vreq  req  0 PWL(0 0 20u 0 20.0001u {vdd})
iin  0 iin 1u
cs   iin vref 2p
rs   iin vref 1G
xm vdd 0 vref vthr iin clk rstn req pd rst hold cmp code valid ovf busy bt_macro_cosim
.save v(vdd) v(rst) v(cmp) v(code) v(valid) v(iin) v(xm.xcore.vint)

.control
set num_threads=1
tran 1n 30u 0 2n
let vh = v(vdd)[0]/2
let codes = vector(4)
let ok = 1
let k = 0
repeat 4
  let n = k + 1
  let trst = -1
  let tval = -1
  meas tran trst when v(rst)=$&vh fall=$&n
  meas tran tval when v(valid)=0.5 rise=$&n
  if trst > 0 & tval > trst
    let tq = tval + 2e-9
    let tb = trst - 1e-9
    meas tran cq find v(code) at=$&tq
    meas tran dvr find v(iin) at=$&tb
    meas tran dvi find v(xm.xcore.vint) at=$&tb
    let codes[k] = cq
    let dv_mv = (dvr - dvi)*1e3
    echo "reading $&n: code $&cq; v(iin) - v(vint) before rst falls: $&dv_mv mV"
  else
    let ok = 0
  end
  let k = k + 1
end
meas tran viin_pk max v(iin) from=0 to=26u
meas tran vint_pk max v(xm.xcore.vint) from=0 to=26u
echo "viin_peak_v = $&viin_pk"
echo "vint_peak_v = $&vint_pk"
if ok = 1
  let first = codes[0]
  let steady = codes[3]
  let code_step = abs(first - steady)
  echo "first = $&first"
  echo "steady = $&steady"
  echo "code_step = $&code_step"
else
  echo "wakeup: fewer than four readings"
end
.endc
.end
