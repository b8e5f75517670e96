# Review table

One line for each finding of the design reviews, with the run or test that shows it handled or still
open, and its figure: the architecture's review (R1-R5, first table: figures of first light, schematic
netlists, `signoff run signoff/baobab_tick.toml` inside `bash .ci/run` on a clean clone, 2026-12-22),
then the review of first light (L1-L8) and of the revised plan (R6-R9), second table. In the second
table, unless a line says otherwise, figures come from `signoff run signoff/baobab_tick.toml`,
2026-12-23, with bt_integrator and bt_comparator drawn and their extracted netlists (capacitance) in
every bench ("extracted"); bt_bias, the standard cells and bt_core's wiring between the blocks are
schematic. "Schematic" marks a figure from the schematic netlists (`signoff sim`, same day). The
per-corner logs are in build/signoff/baobab_tick/spec/BENCH/CORNER/run.log.

| Finding | Run or test | Figure | State |
|---|---|---|---|
| R1 sleep and wake leave the integrator node undriven | benches/wakeup.sp (20 us of sleep, then req; 1 uA and 10 nA; every corner); benches/powerdown.sp (I = 0 and 1 uA, ff_hot); S3 closed by !rst or hold in ip/bt_integrator.spice; hold in rtl/bt_seq.sv | peak v(iin) over sleep and wake 1.030 / 1.035 / 1.025 V at 1 uA and 1.0004 V at 10 nA (tt / ss_cold / ff_hot); first and steady code at 1 uA 59/59, 66/67, 52/52; at 10 nA, first and second 5044/5044, 5639/5640, 4492/4493; powerdown 0.210568 nA at I = 0 against 0.210569 nA at 1 uA (ff_hot) | handled |
| R2 reset switch Ron budget | benches/switch.sp (every corner); wakeup.sp prints v(iin) - v(vint) before each rst edge; ramp.sp with the input flowing through reset, every corner | ron_kohm 1.76 (tt), 15.48 (ss_cold), 1.03 (ff_hot), drop_mv the same in mV at 1 uA; at the end of WAKE and of the later RESETs, 1 uA: v(iin) - v(vref) 29.990 / 29.976 mV (tt), 35.314 / 35.252 mV (ss_cold), 25.176 / 25.175 mV (ff_hot), and v(iin) - v(vint) 1.308 / 1.307, 4.927 / 4.918, 0.886 / 0.886 mV | handled: switch rows met at every corner; RESET was 80 cycles then (250 since L5), not the plan's 40, which left v(iin) 0.6 mV (tt) to 1.4 mV (ss_cold) short and the readings after the first 12 counts (tt) long at 10 nA (doc/failures.md) |
| R3 comparator delay against ramp slope | benches/cmp_slope.sp (every corner), then ramp.sp at ss_cold | resid_ns 1.68 (tt), 1.48 (ss_cold), 1.46 (ff_hot) against 2 ns; lin_err_pct 0.31 (tt), 0.68 (ss_cold), 0.03 (ff_hot) against 1% | handled on the schematic; extracted loads come with the layout |
| R4 code law | tests/cases/tb_code_law.sv (make rtl-test): cmp edge swept in 0.1 ns steps over four periods at code 44-47 and 16378-16385 into overflow; planted bug tests/faults/code_latency_off_by_one.patch; convert.sp prints code - f*t | 2411 passed, 0 failed; the planted bug is caught (signoff faults); code - f*t from -0.305 to -0.304 over five readings at 1 uA (tt) | handled |
| R5 benches that could meet their rows falsely | deck headers: cross1u.sp and ramp.sp measure "from the rst falling edge at the core port (v(rst) = vdd/2), never t = 0 of the deck"; leak.sp holds "iin at vref + 40 mV, vint forced over 0.4-1.0 V", read from the source holding iin; every deck's sense mirror is "current source I into iin returning through VSS, 2 pF and 1 GOhm from iin to vref" | leak 2.38 pA (ff_hot); powerdown at I = 0 and 1 uA agree to 1 pA (ff_hot) | handled; leak holds iin 40 mV above vref, not the 20 mV of the finding, since integ.sp reads 38.7 mV at 1 uA |

| Finding | Run or test | Figure | State |
|---|---|---|---|
| L1 junction areas and wire loads | every MOS in ip/ has AD/AS/PD/PS; ip/bt_core.spice carries stated wire estimates between the blocks (cw_*_bus), the drawn blocks their extracted wiring | extracted vint carries ~38 fF of the integrator's wiring beside the 44.7 fF across Cf, iin 18.6 fF, the comparator's INN ~21 fF; the integrator's own row (signoff/bt_integrator.toml) -4.20 / -3.78 / -4.71% slope at 100 nA against +0.11 / +0.08 / +0.16% schematic (tt / ss_cold / ff_hot), ~4.3 points of it Magic's 43.9 fF between the MIM plates (doc/failures.md) | handled |
| L2 res_xhigh_po in the comparator | ip/bt_comparator.spice: res_high_po loads (W = 0.35) and, since attempt 3, a second stage with res_high_po loads and a poly-degenerated tail; cmp_slope at every corner and the five crossings | extracted resid_ns 1.34 / 1.65 / 1.11 ns, crossings 0.94-1.62 ns (signoff run signoff/bt_comparator.toml and signoff sim signoff/crossings.toml cmp_slope, 2026-12-23); schematic alone 2.40 / 2.61 / 2.30 ns | res_xhigh_po gone; the drawn residual met after three attempts (doc/failures.md); the schematic alone misses 2 ns, the sizes lean on the drawn wiring |
| L3 ideal drive and no load | benches/bt_drive.spice (one include for every bench): pd, rst, hold through sky130_fd_sc_hd__buf_2 on their own supply, cmp into a dfrtp_1 D input, vref and vthr through 1 kOhm; the clock stays in the digital domain (it reaches no analog pin; in transistors it passed signoff's 30-minute time-out, doc/failures.md) | every row below runs with it; convert at tt 23 s, wakeup at ss_cold 2 min 3 s (signoff sim) | handled; the clock buffer and the flop's clocking are not simulated in transistors |
| L4 mismatch 1.62% | cross1u, 50 fixed seeds, tt, printing t_int_ns, t_cmp_ns, vreset_mv, viin_mv; integrator mirrors in several 8 um2 units (chain ~3.3%); bias outputs copied from the NMOS diode (1.55% / 1.47% sigma, a 50-seed run on bt_bias) | 0.59% sigma/mean extracted (t 658.2 ns, sigma 3.84 ns; t_int sigma 3.05 ns, t_cmp sigma 2.47 ns on 77.2 ns, reset level sigma 1.66 mV, v(iin) sigma 1.95 mV); 0.57% with the comparator before its second stage | met; three attempts in doc/failures.md; the comparator's delay spread (1.70 ns sigma less the offset's share, 60 seeds, budget 1.5 ns) and its input capacitance (155-166 fF extracted, budget 150 fF) are over their budgets |
| L5 bias restart only on a pd edge | ip/bt_bias.spice: a kick flag set by the zero state at any time and a supply-edge flag; bias.sp t_restart_us; dip.sp (VDD to half and back within 1 us during back-to-back readings at 1 uA), row supply_dip; RESET 250 cycles | t_restart_us 1.36 / 1.34 / 1.26 us; dip_code_step 0 / 0 / 0; start-up flags draw 0.06 nA at ff_hot (op runs on bt_bias); forced zero state with pd low: restart in 1.16-1.27 us, the first light's bias stayed at 0.18 nA (scratch deck, tt) | handled; RESET went from 80 to 250 cycles (doc/failures.md) |
| L6 wakeup at its limit at ss_cold (66 against 67) | wakeup.sp prints f_clk*t of each reading; the first light's design rerun with that print (signoff sim, ss_cold) | first light: f_clk*t 66.994 (first) against 67.006 (later), v(iin) - v(vref) before rst 35.314 mV after WAKE against 35.252 mV after RESET: a 62 uV residue of the 80-cycle RESET that moved t by 0.12 ns across a count boundary. Now: 69.416 against 69.417 at ss_cold (24.445 / 24.442 mV), first and steady 62/62, 69/69, 55/55 (tt / ss_cold / ff_hot) | handled: the cause was a RESET residue of 0.012 counts; the 4 uA tail and the longer RESET take it to 0.001 |
| L7 one documentation folder | docs/ moved into doc/ (doc/design_review.rst stays); README, signoff/pending and the sequencer's comments point there | - | handled |
| L8, R8 stability never shown | ip/bt_integrator.spice has the OTA's output port VO, joined to VINT in bt_core; benches/stability.sp breaks VO-VINT (Tian's double injection, checked against a two-pole loop: 61.23 against 61.235 deg), reset loop and integrating loop at vint 0.5 and 1.0 V (1 TH with a series source across Cf), 1 uA flowing, sense mirror, bt_comparator, bt_bias and the wire loads; every corner and the crossings | pm_deg 81.33 / 79.46 / 81.72 deg extracted (worst loop: reset), crossings 80.43-81.46 deg | handled |
| R6 the bias pins do not set the Gm spread | as L4: the integrator's mirrors XPB:XPA 2:4 and XNB:XNT 2:16 in 8 um2 units (unit pair sigma 4.6% pfet at 125 nA, 3.0% nfet at 250 nA, 60 pairs, tt) | v(iin) while integrating sigma 1.97 mV on 32.6 mV (first light 5.8 on 38.7 mV) | handled |
| R7 larger bias units miss the start-up | bias.sp at every corner and the five crossings (loads like the blocks' own) | t_start_us 1.08 / 1.28 / 1.01 us, crossings 0.99-1.48 us (row startup 3 us, project row bias_start 2 us) | handled |
| R9 the switches filled the C_L budget | cmp_slope prints cin_ff and offset_mv; comparator input pair 4 + 4 units W = 10 L = 2 | schematic cin 129 fF (tt); extracted 159 / 166 / 155 fF; offset sigma 1.94 mV drawn (60 seeds, tt; 2.09 mV over seeds 1-30) | open on the drawn comparator (over the 150 fF budget); the locked mismatch row is met with it |
| Integrator drawn | layout/bt_integrator.tcl (second cut); `signoff run signoff/bt_integrator.toml`: DRC (KLayout and Magic), LVS, C extraction, row integ_slope_100n | SIGNOFF PASS; 118.50 x 118.89 um (14,088 um2); ramp with it: lin_err 0.132 / 0.162 / 0.115% extracted (0.057 / 0.049 / 0.112% with the comparator before its second stage) | drawn; input pair 4 + 4 common centroid with dummies, switches in their p-wells in deep n-well, MIM beside the pair; XNB is not at the tail's centroid (not simulated) |
| Comparator drawn | layout/bt_comparator.tcl; `signoff run signoff/bt_comparator.toml` | DRC, LVS and extraction pass; row cmp_residual_drawn met: 1.34 / 1.64 / 1.12 ns against 2 (third attempt, signoff run signoff/bt_comparator.toml on a scratch copy of the same files, 2026-12-23); 105.7 x 109.7 um (11,575 um2) | drawn; the first cut (79.5 x 109 um) missed the row at 3.39-3.73 ns |
| R10 a req right after rst_n is lost | tests/cases/tb_seq.sv (benches/seq.sh, bench seq, row logic_bench): with the clock stopped across the release, a req pulse on the first or second edge gives no reading, one on the third edge gives one; the host rule is in the README; tests/cases/tb_reset.sv (Icarus, row logic_reset) | failures = 0, unknown_after_reset = 0 (signoff run, 2026-12-23); the planted code-latency bug gives failures = 45 | handled by the host rule (two clock edges first) |
| Sequencer flow | flow/run.sh (bench flow): rtl/bt_seq.sv through the kit's stock OpenROAD flow on sky130hd, CORNERS = slow fast (ss_100C_1v60, ff_n40C_1v95), 5% derate, 100 MHz, cmp asynchronous (2 ns max delay into the synchroniser, no hold check) | route_violations 0 (router DRC and antenna), setup slack 1.401 ns, hold slack 0.114 ns, 3,050 um2 of standard cells (309 cells) in an 83.68 x 83.68 um die, about 100 s (flow/run.sh runs, 2026-12-23) | met; KLayout DRC and LVS of its GDS not run; one nominal extraction for both corners |
| Model product code | tests/test_model.py (pytest, make test): synthetic ramps with known crossings and INL, unequal worst cases in both orders, real ngspice raw files (binary, ascii, two plots), 12 truncated or garbled copies (tests/cases/model/make_cases.py) | 34 passed (2026-12-23); 36 of 36 planted mistakes in a scratch copy of model/ (swapped edge, flipped sign, factor of 2, round for floor, INL against I, big-endian reads, a reader that writes) each failed a test; model/table.py (the sweep table) added later with 4 tests of its own: 38 passed (2026-12-23), not mutation-tested | handled |
| Second review, case 1: the sequencer's clock in SLEEP | benches/seq_sleep.sh (row sequencer_sleep_current, ff_hot, 50 nA): the flow's routed netlist, taps and fillers included, on the kit's transistor netlists, rst_n low, clk, req, cmp at 0 | 17.44 nA at ff_hot, 3.53 nA at tt (signoff sim, 2026-12-23); 52 dfrtp_1 carry 6.7 nA of it | handled; the sequencer sets the macro's off current |
| Error model | model/bench.py (bench model): comparator, integrator in place (two decks, run side by side), leakage, noise and one core reading at 300 nA through signoff's header and netlist (drawn blocks extracted); model/predict.py | err_pct 0.176 / 0.195 / 0.151% at 70 C, agree_pct 0.119 / 0.144 / 0.083% (tt / ss_cold / ff_hot), code_err_counts <= 0.9994; jitter at 10 nA estimated 16-20 ns rms (`make sweep-model`, 2026-12-23) | met; agreement is partly by construction (the integrator's terms are fitted at 1 uA and 100 nA on the same core); model_codes checks the code law over the grid only; the planted fault cmp_bias_on_ota_line (below) is aimed at model_agreement |
| Documents: supply dip, jitter | datasheet RESET row and "Noise and jitter"; README row supply_dip | - | narrowed: supply_dip dips in INTEG only (no bench dips in RESET, which spoils the next reading); jitter figures use reset noise, a lower bound |
| Planted faults | tests/faults/ota_inputs_swapped.patch (pair swapped in netlist and drawing alike; row stability), tests/faults/layout_pair_unit_miswired.patch (LVS of bt_integrator.toml), tests/faults/code_latency_off_by_one.patch (make rtl-test) | each caught (signoff faults check, 2026-12-23) | handled |
| R1 again, with the drawn blocks | wakeup.sp prints the peak v(iin) and v(vint) over sleep and wake | 1.114 / 1.364 / 1.021 V at 1 uA and 1.019 / 1.018 / 1.002 V at 10 nA (tt / ss_cold / ff_hot; the first light's 1.030 / 1.035 / 1.025 V at 1 uA): at ss_cold iin peaks 364 mV over vref during WAKE (24.1 us into the bench, rst falls at 26.0 us); its width was not measured; first and steady codes equal at every corner | noted for the host: the sense mirror's output sees up to 1.36 V in WAKE at 1 uA; the datasheet says so |
| R3 again, the comparator drawn | cmp_slope on the drawn comparator (signoff/bt_comparator.toml and the project run), at the five crossings, and with `--schematic` | resid_ns 1.34 / 1.65 / 1.11 ns drawn, 0.94-1.62 ns at the crossings (signoff run signoff/bt_comparator.toml, signoff sim signoff/crossings.toml cmp_slope); 2.40 / 2.61 / 2.30 ns on the schematic alone; lin_err_pct 0.132 / 0.162 / 0.115% (2026-12-23) | met as drawn (the row judges the drawn cell); the first table's "handled on the schematic" no longer holds: the sizes lean on the drawn wiring |
| Model sweep and INL/DNL | `make sweep-model`: bench model at tt, ss_cold, ff_hot and at 70 C, model/table.py gathers doc/model_sweep.csv and doc/model_sweep.md, doc/plots.py draws doc/inl_dnl.png | worst error 0.151-0.208%, INL 1.28-1.90 LSB, DNL 0.433-0.774 LSB over the five runs (2026-12-23, 08:34 UTC) | handled; the table is a record, made outside CI |
| Fault aimed at the model | tests/faults/cmp_bias_on_ota_line.patch: the comparator's bias pin on the integrator's bias line in bt_core; [[fault]] fails = "spec:model_agreement" | agree_pct 2.24% at tt against 1% (signoff sim ... model --corner tt on a patched copy, with the comparator before its second stage, 2026-12-23); caught by the faults check of the signoff run (4 of 4 faults caught, 08:22 UTC) | handled |

Noted in the review, not faults:
- The kit's models have no gate leakage and no GIDL: leak.ileak_pa (2.38 pA at ff_hot) is junction and
  subthreshold leakage only.
- The comparator's PMOS tail headroom at ss_cold has not been printed by a bench yet; cmp_slope meets its row
  at ss_cold (1.48 ns).

## Findings R11-R16 (the high range and over-range)

Figures from `signoff sim signoff/baobab_tick.toml BENCH --corner C`, 2026-12-23, bt_integrator as
drawn again and extracted unless a line says "schematic"; the crossings from `signoff sim
signoff/crossings.toml BENCH`, the same day.

| Finding | Run or test | Figure | State |
|---|---|---|---|
| R11 virtual ground lost above ~1.2 uA | DC sink sweep in RESET (scratch deck, schematic); ramp and wakeup at ss_cold | low-range sink 1.95-2.2 uA in RESET (schematic); ramp lin_err_pct 0.203% (ss_cold), 0.164% (tt); wakeup ss_cold peak v(iin) 1.024 V, code_step 0 | low range within full scale handled; flagged above by OVR (R14); overrange bench not built |
| R12 high-range sections must not load VINT | pfet_01v8_lvt sections in VDD's n-well, SR's nfets with bodies on X and VSS (ip/bt_integrator.spice); switch bench | added with RNG low: VINT 37-38 fF, IIN 125 fF (tt) against 50 fF | VINT met; IIN open (C2's MIM plates, doc/failures.md) |
| R13 high-range units must settle within 1 us | own gate nodes NBH, VPFH, VPCH, VNCH, D1H from one switched copy of IB; wakeup high-range case; stability, six loops | wakeup code_step_hi 0 (tt, schematic); stability at ss_cold 75.9 deg worst of six, the high range's integrating loops 80.4 and 79.5 deg (a margin near 80 deg puts the next pole about 5.7 times above the crossover, for a two-pole loop), after the folding diode was drawn in its copies' model bin (doc/failures.md); high-range Ron(S1+S2) 0.69 kOhm, Ron(S1+S3) 0.82 kOhm (tt), at most 1.16 and 1.57 kOhm at the five crossings | handled; range bench (first code after a switch) not built |
| R14 reading runs long above the sink, ovr missed | detector on F2 (NOR with PD) in ip/bt_integrator.spice | trips in RESET at 2.0-2.2 x (low) and 1.75-2.0 x (high) full scale, tt / ss_cold / ff_hot (DC sweeps, schematic); never high at 1x in ramp_hi at any corner (schematic); detector bench (schematic): trip 1.81 / 1.47 / 2.36x low, 1.81 / 1.45 / 2.30x high, but the high range's OVR falls again in RESET above ~2.2x (tt) | built and drawn; defect and rows open (signoff/pending, doc/failures.md) |
| R15 no fixed code threshold | the flag comes from the core (R14) | as R14 | sequencer side not built |
| R16 class-A OTA and 2x full scale | high range: 18 uA of sink at tt, 80 uA supply budget; convert and convert_hi | convert ivdd_ua 11.55 (tt, locked 12); convert_hi 49.4 uA (tt, schematic); ramp_hi lin_err_pct 0.218 / 0.398 / 0.146% (tt / ss_cold / ff_hot), 0.085-0.418% at the crossings; range ratio a / a_lo 9.930 / 10.001 / 9.814 (row 9.9-10.1, unmet at ff_hot), capacitors alone 9.961 / 9.963 / 9.952 | handled for the rows run; range ratio at ff_hot open; overrange bench not built |
