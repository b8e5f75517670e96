model noise: integrator output noise at the end of reset, for the model's jitter estimate (bench model)
* bt_core held in RESET (pd = 0, rst = 1, hold = 0: S1 and S2 closed, the OTA in unity feedback
* through them), operating point, then .noise of v(vint) against the input current source (ac 1).
* The rms of this noise is what the opening switch freezes as an error in the ramp's start level;
* model/bench.py integrates onoise_spectrum^2 over 1 Hz - 1 GHz from model_noise.raw and adds the
* comparator's input noise (model/cmp.sp) in quadrature. An estimate: the noise added while the
* ramp runs (OTA with Cf feedback) is not simulated separately.
* The bias must come up in the operating point: v(xcore.ib_ota) is written with the result so that
* model/bench.py can refuse a zero-current state.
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
vrst  rsti  0 {vdd}
* low range (Cf alone): the host holds rng at 0 through its buffer (bt_drive)
vrng  rngi  0 0
iin   0 iin dc 0 ac 1
cs    iin vrefh 2p
rs    iin vrefh 1G
xdrv  vddl 0 pdi rsti holdi rngi vrefh vthrh pd rst hold rng cmp ovr vref vthr bt_drive
xcore vdd 0 vref vthr iin pd rst hold rng cmp ovr bt_core

.control
set num_threads=1
set filetype=binary
op
write model_noise_op.raw v(xcore.vint) v(xcore.ib_ota) v(xcore.ib_cmp)
noise v(xcore.vint) iin dec 20 1 1g
setplot noise1
write model_noise.raw onoise_spectrum
.endc
.end
