* bt_comparator: continuous-time comparator of baobab-tick (sky130A, 1.62-1.98 V).
* OUT rises when INN falls below INP (core: INP = VTHR 0.5 V, INN = VINT ramping down).
* IB: the bias sinks 250 nA out of this pin; PD high: every branch off, OUT low.
*
* Chain: resistor-loaded PMOS preamp (gain ~8, tau ~13 ns, linear loads) -> PMOS OTA with NMOS
* mirror into node X -> trip stage (copy of a replica nfet against 0.25 uA) -> three inverters.
* X is caught from below: XMC passes part of the D2 diode current into X while the OTA is steered
* away, so X rests about 0.1 V under the trip level instead of at 0 V and needs ~6x less charge
* after the crossing (the charge term went as slope^-1/2). XMC only diverts the OTA's own tail
* current (2*I(XMC) = I(M2A) - I(M2B)): no static current, and it stops conducting exactly at the
* OTA's balance point. Its gate VC is a replica stack (XMCR + XM4R at ~0.08 uA) of XMC and of the
* trip device XM4N, so the rest level tracks the trip level over corners (ratios only).
* Budget at tt: IB diode 0.25 + preamp 1.25 + OTA 1.25 + VC replica 0.08 = 2.84 uA before firing;
* after firing the trip stage adds 0.25 uA (X high).
* Offset sigma (pair 1.57 mV, OTA pair W=2 L=1 ~11 mV / 8, mirror) ~2.1 mV from the kit's
* mismatch coefficients; not yet checked with tt_mm.
.subckt bt_comparator VDD VSS INP INN OUT PD IB

* --- power-down control ---
XMPDN PDB PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1    $ PDB = !PD; L=1: an L=0.15 pfet leaks ~20 nA off at ff_hot
XMPDP PDB PD VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1

* --- bias: input diode, mirrored 1:5 (preamp), 1:5 (OTA), 1:1 (trip stage), ~1:1/3 (catch replica) ---
XMB  IB IB  VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4    $ unit: 250 nA; L=4 for output resistance
XMBO IB PDB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 $ PD: pulls the bias line to VDD, all tails off

* --- preamp: PMOS pair at CM 0.5 V, 1.25 uA tail, linear (poly) loads ---
XMT1A T1 IB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4    $ tail, 5 units = 1.25 uA
XMT1B T1 IB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4
XMT1C T1 IB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4
XMT1D T1 IB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4
XMT1E T1 IB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4
XM1P AP INP T1 VDD sky130_fd_pr__pfet_01v8_lvt W=24 L=4 AD=3.5 AS=3.5 PD=26 PS=26 $ lvt: T1 ~1.13 V, tail keeps headroom at 1.62 V; WL=96 for 1.57 mV
XM1N AN INN T1 VDD sky130_fd_pr__pfet_01v8_lvt W=24 L=4 AD=3.5 AS=3.5 PD=26 PS=26 $ separate unit, matched to XM1P
XRLA AP VSS VSS sky130_fd_pr__res_xhigh_po W=0.35 L=108  $ ~790 k: gain gm*R ~8, CM 0.5 V; linear, so the preamp never rails
XRLB AN VSS VSS sky130_fd_pr__res_xhigh_po W=0.35 L=108  $ res_high_po of this value: ~300 um2 and ~15 fF per node (tau x2)

* --- gain stage: PMOS OTA, 1.25 uA tail, NMOS mirror; X rises when AN > AP ---
XMT2A T2 IB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4    $ tail, 5 units = 1.25 uA: gm sets the charge term
XMT2B T2 IB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4
XMT2C T2 IB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4
XMT2D T2 IB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4
XMT2E T2 IB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4
XM2A D2 AN T2 VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=1 AD=0.3 AS=0.3 PD=3 PS=3 $ W=2: less load on AP/AN (tau 15 -> 13 ns) and on X
XM2B X  AP T2 VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=1 AD=0.3 AS=0.3 PD=3 PS=3
XM3A D2 D2 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 AD=0.3 AS=0.3 PD=2.6 PS=2.6  $ mirror
XM3B X  D2 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 AD=0.3 AS=0.3 PD=2.6 PS=2.6
XMXO X  PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.12 PD=1.4        $ PD: holds X low

* --- catch on X: X rests at VC - Vgs(XMC) ~ trip - 0.1 V while the OTA is steered away ---
XMC  D2 VC X VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5     $ small: its Cgs sits on X
XMBC VC IB VBC VDD sky130_fd_pr__pfet_01v8 W=1 L=4          $ three units in series: ~0.08 uA (W=1 L=8 has no valid bin at ss);
XMBD VBC IB VBD VDD sky130_fd_pr__pfet_01v8 W=1 L=4
XMBE VBD IB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4          $ 0.125 uA let X rise to the trip before the balance (early firing at slow S)
XMCR VC VC VR VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5     $ replica of XMC
XM4R VR VR VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=1        $ replica of XM4N at ~1/3 of its trip current: margin ~nUt*ln3

* --- trip stage: XM4N against 0.25 uA, then three inverters ---
XMT3 Y IB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4                                   $ 1 unit = 0.25 uA, flows only after firing
XM4N Y X VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=1 AD=0.15 AS=0.15 PD=1.6 PS=1.6  $ small gate on X
XMYO Y PDB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 AD=0.12 PD=1.4             $ PD: Y high, so OUT low
XM6P Z Y VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5       $ small: Y is charged by 0.25 uA; off in PD: L=0.5 for leakage at ff_hot
XM6N Z Y VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15      $ on in PD: minimum L, least load on Y
XM7P Z2 Z VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15     $ on in PD
XM7N Z2 Z VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5      $ off in PD: L=0.5
XM5P OUT Z2 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 AD=0.29 AS=0.29 PD=2.6 PS=2.6  $ L=0.5: off-leakage (ff_hot); drives 10 fF in ~1 ns
XM5N OUT Z2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 AD=0.12 AS=0.12 PD=1.4 PS=1.4
.ends bt_comparator
