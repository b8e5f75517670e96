* bt_comparator: continuous-time comparator of baobab-tick (sky130A, 1.62-1.98 V).
* OUT rises when INN falls below INP (core: INP = VTHR 0.5 V, INN = VINT ramping down).
* IB: the bias sinks 250 nA out of this pin; PD high: every branch off, OUT low.
*
* Chain: resistor-loaded PMOS preamp (1.25 uA, 0.70 MOhm loads) -> second PMOS stage (~1.0 uA
* from a degenerated tail, 0.70 MOhm loads, gain ~5) -> PMOS OTA (0.25 uA) with NMOS mirror into
* node X -> trip stage (XM4N against 0.25 uA) -> three inverters.
* Why the second stage: with the drawn wiring on X, D2 and Y (9-16 fF each), an OTA driven straight
* from the preamp is only partly steered when X reaches its trip level, and the charge it then moves
* grows as S*t: a 1/sqrt(S) delay term that c0 + c1/S cannot absorb (3.4-3.7 ns of residual drawn,
* doc/failures.md). The second stage steers the OTA fully first. It is fast (0.70 MOhm loads,
* ~1 uA) rather than slow: a slow stage (2.4 MOhm loads, 0.25-0.4 uA) passes from following the
* ramp to stepping within 0.1-1 V/us, and its lag bent the delay line by -6 to +9 ns, the sign
* changing between corners and strip counts (scratch runs, doc/failures.md). Its current comes from
* the OTA (4 units -> 1) and the preamp (6 -> 5). At rest (INN at vref, everything steered) no
* stage should sit in triode: the preamp's full swing stays 0.22-0.26 V under its pair's source,
* the second stage's 17-150 mV (op, tt/ss_cold/ff_hot); deeper, the residual swung by several ns
* between corners (see the loads).
* X is caught from below: XMC passes part of the D2 diode current into X while the OTA is steered
* away, so X rests below the trip level instead of at 0 V and needs less charge after the crossing.
* XMC only diverts the OTA's own tail current (2*I(XMC) = I(M2A) - I(M2B)): no static current. Its
* gate VC is a replica stack (XMCR + XM4R at ~0.08 uA) of XMC and of the trip device XM4N, so the
* rest level tracks the trip level over corners (ratios only). Mirror, catch and trip devices are
* all nfet_01v8_lvt, so the balance level D2 and the trip level track each other too.
* Budget at tt: IB diode 0.25 + preamp 1.25 + second stage ~1.0 + OTA 0.25 + VC replica 0.08:
* 2.85 uA before firing (cmp_slope ivdd_ua, drawn, tt; 2.71-3.03 over tt, ss_cold, ff_hot, the
* second stage's current following 1/R_poly); after firing the trip stage adds 0.25 uA (X high).
* Input: 4 + 4 pair units (W=10 L=2 each, drawn as two fingers round a shared drain) in common
* centroid; the pair alone: 10.89 mV um / sqrt(80 um2) * sqrt(2) = 1.72 mV of offset sigma.
* Figures (cmp_slope, 2026-12-23): residual drawn (signoff/bt_comparator.toml) 1.34 / 1.64 / 1.12 ns
* at tt / ss_cold / ff_hot, 0.94-1.62 ns at the five crossings; schematic 2.40 / 2.61 / 2.30 ns
* (it leans on the drawn wiring: open). Mismatch, drawn, tt: offset sigma 2.09 mV and delay at
* 1 V/us less the offset's share 1.56 ns sigma over seeds 1-30, 1.94 mV and 1.70 ns over 1-60,
* against 2 mV and 1.5 ns (open). Input capacitance 129 fF schematic, 159 fF drawn (tt). d_1 76 ns
* drawn, 41 ns schematic (tt).
* L >= 0.3 everywhere: at L = 0.15 the drawn source and drain via pads sit 0.12 um apart (met1.2).
* All devices carry junction areas: one finger AD = AS = W x 0.29, PD = PS = 2(W + 0.29); the
* two-finger devices their real strips (each W_finger x 0.29 and 2(W_finger + 0.29)).
* Layout (layout/bt_comparator.tcl) adds four pair dummies, all terminals on VDD (dropped by LVS).
.subckt bt_comparator VDD VSS INP INN OUT PD IB

* --- power-down control ---
XMPDN PDB PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42   $ PDB = !PD; L=1: short pfets leak ~20 nA off at ff_hot
XMPDP PDB PD VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42

* --- bias: input diode, mirrored 1:5 (preamp), ~1:4 degenerated (second stage), 1:1 (OTA), 1:1 (trip),
* ~1:1/3 (catch replica) ---
XMB  IB IB  VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4 AD=0.29 AS=0.29 PD=2.58 PS=2.58       $ unit: 250 nA; L=4 for output resistance
XMBO IB PDB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 $ PD: pulls the bias line to VDD, all tails off

* --- preamp: PMOS pair at CM 0.5 V, 1.25 uA tail, linear (poly) loads ---
XMT1A T1 IB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4 AD=0.29 AS=0.29 PD=2.58 PS=2.58   $ tail, 5 units = 1.25 uA
XMT1B T1 IB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XMT1C T1 IB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XMT1D T1 IB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XMT1E T1 IB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4 AD=0.29 AS=0.29 PD=2.58 PS=2.58
* Pair: pfet_01v8_lvt (T1 ~1.08 V keeps tail headroom at 1.62 V; a pfet_01v8 pair needs T1 = 1.63 V
* at ss_cold). 80 um2 a side: 1.72 mV sigma; a W=24 L=4 pair (96 um2) loaded INN with 171 fF.
* L=2 rather than 4 at the same area: weaker inversion (gm/Id 19 against 17, more gain) and less
* gate-source charge (gate 126 fF against 163 fF for 72 um2 at balance).
XM1P0 AP INP T1 VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=2 AD=1.45 AS=2.9 PD=10.58 PS=21.16  $ A unit (INP); drain between its two fingers
XM1P1 AP INP T1 VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=2 AD=1.45 AS=2.9 PD=10.58 PS=21.16
XM1P2 AP INP T1 VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=2 AD=1.45 AS=2.9 PD=10.58 PS=21.16
XM1P3 AP INP T1 VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=2 AD=1.45 AS=2.9 PD=10.58 PS=21.16
XM1N0 AN INN T1 VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=2 AD=1.45 AS=2.9 PD=10.58 PS=21.16  $ B unit (INN, vint): separate instances, one mismatch draw each
XM1N1 AN INN T1 VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=2 AD=1.45 AS=2.9 PD=10.58 PS=21.16
XM1N2 AN INN T1 VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=2 AD=1.45 AS=2.9 PD=10.58 PS=21.16
XM1N3 AN INN T1 VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=2 AD=1.45 AS=2.9 PD=10.58 PS=21.16
* Loads: res_high_po, whose model keeps its temperature coefficient in ngspice (design review L2).
* Eight strips of 86.6 um a side (0.70 MOhm at tt): 0.44 V of common mode, and 0.87 V on the
* side that takes the whole tail at rest, under T1 (~1.08 V) less the pair's saturation voltage;
* ten strips (1.09 V at rest) put the pair in triode there, and the drawn residual at ff_hot_low
* went to 5.6 ns. W=0.35 (least capacitance per ohm); an even count puts both ends of each
* resistor at the top of the drawn block.
XRLA1 AP RA1 VSS sky130_fd_pr__res_high_po W=0.35 L=86.6
XRLA2 RA1 RA2 VSS sky130_fd_pr__res_high_po W=0.35 L=86.6
XRLA3 RA2 RA3 VSS sky130_fd_pr__res_high_po W=0.35 L=86.6
XRLA4 RA3 RA4 VSS sky130_fd_pr__res_high_po W=0.35 L=86.6
XRLA5 RA4 RA5 VSS sky130_fd_pr__res_high_po W=0.35 L=86.6
XRLA6 RA5 RA6 VSS sky130_fd_pr__res_high_po W=0.35 L=86.6
XRLA7 RA6 RA7 VSS sky130_fd_pr__res_high_po W=0.35 L=86.6
XRLA8 RA7 VSS VSS sky130_fd_pr__res_high_po W=0.35 L=86.6
XRLB1 AN RB1 VSS sky130_fd_pr__res_high_po W=0.35 L=86.6
XRLB2 RB1 RB2 VSS sky130_fd_pr__res_high_po W=0.35 L=86.6
XRLB3 RB2 RB3 VSS sky130_fd_pr__res_high_po W=0.35 L=86.6
XRLB4 RB3 RB4 VSS sky130_fd_pr__res_high_po W=0.35 L=86.6
XRLB5 RB4 RB5 VSS sky130_fd_pr__res_high_po W=0.35 L=86.6
XRLB6 RB5 RB6 VSS sky130_fd_pr__res_high_po W=0.35 L=86.6
XRLB7 RB6 RB7 VSS sky130_fd_pr__res_high_po W=0.35 L=86.6
XRLB8 RB7 VSS VSS sky130_fd_pr__res_high_po W=0.35 L=86.6

* --- second stage: PMOS pair on AP/AN, ~1.0 uA degenerated tail, poly loads; NA rises when AN > AP ---
* Tail: ten fingers W=4 L=1 (W/L 4, 16 times the diode XMB's) over two strips (0.17 MOhm): the
* current goes as dVgs/R_poly, so the swing tail x R_load keeps to a ratio of poly: rest swing
* 0.64-0.71 V a side and gain 5.2 at tt, ss_cold and ff_hot (op, schematic), against 0.63-0.76 V and
* 4.7-6.0 from four plain units; drawn, the res-low crossing tt_rlo_chi went from 2.13 to 1.62 ns.
XMT4A T4 IB T4S VDD sky130_fd_pr__pfet_01v8 W=4 L=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58   $ ten fingers of one drawn device
XMT4B T4 IB T4S VDD sky130_fd_pr__pfet_01v8 W=4 L=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58
XMT4C T4 IB T4S VDD sky130_fd_pr__pfet_01v8 W=4 L=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58
XMT4D T4 IB T4S VDD sky130_fd_pr__pfet_01v8 W=4 L=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58
XMT4E T4 IB T4S VDD sky130_fd_pr__pfet_01v8 W=4 L=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58
XMT4F T4 IB T4S VDD sky130_fd_pr__pfet_01v8 W=4 L=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58
XMT4G T4 IB T4S VDD sky130_fd_pr__pfet_01v8 W=4 L=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58
XMT4H T4 IB T4S VDD sky130_fd_pr__pfet_01v8 W=4 L=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58
XMT4I T4 IB T4S VDD sky130_fd_pr__pfet_01v8 W=4 L=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58
XMT4J T4 IB T4S VDD sky130_fd_pr__pfet_01v8 W=4 L=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58
XRS1 VDD RS1 VSS sky130_fd_pr__res_high_po W=0.35 L=86.6
XRS2 RS1 T4S VSS sky130_fd_pr__res_high_po W=0.35 L=86.6
* Pair: W=8 L=1 (two fingers W=4 round the drain; 8 um2, ~5.4 mV sigma, /7.6 at the input): a
* W=6 L=0.5 pair added 1.0 mV to the preamp pair's 1.72 mV. Its gates load AP and AN: W=12 L=1
* slowed the preamp and raised the drawn residual to 2.2 ns (ss_cold).
XM8A NA AP T4 VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=1 AD=1.16 AS=2.32 PD=8.58 PS=17.16
XM8B NP AN T4 VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=1 AD=1.16 AS=2.32 PD=8.58 PS=17.16
* Loads: eight strips a side (0.70 MOhm): 0.64-0.71 V of full swing a side, which leaves the on
* side (gate AN at 0 V at rest) 17-150 mV from triode; with a plain 1.25 uA tail (0.87 V of swing)
* the drawn residual at tt_rhi_clo went to -2.8 ns. In PD the loads hold NA and NP at VSS.
XRQA1 NA QA1 VSS sky130_fd_pr__res_high_po W=0.35 L=86.6
XRQA2 QA1 QA2 VSS sky130_fd_pr__res_high_po W=0.35 L=86.6
XRQA3 QA2 QA3 VSS sky130_fd_pr__res_high_po W=0.35 L=86.6
XRQA4 QA3 QA4 VSS sky130_fd_pr__res_high_po W=0.35 L=86.6
XRQA5 QA4 QA5 VSS sky130_fd_pr__res_high_po W=0.35 L=86.6
XRQA6 QA5 QA6 VSS sky130_fd_pr__res_high_po W=0.35 L=86.6
XRQA7 QA6 QA7 VSS sky130_fd_pr__res_high_po W=0.35 L=86.6
XRQA8 QA7 VSS VSS sky130_fd_pr__res_high_po W=0.35 L=86.6
XRQP1 NP QP1 VSS sky130_fd_pr__res_high_po W=0.35 L=86.6
XRQP2 QP1 QP2 VSS sky130_fd_pr__res_high_po W=0.35 L=86.6
XRQP3 QP2 QP3 VSS sky130_fd_pr__res_high_po W=0.35 L=86.6
XRQP4 QP3 QP4 VSS sky130_fd_pr__res_high_po W=0.35 L=86.6
XRQP5 QP4 QP5 VSS sky130_fd_pr__res_high_po W=0.35 L=86.6
XRQP6 QP5 QP6 VSS sky130_fd_pr__res_high_po W=0.35 L=86.6
XRQP7 QP6 QP7 VSS sky130_fd_pr__res_high_po W=0.35 L=86.6
XRQP8 QP7 VSS VSS sky130_fd_pr__res_high_po W=0.35 L=86.6

* --- gain stage: PMOS OTA, 0.25 uA tail, NMOS mirror; X rises when NA > NP ---
XMT2A T2 IB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4 AD=0.29 AS=0.29 PD=2.58 PS=2.58   $ 1 unit: steered fully by the second stage; 2 units gave 1.8-3.4 ns drawn (eight corners)
* Gates on the second stage's outputs: their offset counts /(7.6 x 5.2) statically, but at 1 V/us it is
* crossed while NA - NP still slews, so it moves the delay by Vos/slew: W=3 L=1 (3 um2).
XM2A D2 NA T2 VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=1 AD=0.87 AS=0.87 PD=6.58 PS=6.58
XM2B X  NP T2 VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=1 AD=0.87 AS=0.87 PD=6.58 PS=6.58
XM3A D2 D2 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=2 AD=0.29 AS=0.29 PD=2.58 PS=2.58   $ mirror; lvt: D2 ~0.5 V leaves XM2B headroom below T2
XM3B X  D2 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=2 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XMXO X  PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42  $ PD: holds X low

* --- catch on X: X rests at VC - Vgs(XMC), below the trip level, while the OTA is steered away ---
XMC  D2 VC X VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58      $ small: its Cgs sits on X
XMBC VC IB VBC VDD sky130_fd_pr__pfet_01v8 W=1 L=4 AD=0.29 AS=0.29 PD=2.58 PS=2.58       $ three units in series: ~0.08 uA (W=1 L=8 has no valid bin at ss)
XMBD VBC IB VBD VDD sky130_fd_pr__pfet_01v8 W=1 L=4 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XMBE VBD IB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XMCR VC VC VR VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58     $ replica of XMC
XM4R VR VR VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58     $ replica of XM4N at ~1/3 of its trip current

* --- trip stage: XM4N against 0.25 uA, then three inverters ---
XMT3 Y IB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4 AD=0.29 AS=0.29 PD=2.58 PS=2.58              $ 1 unit = 0.25 uA, flows only after firing
* W=1 L=0.5 lvt: trip level ~0.49 V at 0.25 uA, now ~30 mV above the OTA's balance level (D2 0.46 V
* at tt with its 0.25 uA tail; X rests at 0.41 V on the catch): the second stage steers the OTA
* fully, so X crosses it at the OTA's whole current. (Fed straight from the preamp, a trip above
* balance gave 2.0-2.3 ns of residual.) W=1 L=1 here and on XMC and the replicas (with the
* second-stage pair at L=2), for the delay spread, added charge on X and AP/AN: 3.3 ns drawn (tt).
XM4N Y X VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XMYO Y PDB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.3 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42  $ PD: Y high, so OUT low
XM6P Z Y VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42     $ small: Y is charged by 0.25 uA; off in PD: L=0.5 for leakage at ff_hot
XM6N Z Y VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42     $ on in PD: short L, little load on Y
XM7P Z2 Z VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.3 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42   $ on in PD
XM7N Z2 Z VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42    $ off in PD: L=0.5
XM5P OUT Z2 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58          $ L=0.5: off-leakage (ff_hot); drives the flop's D and the wire in ~1 ns
XM5N OUT Z2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
.ends bt_comparator
