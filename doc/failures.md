# Design failures

One note for each design failure met: what failed, its cause, and the fix. Figures name the run that
showed them (bench, corner). Newest at the end of each block's list.

## bt_bias
- **Bench ammeter rang.** With ngspice's default trapezoidal integration the currents read in the 0 V
  sense sources of benches/bias.sp rang between 213 and 303 nA while every node voltage was steady, and
  t_start read 6 us. Cause: trapezoidal integration of device charge currents. Fix: `.options method=gear`
  and a 10 ns maximum step in the bench.
- **Slow start-up.** The first NMOS units (W=4 L=4 with a W=16 L=0.5 self-cascode, 11 of them on VN) gave
  t_start = 1.48 us at tt and 1.69-1.78 us at ss_cold, too close to the 2 us budget. Cause: gate
  capacitance on VN. Fix: W=2 L=2 with W=8 L=0.5 units; t_start 0.27 us (tt), 0.36 us (ss_cold), at a cost in
  output resistance and mismatch (output sigma 9.3% at tt, 30 seeds of tt_mm, an operating-point run).
- **Soft outputs.** A single NMOS output (W=4 L=2) moved from 270 to 316 nA over a pin voltage of
  0.35-1.5 V. Cause: channel-length modulation. Fix: self-cascoded outputs and core NMOS; 2.6% over the range.
- **Parameter name clash.** A netlist parameter named `ln` collided with ngspice's ln() and broke parsing.
  Fix: renamed.

- **Diode start-up from VP to VN stopped too early** (scratch runs on bt_bias, 2026-12-23): it stopped
  kicking at about 1% of the final current, and the core then needed more than 8 us. Fix: a kick flag G
  (set while VP - VN > |Vtp|, the zero state), with a pull on VP and a follower on VN.
- **A kick that moved VP's charge into VN left a partial state**: VP 1.2 V, VN 0.5 V, nA drawn, for more
  than 6 us. Fix: pull VP to VSS and lift VN with a follower from VDD.
- **Outputs copied from the weak-inversion diode were slow and spread** (2.5-2.8% sigma, t_start about
  2 us): the PMOS mirror's error is multiplied by the core loop, 1/(1 - LG). Fix: the core flipped, the
  outputs copy the NMOS diode MB directly (IB_OTA 1.55%, IB_CMP 1.47% sigma, tt, 50 seeds).
- **Deep supply dips left a partial state that the detector does not see**: MP2's drain junctions couple
  VN up while VP comes back near VDD; at tt (0 V for 5 us) the output was 4.6 nA 11 us later. Fix: a
  second flag G2 set by a VDD rise through a 50 fF MIM. A replica gate on G's clearing path (5.6 nA drawn,
  t_start 2.27 us at ss_hot_low) and a capacitor on G itself (t_start 2.22 us at ss_cold) were tried
  first and dropped.
- **The kick follower ran out of headroom**: at W = 0.42 VN reached only G - Vtn, t_start 1.97 us at
  ss_hot_low. Fix: W = 1 (1.46 us).
- **Kit limit**: an nfet W = 0.42 L = 20 stops the simulation at ss ("Pclm is not positive"); the clearing
  devices use L = 16.
- **supply_dip missed with RESET at 80 cycles**: dip_code_step 15 counts at ss_cold and 8 at ff_hot (dip
  bench, signoff sim, 2026-12-23; the bias of first light gave 9 and 19). Cause: after the dip the next
  reading started before the bias (t_restart_us 1.2-1.5) and the OTA had recovered; at ss_cold the input
  had pumped iin to 1.5-1.7 V while the OTA was unpowered, and 800 ns of RESET left it 82 mV high. Fix:
  RESET of 250 cycles (2.5 us) in rtl/bt_seq.sv: dip_code_step 0 at tt, ss_cold and ff_hot. It costs
  1.7 us a reading in back-to-back readings and no current.

## bt_comparator
- **Triode MOS preamp loads.** Three nfet W=0.42 L=20 in series as each load gave tau = 115 ns and the
  output railed at 1.49 V. Cause: about 200 fF of channel capacitance per MOS resistor, and the top device
  saturated at full steering. Fix: poly loads.
- **Hysteresis in the gain stage made the residual worse** (5.7-7.9 ns against the 2 ns row, tt). Cause:
  in weak inversion the cross-coupled flip is slow and adds its own slope dependence. Fix: a plain mirror
  load, less charge on the high-impedance node X.
- **Power-down current 42 nA at ff_hot.** Cause: L = 0.15 um pfets in the PD inverter and the output
  inverter leaked about 21 nA each when off. Fix: L = 1 um and 0.5 um; 0.10 nA (cmp_slope, ff_hot).
- **Bench printed stale or empty per-slope figures.** Cause: ngspice does not expand `{$var}` inside vector
  names, and `let const.x` did not keep values across `destroy`. Fix: one block per slope, each value kept
  in a `set` variable; a failed measure now stops the deck with an error instead of printing a stale value.
- **Residual 2.65 ns against the 2 ns row** (cmp_slope: tt 2.65, ss_cold 2.59, ff_hot 2.66 ns; first cut,
  attempt 1). Cause: the node after the gain stage (about 10 fF) is charged from 0 V to its trip level
  (~0.55 V) by the gain stage's tail-limited current, a slope^-1/2-like term of 8-10 ns at 1 V/us.
- **Hysteresis gain stage, second try** (cross-coupled nfet loads, k = 1.5): residual 4.37 ns at tt. Cause:
  the state passes the fold slowly; the snap came 22-69 ns after the preamp crossed, later at slower
  slopes. Fix: dropped; a linear gain stage with a catch on X instead.
- **Catch gate on the mirror diode:** X rested at 0.17 V against a 0.7 V trip, and the catch's gate
  capacitance landed on X; residual 4.15 ns. Cause: the catch's Vgs nearly equals the mirror's. Fix: the
  catch gate is driven from a replica stack of the catch and trip devices.
- **Catch rest level too close to the trip** (replica current equal to the trip current): the comparator
  fired before the crossing on slow ramps (delay at 0.1 V/us = -0.5 ns). Cause: X reaches the trip along
  the catch's logarithmic curve before the stage balances. Fix: replica current at about 1/3 of the trip
  current; 1/2 still missed at ff_hot (2.0007 ns).
- **Narrow pfet current source:** a W=0.5 L=4 pfet as a half-current unit gave more current than meant at
  ss (narrow-width effect); W=1 L=8 stopped the simulation at ss ("Pclm is not positive", a model bin
  limit). Fix: W=1 L=4 units in series.
- **Slow trip stage after the catch** (residual still 2.5 ns): the charge-limited node moved from X to Y,
  loaded by a W=1/0.42 L=0.5 inverter. Fix: W=0.42 inverters after Y, L = 0.5 um only on devices that are
  off in power-down. Attempt 2 result: resid_ns 1.68 (tt), 1.48 (ss_cold), 1.46 ns (ff_hot), cmp_slope,
  `signoff sim signoff/baobab_tick.toml cmp_slope --corner X`, 2026-12-22.

- **res_xhigh_po loads swapped for res_high_po (L2).** At the same 790 kOhm the poly's capacitance
  (about 6 times per ohm) moved d_1 from 19.9 to 25.6 ns and the residual from 1.68 to 1.74 ns
  (cmp_slope, tt). Fix: W = 0.35 strips (least capacitance per ohm) and more preamp current.
- **Junction areas on every device (L1)** raised the residual from 1.74 to 1.93 ns (tt, scratch variant).
  Fix: the retune below.
- **Input capacitance 171 fF** with the W = 24 L = 4 pair (cmp_slope, tt, AC at balance) against the
  150 fF budget. Fix: 4 + 4 units W = 10 L = 2 (80 um2): 131 fF; offset sigma 1.90 mV (50 seeds, tt).
- **pfet_01v8 pair not possible**: half the lvt's mismatch per area, but it needs its tail node at 1.63 V
  at ss_cold, above the 1.62 V supply (op scratch run). Kept lvt.
- **Residual plateau at 1.6-2.0 ns** over about 40 scratch variants: the preamp's tanh-shaped exit from
  steering through its lag, and the charge on X and Y. Fix: 6 + 4 tail units, lvt mirror, catch and trip
  devices, a trip level under the OTA's balance (XM4N W = 1 L = 0.5): worst 1.81 ns over the 8 corners
  (schematic). A trip level above balance gave 2.0-2.3 ns; a Y cascode or larger trip currents did not
  help. The crossing ss_hot_low failed at 2.11 ns with an earlier variant (1.70 ns with the final sizes).

## layout: bt_comparator
- **met1.2 at L = 0.15**: the drawn source/drain via pads sat 0.12 um apart. Fix: L = 0.3 on the four such
  devices (the netlist with them).
- **Bare gate contacts under met1 minimum area (met1.6).** Fix: gate contacts on one side only, the bare
  ones widened.
- **nwell.2a notch at the pair's middle gap.** Fix: one n-well rectangle over each group of pfet rows.
- **First wiring: AP 28 fF, 10 fF between AP and AN on adjacent tracks, INN 24 fF**: resid 4.2 ns, cin
  168 fF extracted (tt). Fix: quiet nets or empty slots between coupled tracks, XM2A/B into the pair row,
  the INN strap in the pair's middle: 3.46 ns and 166 fF.
- **cmp_residual missed as drawn, attempt 1**: resid_ns 3.46 / 3.39 / 3.73 ns at tt / ss_cold / ff_hot
  against 2 ns (signoff run signoff/bt_comparator.toml, 2026-12-23); 3.31-4.38 ns at the crossings
  (signoff/crossings.toml). Cause: the stages after the preamp react to 9-16 fF of wiring on each node (the
  extracted tt netlist with its wiring capacitance removed gives 1.51 ns; doubling the preamp current
  3.31 ns, preamp and OTA 2.61 ns). Open; the locked rows are met with it (linearity 0.11% worst).
  Input capacitance extracted 149-174 fF against the 150 fF budget: pulling it under by pair area pushes the
  offset past 2 mV.
- **cmp_residual missed as drawn, attempt 2** (scratch runs of signoff's cmp_slope decks with the 116
  extracted wiring capacitors of the drawn cell added to the schematic: 3.41 / 3.36 / 3.68 ns, within
  0.05 ns of the extracted figures; 2026-12-23). Cause, found there: the stages after the preamp charge X,
  D2 and Y with a current that grows as S*t while the OTA is only partly steered, a 1/sqrt(S) term that
  c0 + c1/S cannot absorb; with no wiring on X, Y, Z, Z2 and D2 the floor is 1.88 ns (tt), and reshuffled
  tracks, a feedback latch, a bigger trip stage or other trip and catch levels gave 2.97-3.78 ns. An ideal
  second gain stage (gain 10, output limited to +-0.3 V) gives 1.06-1.48 ns with the full wiring. Its
  transistor version (a PMOS pair with a 0.25 uA tail and res_high_po loads, 3.09 uA in all at tt) gives
  0.77 / 1.26 / 1.95 ns, but its delay spread is 2.6 ns sigma (budget 1.5 ns, 30 seeds) and its delay
  about 100 ns; not drawn, not taken. Open.
- **Slow second stage, drawn (attempt 3, first tries).** A transistor second gain stage after the
  preamp with 2.4 MOhm loads and 0.25-0.4 uA (attempt 2's candidate family), drawn: 3.07 / 1.46 /
  2.52 ns (tt / ss_cold / ff_hot), and strip and tail sweeps gave -6 to +9 ns, the sign flipping
  between neighbouring strip counts and corners. Cause: the stage passes from following the ramp to
  stepping inside 0.1-1 V/us (its lag 70 to 50 ns), its on side sat in triode at rest, and the proxy of
  attempt 2 had left out 56 fF of the resistors' jumpers. Fix: a fast stage (0.70 MOhm loads, about
  1 uA, the current taken from the OTA, 4 units to 1, and the preamp, 6 to 5).
- **Preamp loads of ten strips** with the fast second stage: 5.6 ns at ff_hot_low and 2.6 ns at
  tt_rhi_clo (drawn). Cause: the steered side rests at 1.09 V and puts the pair in triode. Fix: eight
  strips (0.87 V): 0.94 and 1.26 ns.
- **Plain mirror tail on the second stage:** gain 4.7-6.0 over the corners, 2.13 ns at tt_rlo_chi.
  Fix: a tail degenerated by two poly strips, so that its current follows 1/R_poly like the loads:
  gain 5.2 at every corner, 1.62 ns.
- **OTA tail of 2 units behind the second stage:** 1.8-3.4 ns drawn over eight corners. Fix: 1 unit.
- **Larger second-stage pair or X-side devices, to win back mismatch:** 2.2-3.6 ns drawn, from the added
  gate charge on AP/AN and X. Not taken.
- **cmp_residual met as drawn, attempt 3**: resid_ns 1.34 / 1.64 / 1.12 ns at tt / ss_cold / ff_hot
  (signoff run signoff/bt_comparator.toml on a scratch copy of the layout folder, 2026-12-23), 0.94-1.62 ns
  at the five crossings (signoff sim signoff/crossings.toml cmp_slope). Left open: on the schematic
  alone it is 2.40 / 2.61 / 2.30 ns (signoff sim ... cmp_slope --schematic): the sizes were tuned with
  the drawn wiring in place, and the schematic misses what the wiring adds; the architecture's budgets
  for the comparator are missed by a little (offset sigma 2.09 mV over seeds 1-30 and 1.94 mV over
  1-60 against 2 mV; delay spread less the offset's share 1.56 / 1.70 ns against 1.5 ns; input
  capacitance 159 fF drawn against 150 fF, tt); d_1 went from 42 to 76 ns (tt), which b carries.

## bt_integrator
- **Mirror ratios set by width were wrong.** The kit's narrow-width effect gives a W=1 pfet 2.6x the
  current density of a W=10 one, so a "10x" folding source gave 0.98 uA instead of 2.5 uA, the fold nodes
  collapsed and IIN went to 10 V. Fix: every mirror built from identical unit instances.
- **Folding source in triode.** pfet |Vt| is about 1 V at L=4, so a cascode gate VPC of 0.64 V left the
  folding source 84 mV. Fix: a weaker VPC diode (composite L=24): VPC = 0.43 V, 0.24 V across the source.
- **NMOS mirror in triode** (0.097 V across N1 at 1.5 uA). Cause: W=1 L=4 too weak. Fix: W=3 L=3, also
  better for offset, and a VNC stack of L=24.
- **Gain 60.2 dB at VINT = 0.4 V, ff 70 C.** Cause: short NMOS cascodes (L=1). Fix: L=2; 68 dB.
- **m floating on the INTEG edge.** With all three switches switching at once, the gate edges pulled m to
  0.4 V, forward-biased S2's well (on VINT) and kicked IIN by -70 mV. Fix: S1 opens, then S3 closes, then
  S2 opens, with an antiphase dummy D2 on VINT.
- **S1 charge injection of -34 fC** (-34 mV at the start of the ramp). Fix: a half-size antiphase dummy D1
  on IIN; -3.5 fC (integ.sp, tt).
- **Reset settling 419 ns (tt), 449 ns (ff 70 C) to 0.5 mV** against the 400 ns of RESET (integ.sp,
  plain ngspice, nominal res and cap). Cause: the beta = 1 loop time constant is about 80 ns (Gm 35 uS into
  2.3 pF). Not fixed yet: the wakeup row is met at every corner (first against steady code within one
  count), but the budget of the plan is missed; options are a larger tail current or N_RST = 50.
- **Offset at 1 uA is 39 mV, not the 20 mV of the plan** (integ.sp, tt): Vd = I/Gm of about 30 mV plus a
  dynamic 9 mV while 0.3 pF on VINT is slewed. It is proportional to I, so it goes into b.
- **Large mirror units never started the OTA** (cross1u, tt, 50 seeds, 2026-12-23: no cmp edge in any
  run). Sizing the tail chain for mismatch with pfet W=2 L=8 and nfet W=4 L=8 units (55 pfet units on IB,
  about 7 pF; 19 nfet units on NB) left IB at 1.33 V and NB at 0 V 4 us after pd fell: the 250 nA from the
  bias slews 7 pF by 0.5 V in about 14 us. Fix: 8 um2 units (W=2 L=4) for every mirror, 500 nA into NB
  (XPA 2:4), and the folding sources on their own diode VPF (fed 500 nA from NB) instead of IB: IB carries
  7 units, NB 22, VPF 26; NB within 1% of final 2 us after pd falls (scratch settle deck, tt, seed 1), and
  the tail chain's ratio sigma stays near 2.5%.

## layout: bt_integrator
- **Tap contacts side by side (licon.2, 72 errors, KLayout and Magic).** Abutted generator rings of
  unequal height each brought their own contact row on the shared side, at different pitches. Fix: no
  contacts on the rings' left and right sides.
- **N-well spacing 0.95 um (nwell.2a).** The two folding rows face each other across a one-track channel.
  Fix: one n-well across both rows, 0.33 um past the rings at the ends.
- **Met3 too close to the MIM (capm.2b_a, capm.11, m3.3cd).** The IIN via3 sat 0.7 um from the plate, and
  the IIN track ran beside the wide VINT strap. Fix: via3 1.9 um from the plate, the VINT strap across the
  plate's full width, an empty slot below VINT.
- **Via2 on via2 (via2.2, met2.2).** The IIN strap's via2 landed 0.1 um from a switch stub's via2. Fix: the
  strap takes the stub's x when one is within 0.8 um.
- **Extraction overcount, not a drawing fault.** Magic's sky130A extraction adds 43.9 fF between the plates
  of a lone cap_mim_m3_1 22.21 x 22.21 (the kit cell extracted alone): met4 over met3 is counted under the
  cap, where the cap layer shields it. The extracted Cf reads about 4.4% high (a 0.5266 pC against 0.5037
  on the schematic, ramp, tt). Not fixed: the rows compare codes with crossing times and fit a/I + b, so
  they do not see Cf's value; the integrator's own row allows for it (signoff/bt_integrator.toml).
- **OTA internal nodes too long.** ramp at ss_cold: lin_err 0.148% on the schematic, 0.355% drawn, b
  +10.6 ns. Cause: 57-67 fF of wiring on T, F1 and F2 over four routing channels. The locked row (1%) is
  met; the 0.3% stretch row is not (first cut).
- **Second cut: OTA nodes short, linearity not better (l1).** Halving the wiring on T, F1 and F2 (57-67
  to 33-37 fF) left lin_err at ss_cold at 0.242% (0.2 ns step; first cut 0.238%). Cause: the loss is set by
  capacitance on the bias nodes (NB, VPF, VPC, VNC), not on the OTA's signal nodes (extracted netlist with
  groups of capacitors taken out). Fix: NB out of the pair's channel, the tail units in the pair rows, the
  folding rows facing each other, the switches under IIN and the MIM: 0.159% (0.2 ns step), 14,088 um2.
- **Gate stubs against switch stubs (met2 clash)** with the pair's gates leaving into the switch channel.
  Fix: channel 3 reads M - VINT VREF IIN; gate stubs may slide 0.3 um along the contact.

## Benches and co-simulation
- **The model bench took about 9 minutes a corner** (6 minutes of it in one deck holding the
  integrator in place at both 1 uA and 100 nA), and with its planted fault the signoff run took 24 min
  (signoff run in the project tree, 2026-12-23): CI would have passed its 30-minute budget. Cause:
  one matrix for two cores, stepped at the union of both instances' time steps. Fix: one deck for
  each current (integ_a.sp, integ_b.sp), model/bench.py runs two decks at a time: 2 min 43 s for tt
  and tt at 70 C together, figures within 0.004 points of the one-deck run (agree_pct 0.119 against
  0.116% at tt; err_pct 0.1757% both).
- **The split 1 uA deck ended too soon for a faulty core.** With integ_a.sp cut at 7.5 us, the planted
  fault cmp_bias_on_ota_line left vint at 1.49 V when rst fell at ss_cold, the ramp had not reached the
  trip level by the deck's end, the model bench stopped with "no falling crossing", and the faults check
  counted an error instead of a failed row (`bash .ci/run` on a clean clone, 2026-12-23, SIGNOFF FAIL).
  Fix: integ_a.sp runs 12.5 us like integ_b.sp (the two run side by side, so the wall time hardly moves).
- **ramp's 1 ns step moved lin_err by up to 0.1 points** (the same two netlists: 0.140 / 0.206% at 1 ns,
  0.238 / 0.242% at 0.2 ns, ss_cold, ramp.sp runs with the integrator drawn). Fix: 0.2 ns steps in ramp.sp
  (4 min 14 s at ss_cold).
- **The stability bench lost its first AC run**: the loop-gain lines read `ac1.*`, and in signoff's run
  the first AC plot is not named ac1 (no figures). Fix: keep `$curplot` after the first AC run and read
  that run's vectors through it.
- **Voltage injection alone overstates the margin**: on a behavioural two-pole loop with a 10 kOhm driver
  it gave 90.1 deg against the true 61.2 deg. Fix: voltage and current injection combined by Tian's
  formula (61.23 deg).
- **The sense node at 1000 V at t = 0 of the whole-circuit decks.** d_cosim drives every output 0 until its
  first evaluation, which comes after the operating point, so the operating point saw pd = rst = hold = 0:
  S1 open, the bias off, and 1 uA into 1 GOhm. The first readings of convert.sp then came 150 ns short
  (code 44 against 59). Fix: bt_seq_cosim gives pd, rst and hold inverted and the deck's bridge inverts
  them back, so the operating point sees SLEEP.
- **Sequencer flops not reset in simulation.** Verilator starts every flop at 0, and an asynchronous reset
  acts only on an edge, so a rst_n held low from t = 0 reset nothing and pd read 0. Fix: pd, rst and hold
  are kept inverted inside bt_seq, so that every flop resets to 0 and the all-zero state is SLEEP.
- **Crossing taken at the wake-up glitch.** cross1u.sp measured the first rising edge of cmp, which came
  while the comparator started (0.37 us). Fix: the edge is taken after the rst falling edge (td = trst).
- **Bias started from the operating point.** ramp.sp and cross1u.sp held pd low from t = 0, while the bias
  starts on a pd falling edge. Fix: pd falls at 0.1 us, as the sequencer drives it.
- **Too short a window at 10 nA.** wakeup.sp ran 130 us, and at ss_cold the second reading at 10 nA did not
  end in it, so the run gave no value (signoff run, 2026-12-22). Fix: 160 us.

- **The 100 MHz clock in transistors passed the 30-minute time-out.** With the clock through a
  sky130_fd_sc_hd__buf_4 and the cmp flop clocked (first cut of bt_drive), wakeup at ss_cold had not ended
  after 30 minutes (signoff sim, 2026-12-23), and convert at tt took 2 min 12 s. Cause: every clock edge
  cut the analog time step, over 190 us of simulated time. Fix: clk stays in the digital domain (a d_osc
  inside bt_macro_cosim; it reaches no analog pin of the core), the flop keeps loading cmp with its D input
  and its CLK held low: convert 23 s, wakeup at ss_cold 2 min 3 s.

## Rows missed at first light
- **mismatch: sigma/mean 1.62% against 1%** (cross1u, tt, 50 seeds; signoff run, 2026-12-22; sigma 9.6 ns
  on a mean of 593 ns). Not yet worked on: corners and mismatch come after first light (design review L4). The plan's mismatch
  budget (OTA and comparator offset 2 mV each, Gm and delay spread, Ron spread) sums to about 0.85%; the
  bias outputs' own spread (9.3% sigma, a tt_mm run on bt_bias) moves Gm and the comparator delay, which
  the budget did not count.
- **RESET too short for back-to-back readings.** With the plan's 40 cycles, the second and later readings
  at 10 nA ran 12 counts long at tt (wakeup.sp through d_cosim: 5044 then 5056) and about 30 counts long
  at ss_cold (a PWL version of the core bench), and the wakeup row read 66 then 67 at ss_cold, 1 uA.
  Cause: rst shorts the 0.5 V left on Cf and kicks iin down by about 80 mV; the OTA slews, then settles with
  a time constant of 76 ns (tt) to 87 ns (ss_cold), and after 400 ns v(iin) is still 0.6 mV (tt) to
  1.4 mV (ss_cold) low. When rst falls, the charge that brings iin back, (2 pF + Cin) times the residue, is
  taken from the signal, about 2.1 times the residue on vint. "6 time constants" of small-signal settling
  did not count the kick. Fix: RST_CYC = 80 in rtl/bt_seq.sv (PWL core bench: 2 ns between the first and
  second reading at 10 nA, tt and ss_cold; convert.sp, tt: five readings at 1 uA within 0.002 count). It
  costs no current and 400 ns a reading. The plan's N_RST of 40 is changed here.
- **The R2 settling figure looked at the wrong voltage.** v(iin) - v(vint) before rst falls shows only the
  charge on Cf, which resets fast (+12.5 uV after WAKE, -9.2 uV after RESET, tt). Fix: wakeup.sp also
  prints v(iin) - v(vref) there, against the level that WAKE reaches.
- **integ.sp: the 0.9 V slope measure caught the switch-opening dip** (integ.sp runs at tt). Fix:
  `td=20n` on the slope measures.
- **A false operating point in the integrator's AC deck** (a scratch deck, not committed): a 100 MOhm DC
  feedback path gave VINT 0.045 V and IIN 91 V. Fix: a 1 kH inductor as the DC path.
- **switch.sp tied the block's IB pin to 0 V.** With PD high the block's own PD device pulls IB to VDD, so
  the bench fought it (the PMOS mirrors fully on, current from VDD into the 0 V source). The switch figures
  did not move (1.7626 kOhm at tt, 15.476 kOhm at ss_cold, before and after), but the bench did not hold
  the block as it is held in power-down. Fix: IB left to the block.
- **The planted code-latency patch stopped applying** after RST_CYC changed on a line of its context, and
  the faults check gave ERROR (signoff run, 2026-12-22). Fix: the patch made again against the sequencer.
- **demo.sp printed ideal codes one low** at 500 nA and below: floor() of a whole number computed in
  floating point. Fix: floor(x + 1e-6).

## Corners and mismatch on the repaired schematic
- **mismatch, attempt 1 (first light): 1.62%** (above). Split at the review: integrator time sigma
  10.2 ns, comparator delay 2.4 ns; Gm spread about 14%, 9.3% from the bias outputs and about 10% from the
  integrator's single-unit mirrors.
- **mismatch, attempt 2: 1.15%** (cross1u, tt, 50 seeds, signoff sim, 2026-12-23, junction areas, wire
  loads and standard-cell drive in). The integrator's tail chain in 8 um2 units (pfet 2:4, nfet 2:16,
  interleaved). Split: t_int_ns sigma 6.37 ns, t_cmp_ns sigma 1.92 ns, reset level sigma 2.76 mV, v(iin)
  while integrating sigma 3.77 mV (about 11% of its 33 mV mean): the bias outputs' spread was left.
- **mismatch, attempt 3: 0.51%, met** (cross1u, tt, 50 seeds, signoff sim, 2026-12-23, schematic). The
  bias outputs' spread cut to about 1.5% (bias bench's mismatch run). Split: t_cross_ns sigma 2.90 ns on
  574.3 ns, t_int_ns sigma 2.55 ns, t_cmp_ns sigma 1.75 ns, reset level sigma 1.54 mV, v(iin) sigma
  1.81 mV. With the integrator and the comparator drawn and extracted: 0.57% (signoff run, below).

## Sequencer flow
- **`make -j 2` on the stock ORFS Makefile stopped at "No rule to make target .../2_1_floorplan.sdc"**: the
  step's side outputs have no rule of their own, so parallel make races them. Fix: one make job with
  two threads a tool (NUM_CORES = 2).
- **check_setup said cmp had no input delay** and the first synchroniser flop's D was unconstrained,
  although set_max_delay bounded it. Fix: `set_input_delay 0 -clock clk` on cmp, under the 2 ns
  `set_max_delay -ignore_clock_latency` and `set_false_path -hold`.

## Model product code
- **Two of 36 planted mistakes passed the first tests** (a scratch mutation run of model/, 2026-12-23):
  the complex-data test matched "complex" anywhere in the message, and the scratch folder's path held the
  word; and only bad files were checked for writing nothing. Fix: match the reader's own wording; a good
  read with a snapshot of its folder before and after. Then 36 of 36 were caught.
- **The synthetic ramp's uneven time grid ran backwards** (k*step*(1 + 0.3 sin k) is not monotonic), and
  crossing_time refused it. Fix: the steps are summed.

## Sequencer in SLEEP
- **Without signoff's .spiceinit (ngbehavior=hsa) the sleep deck read 19.3 nA instead of 17.4 nA** at
  ff_hot and ran 13 times slower. Fix: benches/seq_sleep.sh writes the same settings when run by hand.
- **seq_sleep at ss_cold read 72.8 nA, more than at ff_hot.** The kit's ss model of pfet_01v8_hvt at
  W 0.42, L 0.5 (in dlygate4sd3_1, the hold buffer on rst_n) gives vth -0.024 V at 0 C, so an off device
  carries 70 nA. Not fixed: the row stands at ff_hot, where it draws 0.045 nA; a block that uses that
  size at ss would meet the same artefact.

## Model bench
- **The comparator noise deck took its operating point with pd at its PWL value at t = 0 (vdd)**, so the
  comparator was off (gain 1e-10). Fix: `dc 0` on pd, the noise taken at the preamp output with INN at vthr.
- **The model's integ.sp stopped at 10.8 us**, before the 100 nA ramp reached vthr. Fix: 12.5 us.

## High range and over-range detector
- **The high range's reference came out at 2.1 uA instead of 1 uA** (op at tt, schematic, 2026-12-23):
  the copy of IB was W=2 L=0.5, whose short-channel threshold gave twice the W/L ratio's current, and
  every high-range unit ran at twice its size. Fix: W=3 L=1 (0.86 uA at tt).
- **With a tail-limited high range the detector never tripped** (RESET, DC sweep to 30 uA, tt,
  2026-12-23): with five folding units a side and four tail units, the sink was set by the tail
  (M- takes all of it) while the folding sources still fed the output branch, so F2 never fell.
  Fix: five tail units too, so the high range is folding-limited like the low range (I_fold < I_tail)
  and F2 collapses at the sink limit: trip in RESET 17.5 / 18.5 / 20 uA (ss_cold / tt / ff_hot).
- **Body of SR's C2-side nfet on C2 left C2's level to its body diode** (first cut): in the low range C2's
  only DC path was SRA's body diode to X; the operating point left C2 where gmin put it. Fix: the body on
  X (every junction on C2 reverse-biased or at zero). It was not the cause of the failure below.
- **The low range's 1 uA ramp came 62-95 ns early at ss_cold, extracted** (ramp, ss_cold, signoff sim,
  2026-12-23: lin_err_pct 3.96%, then 6.41%; schematic 0.09%): NB and VPF came up 0.5-1 us later than on
  the schematic with the new drawing's wiring, the OTA was still starved when hold fell at 3.1 us,
  v(iin) peaked at 1.44 V and was 78 mV high at the rst edge (OVR high). Fix: a start-up kick on NB
  while HOLD is high (a short copy of IB, ~2 uA, off in every reading): lin_err_pct 0.203% at ss_cold,
  extracted; wakeup at ss_cold code_step 0 with peak v(iin) 1.024 V (was 1.36 V in the landed design).
- **hi_parts_load missed on IIN, attempt 1** (switch, tt, extracted, 2026-12-23): the high-range parts
  add 125 fF to IIN with RNG low (38 fF to VINT) against 50 fF. Cause: IIN sees Cf2 in series with C2's
  capacitance to ground, and C2's nine MIM bottom plates alone carry ~84 fF to VSS (met3 over
  substrate, 12.4 aF/um2 and 41 aF/um of fringe in Magic's sky130A extraction), with SR's junctions
  and gates beside. No shield helps: one under C2 tied to VSS adds to it, to IIN moves the same
  capacitance onto IIN, to VINT puts it across Cf. Open: stands in signoff/pending with this figure.
- **The high range's sink fell short at ss_cold with the cell extracted** (`bash .ci/run` on a clean
  clone, 2026-12-23: stability printed no pm_deg, the int05_hi copy stuck at vint 0.554 V with v(iin)
  175 mV above vref; ramp_hi lin_err_pct 9.95%, the 10 uA edge 887 ns; both met on the schematic).
  Cause: the kit's models are binned by finger width (a bin edge at W = 7 um). The folding diode XPFH
  was drawn as two W=4 fingers and its copies, the folding units, as W=8 fingers, so the drawn mirror
  ratio crossed a bin and the folding current at ss_cold, 1.62 V came out below the 10 uA sink
  (F2 collapsed, 0.35 V). The schematic, with W=8 and W=16 devices, sat in one bin and hid it. Fix:
  XPFH drawn as one W=8 finger; the high-range mirrors written in the netlist as their drawn fingers.
  Extracted, ss_cold (signoff sim, 2026-12-23): stability pm_deg 75.9 with int05_hi at 0.50004 V;
  ramp_hi lin_err_pct 0.398%.
- **The in-circuit range ratio misses 1% at ff_hot** (signoff sim signoff/baobab_tick.toml ramp_hi,
  extracted, 2026-12-23: a / a_lo 9.930 / 10.001 / 9.814 at tt / ss_cold / ff_hot against 9.9-10.1;
  the capacitors alone, switch's cap_ratio, 9.961 / 9.963 / 9.952). The low range's a carries more
  than a tenth of the high range's beyond Cf: a charge that counts once per reading weighs ten times
  more against 1 pF than against 10 pF. Measured share: the sense mirror's 2 pF on IIN through the
  OTA's finite gain, 0.7% at ff_hot (0.2 pF in its place: a_lo 0.4725 against 0.4759 pC, scratch
  deck, same day). The rest (about 1.2%) is not yet accounted for. Open: signoff/pending.
- **The detector lets go in the high range's RESET above ~2.2x full scale** (detector bench, schematic,
  tt / ss_cold / ff_hot, 2026-12-23): OVR is high only from 1.84-2.2x (tt), 1.48-1.9x (ss_cold) and
  2.33-3.7x (ff_hot); above that VO rises to ~1.95 V and XP4H (gate VPCH) conducts backwards from VO
  into F2, which lifts F2 and clears DET; OVR comes back in INTEG ~370 ns after the rst edge. Near the
  trip, with F2 part-way down, DET's NOR conducts through both sides and draws up to 0.33 uA against
  the 0.2 uA budget. Not fixed: signoff/pending.
