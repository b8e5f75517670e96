* bt_integrator - baobab-tick charge-sensitive integrator
* NMOS-input folded-cascode OTA, 1 pF MIM feedback capacitor IIN-VINT, T reset switch.
* Ports: VDD VSS VREF IIN VINT VO RST HOLD PD IB
*   VO   : the OTA output. bt_core joins it to VINT; both loops (reset, integrate) close through that
*          join outside this cell, so a bench can break them there (stability bench, design review R8).
*   IB   : bt_bias sinks 250 nA from the reference diode here; every OTA current is mirrored from it.
*   RST  : 1 closes S1 (IIN-m) and S2 (m-VINT).  HOLD : with RST low or HOLD high S3 (m-VREF) is closed.
*   PD   : 1 pulls every bias node to its off rail; the OTA draws nothing (the switches still work).
* Current into IIN makes VINT fall at I/Cf; the output sinks the input current.
* Currents (tt): tail 4 uA, folding sources 3 uA a side (1 uA in each folded branch at balance),
* tail reference 0.5 uA, folding diode 0.5 uA, cascode biases 0.125 uA each, reference diode 0.25 uA
* (sunk by bt_bias): about 7.5 uA.
* Mismatch (design review R6, architecture "Budgets"): the tail current sets Gm, and b ~ [Cf +
* C_L(1 + C_in/Cf)]/Gm, so the tail's chain of mirrors is built from several unit devices, 8 um2 each
* (pfet and nfet W=2 L=4; pair sigma 4.6% for the pfet at 125 nA and 3.0% for the nfet at 250 nA, op
* runs of 60 unit pairs with the kit's mismatch at tt, 2026-12-23): XPB:XPA 2:4 ~2.8%, XNB:XNT 2:16
* ~1.6%, ~3.3% through the chain (budget 4% with the bias). In the layout XPA and XPB interleave;
* the tail units sit in the pair rows and XNB in the row above, not at their centroid.
* Larger units (W=2 L=8, W=4 L=8) put 7 pF on IB and did not start within the wake-up (doc/failures.md).
* Every MOS has junction areas (one finger: AD = AS = W x 0.29 um, PD = PS = 2(W + 0.29) um).

.subckt bt_integrator VDD VSS VREF IIN VINT VO RST HOLD RNG PD IB OVR

* ---------------------------------------------------------------- logic (VDD/VSS levels)
* L = 0.5 um everywhere: leakage at ff 70 C stays in the pA range, speed (ns) is ample.
XIH1  HOLDB HOLD VSS  VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42  ; HOLDB = !HOLD; minimum width
XIH2  HOLDB HOLD VDD  VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26  ; 2x the nfet: pfet mobility
XIR1  RSTB RST  VSS  VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42  ; RSTB = !RST
XIR2  RSTB RST  VDD  VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26  ; 2x the nfet
* Order on the INTEG edge (RST falls): S1 opens (G1), then S3 closes (G3), then S2 opens (G2).
* m is never left floating: while S1 opens, S2 ties it to VINT; while S2 opens, S3 holds it at VREF.
* (With all three open at once the gate edges pulled m to 0.4 V, forward-biased S2's well (VINT)
* and kicked IIN by -70 mV.)  G1 -> G3 -> G2 spacing is ~1 ns and ~3 ns (tt).  On the RESET edge the
* order reverses; that edge is not critical.
XIG1  G1   RSTB VSS  VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58  ; G1 = RST, S1 gate: drives S1 (W=16) in ~1 ns
XIG2  G1   RSTB VDD  VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 AD=0.58 AS=0.58 PD=4.58 PS=4.58  ; 2x the nfet
XNA1  G3   G1   NA   VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.5 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26  ; G3 = !(G1 & HOLDB) = !RST | HOLD; two in series: 2x width
XNA2  NA   HOLDB VSS  VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.5 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26  ; series nand device
XNA3  G3   G1   VDD  VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 AD=0.58 AS=0.58 PD=4.58 PS=4.58  ; drives S3 (W=24)
XNA4  G3   HOLDB VDD  VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 AD=0.58 AS=0.58 PD=4.58 PS=4.58  ; drives S3 (W=24)
XID1  G1B  G1   VSS  VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42  ; slow stage (L=2): S2 opens ~3 ns after S3 closed
XID2  G1B  G1   VDD  VDD sky130_fd_pr__pfet_01v8 W=0.42 L=2 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42  ; slow stage
XID3  G2   G1B  VSS  VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58  ; G2 = RST (late), S2 gate (W=24)
XID4  G2   G1B  VDD  VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 AD=0.58 AS=0.58 PD=4.58 PS=4.58  ; 2x the nfet
XIE1  G1D  G1   VSS  VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42  ; G1D = !G1, S1 dummy gate (W=8)
XIE2  G1D  G1   VDD  VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58  ; rising edge of the dummy gate as fast as S1 falls
XID5  G2B  G2   VSS  VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42  ; G2B = !G2, S2 dummy gate (W=12)
XID6  G2B  G2   VDD  VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 AD=0.29 AS=0.29 PD=2.58 PS=2.58  ; as XIE2
XIP1  PDB  PD   VSS  VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42  ; PDB = !PD
XIP2  PDB  PD   VDD  VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26  ; 2x the nfet
* Range logic. RNG = 1 selects the high range (Cf + Cf2). GR and RNGB drive SR; EN = RNG & !PD turns
* the high-range OTA units on; the high-range reset sections follow G1-G3 while RNG is high.
XIG5   RNGB  RNG   VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42  ; RNGB = !RNG
XIG6   RNGB  RNG   VDD   VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26  ; 2x the nfet
XIG7   GR    RNGB  VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42  ; GR = RNG, buffered: SR's nfet gates, SRM's gate
XIG8   GR    RNGB  VDD   VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26  ; 2x the nfet
XEN1   ENB   RNG   NE    VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.5 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26  ; ENB = !(RNG & PDB); two in series: 2x width
XEN2   NE    PDB   VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.5 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26  ; series nand device
XEN3   ENB   RNG   VDD   VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26  ; nand pull-up
XEN4   ENB   PDB   VDD   VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26  ; nand pull-up
XEN5   EN    ENB   VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42  ; EN = RNG & !PD
XEN6   EN    ENB   VDD   VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26  ; 2x the nfet
XH1A   G1H   G1    NH1   VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.5 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26  ; G1H = !(G1 & GR): gate of the high-range section S1H (pfet, on when low)
XH1B   NH1   GR    VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.5 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26  ; series nand device
XH1C   G1H   G1    VDD   VDD  sky130_fd_pr__pfet_01v8 W=2 L=0.5 AD=0.58 AS=0.58 PD=4.58 PS=4.58  ; pulls S1H's gate up within ~1 ns
XH1D   G1H   GR    VDD   VDD  sky130_fd_pr__pfet_01v8 W=2 L=0.5 AD=0.58 AS=0.58 PD=4.58 PS=4.58  ; nand pull-up
XH2A   G2H   G2    NH2   VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.5 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26  ; G2H = !(G2 & GR): gate of the high-range section S2H (pfet, on when low)
XH2B   NH2   GR    VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.5 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26  ; series nand device
XH2C   G2H   G2    VDD   VDD  sky130_fd_pr__pfet_01v8 W=2 L=0.5 AD=0.58 AS=0.58 PD=4.58 PS=4.58  ; pulls S2H's gate up within ~1 ns
XH2D   G2H   GR    VDD   VDD  sky130_fd_pr__pfet_01v8 W=2 L=0.5 AD=0.58 AS=0.58 PD=4.58 PS=4.58  ; nand pull-up
XH3A   G3H   G3    NH3   VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.5 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26  ; G3H = !(G3 & GR): gate of the high-range section S3H (pfet, on when low)
XH3B   NH3   GR    VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.5 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26  ; series nand device
XH3C   G3H   G3    VDD   VDD  sky130_fd_pr__pfet_01v8 W=2 L=0.5 AD=0.58 AS=0.58 PD=4.58 PS=4.58  ; pulls S3H's gate up within ~1 ns
XH3D   G3H   GR    VDD   VDD  sky130_fd_pr__pfet_01v8 W=2 L=0.5 AD=0.58 AS=0.58 PD=4.58 PS=4.58  ; nand pull-up

* ---------------------------------------------------------------- bias (from IB)
* Mirrors are built from identical unit devices (pfet W=2 L=4, nfet W=2 L=4, 8 um2 each): the kit's
* narrow-width effect makes a W=1 pfet carry 2.6x the current density of a W=10 one, so ratios by W
* are wrong.
* Gate area is kept small so that the 250 nA from the bias charges IB, and 500 nA charges NB, within
* the 300 hold cycles of WAKE (IB 7 units, NB 22 units, VPF 26 units).
* Reference diode: 2 pfet units at 125 nA each, interleaved with the 4 units of XPA in layout.
XPBa  IB   IB   VDD  VDD  sky130_fd_pr__pfet_01v8 W=2 L=4 AD=0.58 AS=0.58 PD=4.58 PS=4.58  ; reference diode, unit 1 of 2 (250 nA sunk by IB)
XPBb  IB   IB   VDD  VDD  sky130_fd_pr__pfet_01v8 W=2 L=4 AD=0.58 AS=0.58 PD=4.58 PS=4.58  ; reference diode, unit 2 of 2
XPBX  IB   PDB  VDD  VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42  ; PD: diode node to VDD, all PMOS off
XPAa  NB   IB   VDD  VDD  sky130_fd_pr__pfet_01v8 W=2 L=4 AD=0.58 AS=0.58 PD=4.58 PS=4.58  ; 4 units = 500 nA into the tail reference (2:4); ratio sigma ~2.8%
XPAb  NB   IB   VDD  VDD  sky130_fd_pr__pfet_01v8 W=2 L=4 AD=0.58 AS=0.58 PD=4.58 PS=4.58  ; XPA unit
XPAc  NB   IB   VDD  VDD  sky130_fd_pr__pfet_01v8 W=2 L=4 AD=0.58 AS=0.58 PD=4.58 PS=4.58  ; XPA unit
XPAd  NB   IB   VDD  VDD  sky130_fd_pr__pfet_01v8 W=2 L=4 AD=0.58 AS=0.58 PD=4.58 PS=4.58  ; XPA unit
* Start-up kick on NB while HOLD is high (SLEEP and the first 300 cycles of WAKE): ~2 uA more into
* the tail reference, so that NB, and VPF from it, come up within the hold time at ss_cold with the
* drawn wiring. Extracted, NB and VPF came up 0.5-1 us later than on the schematic, the OTA was still
* starved when hold fell, and v(iin) peaked at 1.44 V and had not settled by the rst edge (ramp at
* 1 uA, ss_cold, 62 ns early; doc/failures.md). Off while HOLD is low, so no reading sees it; in PD
* IB is at VDD and it carries nothing.
XPK1   PK    IB    VDD   VDD  sky130_fd_pr__pfet_01v8 W=2 L=0.5 AD=0.58 AS=0.58 PD=4.58 PS=4.58  ; short copy of IB (~2 uA); 1 um2 of gate on IB
XPK2   NB    HOLDB PK    VDD  sky130_fd_pr__pfet_01v8 W=2 L=0.5 AD=0.58 AS=0.58 PD=4.58 PS=4.58  ; on while HOLD is high
* tail reference diode: 2 nfet units at 250 nA each (2:16 with the tail, ratio sigma ~1.6%)
XNBa  NB   NB   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2 L=4 AD=0.58 AS=0.58 PD=4.58 PS=4.58  ; tail reference diode, unit 1 of 2
XNBb  NB   NB   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2 L=4 AD=0.58 AS=0.58 PD=4.58 PS=4.58  ; tail reference diode, unit 2 of 2
XNBX  NB   PD   VSS  VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42  ; PD: NMOS bias to VSS
* NMOS cascode gate VNC: long narrow diode at 125 nA, VNC = Vgs(N3) + Vds(N1) with Vds(N1) ~ Vdsat + 50 mV
XPC   VNC  IB   VDD  VDD  sky130_fd_pr__pfet_01v8 W=2 L=4 AD=0.58 AS=0.58 PD=4.58 PS=4.58  ; 1 unit = 125 nA
XNCa  VNC  VNC  NC1  VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42  ; composite L = 24: VNC about 50 mV above what N3 needs
XNCb  NC1  VNC  NC2  VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42  ; composite L = 24
XNCc  NC2  VNC  VSS  VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42  ; composite L = 24
XNCX  VNC  PD   VSS  VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42  ; PD: VNC to VSS
* PMOS cascode gate VPC: VDD - VPC = Vsg(P3) + Vsd(P1)
XNPa  NPM  NB   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2 L=4 AD=0.58 AS=0.58 PD=4.58 PS=4.58  ; 2 nfet units in series: ~125 nA
XNPb  VPC  NB   NPM  VSS  sky130_fd_pr__nfet_01v8 W=2 L=4 AD=0.58 AS=0.58 PD=4.58 PS=4.58  ; series unit
XPPa  VPC  VPC  PP1  VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42  ; composite L = 24: VPC leaves P1 ~0.2 V
XPPb  PP1  VPC  PP2  VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42  ; composite L = 24
XPPc  PP2  VPC  VDD  VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42  ; composite L = 24
XPPX  VPC  PDB  VDD  VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42  ; PD: VPC to VDD

* Folding-source bias VPF: 2 nfet units from NB (500 nA) into a 2-unit pfet diode; the folding
* sources copy it 2:12 a side.  Their total only has to exceed tail/2 + 0.5 uA; side to side
* they match to ~1.3% (at most 3.3% a unit over 12 units a side: ~40 nA, ~0.9 mV of offset).
XNFa  VPF  NB   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2 L=4 AD=0.58 AS=0.58 PD=4.58 PS=4.58  ; 500 nA into the folding diode, unit 1 of 2
XNFb  VPF  NB   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2 L=4 AD=0.58 AS=0.58 PD=4.58 PS=4.58  ; unit 2 of 2
XPFa  VPF  VPF  VDD  VDD  sky130_fd_pr__pfet_01v8 W=2 L=4 AD=0.58 AS=0.58 PD=4.58 PS=4.58  ; folding diode, unit 1 of 2 (250 nA each)
XPFb  VPF  VPF  VDD  VDD  sky130_fd_pr__pfet_01v8 W=2 L=4 AD=0.58 AS=0.58 PD=4.58 PS=4.58  ; folding diode, unit 2 of 2
XPFX  VPF  PDB  VDD  VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42  ; PD: VPF to VDD

* ---------------------------------------------------------------- OTA
* tail 4 uA: 16 nfet units, 2:16 with XNB; Gm ~ I_tail/(2 n Ut), ~45 uS at tt
XNT1  T    NB   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2 L=4 AD=0.58 AS=0.58 PD=4.58 PS=4.58  ; tail unit, 16 units = 4 uA
XNT2  T    NB   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2 L=4 AD=0.58 AS=0.58 PD=4.58 PS=4.58  ; tail unit
XNT3  T    NB   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2 L=4 AD=0.58 AS=0.58 PD=4.58 PS=4.58  ; tail unit
XNT4  T    NB   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2 L=4 AD=0.58 AS=0.58 PD=4.58 PS=4.58  ; tail unit
XNT5  T    NB   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2 L=4 AD=0.58 AS=0.58 PD=4.58 PS=4.58  ; tail unit
XNT6  T    NB   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2 L=4 AD=0.58 AS=0.58 PD=4.58 PS=4.58  ; tail unit
XNT7  T    NB   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2 L=4 AD=0.58 AS=0.58 PD=4.58 PS=4.58  ; tail unit
XNT8  T    NB   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2 L=4 AD=0.58 AS=0.58 PD=4.58 PS=4.58  ; tail unit
XNT9  T    NB   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2 L=4 AD=0.58 AS=0.58 PD=4.58 PS=4.58  ; tail unit
XNT10 T    NB   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2 L=4 AD=0.58 AS=0.58 PD=4.58 PS=4.58  ; tail unit
XNT11 T    NB   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2 L=4 AD=0.58 AS=0.58 PD=4.58 PS=4.58  ; tail unit
XNT12 T    NB   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2 L=4 AD=0.58 AS=0.58 PD=4.58 PS=4.58  ; tail unit
XNT13 T    NB   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2 L=4 AD=0.58 AS=0.58 PD=4.58 PS=4.58  ; tail unit
XNT14 T    NB   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2 L=4 AD=0.58 AS=0.58 PD=4.58 PS=4.58  ; tail unit
XNT15 T    NB   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2 L=4 AD=0.58 AS=0.58 PD=4.58 PS=4.58  ; tail unit
XNT16 T    NB   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2 L=4 AD=0.58 AS=0.58 PD=4.58 PS=4.58  ; tail unit
* input pair, weak/moderate inversion: the 1 uA the output sinks costs Vd = I/Gm ~ 25 mV at IIN;
* four unit devices a side (own mismatch draws, common centroid in layout), WL = 24 um2 a side
XMPa  F1   VREF T    VSS sky130_fd_pr__nfet_01v8 W=6 L=1 AD=1.74 AS=1.74 PD=12.58 PS=12.58  ; M+ (gate VREF), drain on the mirror side; W=6 L=1: 24 um2 a side
XMPb  F1   VREF T    VSS sky130_fd_pr__nfet_01v8 W=6 L=1 AD=1.74 AS=1.74 PD=12.58 PS=12.58  ; M+ unit
XMPc  F1   VREF T    VSS sky130_fd_pr__nfet_01v8 W=6 L=1 AD=1.74 AS=1.74 PD=12.58 PS=12.58  ; M+ unit
XMPd  F1   VREF T    VSS sky130_fd_pr__nfet_01v8 W=6 L=1 AD=1.74 AS=1.74 PD=12.58 PS=12.58  ; M+ unit
XMMa  F2   IIN  T    VSS sky130_fd_pr__nfet_01v8 W=6 L=1 AD=1.74 AS=1.74 PD=12.58 PS=12.58  ; M- (gate IIN), drain on the output side
XMMb  F2   IIN  T    VSS sky130_fd_pr__nfet_01v8 W=6 L=1 AD=1.74 AS=1.74 PD=12.58 PS=12.58  ; M- unit
XMMc  F2   IIN  T    VSS sky130_fd_pr__nfet_01v8 W=6 L=1 AD=1.74 AS=1.74 PD=12.58 PS=12.58  ; M- unit
XMMd  F2   IIN  T    VSS sky130_fd_pr__nfet_01v8 W=6 L=1 AD=1.74 AS=1.74 PD=12.58 PS=12.58  ; M- unit
* folding current sources, 3 uA a side = tail/2 + 1 uA: 12 pfet units a side at 250 nA, from VPF
XP1_1 F1   VPF  VDD  VDD  sky130_fd_pr__pfet_01v8 W=2 L=4 AD=0.58 AS=0.58 PD=4.58 PS=4.58  ; folding source F1, 12 units = 3 uA
XP1_2 F1   VPF  VDD  VDD  sky130_fd_pr__pfet_01v8 W=2 L=4 AD=0.58 AS=0.58 PD=4.58 PS=4.58  ; folding unit
XP1_3 F1   VPF  VDD  VDD  sky130_fd_pr__pfet_01v8 W=2 L=4 AD=0.58 AS=0.58 PD=4.58 PS=4.58  ; folding unit
XP1_4 F1   VPF  VDD  VDD  sky130_fd_pr__pfet_01v8 W=2 L=4 AD=0.58 AS=0.58 PD=4.58 PS=4.58  ; folding unit
XP1_5 F1   VPF  VDD  VDD  sky130_fd_pr__pfet_01v8 W=2 L=4 AD=0.58 AS=0.58 PD=4.58 PS=4.58  ; folding unit
XP1_6 F1   VPF  VDD  VDD  sky130_fd_pr__pfet_01v8 W=2 L=4 AD=0.58 AS=0.58 PD=4.58 PS=4.58  ; folding unit
XP1_7 F1   VPF  VDD  VDD  sky130_fd_pr__pfet_01v8 W=2 L=4 AD=0.58 AS=0.58 PD=4.58 PS=4.58  ; folding unit
XP1_8 F1   VPF  VDD  VDD  sky130_fd_pr__pfet_01v8 W=2 L=4 AD=0.58 AS=0.58 PD=4.58 PS=4.58  ; folding unit
XP1_9 F1   VPF  VDD  VDD  sky130_fd_pr__pfet_01v8 W=2 L=4 AD=0.58 AS=0.58 PD=4.58 PS=4.58  ; folding unit
XP1_10 F1   VPF  VDD  VDD  sky130_fd_pr__pfet_01v8 W=2 L=4 AD=0.58 AS=0.58 PD=4.58 PS=4.58  ; folding unit
XP1_11 F1   VPF  VDD  VDD  sky130_fd_pr__pfet_01v8 W=2 L=4 AD=0.58 AS=0.58 PD=4.58 PS=4.58  ; folding unit
XP1_12 F1   VPF  VDD  VDD  sky130_fd_pr__pfet_01v8 W=2 L=4 AD=0.58 AS=0.58 PD=4.58 PS=4.58  ; folding unit
XP2_1 F2   VPF  VDD  VDD  sky130_fd_pr__pfet_01v8 W=2 L=4 AD=0.58 AS=0.58 PD=4.58 PS=4.58  ; folding source F2, 12 units = 3 uA
XP2_2 F2   VPF  VDD  VDD  sky130_fd_pr__pfet_01v8 W=2 L=4 AD=0.58 AS=0.58 PD=4.58 PS=4.58  ; folding unit
XP2_3 F2   VPF  VDD  VDD  sky130_fd_pr__pfet_01v8 W=2 L=4 AD=0.58 AS=0.58 PD=4.58 PS=4.58  ; folding unit
XP2_4 F2   VPF  VDD  VDD  sky130_fd_pr__pfet_01v8 W=2 L=4 AD=0.58 AS=0.58 PD=4.58 PS=4.58  ; folding unit
XP2_5 F2   VPF  VDD  VDD  sky130_fd_pr__pfet_01v8 W=2 L=4 AD=0.58 AS=0.58 PD=4.58 PS=4.58  ; folding unit
XP2_6 F2   VPF  VDD  VDD  sky130_fd_pr__pfet_01v8 W=2 L=4 AD=0.58 AS=0.58 PD=4.58 PS=4.58  ; folding unit
XP2_7 F2   VPF  VDD  VDD  sky130_fd_pr__pfet_01v8 W=2 L=4 AD=0.58 AS=0.58 PD=4.58 PS=4.58  ; folding unit
XP2_8 F2   VPF  VDD  VDD  sky130_fd_pr__pfet_01v8 W=2 L=4 AD=0.58 AS=0.58 PD=4.58 PS=4.58  ; folding unit
XP2_9 F2   VPF  VDD  VDD  sky130_fd_pr__pfet_01v8 W=2 L=4 AD=0.58 AS=0.58 PD=4.58 PS=4.58  ; folding unit
XP2_10 F2   VPF  VDD  VDD  sky130_fd_pr__pfet_01v8 W=2 L=4 AD=0.58 AS=0.58 PD=4.58 PS=4.58  ; folding unit
XP2_11 F2   VPF  VDD  VDD  sky130_fd_pr__pfet_01v8 W=2 L=4 AD=0.58 AS=0.58 PD=4.58 PS=4.58  ; folding unit
XP2_12 F2   VPF  VDD  VDD  sky130_fd_pr__pfet_01v8 W=2 L=4 AD=0.58 AS=0.58 PD=4.58 PS=4.58  ; folding unit
* PMOS cascodes, 1 uA each at balance
XP3   D1   VPC  F1   VDD sky130_fd_pr__pfet_01v8 W=4 L=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58  ; cascode: W/L = 4 at 1 uA keeps Vsd(P1) above saturation
XP4   VO   VPC  F2   VDD sky130_fd_pr__pfet_01v8 W=4 L=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58  ; output cascode (the OTA output VO)
* NMOS low-voltage cascode mirror (N1/N2 gates from the cascode drain D1)
XN3   D1   VNC  N1   VSS sky130_fd_pr__nfet_01v8 W=4 L=2 AD=1.16 AS=1.16 PD=8.58 PS=8.58  ; cascode: L=2 for output resistance (gain >= 60 dB at VO = 0.4 V, ff 70 C)
XN4   VO   VNC  N2   VSS sky130_fd_pr__nfet_01v8 W=4 L=2 AD=1.16 AS=1.16 PD=8.58 PS=8.58  ; output cascode
XN1   N1   D1   VSS  VSS sky130_fd_pr__nfet_01v8 W=3 L=3 AD=0.87 AS=0.87 PD=6.58 PS=6.58  ; WL = 9 um2, gm/gm_in ~ 0.45: ~0.75 mV of Vos
XN2   N2   D1   VSS  VSS sky130_fd_pr__nfet_01v8 W=3 L=3 AD=0.87 AS=0.87 PD=6.58 PS=6.58  ; matched to XN1
XN1X  D1   PD   VSS  VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42  ; PD: mirror gates to VSS

* ---------------------------------------------------------------- high-range OTA units (EN)
* The high range (Cf + Cf2 = 10 pF, up to 10 uA) needs the OTA to deliver 10 uA (1 + C_L/C) at
* ss_cold with margin. These units add ~17.5 uA of tail (5 units) and ~17 uA of folding current a
* side (5 units) at tt, and a folded branch of their own (P3H/P4H, N3H/N4H, N1H/N2H) sized for about
* 8 uA at balance, so that the low range's cascodes and mirror keep their 1 uA. The folding current
* stays below the tail's (I_fold < I_tail, as in the low range), so the sink is folding-limited and
* the detector sees its limit on F2: sink in RESET 17.5 / 18.5 / 20 uA at ss_cold / tt / ff_hot
* (DC sweep, schematic, 2026-12-23). Every gate node here (NBH, VPFH, VPCH, VNCH, D1H) is the high range's own, with its own
* reference diode, fed from one small copy of IB switched by EN: NB, VPF, VPC and VNC keep their
* loads, and the references settle in a fraction of a microsecond (1-2 uA into < 1 pF).
* With EN low: NBH, VNCH and D1H at VSS, VPFH and VPCH at VDD, the copy of IB cut: no current.
* Units are W=4 L=1 per ~0.9 uA at tt (nfet and pfet): short for area and speed; their matching
* matters only to the high range's Gm and offset. Each device is written as its drawn fingers: the
* kit's models are binned by finger width (a bin edge at W = 7 um), so a mirror's diode and its
* copies have fingers in one bin (W=4 for the NBH mirrors, W=8 for the VPFH mirror). With XPFH
* drawn as two W=4 fingers beside W=8 folding fingers, the extracted cell's folding current fell
* short of the 10 uA sink at ss_cold (stability, int05_hi, 2026-12-23); XPNH (W=4, the cascode
* bias) is the one copy outside its diode's bin, where 10-20% of current does not matter.
XPRH   PRH   IB    VDD   VDD  sky130_fd_pr__pfet_01v8 W=3 L=1 AD=0.87 AS=0.87 PD=6.58 PS=6.58  ; copy of IB, W/L 6x a W=2 L=4 diode unit: 0.86 uA at tt (W=2 L=0.5 gave 2.1 uA: short-channel Vt)
XPRS   NBH   ENB   PRH   VDD  sky130_fd_pr__pfet_01v8 W=2 L=0.5 AD=0.58 AS=0.58 PD=4.58 PS=4.58  ; EN switch in the reference's drain (off: IB's load is one small gate)
XNBH   NBH   NBH   VSS   VSS  sky130_fd_pr__nfet_01v8 W=4 L=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58  ; high-range tail reference diode, 1 uA
XNBHX  NBH   ENB   VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42  ; EN low: NBH to VSS
XNTH1a T     NBH   VSS   VSS  sky130_fd_pr__nfet_01v8 W=4 L=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58  ; high-range tail unit, ~3.5 uA at tt (5 units; tail ~21.5 uA in all); drawn as 4 fingers of W=4
XNTH1b T     NBH   VSS   VSS  sky130_fd_pr__nfet_01v8 W=4 L=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58  ; finger b of XNTH1
XNTH1c T     NBH   VSS   VSS  sky130_fd_pr__nfet_01v8 W=4 L=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58  ; finger c of XNTH1
XNTH1d T     NBH   VSS   VSS  sky130_fd_pr__nfet_01v8 W=4 L=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58  ; finger d of XNTH1
XNTH2a T     NBH   VSS   VSS  sky130_fd_pr__nfet_01v8 W=4 L=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58  ; high-range tail unit, ~3.5 uA at tt (5 units; tail ~21.5 uA in all); drawn as 4 fingers of W=4
XNTH2b T     NBH   VSS   VSS  sky130_fd_pr__nfet_01v8 W=4 L=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58  ; finger b of XNTH2
XNTH2c T     NBH   VSS   VSS  sky130_fd_pr__nfet_01v8 W=4 L=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58  ; finger c of XNTH2
XNTH2d T     NBH   VSS   VSS  sky130_fd_pr__nfet_01v8 W=4 L=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58  ; finger d of XNTH2
XNTH3a T     NBH   VSS   VSS  sky130_fd_pr__nfet_01v8 W=4 L=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58  ; high-range tail unit, ~3.5 uA at tt (5 units; tail ~21.5 uA in all); drawn as 4 fingers of W=4
XNTH3b T     NBH   VSS   VSS  sky130_fd_pr__nfet_01v8 W=4 L=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58  ; finger b of XNTH3
XNTH3c T     NBH   VSS   VSS  sky130_fd_pr__nfet_01v8 W=4 L=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58  ; finger c of XNTH3
XNTH3d T     NBH   VSS   VSS  sky130_fd_pr__nfet_01v8 W=4 L=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58  ; finger d of XNTH3
XNTH4a T     NBH   VSS   VSS  sky130_fd_pr__nfet_01v8 W=4 L=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58  ; high-range tail unit, ~3.5 uA at tt (5 units; tail ~21.5 uA in all); drawn as 4 fingers of W=4
XNTH4b T     NBH   VSS   VSS  sky130_fd_pr__nfet_01v8 W=4 L=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58  ; finger b of XNTH4
XNTH4c T     NBH   VSS   VSS  sky130_fd_pr__nfet_01v8 W=4 L=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58  ; finger c of XNTH4
XNTH4d T     NBH   VSS   VSS  sky130_fd_pr__nfet_01v8 W=4 L=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58  ; finger d of XNTH4
XNTH5a T     NBH   VSS   VSS  sky130_fd_pr__nfet_01v8 W=4 L=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58  ; high-range tail unit, ~3.5 uA at tt (5 units; tail ~21.5 uA in all); drawn as 4 fingers of W=4
XNTH5b T     NBH   VSS   VSS  sky130_fd_pr__nfet_01v8 W=4 L=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58  ; finger b of XNTH5
XNTH5c T     NBH   VSS   VSS  sky130_fd_pr__nfet_01v8 W=4 L=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58  ; finger c of XNTH5
XNTH5d T     NBH   VSS   VSS  sky130_fd_pr__nfet_01v8 W=4 L=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58  ; finger d of XNTH5
XNFHa  VPFH  NBH   VSS   VSS  sky130_fd_pr__nfet_01v8 W=4 L=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58  ; 2 uA into the high-range folding diode; drawn as 2 fingers of W=4
XNFHb  VPFH  NBH   VSS   VSS  sky130_fd_pr__nfet_01v8 W=4 L=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58  ; finger b of XNFH
XPFH   VPFH  VPFH  VDD   VDD  sky130_fd_pr__pfet_01v8 W=8 L=1 AD=2.32 AS=2.32 PD=16.58 PS=16.58  ; high-range folding diode, 2 uA; one finger of W=8, the model bin (W >= 7 um) of the folding units' fingers
XPFHX  VPFH  EN    VDD   VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42  ; EN low: VPFH to VDD
XP1H1a F1    VPFH  VDD   VDD  sky130_fd_pr__pfet_01v8 W=8 L=1 AD=2.32 AS=2.32 PD=16.58 PS=16.58  ; high-range folding unit on F1, ~3.4 uA at tt (5 units a side); drawn as 2 fingers of W=8
XP1H1b F1    VPFH  VDD   VDD  sky130_fd_pr__pfet_01v8 W=8 L=1 AD=2.32 AS=2.32 PD=16.58 PS=16.58  ; finger b of XP1H1
XP1H2a F1    VPFH  VDD   VDD  sky130_fd_pr__pfet_01v8 W=8 L=1 AD=2.32 AS=2.32 PD=16.58 PS=16.58  ; high-range folding unit on F1, ~3.4 uA at tt (5 units a side); drawn as 2 fingers of W=8
XP1H2b F1    VPFH  VDD   VDD  sky130_fd_pr__pfet_01v8 W=8 L=1 AD=2.32 AS=2.32 PD=16.58 PS=16.58  ; finger b of XP1H2
XP1H3a F1    VPFH  VDD   VDD  sky130_fd_pr__pfet_01v8 W=8 L=1 AD=2.32 AS=2.32 PD=16.58 PS=16.58  ; high-range folding unit on F1, ~3.4 uA at tt (5 units a side); drawn as 2 fingers of W=8
XP1H3b F1    VPFH  VDD   VDD  sky130_fd_pr__pfet_01v8 W=8 L=1 AD=2.32 AS=2.32 PD=16.58 PS=16.58  ; finger b of XP1H3
XP1H4a F1    VPFH  VDD   VDD  sky130_fd_pr__pfet_01v8 W=8 L=1 AD=2.32 AS=2.32 PD=16.58 PS=16.58  ; high-range folding unit on F1, ~3.4 uA at tt (5 units a side); drawn as 2 fingers of W=8
XP1H4b F1    VPFH  VDD   VDD  sky130_fd_pr__pfet_01v8 W=8 L=1 AD=2.32 AS=2.32 PD=16.58 PS=16.58  ; finger b of XP1H4
XP1H5a F1    VPFH  VDD   VDD  sky130_fd_pr__pfet_01v8 W=8 L=1 AD=2.32 AS=2.32 PD=16.58 PS=16.58  ; high-range folding unit on F1, ~3.4 uA at tt (5 units a side); drawn as 2 fingers of W=8
XP1H5b F1    VPFH  VDD   VDD  sky130_fd_pr__pfet_01v8 W=8 L=1 AD=2.32 AS=2.32 PD=16.58 PS=16.58  ; finger b of XP1H5
XP2H1a F2    VPFH  VDD   VDD  sky130_fd_pr__pfet_01v8 W=8 L=1 AD=2.32 AS=2.32 PD=16.58 PS=16.58  ; high-range folding unit on F2, ~3.4 uA at tt (5 units a side); drawn as 2 fingers of W=8
XP2H1b F2    VPFH  VDD   VDD  sky130_fd_pr__pfet_01v8 W=8 L=1 AD=2.32 AS=2.32 PD=16.58 PS=16.58  ; finger b of XP2H1
XP2H2a F2    VPFH  VDD   VDD  sky130_fd_pr__pfet_01v8 W=8 L=1 AD=2.32 AS=2.32 PD=16.58 PS=16.58  ; high-range folding unit on F2, ~3.4 uA at tt (5 units a side); drawn as 2 fingers of W=8
XP2H2b F2    VPFH  VDD   VDD  sky130_fd_pr__pfet_01v8 W=8 L=1 AD=2.32 AS=2.32 PD=16.58 PS=16.58  ; finger b of XP2H2
XP2H3a F2    VPFH  VDD   VDD  sky130_fd_pr__pfet_01v8 W=8 L=1 AD=2.32 AS=2.32 PD=16.58 PS=16.58  ; high-range folding unit on F2, ~3.4 uA at tt (5 units a side); drawn as 2 fingers of W=8
XP2H3b F2    VPFH  VDD   VDD  sky130_fd_pr__pfet_01v8 W=8 L=1 AD=2.32 AS=2.32 PD=16.58 PS=16.58  ; finger b of XP2H3
XP2H4a F2    VPFH  VDD   VDD  sky130_fd_pr__pfet_01v8 W=8 L=1 AD=2.32 AS=2.32 PD=16.58 PS=16.58  ; high-range folding unit on F2, ~3.4 uA at tt (5 units a side); drawn as 2 fingers of W=8
XP2H4b F2    VPFH  VDD   VDD  sky130_fd_pr__pfet_01v8 W=8 L=1 AD=2.32 AS=2.32 PD=16.58 PS=16.58  ; finger b of XP2H4
XP2H5a F2    VPFH  VDD   VDD  sky130_fd_pr__pfet_01v8 W=8 L=1 AD=2.32 AS=2.32 PD=16.58 PS=16.58  ; high-range folding unit on F2, ~3.4 uA at tt (5 units a side); drawn as 2 fingers of W=8
XP2H5b F2    VPFH  VDD   VDD  sky130_fd_pr__pfet_01v8 W=8 L=1 AD=2.32 AS=2.32 PD=16.58 PS=16.58  ; finger b of XP2H5
XNCH   VPCH  NBH   VSS   VSS  sky130_fd_pr__nfet_01v8 W=4 L=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58  ; 1 uA into the high-range PMOS cascode bias
XPCH   VPCH  VPCH  VDD   VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=3 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42  ; VPCH: long diode at 1 uA, VPCH leaves the high-range folding units ~0.25 V
XPCHX  VPCH  EN    VDD   VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42  ; EN low: VPCH to VDD
XPNH   VNCH  VPFH  VDD   VDD  sky130_fd_pr__pfet_01v8 W=4 L=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58  ; 1 uA into the high-range NMOS cascode bias
XNNH   VNCH  VNCH  VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=4 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42  ; VNCH: long diode at 1 uA, VNCH leaves N1H/N2H ~0.2 V
XNNHX  VNCH  ENB   VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42  ; EN low: VNCH to VSS
XP3Ha  D1H   VPCH  F1    VDD  sky130_fd_pr__pfet_01v8 W=8 L=0.5 AD=2.32 AS=2.32 PD=16.58 PS=16.58  ; high-range cascode, 8 uA at balance; drawn as 2 fingers of W=8
XP3Hb  D1H   VPCH  F1    VDD  sky130_fd_pr__pfet_01v8 W=8 L=0.5 AD=2.32 AS=2.32 PD=16.58 PS=16.58  ; finger b of XP3H
XP4Ha  VO    VPCH  F2    VDD  sky130_fd_pr__pfet_01v8 W=8 L=0.5 AD=2.32 AS=2.32 PD=16.58 PS=16.58  ; high-range output cascode; its drain on VO is ~8 fF in the low range; drawn as 2 fingers of W=8
XP4Hb  VO    VPCH  F2    VDD  sky130_fd_pr__pfet_01v8 W=8 L=0.5 AD=2.32 AS=2.32 PD=16.58 PS=16.58  ; finger b of XP4H
XN3Ha  D1H   VNCH  N1H   VSS  sky130_fd_pr__nfet_01v8 W=4 L=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58  ; high-range NMOS cascode; drawn as 2 fingers of W=4
XN3Hb  D1H   VNCH  N1H   VSS  sky130_fd_pr__nfet_01v8 W=4 L=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58  ; finger b of XN3H
XN4Ha  VO    VNCH  N2H   VSS  sky130_fd_pr__nfet_01v8 W=4 L=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58  ; high-range output NMOS cascode; drawn as 2 fingers of W=4
XN4Hb  VO    VNCH  N2H   VSS  sky130_fd_pr__nfet_01v8 W=4 L=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58  ; finger b of XN4H
XN1Ha  N1H   D1H   VSS   VSS  sky130_fd_pr__nfet_01v8 W=4 L=2 AD=1.16 AS=1.16 PD=8.58 PS=8.58  ; high-range mirror, 8 uA at balance, up to 16 uA; drawn as 2 fingers of W=4
XN1Hb  N1H   D1H   VSS   VSS  sky130_fd_pr__nfet_01v8 W=4 L=2 AD=1.16 AS=1.16 PD=8.58 PS=8.58  ; finger b of XN1H
XN2Ha  N2H   D1H   VSS   VSS  sky130_fd_pr__nfet_01v8 W=4 L=2 AD=1.16 AS=1.16 PD=8.58 PS=8.58  ; matched to XN1H; drawn as 2 fingers of W=4
XN2Hb  N2H   D1H   VSS   VSS  sky130_fd_pr__nfet_01v8 W=4 L=2 AD=1.16 AS=1.16 PD=8.58 PS=8.58  ; finger b of XN2H
XD1HX  D1H   ENB   VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42  ; EN low: D1H to VSS

* ---------------------------------------------------------------- over-range detector (OVR)
* Trips when the OTA can no longer hold the virtual ground: its output branch is starved, i.e. the
* input pair's M- takes all of F2's folding current. F2 then falls from VDD - 0.2..0.45 V to about
* 0.4 V within a few percent of the sink limit (DC sweep of the sink, tt and ss_cold). Sensing F2 puts
* nothing on IIN (no gate, no junction), needs no reference level, and serves both ranges, whose
* folding units share F2. DET = NOR(F2, PD): no static path, nothing in PD (DET held low). Long
* devices keep F2's extra load to a few fF and slow DET's rising edge.
* Known defect (detector bench, schematic, 2026-12-23): in the high range in RESET above ~2.2x full
* scale (tt) VO rises to ~1.95 V, XP4H conducts backwards into F2 and lifts it, and OVR falls again
* (it returns in INTEG ~370 ns after the rst edge); near the trip DET's NOR draws up to 0.33 uA.
XDP1   DP    PD    VDD   VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=1 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42  ; NOR pull-up, PD side
XDP2   DET   F2    DP    VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=1 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42  ; NOR pull-up, F2 side: on once F2 falls ~0.5 V below VDD
XDN1   DET   F2    VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=2 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42  ; NOR pull-down, F2 side: weak, so DET rises once F2 is well below VDD/2..VDD
XDN2   DET   PD    VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42  ; NOR pull-down, PD side: DET low in PD
XDI1   OVRB  DET   VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42  ; output buffer
XDI2   OVRB  DET   VDD   VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26  ; 2x the nfet
XDI3   OVR   OVRB  VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.5 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26  ; OVR to the sequencer (about 100 um of wire)
XDI4   OVR   OVRB  VDD   VDD  sky130_fd_pr__pfet_01v8 W=1.68 L=0.5 AD=0.4872 AS=0.4872 PD=3.94 PS=3.94  ; 2x the nfet

* ---------------------------------------------------------------- feedback capacitor
* 1 pF MIM (2 fF/um2, 0.15 um edge growth), top plate (first terminal) on IIN
XCF   IIN VINT sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21

* Cf2: nine MIM units drawn exactly like Cf (the ratio is set by geometry), top plates on IIN,
* bottom plates (the larger parasitic) on the switched node C2.
XCF2a IIN C2 sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XCF2b IIN C2 sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XCF2c IIN C2 sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XCF2d IIN C2 sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XCF2e IIN C2 sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XCF2f IIN C2 sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XCF2g IIN C2 sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XCF2h IIN C2 sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XCF2i IIN C2 sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21

* SR: T-switch joining C2 to VINT while RNG is high. Open, its middle node X sits at VREF (SRM)
* and C2 floats: IIN sees Cf2 only in series with C2's own parasitic. Every junction on C2 is
* reverse-biased or at zero bias in every state: SRA's body is X (isolated p-well), not C2, and
* SRAP's n-well is at VDD. With the body on C2 (the first cut), C2's only DC path in the low range
* was its body diode to X, forward-biased by whatever the operating point left on C2. Each side is an nfet (conducts at
* 0.5-0.85 V) beside a pfet in VDD's n-well (0.8-1.1 V); SRB's nfet has its body at VSS. Every off
* gate of the high range couples to a well at a rail or at X, not to a signal (design review R12).
* Ron C2-VINT is ~2 kOhm at 1 V, ss_cold: Ron * Cf2 ~ 20 ns against 500 ns of ramp at 10 uA.
XSRA   C2    GR    X     X    sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 AD=1.16 AS=1.16 PD=8.58 PS=8.58  ; SR, C2 side, body on X (isolated p-well): C2's junctions never forward
XSRAP  C2    RNGB  X     VDD  sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 AD=2.32 AS=2.32 PD=16.58 PS=16.58  ; SR, C2 side, pfet for the top of the swing
XSRB   X     GR    VINT  VSS  sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 AD=1.16 AS=1.16 PD=8.58 PS=8.58  ; SR, VINT side, body at VSS
XSRBP  X     RNGB  VINT  VDD  sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 AD=2.32 AS=2.32 PD=16.58 PS=16.58  ; SR, VINT side, pfet
XSRM   X     GR    VREF  VDD  sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 AD=0.29 AS=0.29 PD=2.58 PS=2.58  ; SR open (GR low): X to VREF; carries only leakage

* ---------------------------------------------------------------- T reset switch
* nfet_01v8_lvt, each in its own isolated p-well (deep n-well tied to VDD in layout), body on the
* side that keeps every junction reverse biased: S1, S3 body at m; S2 body at VINT (VINT <= m).
* L = 1 um has the lowest Vt of the lvt bins: Ron(S1+S2) ~ 15 kOhm at ss 0 C (switch bench).
XS1   IIN  G1   M    M   sky130_fd_pr__nfet_01v8_lvt W=16 L=1 AD=4.64 AS=4.64 PD=32.58 PS=32.58  ; S1: Ron with S2 <= 20 kOhm at ss_cold over 0.85-1.1 V
XS2   M    G2   VINT VINT sky130_fd_pr__nfet_01v8_lvt W=24 L=1 AD=6.96 AS=6.96 PD=48.58 PS=48.58  ; S2: carries the input current in RESET; wider than S1 (body at VINT)
* S1 dummy: half of S1 on IIN, in S1's well, clocked in antiphase: takes back the channel charge S1
* leaves on IIN when it opens (~ -34 fC, -34 mV at the ramp start without it).
XD1   IIN  G1D  IIN  M   sky130_fd_pr__nfet_01v8_lvt W=8 L=1 AD=2.32 AS=2.32 PD=16.58 PS=16.58  ; half of S1
* S2 dummy: half of S2, shorted, clocked in antiphase: takes back the channel charge that S2 leaves
* on VINT when it opens; that charge otherwise kicks IIN through Cf.  S2 (gate low, body VINT,
* accumulated) and D2 load VINT with ~0.3 pF.
XD2   VINT G2B  VINT VINT sky130_fd_pr__nfet_01v8_lvt W=12 L=1 AD=3.48 AS=3.48 PD=24.58 PS=24.58  ; half of S2
XS3   M    G3   VREF M   sky130_fd_pr__nfet_01v8_lvt W=24 L=1 AD=6.96 AS=6.96 PD=48.58 PS=48.58  ; S3: holds m at VREF while integrating; sinks the sense current in SLEEP

* High-range reset sections, closed only while RNG is high, in parallel with S1, S2, S3: pfet_01v8_lvt
* in VDD's n-well. Ron(S1+S2) <= 2 kOhm at ss_cold over 0.85-1.1 V: the nfets S1, S2 carry the low
* end, these the top (an nfet section would need W ~ 150 um at 1.1 V, ~40 fF of overlap on IIN alone).
* Off (gate at VDD) their gates couple to the n-well at VDD, not to IIN or VINT (design review R12).
XS1H   IIN   G1H   M     VDD  sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 AD=4.64 AS=4.64 PD=32.58 PS=32.58  ; S1H: with S2H ~1.4 kOhm at 1.1 V, ss_cold; ~8 fF on IIN in the low range
XS2H   M     G2H   VINT  VDD  sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 AD=4.64 AS=4.64 PD=32.58 PS=32.58  ; S2H
XS3H   M     G3H   VREF  VDD  sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 AD=2.32 AS=2.32 PD=16.58 PS=16.58  ; S3H: Ron(S1+S3) <= 5 kOhm for 10 uA in SLEEP

.ends bt_integrator
