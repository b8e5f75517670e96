convert: supply current and codes while converting 1 uA, whole circuit (rows supply_current, function; design review R4)
* bt_core on transistors with the sequencer through d_cosim (bt_macro_cosim), req held high from
* 100 ns: WAKE, then back-to-back readings at 1 uA. ivdd_ua is the VDD current averaged over whole
* readings (from the 2nd to the 5th valid: three INTEG + RESET periods); the input current returns
* through VSS and is not in it. Each reading's code is compared with f_clk*t, t from the rst
* falling edge to the cmp rising edge at the core port: code - f*t must lie in (-1, 0] nominally
* (+1 for a late-resolving first flop): code_ft_min, code_ft_max. code_err_counts (row function) is
* the worst |code - f*t| over the five readings.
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
* low range (Cf alone): the host holds rng at 0 through its buffer (bt_macro_cosim's RNGI)
vrng  rngi 0 0
iin  0 iin 1u
cs   iin vref 2p
rs   iin vref 1G
xm vdd vddl 0 vref vthr iin rstn req rngi pd rst hold cmp ovr code valid ovf busy bt_macro_cosim
.save i(vdd) v(vdd) v(rst) v(cmp) v(code) v(valid)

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
    let codes[k] = cq
    let fterr[k] = cq - 1e8*(tcmp - trst)
    let cqi = cq
    let ftk = fterr[k]
    echo "reading $&n: code $&cqi, code - f*t = $&ftk"
  else
    let ok = 0
  end
  let k = k + 1
end
let tv2 = -1
let tv5 = -1
meas tran tv2 when v(valid)=0.5 rise=2
meas tran tv5 when v(valid)=0.5 rise=5
if ok = 1 & tv2 > 0 & tv5 > tv2
  meas tran iavg avg i(vdd) from=$&tv2 to=$&tv5
  let ivdd_ua = -iavg*1e6
  let code = codes[4]
  let ftmin = vecmin(fterr)
  let ftmax = vecmax(fterr)
  echo "ivdd_ua = $&ivdd_ua"
  echo "code = $&code"
  echo "code_ft_min = $&ftmin"
  echo "code_ft_max = $&ftmax"
  let cerr = vecmax(abs(fterr))
  echo "code_err_counts = $&cerr"
else
  echo "convert: fewer than five readings"
end
.endc
.end
