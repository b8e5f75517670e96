leak: integrator-node leakage with the reset switch open (row leakage, design review R5)
* bt_core in INTEG (pd = rst = hold = 0): S1 and S2 open, S3 holds m at vref. iin is held at
* vref + 40 mV, vint is forced over 0.4-1.0 V. Design review R5 asks for vref + 20 mV (offset plus
* I/Gm); the integrator's own bench (integ.sp, tt) reads iin - vref = 38.7 mV while integrating
* 1 uA, so the bench holds iin at the larger drop that S1 sees in operation. The leakage is the current in the source that holds iin; no sense-mirror model here,
* as its 1 GOhm is outside the macro. ileak_pa is the worst magnitude over the sweep.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../ip/bt_core.spice
.include bt_drive.spice
.param vdd=1.8 vref=1.0 vthr=0.5

vdd  vdd  0 {vdd}
vddl vddl 0 {vdd}
vrefh vrefh 0 {vref}
vthrh vthrh 0 {vthr}
vpd pdi 0 0
vhold holdi 0 0
vrst rsti 0 0
* low range (Cf alone): the host holds rng at 0 through its buffer (bt_drive)
vrng rngi 0 0
viin  iin  0 {vref+0.04}
vvint vint 0 {vref}
* host side: standard-cell buffers on vddl, the flop loads on cmp and ovr, 1 kOhm in vref and vthr (bt_drive)
xdrv vddl 0 pdi rsti holdi rngi vrefh vthrh pd rst hold rng cmp ovr vref vthr bt_drive
xcore vdd 0 vref vthr iin pd rst hold rng cmp ovr bt_core
* vint is the integrator's output: drive it through the core's inner node.
vtie vint xcore.vint 0

.control
set num_threads=1
dc vvint 0.4 1.0 0.05
let il = abs(i(viin))*1e12
let ileak_pa = vecmax(il)
echo "ileak_pa = $&ileak_pa"
.endc
.end
