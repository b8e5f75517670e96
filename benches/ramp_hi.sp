ramp_hi: linearity of the edge time against t = a/I + b in the high range (RNG = 1, Cf + Cf2 = 10 pF)
* As benches/ramp.sp, with rng held high from t = 0 through the host's buffer (bt_drive), so that
* SR joins Cf2 to Cf and the high-range OTA units run from the wake-up on. bt_core, rst and hold
* driven as the sequencer drives them (SLEEP 0.1 us; WAKE: hold 3 us, rst 6 us after pd falls), then
* integration from the rst falling edge; the input current flows all the time, through reset too.
* Reference instant: the rst falling edge at the core port (v(rst) = vdd/2). Edge: the first v(cmp) = vdd/2 rising after it.
* Sense mirror: current source I into iin returning through VSS, 2 pF and 1 GOhm from iin to vref.
* Currents 1, 2.5, 5 and 10 uA (the high range's 100 nA - 10 uA at its fast end, where the OTA's
* drive and the switches' Ron bear on the edge). The line t = a/I + b goes through the 1 uA and
* 10 uA points; lin_err_pct is the larger error of the 2.5 uA and 5 uA points against it, in percent
* of the line. a is nominally (Cf + Cf2) * 0.5 V = 5 pC.
* The range ratio: the same deck with rng held low at 1 uA and 250 nA gives the low range's a_lo
* (the line through those two points, as benches/ramp.sp's); ratio = a / a_lo, nominally 10 (Cf2 is
* nine MIM units drawn exactly like Cf), is what a reading in the high range is scaled by against
* one in the low range. Figures: t1u_ns .. t10u_ns, a_pc, b_ns, err2p5u_pct, err5u_pct, lin_err_pct,
* t1u_lo_ns, t250n_lo_ns, a_lo_pc, b_lo_ns, ratio.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../ip/bt_core.spice
.include bt_drive.spice
.param vdd=1.8 vref=1.0 vthr=0.5
.param iin_val=1u
.param rng_v=1

vdd  vdd  0 {vdd}
vddl vddl 0 {vdd}
vrefh vrefh 0 {vref}
vthrh vthrh 0 {vthr}
* pd falls at 0.1 us (the bias starts on that edge), hold 300 cycles later, rst 600 cycles later
vpd pdi 0 PWL(0 {vdd} 0.1u {vdd} 0.1001u 0)
vhold holdi 0 PWL(0 {vdd} 3.1u {vdd} 3.1001u 0)
vrst rsti 0 PWL(0 {vdd} 6.1u {vdd} 6.1001u 0)
* the range: the host holds rng (1: Cf + Cf2, the high range) from t = 0 through its buffer (bt_drive)
vrng rngi 0 {rng_v*vdd}
* sense mirror
iin  0 iin {iin_val}
.save v(vdd) v(rst) v(cmp)
cs   iin vrefh 2p
rs   iin vrefh 1G
* host side: standard-cell buffers on vddl, the flop loads on cmp and ovr, 1 kOhm in vref and vthr (bt_drive)
xdrv vddl 0 pdi rsti holdi rngi vrefh vthrh pd rst hold rng cmp ovr vref vthr bt_drive
xcore vdd 0 vref vthr iin pd rst hold rng cmp ovr bt_core

.control
set num_threads=1
let vh = 0
let tedge = vector(6)
let ilist = vector(6)
let rlist = vector(6)
let ilist[0] = 1e-6
let ilist[1] = 2.5e-6
let ilist[2] = 5e-6
let ilist[3] = 10e-6
let ilist[4] = 1e-6
let ilist[5] = 250e-9
let cnom = vector(6)
let j = 0
repeat 6
  let rlist[j] = 1
  let cnom[j] = 5e-12
  if j > 3
    let rlist[j] = 0
    let cnom[j] = 0.5e-12
  end
  let j = j + 1
end
let k = 0
let fail = 0
repeat 6
  let ival = ilist[k]
  let rval = rlist[k]
  alterparam iin_val = $&ival
  alterparam rng_v = $&rval
  reset
  * the nominal C * 0.5 V / I after rst falls, half again in hand
  let tstop = 6.4e-6 + cnom[k]/ival*1.5
  * 0.2 ns steps as in ramp.sp
  tran 0.2n $&tstop 0 0.2n
  let vh = v(vdd)[0]/2
  let trst = -1
  let tcmp = -1
  meas tran trst when v(rst)=$&vh fall=1
  meas tran tcmp when v(cmp)=$&vh rise=1 td=$&trst
  if trst > 0 & tcmp > trst
    let tedge[k] = tcmp - trst
  else
    let fail = 1
  end
  let t_ns = tedge[k]*1e9
  let i_na = ival*1e9
  echo "edge at $&i_na nA, rng $&rval: $&t_ns ns"
  destroy all
  let k = k + 1
end
if fail = 0
  let a = (tedge[0] - tedge[3])/(1/ilist[0] - 1/ilist[3])
  let b = tedge[3] - a/ilist[3]
  let e1 = abs(tedge[1] - (a/ilist[1] + b))/(a/ilist[1] + b)*100
  let e2 = abs(tedge[2] - (a/ilist[2] + b))/(a/ilist[2] + b)*100
  let lin = e1
  if e2 > e1
    let lin = e2
  end
  let t1u_ns = tedge[0]*1e9
  let t2p5u_ns = tedge[1]*1e9
  let t5u_ns = tedge[2]*1e9
  let t10u_ns = tedge[3]*1e9
  let a_pc = a*1e12
  let b_ns = b*1e9
  echo "t1u_ns = $&t1u_ns"
  echo "t2p5u_ns = $&t2p5u_ns"
  echo "t5u_ns = $&t5u_ns"
  echo "t10u_ns = $&t10u_ns"
  echo "a_pc = $&a_pc"
  echo "b_ns = $&b_ns"
  echo "err2p5u_pct = $&e1"
  echo "err5u_pct = $&e2"
  echo "lin_err_pct = $&lin"
  let a_lo = (tedge[5] - tedge[4])/(1/ilist[5] - 1/ilist[4])
  let b_lo = tedge[4] - a_lo/ilist[4]
  let ratio = a/a_lo
  let t1u_lo_ns = tedge[4]*1e9
  let t250n_lo_ns = tedge[5]*1e9
  let a_lo_pc = a_lo*1e12
  let b_lo_ns = b_lo*1e9
  echo "t1u_lo_ns = $&t1u_lo_ns"
  echo "t250n_lo_ns = $&t250n_lo_ns"
  echo "a_lo_pc = $&a_lo_pc"
  echo "b_lo_ns = $&b_lo_ns"
  echo "ratio = $&ratio"
else
  echo "ramp_hi: a comparator edge was not found"
end
.endc
.end
