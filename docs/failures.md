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
