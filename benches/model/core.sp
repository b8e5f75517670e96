model core: one transistor reading of the core at 300 nA, against which the model is judged (bench model)
* As benches/ramp.sp: bt_core, rst and hold driven as the sequencer drives them (SLEEP 0.1 us; WAKE:
* hold 3 us, rst 6 us after pd falls); the input current flows all the time. The crossing time is
* from the rst falling edge at the core port (v(rst) = vdd/2) to the first v(cmp) = vdd/2 rising after
* it (model/bench.py, from model_core.raw). 300 nA lies between the model's fitted currents.
.include header.spice
.include cells.spice
.include core.spice
.include drive.spice

vdd   vdd   0 {vdd}
vddl  vddl  0 {vdd}
vrefh vrefh 0 {vref}
vthrh vthrh 0 {vthr}
vpd   pdi   0 PWL(0 {vdd} 0.1u {vdd} 0.1001u 0)
vhold holdi 0 PWL(0 {vdd} 3.1u {vdd} 3.1001u 0)
vrst  rsti  0 PWL(0 {vdd} 6.1u {vdd} 6.1001u 0)
* low range (Cf alone): the host holds rng at 0 through its buffer (bt_drive)
vrng  rngi  0 0
iin   0 iin 300n
cs    iin vrefh 2p
rs    iin vrefh 1G
xdrv  vddl 0 pdi rsti holdi rngi vrefh vthrh pd rst hold rng cmp ovr vref vthr bt_drive
xcore vdd 0 vref vthr iin pd rst hold rng cmp ovr bt_core

.control
set num_threads=1
set filetype=binary
save v(vdd) v(rst) v(cmp)
* 0.5 pF V / 300 nA = 1.67 us after rst falls; half again in hand
tran 0.2n 8.9u 0 0.2n
write model_core.raw v(vdd) v(rst) v(cmp)
.endc
.end
