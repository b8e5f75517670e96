convert_hi: supply current and codes while converting 10 uA in the high range, whole circuit (rows supply_hi, function_hi)
* As benches/convert.sp, with the host's range level RNGI of bt_macro_cosim held high from t = 0
* (bt_drive buffers it to the core's rng: Cf + Cf2 = 10 pF, the high-range OTA units on). bt_core on
* transistors with the sequencer through d_cosim, req held high from 100 ns: WAKE, then back-to-back
* readings at 10 uA. ivdd_ua is the VDD current averaged over whole readings (from the 2nd to the 5th
* valid: three INTEG + RESET periods); the input current returns through VSS and is not in it. Each
* reading's code is compared with f_clk*t, t from the rst falling edge to the cmp rising edge at the
* core port: code - f*t must lie in (-1, 0] nominally (+1 for a late-resolving first flop):
* code_ft_min, code_ft_max. code_err_counts (row function_hi) is the worst |code - f*t| over the
* five readings. Nominal code: f_clk * 10 pF * 0.5 V / 10 uA = 50, plus b.
* Also printed: the peak v(iin) while converting (from the first rst falling edge to the 5th valid,
* INTEG and RESET alike; each reading's line gives its INTEG peak), and the peak v(ovr) over the
* same span (the over-range flag, which should stay low at the range's top current).
* Host side (bt_drive, via bt_macro_cosim): standard-cell buffers on their own supply vddl, so
* ivdd_ua is the analog supply alone.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include bt_macro_cosim.spice
.param vdd=1.8 vref=1.0 vthr=0.5

vdd  vdd  0 {vdd}
vddl vddl 0 {vdd}
vref vref 0 {vref}
vthr vthr 0 {vthr}
* rst_n low from the start (every sequencer flop resets to 0: SLEEP), released at 50 ns
vrstn rstn 0 PWL(0 0 50n 0 50.1n {vdd})
vreq  req  0 PWL(0 0 100n 0 100.1n {vdd})
* high range (Cf + Cf2): the host holds rng at 1 from t = 0 through its buffer (bt_macro_cosim's RNGI)
vrng  rngi 0 {vdd}
iin  0 iin 10u
cs   iin vref 2p
rs   iin vref 1G
xm vdd vddl 0 vref vthr iin rstn req rngi pd rst hold cmp ovr code valid ovf busy bt_macro_cosim
.save i(vdd) v(vdd) v(rst) v(cmp) v(code) v(valid) v(iin) v(ovr)

.control
set num_threads=1
tran 1n 21u 0 1n
let vh = v(vdd)[0]/2
let nread = 5
let codes = vector(5)
let fterr = vector(5)
let ok = 1
let k = 0
repeat 5
  let n = k + 1
  let trst = -1
  let tcmp = -1
  let tval = -1
  meas tran trst when v(rst)=$&vh fall=$&n
  meas tran tcmp when v(cmp)=$&vh rise=1 td=$&trst
  meas tran tval when v(valid)=0.5 rise=$&n
  if trst > 0 & tcmp > trst & tval > tcmp
    let tq = tval + 2e-9
    meas tran cq find v(code) at=$&tq
    meas tran vipk max v(iin) from=$&trst to=$&tcmp
    let codes[k] = cq
    let fterr[k] = cq - 1e8*(tcmp - trst)
    let cqi = cq
    let ftk = fterr[k]
    echo "reading $&n: code $&cqi, code - f*t = $&ftk, peak v(iin) in INTEG $&vipk V"
  else
    let ok = 0
  end
  let k = k + 1
end
let tr1 = -1
let tv2 = -1
let tv5 = -1
meas tran tr1 when v(rst)=$&vh fall=1
meas tran tv2 when v(valid)=0.5 rise=2
meas tran tv5 when v(valid)=0.5 rise=5
if ok = 1 & tr1 > 0 & tv2 > tr1 & tv5 > tv2
  meas tran iavg avg i(vdd) from=$&tv2 to=$&tv5
  meas tran viin_pk max v(iin) from=$&tr1 to=$&tv5
  meas tran vovr_pk max v(ovr) from=$&tr1 to=$&tv5
  let ivdd_ua = -iavg*1e6
  let ftmin = vecmin(fterr)
  let ftmax = vecmax(fterr)
  let c1 = codes[0]
  let c2 = codes[1]
  let c3 = codes[2]
  let c4 = codes[3]
  let c5 = codes[4]
  echo "ivdd_ua = $&ivdd_ua"
  echo "code1 = $&c1"
  echo "code2 = $&c2"
  echo "code3 = $&c3"
  echo "code4 = $&c4"
  echo "code = $&c5"
  echo "code_ft_min = $&ftmin"
  echo "code_ft_max = $&ftmax"
  let cerr = vecmax(abs(fterr))
  echo "code_err_counts = $&cerr"
  echo "viin_peak_v = $&viin_pk"
  echo "ovr_peak_v = $&vovr_pk"
else
  echo "convert_hi: fewer than five readings"
end
.endc
.end
