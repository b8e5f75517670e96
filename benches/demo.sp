demo: conversion sweep through the whole circuit (make demo; no row: not run by signoff run)
* bt_core on transistors and the sequencer through d_cosim. For each input current from 1 uA down
* to 10 nA: rst_n released at 50 ns, req high at 100 ns, the 600-cycle wake-up and one reading. Prints the
* current, the code, the ideal code floor(f_clk*Cf*(vref - vthr)/I) with Cf = 1 pF, and the
* crossing time from the rst falling edge at the core port. (The 1e-6 in the ideal code keeps
* floor() off a rounding error where f*Cf*dV/I is a whole number.)
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include bt_macro_cosim.spice
.param vdd=1.8 vref=1.0 vthr=0.5
.param iin_val=1u

vdd  vdd  0 {vdd}
vref vref 0 {vref}
vthr vthr 0 {vthr}
vclk clk  0 PULSE(0 {vdd} 5n 0.1n 0.1n 4.9n 10n)
vrstn rstn 0 PWL(0 0 50n 0 50.1n {vdd})
vreq  req  0 PWL(0 0 100n 0 100.1n {vdd})
iin  0 iin {iin_val}
cs   iin vref 2p
rs   iin vref 1G
xm vdd 0 vref vthr iin clk rstn req pd rst hold cmp code valid ovf busy bt_macro_cosim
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
echo "demo: I_nA code ideal_code t_cross_ns"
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
    echo "demo: $&i_na $&cq $&ideal $&tx"
  else
    echo "demo: $&i_na no-reading $&ideal"
  end
  destroy all
  let k = k + 1
end
.endc
.end
