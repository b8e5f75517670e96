model integ_a: the integrator in place at 1 uA, for the model (bench model, model/bench.py)
* bt_core driven as benches/ramp.sp drives it (bt_drive: standard-cell buffers, the flop on cmp,
* 1 kOhm in vref and vthr; SLEEP 0.1 us, hold 3 us and rst 6 us after pd falls), one instance at
* 1 uA (XA); its twin deck integ_b.sp holds the other (1 uA and 100 nA are the ends of the slope range
* that the model interpolates between; the agreement reading at 300 nA is a separate deck,
* benches/model/core.sp, so it is not fitted). Two decks rather than one with both: each runs on its own
* smaller matrix and at its own time steps, and model/bench.py runs them side by side.
* Sense mirror: a current source into iin, 2 pF and 1 GOhm from iin to vref.
* Written to model_integ_a.raw: the rst pin and the integrator output; model/bench.py takes the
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

* XA: 1 uA (1 V/us)
iina 0 iina 1u
csa  iina vrefh 2p
rsa  iina vrefh 1G
xda  vddl 0 pdi rsti holdi rngi vrefh vthrh pda rsta holda rnga cmpa ovra vrefa vthra bt_drive
xa   vdd 0 vrefa vthra iina pda rsta holda rnga cmpa ovra bt_core

.control
set num_threads=1
set filetype=binary
save v(vdd) v(rsta) v(xa.vint)
* 1 uA reaches 0.5 V about 0.6 us after rst falls (6.1 us), 0.7 us at ss_cold (a 17% above 0.5 pC); run as
* long as integ_b.sp all the same, so that a ramp that starts late or high is still measured (a core
* whose OTA starts at 1.49 V took more than 1.4 us, doc/failures.md); 0.2 ns steps as in ramp.sp
tran 0.2n 12.5u 0 0.2n
write model_integ_a.raw v(vdd) v(rsta) v(xa.vint)
.endc
.end
