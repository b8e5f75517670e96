powerdown: analog supply current in power-down (row powerdown_current, design review R1)
* bt_core in SLEEP as the sequencer holds it: pd = rst = hold = 1, so S1, S2 and S3 tie iin and
* vint to vref and the sense current returns into vref, never into VDD. Taken from a transient
* (no .op), averaged over the last 5 us of 30 us, at I = 0 and at I = 1 uA; ivdd_na is the larger.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../ip/bt_core.spice
.include bt_drive.spice
.param vdd=1.8 vref=1.0 vthr=0.5
.param iin_val=0

vdd  vdd  0 {vdd}
vddl vddl 0 {vdd}
vrefh vrefh 0 {vref}
vthrh vthrh 0 {vthr}
vpd pdi 0 {vdd}
vhold holdi 0 {vdd}
vrst rsti 0 {vdd}
* low range (Cf alone): the host holds rng at 0 through its buffer (bt_drive)
vrng rngi 0 0
iin  0 iin {iin_val}
cs   iin vrefh 2p
rs   iin vrefh 1G
* host side: standard-cell buffers on vddl, the flop loads on cmp and ovr, 1 kOhm in vref and vthr (bt_drive)
xdrv vddl 0 pdi rsti holdi rngi vrefh vthrh pd rst hold rng cmp ovr vref vthr bt_drive
xcore vdd 0 vref vthr iin pd rst hold rng cmp ovr bt_core
.save i(vdd) v(iin) v(cmp)

.control
set num_threads=1
tran 10n 30u
meas tran iavg0 avg i(vdd) from=25u to=30u
let i0_na = -iavg0*1e9
alterparam iin_val = 1u
reset
tran 10n 30u
meas tran iavg1 avg i(vdd) from=25u to=30u
meas tran viin1 max v(iin) from=25u to=30u
let i1_na = -iavg1*1e9
let i0_na = tran1.i0_na
echo "ivdd_i0_na = $&i0_na"
echo "ivdd_i1u_na = $&i1_na"
echo "viin_i1u_v = $&viin1"
let ivdd_na = i0_na
if i1_na > i0_na
  let ivdd_na = i1_na
end
echo "ivdd_na = $&ivdd_na"
.endc
.end
