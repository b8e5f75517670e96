ramp: linearity of the edge time against t = a/I + b (row linearity, design review R2, R3)
* bt_core, rst and hold driven as the sequencer drives them (SLEEP 0.1 us; WAKE: hold 3 us, rst 6 us after pd falls), then
* integration from the rst falling edge; the input current flows all the time, through reset too.
* Reference instant: the rst falling edge at the core port (v(rst) = vdd/2). Edge: the first v(cmp) = vdd/2 rising after it.
* Sense mirror: current source I into iin returning through VSS, 2 pF and 1 GOhm from iin to vref.
* The line t = a/I + b goes through the 100 nA and 1 uA points; lin_err_pct is the larger error
* of the 250 nA and 500 nA points against it, in percent of the line.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../ip/bt_core.spice
.include bt_drive.spice
.param vdd=1.8 vref=1.0 vthr=0.5
.param iin_val=1u

vdd  vdd  0 {vdd}
vddl vddl 0 {vdd}
vrefh vrefh 0 {vref}
vthrh vthrh 0 {vthr}
* pd falls at 0.1 us (the bias starts on that edge), hold 300 cycles later, rst 600 cycles later
vpd pdi 0 PWL(0 {vdd} 0.1u {vdd} 0.1001u 0)
vhold holdi 0 PWL(0 {vdd} 3.1u {vdd} 3.1001u 0)
vrst rsti 0 PWL(0 {vdd} 6.1u {vdd} 6.1001u 0)
* low range (Cf alone): the host holds rng at 0 through its buffer (bt_drive)
vrng rngi 0 0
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
let tedge = vector(4)
let ilist = vector(4)
let ilist[0] = 100e-9
let ilist[1] = 250e-9
let ilist[2] = 500e-9
let ilist[3] = 1e-6
let k = 0
let fail = 0
repeat 4
  let ival = ilist[k]
  alterparam iin_val = $&ival
  reset
  let tstop = 6.4e-6 + 0.5e-12/ival*1.5
  * 0.2 ns steps: at 1 ns the edge times moved lin_err_pct by up to 0.1 points (ss_cold, 2026-12-23)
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
  echo "edge at $&i_na nA: $&t_ns ns"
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
  let t100_ns = tedge[0]*1e9
  let t250_ns = tedge[1]*1e9
  let t500_ns = tedge[2]*1e9
  let t1u_ns = tedge[3]*1e9
  let a_pc = a*1e12
  let b_ns = b*1e9
  let e250 = e1
  let e500 = e2
  echo "t100n_ns = $&t100_ns"
  echo "t250n_ns = $&t250_ns"
  echo "t500n_ns = $&t500_ns"
  echo "t1u_ns = $&t1u_ns"
  echo "a_pc = $&a_pc"
  echo "b_ns = $&b_ns"
  echo "err250n_pct = $&e250"
  echo "err500n_pct = $&e500"
  echo "lin_err_pct = $&lin"
else
  echo "ramp: a comparator edge was not found"
end
.endc
.end
