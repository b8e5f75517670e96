model integ_b: the integrator in place at 100 nA, for the model (bench model, model/bench.py)
* bt_core driven as benches/ramp.sp drives it (bt_drive: standard-cell buffers, the flop on cmp,
* 1 kOhm in vref and vthr; SLEEP 0.1 us, hold 3 us and rst 6 us after pd falls), one instance at
* 100 nA (XB); its twin deck integ_a.sp holds the other (1 uA and 100 nA are the ends of the slope range
* that the model interpolates between; the agreement reading at 300 nA is a separate deck,
* benches/model/core.sp, so it is not fitted). Two decks rather than one with both: each runs on its own
* smaller matrix and at its own time steps, and model/bench.py runs them side by side.
* Sense mirror: a current source into iin, 2 pF and 1 GOhm from iin to vref.
* Written to model_integ_b.raw: the rst pin and the integrator output; model/bench.py takes the
* reset level (vint just before rst falls), the crossing of the trip level, and (at 100 nA) the
* slope between 80% and 20% of the swing. Run in $SIGNOFF_DIR: header.spice, cells.spice (signoff's),
* core.spice, drive.spice (bt_core's wiring and bt_drive, written there by model/bench.py).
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

* XB: 100 nA (0.1 V/us)
iinb 0 iinb 100n
csb  iinb vrefh 2p
rsb  iinb vrefh 1G
xdb  vddl 0 pdi rsti holdi rngi vrefh vthrh pdb rstb holdb rngb cmpb ovrb vrefb vthrb bt_drive
xb   vdd 0 vrefb vthrb iinb pdb rstb holdb rngb cmpb ovrb bt_core

.control
set num_threads=1
set filetype=binary
save v(vdd) v(rstb) v(xb.vint)
* 100 nA reaches 0.5 V about 5.2 us after rst falls (6.1 us), 5.8 us with Cf 10% high; 0.2 ns steps as in ramp.sp
tran 0.2n 12.5u 0 0.2n
write model_integ_b.raw v(vdd) v(rstb) v(xb.vint)
.endc
.end
