# baobab-tick

baobab-tick is a hard analog macro for a power-management chip on SKY130 (sky130A, transistor level).
It measures the sleep-mode load current, 10 nA to 1 uA, taken from a sense mirror. It turns the
current into a count by single-slope current-to-time conversion: the current charges a 1 pF MIM
integrator, a comparator fires once the integrator output has moved 0.5 V, and a 100 MHz counter
records the time. Nominally 1 uA reads 50 and 10 nA reads 5000. Between readings the macro sleeps and
draws almost nothing; it wakes in a fixed 600 clock cycles. Supply 1.62-1.98 V, 0-70 C.

The analog core also has a second range and an over-range flag at its pins: RNG = 1 switches a
9 pF capacitor (Cf2) beside Cf and the OTA's high-range units on, for 100 nA to 10 uA (10 uA reads 50
nominally), and OVR rises when the load is more than the OTA can sink, so that a reading above the
range is flagged instead of misread. The sequencer does not drive RNG or read OVR yet (RNG is held
low, the low range); the benches drive RNG from a host buffer.

## Block diagram

```
          sense mirror (I, 2 pF, 1 GOhm to vref)
                 |
        iin -----+------------+-----||----+        Cf = 1 pF MIM, top plate on iin
                 |            |    Cf     |
                 +------------|----||--c2-+ SR     Cf2 = 9 x 1 pF MIM; SR closed when rng = 1
                 |   S1 (rst) m  S2 (rst) |        S3: m to vref (!rst | hold); S1H-S3H beside
                 |            |           |        S1-S3, closed only in the high range
                 +--(-)\      |           |
        vref ------(+) OTA >--+---- vint -+------(-)\
            rng -----> (high-range units)          (+)  bt_comparator >-- cmp --> bt_seq
                 over-range detector --> ovr  vthr ------/
                 bt_integrator
   bt_bias: beta multiplier -> IB_OTA, IB_CMP (pd stops both)
   bt_seq (SystemVerilog): clk, rst_n, req, cmp -> pd, rst, hold, code[13:0], valid, ovf, busy
```

| Block | File | What it is |
|---|---|---|
| bt_bias | ip/bt_bias.spice | beta multiplier on res_high_po, start-up that watches for the zero state, power-down; two 250 nA sinks |
| bt_integrator | ip/bt_integrator.spice | NMOS-input folded-cascode OTA with high-range units (RNG), Cf = 1 pF and Cf2 = 9 pF MIM with the T-switch SR, T reset switch (S1, S2, S3) on nfet_01v8_lvt with pfet_01v8_lvt high-range sections (S1H-S3H), over-range detector (OVR) |
| bt_comparator | ip/bt_comparator.spice | non-saturating PMOS preamp of two linear stages (gain ~8 and ~5, poly loads), OTA gain stage with a catch on its output, trip stage, output inverters |
| bt_core | ip/bt_core.spice | wiring of the three (pins VDD VSS VREF VTHR IIN PD RST HOLD RNG CMP OVR), the OTA's output VO joined to vint, wire estimates between the blocks (benches .include it) |
| bt_seq | rtl/bt_seq.sv | sequencer: SLEEP, WAKE (600 cycles, hold 300), INTEG, RESET (250 cycles); 2-flop synchroniser; gated 14-bit counter |
| bt_seq_cosim | rtl/bt_seq_cosim.sv | one input and one output vector around bt_seq, for ngspice's d_cosim with Verilator |

## Results

From `bash .ci/run` on a clean clone of commit da889e4 (`make test`, then `signoff run
signoff/baobab_tick.toml`, 2026-12-23: SIGNOFF OPEN, 32 of 34 rows met and the other two on the pending list, the five planted faults caught; exit 0; run again on clean clones of 5c726a8 and 2f7bbce on 2026-12-24 with the same verdict and the same report figures, in 64 and 57 minutes against the 30 of the budget, signoff/pending row ci_time; every figure in the tables below was read against that run's report and equals it at the tables' rounding, model_codes at tt now the worst of 27 and 70 C, 0.9987 at 70 C, where the table had given 0.9985, the 27 C figure), at the corners of the locked limits file: tt
(1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C, res and cap high), ff_hot (ff, 1.98 V, 70 C, res and cap
low). bt_integrator (both ranges and the over-range detector) and bt_comparator are drawn (layout/) and
every bench simulates their extracted netlists (capacitance); bt_bias, the host's standard cells and
the wiring between the blocks (stated estimates in ip/bt_core.spice) are schematic. Rows not met, and
parts not built, stand in signoff/pending with their figures; doc/review.md gives each finding's run,
doc/failures.md each failure, and doc/datasheet.md the macro's figures for a PMU designer (pins,
host sequence, transfer function in both ranges, over-range).

Low range (RNG = 0, the specification's rows, locked):

| Row | Limit | tt | ss_cold | ff_hot | State |
|---|---|---|---|---|---|
| linearity (ramp.lin_err_pct) | <= 1 % | 0.163 | 0.203 | 0.135 | met (stretch 0.3% met) |
| supply_current (convert.ivdd_ua) | <= 12 uA, tt | 11.55 | (9.87) | (13.92) | met |
| powerdown_current (powerdown.ivdd_na) | <= 200 nA, ff_hot | | | 0.65 | met (stretch 50 nA met) |
| leakage (leak.ileak_pa) | <= 100 pA, ff_hot | | | 0.77 | met (no gate leakage or GIDL in the kit's models) |
| wakeup (wakeup.code_step) | <= 1 count | 0 | 0 | 0 | met |
| mismatch (cross1u, sigma/mean, 50 seeds) | <= 0.01 | 0.0076 | | | met (mean 664.8 ns) |
| function_typical (sweep.code_err_counts) | <= 1 count | 0.95 | | | met |
| function (convert.code_err_counts) | <= 1 count | 0.57 | 0.29 | 0.52 | met |
| stability (stability.pm_deg, worst of six loops, both ranges) | >= 60 deg | 78.2 | 75.9 | 78.4 | met |
| startup (bias.t_start_us) | <= 3 us | 1.08 | 1.28 | 1.01 | met |
| model_error, model_codes, model_agreement (model.*) | <= 2 %, 1 count, 1 % | 0.209, 0.9987, 0.139 | 0.224, 0.9997, 0.170 | 0.179, 0.9970, 0.098 | met (worst of 27 and 70 C for the first two; the model from extracted block runs) |
| logic_bench, logic_reset, flow_* (seq, flow) | 0, >= 0 slack | 0, 0; 0 violations, setup 1.401 ns, hold 0.114 ns | | | met (RTL; stock OpenROAD flow, slow and fast, 5% derate) |

Project rows (doc/review.md gives their reasons):

| Row | Limit | tt | ss_cold | ff_hot | State |
|---|---|---|---|---|---|
| cmp_residual (cmp_slope.resid_ns) | <= 2 ns | 1.34 | 1.65 | 1.11 | met |
| switch_ron, switch_drop (switch.*) | <= 20 kOhm, 20 mV | 1.84 | 17.54 | 1.04 | met (drop 6.9 / 17.5 / 5.1 mV) |
| bias_start (bias.t_start_us) | <= 2 us | 1.08 | 1.28 | 1.01 | met |
| supply_dip (dip.dip_code_step, VDD to half for 0.4 us during INTEG) | <= 1 count | 0 | 0 | 0 | met |
| sequencer_sleep_current (seq_sleep.seq_sleep_na) | <= 50 nA, ff_hot | | | 17.44 | met (routed gate netlist on the kit's transistors) |
| range_hi_linearity (ramp_hi.lin_err_pct) | <= 1 % | 0.218 | 0.398 | 0.146 | met (stretch 0.3% missed at ss_cold) |
| range_ratio (ramp_hi.ratio, a / a of the low range) | 9.9-10.1 | 9.930 | 10.001 | 9.814 | not met at ff_hot (signoff/pending, doc/failures.md) |
| cap_ratio (switch.cap_ratio, the capacitors alone) | 9.9-10.1 | 9.961 | 9.963 | 9.952 | met |
| supply_hi (convert_hi.ivdd_ua, converting 10 uA) | <= 80 uA, tt | 50.1 | (41.4) | (61.8) | met |
| function_hi (convert_hi.code_err_counts) | <= 1 count | 0.69 | 0.95 | 0.91 | met |
| wakeup_hi (wakeup.code_step_hi, 10 uA) | <= 1 count | 0 | 0 | 0 | met |
| mismatch_hi (cross10u, sigma/mean, 50 seeds) | <= 0.01 | 0.0078 | | | met (mean 646.8 ns) |
| switch_ron_hi, switch_ron_hi_s3 (switch.*) | <= 2, 5 kOhm | 0.69, 0.82 | 1.22, 1.67 | 0.51, 0.58 | met |
| hi_parts_load (switch.hi_parts_load_ff, RNG low) | <= 50 fF | 125.3 | 126.4 | 124.2 | not met (signoff/pending) |
| over-range detector rows | trip 1.2-3 x full scale | | | | not yet rows (signoff/pending; datasheet "High range and over-range") |

Over the whole range the error model (`make sweep-model`, every corner and 70 C, 2026-12-23) gives a
crossing-time error after the endpoint correction of 0.15-0.21% worst, INL 1.3-1.9 counts and DNL
0.43-0.77 (doc/datasheet.md, "Error, INL and DNL over the range"; table doc/model_sweep.md).

The crossing time follows t = a/I + b: a = 0.531 / 0.590 / 0.476 pC and b = 135 / 153 / 119 ns at
tt / ss_cold / ff_hot in the low range (ramp, the run above), and a = 5.265 / 5.896 / 4.670 pC, b =
121 / 140 / 102 ns in the high range (ramp_hi; datasheet "High range and over-range"). a is about 4% above Cf * 0.5 V partly because Magic's
extraction counts 43.9 fF between the MIM's plates on top of the device (doc/failures.md); b holds the
OTA's I/Gm, the comparator's delay (76 ns at 1 V/us, extracted, tt) and the start of integration. The
endpoint correction of the specification's model removes both.

Conversion sweep through the whole circuit (bt_core with its drawn blocks extracted, bt_seq through
d_cosim), one reading after the wake-up at each current: the sweep bench of the run above (`make
sweep` runs the same bench), tt, 2026-12-23. The ideal code is floor(f_clk * 1 pF * 0.5 V / I).

| I (nA) | code | ideal code | t from the rst edge (ns) |
|---|---|---|---|
| 1000 | 66 | 50 | 665.6 |
| 500 | 119 | 100 | 1194.3 |
| 200 | 278 | 250 | 2787.5 |
| 100 | 544 | 500 | 5441.3 |
| 50 | 1074 | 1000 | 10745.2 |
| 20 | 2664 | 2500 | 26642.6 |
| 10 | 5311 | 5000 | 53119.5 |

Layouts (Magic Tcl from the kit's device generators; `make layout` writes the GDS into build/layout):
doc/layout_bt_integrator.png (262.3 x 177.7 um, both ranges and the detector, `signoff run signoff/bt_integrator.toml`: SIGNOFF PASS, 2026-12-23)
and doc/layout_bt_comparator.png (105.7 x 109.7 um, `signoff run signoff/bt_comparator.toml`: DRC, LVS
and extraction pass, its residual row met: 1.34 / 1.64 / 1.12 ns).

## Set-up and commands

On a fresh machine of this kind (ngspice 45 with XSPICE and vlnggen, Verilator, Magic, make and the kit
in $PDK_ROOT on the PATH; nothing else to install):

    make sweep   # conversion sweep at typical through the whole circuit: current, code, ideal code
    make test    # what CI runs: RTL lint, the code-law case, the layouts and their own sign-off, signoff run

`make test` ends on a line "N passed, N failed". CI is `bash .ci/run`: it builds the sequencer's
d_cosim library, runs `make test`, prints signoff/pending, and fails on SIGNOFF FAIL or ERROR.

The datasheet's model table is a record, made outside CI: `make sweep-model` (about 6 minutes on
three cores) runs the model bench at every corner and 70 C and writes doc/model_sweep.csv and
doc/model_sweep.md (generated by model/table.py); `build/venv/bin/python doc/plots.py RUN_DIR` (with
matplotlib installed in build/venv by hand) redraws the datasheet's plots from a sign-off run's folder
and from that table.

While designing, one bench at one corner: `signoff sim signoff/baobab_tick.toml BENCH --corner tt`.

## Sign-off

The project needs `signoff`, the sign-off tool on this machine's PATH. signoff/baobab_tick.toml
includes the locked signoff/baobab_tick.limits.toml (the specification's rows and corners), lists the
three leaf blocks, and adds the benches and the project's own rows. The last line of `signoff run`
is the verdict, and only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed
is on the pending list, signoff/pending, which CI prints.

## Host interface

- Levels: VDD/VSS logic; vref = 1.0 V and vthr = 0.5 V come from the host; vref sinks up to 1 uA in
  SLEEP and the first half of WAKE (the sense current returns into it).
- `rst_n` is asynchronous: low gives SLEEP (pd = rst = hold = 1) without a clock.
- `busy` is 1 in every state but SLEEP. Pulse `req` while `busy` is 0 for one reading; hold `req` high
  for back-to-back readings (it is sampled in the last RESET cycle).
- After `rst_n` rises, give two clock edges before the first `req` (design review R10).
- Stop `clk` while `busy` is 0 and restart it before raising `req`: the sequencer then draws only
  leakage when the macro is off.
- `code` holds floor(f_clk * t), t from the clock edge that drops rst, until the next `valid`; a first
  synchroniser flop that resolves late adds at most one. `ovf` marks an overflow (code 16383).

## Files

ip/ (leaf subcircuits and bt_core), rtl/, layout/ (Magic Tcl scripts and png.py, which draws their PNGs), benches/
(plain ngspice decks; bt_drive.spice drives the core's pins through standard cells, bt_macro_cosim.spice
wraps the core and the sequencer for whole-circuit decks), signoff/ (configurations: the project's, one
for each drawn block, the crossings of the specification's ranges run outside CI; locked limits copy;
pending), tests/ (cases/, faults/), model/ (the error model and its bench), doc/ (datasheet.md, failures.md,
review.md, design_review.rst, the model's sweep table, plots and their script), Makefile, .ci/run.
