# baobab-tick datasheet

baobab-tick is a hard macro for a power-management chip on SKY130 (sky130A). It measures the
sleep-mode load current of a sense mirror, 10 nA to 1 uA, by single-slope current-to-time conversion:
the current discharges a 1 pF MIM integrator from vref = 1.0 V towards vthr = 0.5 V, a comparator fires
at vthr, and a 100 MHz counter records the time from the clock edge that starts the reading. Nominally
1 uA reads 50 and 10 nA reads 5000; the macro's own code is code = floor(f_clk * t), with
t = a/I + b (a and b per corner below, removed by a two-point endpoint correction in the host).

Unless a line says otherwise, every figure comes from `signoff run signoff/baobab_tick.toml` (`make
test`; run in the project tree, 2026-12-23, 08:22 UTC, SIGNOFF PASS), with bt_integrator and bt_comparator drawn and extracted (capacitance) and bt_bias,
the host's standard cells and the wiring between the blocks on the schematic ("extracted" below), at
the corners of the locked limits file: tt (tt, 1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C, res and cap
high), ff_hot (ff, 1.98 V, 70 C, res and cap low). The crossings of the ranges (ss 70 C 1.62 V, ff 0 C
1.98 V, ff 70 C 1.62 V, tt with res high and cap low and the reverse) come from
`signoff sim signoff/crossings.toml BENCH --corner C`, same day. The model's figures (error after the
endpoint correction over 10 nA to 1 uA, INL, DNL, agreement, and a jitter estimate that is a lower
bound, "Noise and jitter") come from its bench at every corner and 70 C, `make sweep-model`
(model/bench.py; block runs with the drawn blocks extracted), 2026-12-23, 08:34 UTC.

## Pins

| Pin | Dir | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.62-1.98 V | analog supply (bias, integrator, comparator) |
| VREF | in | 1.0 V, host source <= 1 kOhm | integrator reference; sinks the sense current (<= 1 uA) in SLEEP and the first half of WAKE |
| VTHR | in | 0.5 V, host source <= 1 kOhm | comparator threshold |
| IIN | in | about vref + 20-35 mV while converting; peaks at 1.36 V in WAKE at 1 uA, ss_cold (wakeup.sp) | sense current into the macro, 10 nA to 1 uA (the bench models the mirror as I with 2 pF and 1 GOhm to vref) |
| clk | in | VDD logic | 100 MHz; stop it while busy = 0 |
| rst_n | in | VDD logic | asynchronous reset: low gives SLEEP with no clock |
| req | in | VDD logic | a pulse while busy = 0 starts one reading; held high: back-to-back readings |
| code[13:0] | out | VDD logic | floor(f_clk * t); holds until the next valid |
| valid | out | VDD logic | one clock cycle when code is new |
| ovf | out | VDD logic | overflow: code = 16383 |
| busy | out | VDD logic | 1 in every state but SLEEP |

The analog core (bt_core) has two more pins, which the sequencer does not drive or read yet (it
holds RNG low: the low range):

| Pin | Dir | Level | Function |
|---|---|---|---|
| RNG | in | VDD logic | 0: low range, Cf = 1 pF, 10 nA - 1 uA; 1: high range, Cf + Cf2 = 10 pF, 100 nA - 10 uA. Change it only while rst = 1, so that both capacitors are discharged before a reading |
| OVR | out | VDD logic | over-range: high when the OTA can no longer hold the virtual ground (the load above what the range can sink); low in PD; asynchronous, to be synchronised like cmp |

## Operating conditions

Supply 1.62-1.98 V, 0-70 C, vref = 1.0 V, vthr = 0.5 V at every corner. Input 10 nA to 1 uA.

## Modes and host sequence

| State | Length | pd | rst | hold | What happens |
|---|---|---|---|---|---|
| SLEEP | until req | 1 | 1 | 1 | analog off; iin and vint tied to vref, the sense current returns into vref |
| WAKE | 600 cycles (6 us) | 0 | 1 | 1 for 300, then 0 | bias starts under hold, then the OTA takes the input current over |
| INTEG | t = a/I + b | 0 | 0 | 0 | integrating; the counter runs |
| RESET | 250 cycles (2.5 us) | 0 | 1 | 0 | Cf discharged. After VDD dips to half and back within 1 us during INTEG, the next reading is within one count (row supply_dip, 0 counts at tt, ss_cold and ff_hot; `bash .ci/run` on a clean clone, 2026-12-24). After a dip to 0 V, or a longer sag, in RESET, the next reading fails (many counts early at the slow corner), so the host discards it; no bench of the project dips in RESET |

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
| a (pC) | 0.528 | 0.588 | 0.474 |
| b (ns) | 130.6 | 147.6 | 114.9 |
| t at 1 uA (ns) | 659.0 | 735.5 | 588.7 |
| gain error of a against 0.5 pC | +5.7% | +17.6% | -5.2% |
| offset b * f_clk (counts) | 13.1 | 14.8 | 11.5 |
| error at 250 and 500 nA after the endpoint correction (lin_err_pct) | 0.132% | 0.162% | 0.115% |

a follows Cf (MIM corners) and the swing vreset - vthr; about 4.4% of it at every corner is Magic's
extraction counting 43.9 fF between the MIM's plates on top of the device (doc/failures.md). b holds
the OTA's I/Gm, the comparator's delay (76 ns of it at 1 V/us, tt) and the start of integration. At
the crossings lin_err_pct is 0.171 / 0.134 / 0.228 / 0.393 / 0.035% (ss_hot_low, ff_cold_high,
ff_hot_low, tt_rhi_clo, tt_rlo_chi; `signoff sim signoff/crossings.toml ramp`, the present
integrator and comparator drawn and extracted, 2026-12-23): met, and above the 0.3% stretch at
tt_rhi_clo (resistors high: the bias, and with it the OTA's currents, lowest).

Codes through the whole circuit (the sweep bench, which `make sweep` runs, tt, one reading after the
wake-up at each current):

| I (nA) | 1000 | 500 | 200 | 100 | 50 | 20 | 10 |
|---|---|---|---|---|---|---|---|
| code | 65 | 118 | 277 | 541 | 1069 | 2652 | 5290 |
| code - f_clk * t | -0.88 | -0.56 | -0.17 | -0.42 | -0.55 | -0.39 | -0.03 |

![code against current](code_vs_current.png)

(doc/plots.py from the logs of the signoff run named above, sweep at tt.)

## Error, INL and DNL over the range (model)

The error model (model/, bench model) builds t(I) from block simulations of the drawn blocks,
extracted, at each corner: the integrator in place at 1 uA and 100 nA (effective Cf, start level
and lag), the comparator's offset and its delay at nine slopes from 0.008 to 1.25 V/us, the
integrator node's leakage with the switch open; it is judged against one transistor reading of the
whole core at 300 nA (model_agreement, 0.083-0.164%). Over 10 nA to 1 uA, 100 points a decade
(`make sweep-model`, 2026-12-23; full table doc/model_sweep.csv, the datasheet's currents in
doc/model_sweep.md):

| run | worst t error after endpoint correction (%) | worst INL (LSB) | worst DNL (LSB) | a (pC) | b (ns) |
|---|---|---|---|---|---|
| tt 27 C | +0.188 | +1.90 | +0.628 | 0.5274 | 131.6 |
| tt 70 C | +0.176 | +1.67 | +0.590 | 0.5279 | 139.6 |
| ss_cold 0 C | +0.208 | +1.89 | -0.458 | 0.5867 | 148.8 |
| ss_cold 70 C | +0.195 | +1.28 | -0.433 | 0.5873 | 163.4 |
| ff_hot 70 C | +0.151 | +1.65 | +0.774 | 0.4730 | 115.6 |

The error excludes quantization; INL and DNL are of the code (floor(f_clk t)) against 1/I by the
endpoint method, in counts, and so carry up to one count of quantization. DNL is taken between
neighbouring points of the grid as a fraction of the line's step there (1.2 counts at 1 uA, 115 at
10 nA), which is why it grows towards 1 uA. The error is a bow of up to 0.21% between 10 nA and 1 uA
(INL up to 1.9 counts): the comparator's delay does not follow c0 + c1/S exactly (its residual, see
below). Before the endpoint correction the code's gain error is that of a against 0.5 pC (-5.4% to
+17.5%) and its offset b * f_clk (11.6-16.3 counts); after it, both are zero by construction at
10 nA and 1 uA and the bow remains.

![error, INL and DNL against current](inl_dnl.png)

(doc/plots.py from doc/model_sweep.csv, `make sweep-model`, 2026-12-23.)

## High range and over-range (core pins RNG, OVR)

| Range | RNG | C | Input | 1x full scale reads (nominal) |
|---|---|---|---|---|
| low | 0 | Cf = 1 pF | 10 nA - 1 uA | 1 uA: 50 |
| high | 1 | Cf + Cf2 = 10 pF | 100 nA - 10 uA | 10 uA: 50 |

Cf2 is nine MIM units drawn exactly like Cf, in one 2 x 5 array with Cf's unit in the middle of the
bottom row, so the ratio is set by geometry. SR, a T-switch, joins Cf2's bottom plate (c2) to vint
when RNG = 1; while it is open its middle node sits at vref and c2 floats, so that iin sees Cf2
only in series with c2's own capacitance. The high range adds reset sections (pfet_01v8_lvt) beside
S1-S3 and OTA units with their own bias nodes, fed from a copy of IB that RNG switches on.

ramp_hi (edge times at 1, 2.5, 5 and 10 uA with RNG = 1; t = a/I + b through 1 and 10 uA) and the
low range's a from the same deck at 1 uA and 250 nA, extracted (`signoff sim
signoff/baobab_tick.toml ramp_hi --corner tt,ss_cold,ff_hot`, 2026-12-23):

| | tt | ss_cold | ff_hot |
|---|---|---|---|
| a (pC) | 5.265 | 5.896 | 4.670 |
| b (ns) | 120.5 | 139.9 | 102.1 |
| t at 10 uA (ns) | 647.0 | 729.5 | 569.1 |
| lin_err_pct at 2.5 and 5 uA (row 1%, stretch 0.3%) | 0.218 | 0.398 | 0.146 |
| ratio a / a(low range) (row 9.9-10.1) | 9.930 | 10.001 | 9.814 |
| cap_ratio, the capacitors alone (switch, OTA off) | 9.961 | 9.963 | 9.952 |

The in-circuit ratio misses its 1% at ff_hot: the low range's a carries charges that count once per
reading (0.7% of it the sense mirror's 2 pF through the OTA's finite gain); a host that corrects
each range with its own two points does not see it (signoff/pending, doc/failures.md).
At the five crossings (`signoff sim signoff/crossings.toml ramp_hi`, 2026-12-23) lin_err_pct is
0.283 / 0.163 / 0.315 / 0.418 / 0.085% (ss_hot_low, ff_cold_high, ff_hot_low, tt_rhi_clo,
tt_rlo_chi) and the ratio 9.977 / 9.858 / 9.955 / 9.939 / 9.928. Reset paths in the high range
(switch): Ron(S1+S2) 1.16 / 0.43 / 0.84 / 0.69 / 0.69 kOhm at those crossings, Ron(S1+S3) at most
1.57 kOhm; the low range's ramp there: lin_err_pct 0.171 / 0.134 / 0.228 / 0.393 / 0.035%.

With RNG low the high-range parts add 124-126 fF to iin (against the project's 50 fF, unmet: c2's
nine MIM bottom plates carry about 84 fF to the substrate) and 37-38 fF to vint (switch, extracted).

Over-range: the detector senses the OTA's folded node F2, which collapses once the input pair takes
all of its folding current (the output branch starved). On the schematic (detector bench, 2026-12-23)
it trips at 1.81 / 1.47 / 2.36 x full scale in the low range and 1.81 / 1.45 / 2.30 x in the high
range (tt / ss_cold / ff_hot), is low at 1x and high at 3x in both, and is low in PD. Known defect,
not yet mended: in the high range in RESET above about 2.2 x full scale (tt) OVR falls again (the
high-range output cascode conducts backwards into F2) and returns in INTEG about 370 ns after the rst
edge; near the trip the detector draws up to 0.33 uA against a 0.2 uA budget. Its rows are not in the
sign-off yet (signoff/pending).

## Comparator delay against slope

cmp_slope (the comparator alone as drawn, extracted; ramp on INN through vthr; delay from vint = vthr
to OUT at VDD/2), in ns:

| slope (V/us) | 0.01 | 0.025 | 0.05 | 0.1 | 0.25 | 0.5 | 1 |
|---|---|---|---|---|---|---|---|
| tt | 192.4 | 134.9 | 110.8 | 95.5 | 84.1 | 79.4 | 76.4 |
| ss_cold | 212.8 | 147.8 | 121.4 | 105.5 | 94.0 | 89.3 | 85.8 |
| ff_hot | 182.3 | 129.0 | 105.3 | 90.0 | 77.4 | 72.2 | 69.4 |

![delay against slope](delay_vs_slope.png)

(doc/plots.py from the logs of the signoff run named above, cmp_slope at each corner.)

The delay is measured from vint = vthr, so it holds the offset's share, -vos/S (offset -0.84 to
-1.11 mV: 84-111 ns of the 182-213 ns at 0.01 V/us); the model takes the offset apart and measures the
delay from the trip level (75.8 ns at 1 V/us and 85.6 ns at 0.01 V/us, tt). The residual after
c0 + c1/S through 0.1 and 1 V/us, at 0.25 and 0.5 V/us, is 1.34 / 1.65 / 1.11 ns (the project's row:
2 ns), 0.94-1.62 ns at the five crossings (signoff sim signoff/crossings.toml cmp_slope,
2026-12-23; run again with the present integrator the same day: 1.23 / 1.29 / 0.94 / 1.26 / 1.62 ns
at ss_hot_low, ff_cold_high, ff_hot_low, tt_rhi_clo, tt_rlo_chi). On the schematic alone it is 2.40 / 2.61 / 2.30 ns: the sizes were chosen with the
drawn wiring in place. Input capacitance at INN: 159 / 166 / 155 fF (cin_ff, charge at 1 V/us).
Under mismatch (tt, drawn, seeds 1-60): offset sigma 1.94 mV, delay at 1 V/us less the offset's share
1.70 ns sigma (the 60-seed runs, 2026-12-23).

## Noise and jitter

An estimate from .noise, not a transient noise run (ngspice has no periodic noise and its devices are
silent in transient): the integrator's noise in reset (1 kHz to 1 GHz, 113-127 uV, the OTA in unity
feedback through S1 and S2) and the comparator preamp's input noise up to its -3 dB bandwidth (98-126
uV), divided by the slope at the crossing: about 16 ns rms at 10 nA at tt (16.3-20.0 ns over the
corners and 70 C), 1.6-2.0 counts rms, and 0.16-0.20 ns at 1 uA (model bench, `make sweep-model`,
2026-12-23). These figures are a lower bound. The comparator decides while the integrator integrates;
there the OTA's noise reaches vint raised by the noise gain (Cf + C_iin)/Cf, about 3 with the sense
mirror's 2 pF on IIN, and the estimate leaves it out, so the jitter at the crossing is higher than
these figures. Not checked by a seeded transient noise run.

## Rows

Every row of the present design, both ranges, with its figure at each corner: README.md, "Results"
(`bash .ci/run` on a clean clone of commit da889e4, 2026-12-23). The sections above that name the
08:22 sign-off run are that earlier run's figures, on the integrator before the high range; where a
section names a later run, its figures are the present design's.

## Supply and power-down

Analog supply while converting 1 uA in the low range (input excluded): 11.55 uA at tt (9.87 / 13.92
uA at ss_cold / ff_hot); converting 10 uA in the high range: 50.1 uA at tt (41.4 / 61.8 uA), the
high-range OTA units on (convert and convert_hi, the run of README.md's "Results"). In the earlier
08:22 run the low range drew 11.47 uA at tt (bias 1.25, integrator about 7.5, comparator 2.85 uA). Off (SLEEP, clk stopped) at ff_hot: analog 0.45 nA (powerdown) plus sequencer 17.44 nA (seq_sleep:
the flow's routed gate netlist on the kit's transistor netlists), about 17.9 nA for the whole macro;
the sequencer draws 3.53 nA at tt (signoff sim signoff/baobab_tick.toml seq_sleep, 2026-12-23). The sequencer, not
the analog core, sets the macro's off current. At ss_cold the kit's model of one pfet_01v8_hvt size
(W 0.42, L 0.5, in the hold buffer on rst_n) gives vth -0.024 V and 70 nA: a model artefact, outside
the row's corner (doc/failures.md). Not resolved: OpenROAD's report_power from the kit's Liberty at
ff_100C_1v95 gives about 1.9 uA (averaged over states), against 92.5 nA from the same netlist in SPICE
at ff, 100 C, 1.95 V; the kit's cell netlists carry no junction areas.

## Wake-up

WAKE is a fixed 600 cycles. The bias reaches 5% of its final outputs within 1.01-1.28 us (1.46 us at
the worst crossing). The first code after WAKE equals the steady code at every corner: 65/65, 73/73,
58/58 at 1 uA and, first and second reading, 5290/5290, 5885/5885, 4741/4741 at 10 nA (tt, ss_cold,
ff_hot; wakeup.sp).

## Area

| Block | Area | Source |
|---|---|---|
| bt_integrator | 262.34 x 177.69 um (46,615 um2, signoff's area figure), both ranges and the detector | layout/bt_integrator.tcl (doc/layout_bt_integrator.png) |
| bt_comparator | 105.7 x 109.7 um (11,575 um2, signoff's area figure) | layout/bt_comparator.tcl (doc/layout_bt_comparator.png) |
| bt_bias | not drawn | schematic only |
| bt_seq | 3,050 um2 of standard cells (309 cells) in an 83.68 x 83.68 um die | flow/run.sh (stock OpenROAD flow, sky130hd) |
