* bt_integrator - baobab-tick charge-sensitive integrator
* NMOS-input folded-cascode OTA, 1 pF MIM feedback capacitor IIN-VINT, T reset switch.
* Ports: VDD VSS VREF IIN VINT RST HOLD PD IB
*   IB   : bt_bias sinks 250 nA from the reference diode here; every OTA current is mirrored from it.
*   RST  : 1 closes S1 (IIN-m) and S2 (m-VINT).  HOLD : with RST low or HOLD high S3 (m-VREF) is closed.
*   PD   : 1 pulls every bias node to its off rail; the OTA draws nothing (the switches still work).
* Current into IIN makes VINT fall at I/Cf; the output sinks the input current.
* Currents (tt): tail 3 uA, folded branches 1 uA each, cascode bias 0.25 uA, reference diode 0.25 uA:
* 5.75 uA from VDD while integrating 1 uA (benches/integ.sp, tt).

.subckt bt_integrator VDD VSS VREF IIN VINT RST HOLD PD IB

* ---------------------------------------------------------------- logic (VDD/VSS levels)
* L = 0.5 um everywhere: leakage at ff 70 C stays in the pA range, speed (ns) is ample.
XIH1  HOLDB HOLD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5   ; HOLDB = !HOLD
XIH2  HOLDB HOLD VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5
XIR1  RSTB  RST  VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5   ; RSTB = !RST
XIR2  RSTB  RST  VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5
* Order on the INTEG edge (RST falls): S1 opens (G1), then S3 closes (G3), then S2 opens (G2).
* m is never left floating: while S1 opens, S2 ties it to VINT; while S2 opens, S3 holds it at VREF.
* (With all three open at once the gate edges pulled m to 0.4 V, forward-biased S2's well (VINT)
* and kicked IIN by -70 mV.)  G1 -> G3 -> G2 spacing is ~1 ns and ~3 ns (tt).  On the RESET edge the order reverses; that edge is not critical.
XIG1  G1    RSTB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5      ; G1 = RST, S1 gate
XIG2  G1    RSTB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5
XNA1  G3    G1    NA  VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.5  ; G3 = !(G1 & HOLDB) = !RST | HOLD
XNA2  NA    HOLDB VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.5
XNA3  G3    G1    VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5
XNA4  G3    HOLDB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5
XID1  G1B   G1   VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2     ; slow stage: S2 opens ~3 ns after S3 closed
XID2  G1B   G1   VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=2
XID3  G2    G1B  VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5      ; G2 = RST (late), S2 gate
XID4  G2    G1B  VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5
XIE1  G1D   G1   VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5   ; G1D = !G1, S1 dummy gate
XIE2  G1D   G1   VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5
XID5  G2B   G2   VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5   ; G2B = !G2, S2 dummy gate
XID6  G2B   G2   VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5
XIP1  PDB   PD   VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5   ; PDB = !PD
XIP2  PDB   PD   VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5

* ---------------------------------------------------------------- bias (from IB)
XPB   IB  IB  VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4           ; reference diode, 250 nA sunk by IB
XPBX  IB  PDB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5      ; PD: diode node to VDD, all PMOS off
* Mirrors are built from identical unit devices (PMOS W=1 L=4, NMOS W=2 L=4): the kit's narrow-width
* effect makes a W=1 pfet carry 2.6x the current density of a W=10 one, so ratios by W are wrong.
XPA   NB  IB  VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4           ; 1 unit: 250 nA into the tail reference
XNB   NB  NB  VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4           ; tail reference diode, 1 unit
XNBX  NB  PD  VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5      ; PD: NMOS bias to VSS
* NMOS cascode gate VNC: long narrow diode at 125 nA, VNC = Vgs(N3) + Vds(N1) with Vds(N1) ~ Vdsat + 50 mV
XPCa  PCM IB  VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4           ; 2 units in series: ~125 nA
XPCb  VNC IB  PCM VDD sky130_fd_pr__pfet_01v8 W=1 L=4
XNCa  VNC VNC NC1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8        ; composite L = 24
XNCb  NC1 VNC NC2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8
XNCc  NC2 VNC VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8
XNCX  VNC PD  VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5
* PMOS cascode gate VPC: VDD - VPC = Vsg(P3) + Vsd(P1)
XNPa  NPM NB  VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4           ; 2 units in series: ~125 nA
XNPb  VPC NB  NPM VSS sky130_fd_pr__nfet_01v8 W=2 L=4
XPPa  VPC VPC PP1 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8        ; composite L = 24
XPPb  PP1 VPC PP2 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8
XPPc  PP2 VPC VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8
XPPX  VPC PDB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5

* ---------------------------------------------------------------- OTA
* tail 3 uA (12x the NB diode); drain at ~0.4 V below the pair
XNT1  T   NB  VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4           ; 12 units
XNT2  T   NB  VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4
XNT3  T   NB  VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4
XNT4  T   NB  VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4
XNT5  T   NB  VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4
XNT6  T   NB  VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4
XNT7  T   NB  VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4
XNT8  T   NB  VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4
XNT9  T   NB  VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4
XNT10 T   NB  VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4
XNT11 T   NB  VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4
XNT12 T   NB  VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4
* input pair, weak/moderate inversion (W/L = 24 a side): gm ~ 35 uS at 1.5 uA (n ~ 1.6), so the
* 1 uA the output sinks costs Vd ~ 30 mV at IIN (I/I_tail = 1/3);
* four unit devices a side (own mismatch draws), WL = 24 um2 a side -> sigma(Vos) ~ 1 mV
XMPa  F1  VREF T  VSS sky130_fd_pr__nfet_01v8 W=6 L=1           ; M+ (gate VREF), drain on the mirror side
XMPb  F1  VREF T  VSS sky130_fd_pr__nfet_01v8 W=6 L=1
XMPc  F1  VREF T  VSS sky130_fd_pr__nfet_01v8 W=6 L=1
XMPd  F1  VREF T  VSS sky130_fd_pr__nfet_01v8 W=6 L=1
XMMa  F2  IIN  T  VSS sky130_fd_pr__nfet_01v8 W=6 L=1           ; M- (gate IIN), drain on the output side
XMMb  F2  IIN  T  VSS sky130_fd_pr__nfet_01v8 W=6 L=1
XMMc  F2  IIN  T  VSS sky130_fd_pr__nfet_01v8 W=6 L=1
XMMd  F2  IIN  T  VSS sky130_fd_pr__nfet_01v8 W=6 L=1
* folding current sources, 2.5 uA each (10 units a side; gm/gm_in ~ 0.7 -> ~0.9 mV of Vos)
XP1a  F1  IB  VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4           ; 10 units
XP1b  F1  IB  VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4
XP1c  F1  IB  VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4
XP1d  F1  IB  VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4
XP1e  F1  IB  VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4
XP1f  F1  IB  VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4
XP1g  F1  IB  VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4
XP1h  F1  IB  VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4
XP1i  F1  IB  VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4
XP1j  F1  IB  VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4
XP2a  F2  IB  VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4           ; 10 units
XP2b  F2  IB  VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4
XP2c  F2  IB  VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4
XP2d  F2  IB  VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4
XP2e  F2  IB  VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4
XP2f  F2  IB  VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4
XP2g  F2  IB  VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4
XP2h  F2  IB  VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4
XP2i  F2  IB  VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4
XP2j  F2  IB  VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4
* PMOS cascodes, 1 uA each at balance
XP3   D1  VPC F1  VDD sky130_fd_pr__pfet_01v8 W=4 L=1
XP4   VINT VPC F2 VDD sky130_fd_pr__pfet_01v8 W=4 L=1
* NMOS low-voltage cascode mirror (N1/N2 gates from the cascode drain D1)
XN3   D1  VNC N1  VSS sky130_fd_pr__nfet_01v8 W=4 L=2
XN4   VINT VNC N2 VSS sky130_fd_pr__nfet_01v8 W=4 L=2
XN1   N1  D1  VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=3           ; WL = 9 um2, gm/gm_in ~ 0.45: 0.75 mV of Vos
XN2   N2  D1  VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=3
XN1X  D1  PD  VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5      ; PD: mirror gates to VSS

* ---------------------------------------------------------------- feedback capacitor
* 1 pF MIM (2 fF/um2, 0.15 um edge growth), top plate (first terminal) on IIN
XCF   IIN VINT sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21

* ---------------------------------------------------------------- T reset switch
* nfet_01v8_lvt, each in its own isolated p-well (deep n-well tied to VDD in layout), body on the
* side that keeps every junction reverse biased: S1, S3 body at m; S2 body at VINT (VINT <= m).
* L = 1 um has the lowest Vt of the lvt bins: Ron ~ 8-10 kOhm at ss 0 C, Vgs = 0.52 V.
XS1   IIN G1  M   M    sky130_fd_pr__nfet_01v8_lvt W=16 L=1 AD=4.64 AS=4.64 PD=32.58 PS=32.58
XS2   M   G2  VINT VINT sky130_fd_pr__nfet_01v8_lvt W=24 L=1 AD=6.96 AS=6.96 PD=48.58 PS=48.58
* S1 dummy: half of S1 on IIN, in S1's well, clocked in antiphase: takes back the channel charge S1
* leaves on IIN when it opens (~ -34 fC, -34 mV at the ramp start without it).
XD1   IIN G1D IIN M    sky130_fd_pr__nfet_01v8_lvt W=8 L=1 AD=2.32 AS=2.32 PD=16.58 PS=16.58
* S2 dummy: half of S2, shorted, clocked in antiphase: takes back the channel charge that S2 leaves
* on VINT when it opens; that charge otherwise kicks IIN through Cf (tens of mV, ~80 ns loop time
* constant to recover).  S2 (gate low, body VINT, accumulated) and D2 load VINT with ~0.3 pF.
XD2   VINT G2B VINT VINT sky130_fd_pr__nfet_01v8_lvt W=12 L=1 AD=3.48 AS=3.48 PD=24.58 PS=24.58
XS3   M   G3  VREF M    sky130_fd_pr__nfet_01v8_lvt W=24 L=1 AD=6.96 AS=6.96 PD=48.58 PS=48.58

.ends bt_integrator
