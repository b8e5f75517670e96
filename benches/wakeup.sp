wakeup: first code after the 600-cycle wake-up against the steady code (rows wakeup, wakeup_hi; design review R1, R2)
* Whole circuit (bt_core on transistors, the sequencer through d_cosim). The macro sleeps for
* 20 us (pd = rst = hold = 1, the sense current returning into vref through S1 and S3), then req
* goes high and stays: WAKE (600 cycles, hold for the first 300), then back-to-back readings at
* 1 uA. first = the first code, steady = the fourth; code_step = |first - steady| (the row).
* Then the same at 10 nA (design review R1), two readings: code_step_10n = |first - second|.
* Then the high range, printed apart (names ending in _hi): rng held high from t = 0 through the
* host's buffer (bt_macro_cosim's RNGI: Cf + Cf2 = 10 pF, the high-range OTA units on from the
* wake-up), 20 us of sleep, then back-to-back readings at 10 uA, the range's top current;
* code_step_hi = |first_hi - steady_hi|, steady_hi the fourth, with the same peaks and residues.
* Also printed: peak v(iin) and v(vint) over sleep and wake (R1), and v(iin) - v(vint) at the end
* of WAKE and at the end of each RESET, just before rst falls (R2), with v(iin) - v(vref) there:
* the charge of a residue on iin is taken from the next reading, so both must settle to the state
* that a long reset reaches (the end of WAKE).
* Each reading also prints f_clk*t (t from the rst edge to the cmp edge at the core's pins): a first
* code one count short of the steady one with f_clk*t the same to a few hundredths is a count
* boundary, not a settling residue (design review L6).
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include bt_macro_cosim.spice
.param vdd=1.8 vref=1.0 vthr=0.5
.param iin_val=1u

vdd  vdd  0 {vdd}
vddl vddl 0 {vdd}
vref vref 0 {vref}
vthr vthr 0 {vthr}
vrstn rstn 0 PWL(0 0 50n 0 50.1n {vdd})
vreq  req  0 PWL(0 0 20u 0 20.0001u {vdd})
* the host's range level through its buffer (bt_macro_cosim's RNGI): 0 (low range, Cf alone) in
* the 1 uA and 10 nA cases, 1 from t = 0 in the high-range case (rng_on = 1)
.param rng_on=0
vrng  rngi 0 {rng_on*vdd}
iin  0 iin {iin_val}
cs   iin vref 2p
rs   iin vref 1G
xm vdd vddl 0 vref vthr iin rstn req rngi pd rst hold cmp ovr code valid ovf busy bt_macro_cosim
.save v(vdd) v(rst) v(cmp) v(code) v(valid) v(iin) v(vref) v(xm.xcore.vint)

.control
set num_threads=1
tran 1n 38u 0 2n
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
    meas tran dvf find v(vref) at=$&tb
    let codes[k] = cq
    let dv_mv = (dvr - dvi)*1e3
    let dref_uv = (dvr - dvf)*1e6
    let tc = -1
    meas tran tc when v(cmp)=$&vh rise=1 td=$&trst
    if tc > trst
      let ft = (tc - trst)*100e6
    else
      let ft = -1
    end
    echo "reading $&n: code $&cq, f_clk*t = $&ft; before rst falls: v(iin) - v(vint) = $&dv_mv mV, v(iin) - v(vref) = $&dref_uv uV"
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
* 10 nA: sleep 20 us, wake, two readings of 45-60 us each over the corners
alterparam iin_val = 10n
reset
tran 1n 160u 0 2n
let vh = v(vdd)[0]/2
let trst = -1
let tval1 = -1
let tval2 = -1
meas tran trst when v(rst)=$&vh fall=1
meas tran tval1 when v(valid)=0.5 rise=1
meas tran tval2 when v(valid)=0.5 rise=2
meas tran viin_pk10 max v(iin) from=0 to=26u
meas tran vint_pk10 max v(xm.xcore.vint) from=0 to=26u
echo "viin_peak_10n_v = $&viin_pk10"
echo "vint_peak_10n_v = $&vint_pk10"
if trst > 0 & tval1 > trst & tval2 > tval1
  let tq1 = tval1 + 2e-9
  let tq2 = tval2 + 2e-9
  meas tran c1 find v(code) at=$&tq1
  meas tran c2 find v(code) at=$&tq2
  let code_step_10n = abs(c1 - c2)
  echo "first_10n = $&c1"
  echo "second_10n = $&c2"
  echo "code_step_10n = $&code_step_10n"
else
  echo "wakeup: fewer than two readings at 10 nA"
end
* high range at 10 uA: sleep 20 us, wake, four readings of about 3 us each (INTEG 0.5 us nominally plus b, RESET 2.5 us)
alterparam iin_val = 10u
alterparam rng_on = 1
reset
tran 1n 38u 0 2n
let vh = v(vdd)[0]/2
let codes_hi = vector(4)
let ok_hi = 1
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
    meas tran cqh find v(code) at=$&tq
    meas tran dvrh find v(iin) at=$&tb
    meas tran dvih find v(xm.xcore.vint) at=$&tb
    meas tran dvfh find v(vref) at=$&tb
    let codes_hi[k] = cqh
    let dv_mv = (dvrh - dvih)*1e3
    let dref_uv = (dvrh - dvfh)*1e6
    let tc = -1
    meas tran tc when v(cmp)=$&vh rise=1 td=$&trst
    if tc > trst
      let ft = (tc - trst)*100e6
    else
      let ft = -1
    end
    echo "reading hi $&n: code $&cqh, f_clk*t = $&ft; before rst falls: v(iin) - v(vint) = $&dv_mv mV, v(iin) - v(vref) = $&dref_uv uV"
  else
    let ok_hi = 0
  end
  let k = k + 1
end
meas tran viin_pkh max v(iin) from=0 to=26u
meas tran vint_pkh max v(xm.xcore.vint) from=0 to=26u
echo "viin_peak_hi_v = $&viin_pkh"
echo "vint_peak_hi_v = $&vint_pkh"
if ok_hi = 1
  let first_hi = codes_hi[0]
  let steady_hi = codes_hi[3]
  let code_step_hi = abs(first_hi - steady_hi)
  echo "first_hi = $&first_hi"
  echo "steady_hi = $&steady_hi"
  echo "code_step_hi = $&code_step_hi"
else
  echo "wakeup: fewer than four readings in the high range"
end
.endc
.end
