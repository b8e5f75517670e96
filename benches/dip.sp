dip: a supply dip during back-to-back readings at 1 uA (row supply_dip, design review L5)
* Whole circuit (bt_macro_cosim: bt_core on transistors, the sequencer through d_cosim, the host's
* standard cells on their own supply vddl), req held high from 100 ns: WAKE, then back-to-back
* readings at 1 uA, pd low throughout. At td = 9.35 us, inside the second reading's INTEG (about
* 0.07 us after its rst falling edge at ss_cold, 0.2 us at ff_hot, with RESET at 250 cycles), the
* analog supply VDD dips to vdd/2 and comes back: 0.3 us down, 0.4 us low, 0.3 us up. vddl stays. The dip's start
* and end are taken from v(vdd) itself (below 0.999 vdd).
* steady: the code of the last reading that was valid before the dip began. after: the code of the
* first reading whose rst falling edge comes after VDD is back, and that completes (valid rises).
* dip_code_step = |after - steady| (row supply_dip); printed only if both readings exist.
* Also printed: every reading's rst edge, code and code - f*t. benches/bias.sp gives the bias's own
* restart time (t_restart_us).
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include bt_macro_cosim.spice
.param vdd=1.8 vref=1.0 vthr=0.5
.param td=9.35u

vdd  vdd  0 PWL(0 {vdd} {td} {vdd} {td+0.3u} {vdd/2} {td+0.7u} {vdd/2} {td+1u} {vdd})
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
.save v(vdd) v(rst) v(cmp) v(code) v(valid)

.control
set num_threads=1
tran 1n 17u 0 1n
let vdd0 = v(vdd)[0]
let vh = vdd0/2
* the dip, from the waveform
let low = v(vdd) lt 0.999*vdd0
let tdip0 = -1
let tdip1 = -1
if vecmax(low) gt 0.5
  let tdip0 = vecmin(time * low + (1 - low))
  let tdip1 = vecmax(time * low)
end
echo "dip from $&tdip0 to $&tdip1"
* how many rst falling edges the run holds (so that no measure below can fail)
let r = v(rst) gt vh
let np = length(r)
let ra = r[0,np-2]
let rb = r[1,np-1]
let nfall = mean(ra and not rb) * (np - 1)
* the last rising edge of valid: a reading whose rst edge comes later did not complete in the run
let w = v(valid) gt 0.5
let wa = w[0,np-2]
let wb = w[1,np-1]
let tt1 = time[1,np-1]
let tvlast = vecmax(tt1 * (wb and not wa))
echo "rst falling edges: $&nfall, last valid edge at $&tvlast"
let steady = -1
let after = -1
let n = 1
repeat $&nfall
  let trst = -1
  let tcmp = -1
  let tval = -1
  meas tran trst when v(rst)=$&vh fall=$&n
  if trst > 0 & trst < tvlast
    meas tran tcmp when v(cmp)=$&vh rise=1 td=$&trst
    meas tran tval when v(valid)=0.5 rise=1 td=$&trst
  end
  if trst > 0 & trst < tvlast & tcmp > trst & tval > tcmp
    let tq = tval + 2e-9
    meas tran cq find v(code) at=$&tq
    let fterr = cq - 1e8*(tcmp - trst)
    echo "reading $&n: rst edge $&trst, code $&cq, code - f*t = $&fterr"
    if tval < tdip0
      let steady = cq
    end
    if (trst > tdip1) & (after < 0)
      let after = cq
    end
  else
    echo "reading $&n: incomplete (rst edge $&trst)"
  end
  let n = n + 1
end
if (tdip0 > 0) & (steady >= 0) & (after >= 0)
  let step = abs(after - steady)
  echo "steady = $&steady"
  echo "after = $&after"
  echo "dip_code_step = $&step"
else
  echo "dip: no dip, or no complete reading before or after it: no dip_code_step"
end
.endc
.end
