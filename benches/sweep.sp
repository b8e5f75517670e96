sweep: conversion sweep through the whole circuit (row function_typical; make sweep, make demo)
* bt_core on transistors and the sequencer through d_cosim, the host side through bt_drive. For each
* input current from 1 uA down to 10 nA: rst_n released at 50 ns, req high at 100 ns, the 600-cycle
* wake-up and one reading. Prints the current, the code, the ideal code floor(f_clk*Cf*(vref - vthr)/I)
* with Cf = 1 pF, the crossing time t from the rst falling edge at the core port to the cmp rising
* edge there, and code - f_clk*t. code_err_counts (the row) is the worst |code - f_clk*t| over the
* seven readings; a current with no reading fails the deck. (The 1e-6 in the ideal code keeps floor()
* off a rounding error where f*Cf*dV/I is a whole number.)
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include bt_macro_cosim.spice
.param vdd=1.8 vref=1.0 vthr=0.5
.param iin_val=1u

vdd  vdd  0 {vdd}
vddl vddl 0 {vdd}
vref vref 0 {vref}
vthr vthr 0 {vthr}
vrstn rstn 0 PWL(0 0 50n 0 50.1n {vdd})
vreq  req  0 PWL(0 0 100n 0 100.1n {vdd})
* low range (Cf alone): the host holds rng at 0 through its buffer (bt_macro_cosim's RNGI)
vrng  rngi 0 0
iin  0 iin {iin_val}
cs   iin vref 2p
rs   iin vref 1G
xm vdd vddl 0 vref vthr iin rstn req rngi pd rst hold cmp ovr code valid ovf busy bt_macro_cosim
.save v(vdd) v(rst) v(cmp) v(code) v(valid)

.control
set num_threads=1
let ilist = vector(7)
let ilist[0] = 1e-6
let ilist[1] = 500e-9
let ilist[2] = 200e-9
let ilist[3] = 100e-9
let ilist[4] = 50e-9
let ilist[5] = 20e-9
let ilist[6] = 10e-9
echo "sweep: I_nA code ideal_code t_cross_ns code_minus_ft"
let errs = vector(7) - 1
let k = 0
repeat 7
  let ival = ilist[k]
  alterparam iin_val = $&ival
  reset
  let tstop = 6.3e-6 + 0.5e-12/ival*1.2
  tran 1n $&tstop 0 2n
  let vh = v(vdd)[0]/2
  let trst = -1
  let tcmp = -1
  let tval = -1
  meas tran trst when v(rst)=$&vh fall=1
  meas tran tcmp when v(cmp)=$&vh rise=1 td=$&trst
  meas tran tval when v(valid)=0.5 rise=1
  let i_na = ival*1e9
  let ideal = floor(1e8*1e-12*0.5/ival + 1e-6)
  if trst > 0 & tcmp > trst & tval > tcmp
    let tq = tval + 2e-9
    meas tran cq find v(code) at=$&tq
    let tx = (tcmp - trst)*1e9
    let dft = cq - 1e8*(tcmp - trst)
    let errs[k] = abs(dft)
    echo "sweep: $&i_na $&cq $&ideal $&tx $&dft"
  else
    echo "sweep: $&i_na no-reading $&ideal"
  end
  destroy all
  let k = k + 1
end
if vecmin(errs) >= 0
  let cerr = vecmax(errs)
  echo "code_err_counts = $&cerr"
else
  echo "sweep: a reading is missing"
end
.endc
.end
