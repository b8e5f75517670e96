# baobab-tick datasheet

baobab-tick is a hard macro for a power-management chip on SKY130 (sky130A). It measures the
sleep-mode load current of a sense mirror, 10 nA to 1 uA, by single-slope current-to-time conversion:
the current discharges a 1 pF MIM integrator from vref = 1.0 V towards vthr = 0.5 V, a comparator fires
at vthr, and a 100 MHz counter records the time from the clock edge that starts the reading. Nominally
1 uA reads 50 and 10 nA reads 5000; the macro's own code is code = floor(f_clk * t), with
t = a/I + b (a and b per corner below, removed by a two-point endpoint correction in the host).

Unless a line says otherwise, every figure comes from `signoff run signoff/baobab_tick.toml` (`make
test`), 2026-12-23, with bt_integrator and bt_comparator drawn and extracted (capacitance) and bt_bias,
the host's standard cells and the wiring between the blocks on the schematic ("extracted" below), at
the corners of the locked limits file: tt (tt, 1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C, res and cap
high), ff_hot (ff, 1.98 V, 70 C, res and cap low). The crossings of the ranges (ss 70 C 1.62 V, ff 0 C
1.98 V, ff 70 C 1.62 V, tt with res high and cap low and the reverse) come from
`signoff sim signoff/crossings.toml BENCH --corner C`, same day. The model's figures (error after the
endpoint correction over 10 nA to 1 uA, agreement, jitter) come from its bench, `signoff sim
signoff/baobab_tick.toml model --corner C` (model/bench.py; block runs with the drawn blocks
extracted), 2026-12-23.

## Pins

| Pin | Dir | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.62-1.98 V | analog supply (bias, integrator, comparator) |
| VREF | in | 1.0 V, host source <= 1 kOhm | integrator reference; sinks the sense current (<= 1 uA) in SLEEP and the first half of WAKE |
| VTHR | in | 0.5 V, host source <= 1 kOhm | comparator threshold |
| IIN | in | about vref + 20-35 mV while converting | sense current into the macro, 10 nA to 1 uA (the bench models the mirror as I with 2 pF and 1 GOhm to vref) |
| clk | in | VDD logic | 100 MHz; stop it while busy = 0 |
| rst_n | in | VDD logic | asynchronous reset: low gives SLEEP with no clock |
| req | in | VDD logic | a pulse while busy = 0 starts one reading; held high: back-to-back readings |
| code[13:0] | out | VDD logic | floor(f_clk * t); holds until the next valid |
| valid | out | VDD logic | one clock cycle when code is new |
| ovf | out | VDD logic | overflow: code = 16383 |
| busy | out | VDD logic | 1 in every state but SLEEP |

## Operating conditions

Supply 1.62-1.98 V, 0-70 C, vref = 1.0 V, vthr = 0.5 V at every corner. Input 10 nA to 1 uA.

## Modes and host sequence

| State | Length | pd | rst | hold | What happens |
|---|---|---|---|---|---|
| SLEEP | until req | 1 | 1 | 1 | analog off; iin and vint tied to vref, the sense current returns into vref |
| WAKE | 600 cycles (6 us) | 0 | 1 | 1 for 300, then 0 | bias starts under hold, then the OTA takes the input current over |
| INTEG | t = a/I + b | 0 | 0 | 0 | integrating; the counter runs |
| RESET | 250 cycles (2.5 us) | 0 | 1 | 0 | Cf discharged; long enough for the bias to restart after a supply dip |

```
clk     _|~|_|~|_|~|_ ... _|~|_|~|_ ... _|~|_|~|_ ... _|~|_|~|_ ... _|~|_
rst_n   __|~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
req     ________|~|____________________________________________________  (>= 2 clk edges after rst_n)
busy    __________|~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~|_______
pd      ~~~~~~~~~~|_____________________________________________|~~~~~~~
rst     ~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~|______________|~~~~~~~~~~~~~~~~~
                  <------ WAKE 600 ------><-- INTEG --><-- RESET 250 -->
valid   ____________________________________________|~|_______________
code    ====== previous =====================================X== new ===
```

Host rules: give two clock edges after rst_n rises before the first req (design review R10: a req
in the first two edges is lost); stop clk while busy = 0 and restart it before req; hold req high for
back-to-back readings (it is sampled in the last RESET cycle).

## Transfer function

ramp (edge times at 100 nA, 250 nA, 500 nA and 1 uA from the rst edge at the core's pins; t = a/I + b
through 100 nA and 1 uA), extracted:

| | tt | ss_cold | ff_hot |
|---|---|---|---|
| a (pC) | 0.528 | 0.587 | 0.473 |
| b (ns) | 97.2 | 107.3 | 85.8 |
| t at 1 uA (ns) | 625.0 | 694.3 | 559.2 |
| gain error of a against 0.5 pC | +5.6% | +17.4% | -5.3% |
| offset b * f_clk (counts) | 9.7 | 10.7 | 8.6 |
| error at 250 and 500 nA after the endpoint correction (lin_err_pct) | 0.057% | 0.049% | 0.112% |

a follows Cf (MIM corners) and the swing vreset - vthr; about 4.4% of it at every corner is Magic's
extraction counting 43.9 fF between the MIM's plates on top of the device (doc/failures.md). b holds
the OTA's I/Gm, the comparator's delay and the start of integration. At the crossings lin_err_pct is
0.009-0.158% (signoff/crossings.toml, ramp).

Codes through the whole circuit (`make sweep`, tt, one reading after the wake-up at each current):

| I (nA) | 1000 | 500 | 200 | 100 | 50 | 20 | 10 |
|---|---|---|---|---|---|---|---|
| code | 62 | 115 | 273 | 537 | 1064 | 2643 | 5275 |
| code - f_clk * t | -0.48 | -0.26 | -0.75 | -0.52 | -0.57 | -0.94 | -0.50 |

![code against current](code_vs_current.png)

(doc/plots.py from the logs of `bash .ci/run` on a clean clone, 2026-12-23, sweep at tt.)

## Error, INL and DNL over the range (model)

The error model (model/, bench model) builds t(I) from block simulations of the drawn blocks,
extracted, at each corner: the integrator in place at 1 uA and 100 nA (effective Cf, start level
and lag), the comparator's offset and its delay at nine slopes from 0.008 to 1.25 V/us, the
integrator node's leakage with the switch open; it is judged against one transistor reading of the
whole core at 300 nA (model_agreement, 0.036-0.139%). Over 10 nA to 1 uA, 100 points a decade
(`make sweep-model`, 2026-12-23; full table doc/model_sweep.csv, the datasheet's currents in
doc/model_sweep.md):

| run | worst t error after endpoint correction (%) | worst INL (LSB) | worst DNL (LSB) | a (pC) | b (ns) |
|---|---|---|---|---|---|
| tt 27 C | +0.361 | +2.25 | +0.595 | 0.5262 | 98.9 |
| tt 70 C | +0.373 | +1.94 | +0.557 | 0.5266 | 105.8 |
| ss_cold 0 C | +0.379 | +2.28 | -0.456 | 0.5852 | 109.0 |
| ss_cold 70 C | +0.404 | +2.67 | +0.466 | 0.5857 | 122.9 |
| ff_hot 70 C | +0.376 | +2.21 | +0.819 | 0.4721 | 87.1 |

The error excludes quantization; INL and DNL are of the code (floor(f_clk t)) against 1/I by the
endpoint method, in counts, and so carry up to one count of quantization. DNL is taken between
neighbouring points of the grid as a fraction of the line's step there (1.2 counts at 1 uA, 115 at
10 nA), which is why it grows towards 1 uA. The error is a bow of up to 0.40% at 200-500 nA (INL
about 2 counts at 50 nA): the comparator's delay does not follow c0 + c1/S exactly (its residual,
see below). Before the endpoint correction the code's gain error is that of a against 0.5 pC
(-5.6% to +17.1%) and its offset b * f_clk (8.7-12.3 counts); after it, both are zero by
construction at 10 nA and 1 uA and the bow remains.

![error, INL and DNL against current](inl_dnl.png)

(doc/plots.py from doc/model_sweep.csv, `make sweep-model`, 2026-12-23.)

## Comparator delay against slope

cmp_slope (the comparator alone as drawn, extracted; ramp on INN through vthr; delay from vint = vthr
to OUT at VDD/2), in ns:

| slope (V/us) | 0.01 | 0.025 | 0.05 | 0.1 | 0.25 | 0.5 | 1 |
|---|---|---|---|---|---|---|---|
| tt | 52.1 | 63.7 | 61.8 | 57.2 | 50.5 | 46.1 | 42.0 |
| ss_cold | 72.3 | 73.0 | 67.8 | 61.8 | 54.7 | 50.2 | 46.0 |
| ff_hot | 26.9 | 54.4 | 56.8 | 53.9 | 47.9 | 43.5 | 39.4 |

![delay against slope](delay_vs_slope.png)

(doc/plots.py from the logs of `bash .ci/run` on a clean clone, 2026-12-23, cmp_slope at each corner.)

At the slow end the comparator fires early (offset and noise-free preamp gain). The residual after
c0 + c1/S through 0.1 and 1 V/us, at 0.25 and 0.5 V/us, is 3.46 / 3.39 / 3.73 ns: the project's 2 ns
row is missed on the drawn comparator (1.49-1.81 ns on the schematic; signoff/pending).

## Noise and jitter

An estimate from .noise, not a transient noise run (ngspice has no periodic noise and its devices are
silent in transient): the integrator's reset noise (1 kHz to 1 GHz, 114-127 uV) and the comparator
preamp's input noise up to its -3 dB bandwidth (85-109 uV), divided by the slope at the crossing:
about 15 ns rms at 10 nA at tt (15.2-19.2 ns over the corners and 70 C), 1.5-1.9 counts rms
(model bench, `signoff sim ... model`, 2026-12-23). To be checked by a seeded transient noise run.

## Rows

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| linearity (ramp.lin_err_pct) | <= 1% | 0.057 | 0.049 | 0.112 | extracted |
| supply_current (convert.ivdd_ua) | <= 12 uA at tt | 11.46 | (9.84) | (13.74) | extracted |
| powerdown_current (powerdown.ivdd_na) | <= 200 nA at ff_hot | | | 0.42 | extracted |
| leakage (leak.ileak_pa) | <= 100 pA at ff_hot | | | 3.01 | extracted (kit models: no gate leakage, no GIDL) |
| wakeup (wakeup.code_step) | <= 1 count | 0 | 0 | 0 | extracted, whole circuit |
| mismatch (cross1u, sigma/mean, 50 seeds) | <= 0.01 | 0.0057 | | | extracted |
| function_typical (sweep.code_err_counts) | <= 1 count | 0.94 | | | extracted, whole circuit |
| function (convert.code_err_counts) | <= 1 count | 0.49 | 0.43 | 0.91 | extracted, whole circuit |
| stability (stability.pm_deg) | >= 60 deg | 81.3 | 79.5 | 81.7 | extracted |
| startup (bias.t_start_us) | <= 3 us | 1.08 | 1.28 | 1.01 | schematic (bias not drawn) |
| supply_dip (dip.dip_code_step), project row | <= 1 count | 0 | 0 | 0 | extracted, whole circuit |
| sequencer_sleep_current (seq_sleep.seq_sleep_na), project row | <= 50 nA at ff_hot | (3.53) | | 17.44 | routed gate netlist, kit transistors |
| cmp_residual (cmp_slope.resid_ns), project row | <= 2 ns | 3.46 | 3.39 | 3.73 | extracted: missed |
| model_error (model.err_pct, 70 C) | <= 2% | 0.373 | 0.404 | 0.376 | model |
| model_codes (model.code_err_counts, 70 C) | <= 1 count | 0.998 | 0.994 | 0.9997 | model (code law over the grid) |
| model_agreement (model.agree_pct) | <= 1% | 0.097 | 0.139 | 0.036 | model against the extracted core at 300 nA |

## Supply and power-down

Analog supply while converting 1 uA (input excluded): 11.46 uA at tt (bias 1.25, integrator about
7.5, comparator 2.84 uA). Off (SLEEP, clk stopped) at ff_hot: analog 0.42 nA (powerdown) plus sequencer 17.44 nA (seq_sleep:
the flow's routed gate netlist on the kit's transistor netlists), about 17.9 nA for the whole macro;
the sequencer draws 3.53 nA at tt (signoff sim, sleep helper's runs, 2026-12-23). The sequencer, not
the analog core, sets the macro's off current. At ss_cold the kit's model of one pfet_01v8_hvt size
(W 0.42, L 0.5, in the hold buffer on rst_n) gives vth -0.024 V and 70 nA: a model artefact, outside
the row's corner (doc/failures.md). Not resolved: OpenROAD's report_power from the kit's Liberty at
ff_100C_1v95 gives about 1.9 uA (averaged over states), against 92.5 nA from the same netlist in SPICE
at ff, 100 C, 1.95 V; the kit's cell netlists carry no junction areas.

## Wake-up

WAKE is a fixed 600 cycles. The bias reaches 5% of its final outputs within 1.01-1.28 us (1.46 us at
the worst crossing). The first code after WAKE equals the steady code at every corner: 62/62, 69/69,
55/55 at 1 uA and, first and second reading, 5275/5275, 5867/5867, 4729/4729 at 10 nA (tt, ss_cold,
ff_hot; wakeup.sp).

## Area

| Block | Area | Source |
|---|---|---|
| bt_integrator | 118.50 x 118.89 um (14,088 um2) | layout/bt_integrator.tcl (doc/layout_bt_integrator.png) |
| bt_comparator | 8,656 um2 (signoff's area figure) | layout/bt_comparator.tcl (doc/layout_bt_comparator.png) |
| bt_bias | not drawn | schematic only |
| bt_seq | 3,050 um2 of standard cells (309 cells) in an 83.68 x 83.68 um die | flow/run.sh (stock OpenROAD flow, sky130hd) |
