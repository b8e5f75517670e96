model leak: integrator-node leakage with the reset switch open, for the model (bench model)
* As benches/leak.sp: bt_core in INTEG (pd = rst = hold = 0): S1 and S2 open, S3 holds m at vref;
* iin is held at vref + 40 mV (the drop S1 sees while integrating 1 uA, benches/leak.sp), vint is
* forced over 0.4-1.0 V through the core's inner node. Written to model_leak.raw: v(vint) and the
* current in viin. i(viin) > 0 is current that the circuit delivers into iin, which adds to the
* input current (the model's i_leak is its negative, averaged over the ramp, model/bench.py).
.include header.spice
.include cells.spice
.include core.spice
.include drive.spice

vdd   vdd   0 {vdd}
vddl  vddl  0 {vdd}
vrefh vrefh 0 {vref}
vthrh vthrh 0 {vthr}
vpd   pdi   0 0
vhold holdi 0 0
vrst  rsti  0 0
* low range (Cf alone): the host holds rng at 0 through its buffer (bt_drive)
vrng  rngi  0 0
viin  iin   0 {vref+0.04}
vvint vint  0 {vref}
xdrv  vddl 0 pdi rsti holdi rngi vrefh vthrh pd rst hold rng cmp ovr vref vthr bt_drive
xcore vdd 0 vref vthr iin pd rst hold rng cmp ovr bt_core
vtie  vint xcore.vint 0

.control
set num_threads=1
set filetype=binary
dc vvint 0.4 1.0 0.02
write model_leak.raw v(vint) i(viin)
.endc
.end
