# bt_integrator: layout from the kit's device generators, wired by straight straps.
#
# From the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/bt_integrator.tcl
# writes $BT_LAYOUT_OUT/bt_integrator.gds (default build/layout; generated, never committed).
# It matches ip/bt_integrator.spice device for device (LVS); the pair's dummies are shorted to VSS.
#
# Floorplan, bottom to top (rows of generator cells abutted on their guard rings, one routing
# channel between each two rows), and the feedback capacitor array at the right. The OTA's internal
# nodes stay in few channels (T in channel 4 only; F1, F2 in channels 4 and 6, joined by met4
# jumpers at the pair, no spine; F2 also in channel 8 for the over-range detector, by a jumper).
#   LN logic nfets   LP logic pfets        clocked lines stay at the bottom, far from IIN; the
#      range logic (RNGB, GR, EN, the G1H-G3H nands) in the same columns, right of the reset logic
#   SW reset switches and SR in one deep n-well (tied to VDD), left to right: S3, S1, D1 in the
#      p-well M; the high-range sections S1H, S3H, S2H (pfet_01v8_lvt) in an n-well strip (VDD);
#      S2, D2 in the p-well VINT; SRB in a p-well at VSS; SRBP, SRM, SRAP in an n-well strip;
#      SRA in the p-well X (each body as in the netlist). Gates (clocked) leave downwards; IIN,
#      M, VINT, X, C2 upwards. The row ends under the capacitor array: VINT reaches Cf's bottom
#      plate and C2 its neighbour's by straps straight up from channel 3
#   PA, PB input pair, 4 + 4 units in common centroid (ABBA over ABBA, a dummy at each end), 4
#      tail units on each side of it in both rows, then the high-range tail units (3 + 2) at the
#      right ends; the two rows face each other over channel 4 (T, F1, F2); gates leave outwards
#      (IIN, VREF, NB, NBH to channels 3 and 5)
#   FA, FB folding sources, F1 F2 F2 F1 three times in both rows (equal centroids), VPF diode units
#      at the left, the PMOS cascodes XP3 (D1) and XP4 (VO) and the high range's XP3H (D1H) and XP4H
#      (VO) at the left end, the high-range folding units (5 + 5, equal centroids) at the right end;
#      the rows face each other over channel 6 (one n-well across the two rows)
#   NM over-range detector's nfets at the left, cascode mirrors (N3 N1 N2 N4, then N4H N2H N1H N3H,
#      under D1 and VO), VNC diode stack, PD pulls, the VPC stack's and the folding reference's
#      nfet units, the high range's references (NBH, VPFH, VPCH, VNCH) and their EN pulls
#   PM detector's pfets at the left, IB mirror (XPA/XPB interleaved ABAABA, centroids equal), the
#      high range's copy of IB, VPC stack, PD pulls, the high range's pfet references
#   CF ten equal MIM units (each 22.21 x 22.21, like Cf alone) in two rows of five right of the
#      pair and folding rows, 2 um apart on every side; Cf is the middle unit of the bottom row,
#      the nine others (Cf2) have their bottom plates joined on met3 (C2); every top plate is on
#      IIN through a met4 bus between the two rows of units, which meets the IIN track of channel
#      5 at the array's left edge
#
# Wiring: each row has a source/drain side and a gate side. Every source/drain strip gets a met2
# stub to the channel on its row's source/drain side, every gate a met2 stub to the channel on the
# gate side, each ending on its net's met3 track there. Nets that live in more than one channel
# (and the ports) join on vertical met2 spines left of the rows, except F1 and F2 (met4 jumpers);
# the guard-ring edge on the source/drain side carries a met1 rail to the VDD or VSS spine. IIN's
# two tracks (switches and pair gates in channel 3, pair gates in channel 5) join on a met2 strap
# right of the pair, away from every clocked track.

set out [expr {[info exists env(BT_LAYOUT_OUT)] ? $env(BT_LAYOUT_OUT) : "build/layout"}]
file mkdir $out
set out [file normalize $out]
cd $out
file delete -force bt_integrator.mag bt_integrator.gds

# ---------------------------------------------------------------- geometry procedures (um)
proc g {v} {expr {round($v * 200.0) / 200.0}}           ;# the 5 nm grid
proc rect {layer x1 y1 x2 y2} {
    box values [g [expr {min($x1,$x2)}]]um [g [expr {min($y1,$y2)}]]um \
               [g [expr {max($x1,$x2)}]]um [g [expr {max($y1,$y2)}]]um
    paint $layer
}
proc cbox {x y hw hh} {
    box values [g [expr {$x-$hw}]]um [g [expr {$y-$hh}]]um [g [expr {$x+$hw}]]um [g [expr {$y+$hh}]]um
}
proc via1 {x y} {cbox $x $y 0.13 0.13; sky130::via1_draw}   ;# met1-met2, the kit's enclosures
proc via2 {x y} {cbox $x $y 0.14 0.14; sky130::via2_draw}   ;# met2-met3
proc via3 {x y} {cbox $x $y 0.16 0.16; sky130::via3_draw}   ;# met3-met4

set PITCH 0.7    ;# met3 track pitch: 0.34 track, 0.36 space (met3 space 0.3)
set TW    0.34
set EDGE  0.8    ;# guard-ring line to the nearest track centre
set SPACE 0.8    ;# spine pitch (met2)
set SW    0.3    ;# spine width; VDD and VSS wider
set STUB  0.2    ;# met2 stub width

# ---------------------------------------------------------------- the netlist, row by row
# device: {instance kind W L fingers drain gate source [body]}; W is a finger's width. kind n/p =
# nfet/pfet_01v8 (body VSS/VDD), nl = nfet_01v8_lvt in the deep n-well (body given), pl =
# pfet_01v8_lvt (body VDD: the n-well). Source/drain strips alternate drain, source, drain... from
# the left. GAP w leaves w um free; GAP kind W L nf leaves the width of that device's ring free
# (its column stays empty). dir: side of the source/drains.
array set MODEL {n sky130_fd_pr__nfet_01v8 p sky130_fd_pr__pfet_01v8 nl sky130_fd_pr__nfet_01v8_lvt
                 pl sky130_fd_pr__pfet_01v8_lvt}
set U  {2 4 1}           ;# mirror unit W=2 L=4 (pfet and nfet)
set P6 {6 1 1}           ;# input pair unit W=6 L=1
set W16 {4 1 4}          ;# high-range tail unit W=16 L=1: four fingers of W=4 (the pair rows' height)
set rows {}
# logic: nfet and pfet of each gate in the same column (same L, so same ring width); the range
# logic right of the reset logic
lappend rows {LN up {
  {XIH1 n 0.42 0.5 1 HOLDB HOLD VSS} {XIR1 n 0.42 0.5 1 RSTB RST VSS} {XIG1 n 1 0.5 1 G1 RSTB VSS}
  {XNA1 n 0.84 0.5 1 G3 G1 NA} {XNA2 n 0.84 0.5 1 NA HOLDB VSS} {XID1 n 0.42 2 1 G1B G1 VSS}
  {XID3 n 1 0.5 1 G2 G1B VSS} {XIE1 n 0.42 0.5 1 G1D G1 VSS} {XID5 n 0.42 0.5 1 G2B G2 VSS}
  {XIP1 n 0.42 0.5 1 PDB PD VSS}
  {XIG5 n 0.42 0.5 1 RNGB RNG VSS} {XIG7 n 0.42 0.5 1 GR RNGB VSS}
  {XEN1 n 0.84 0.5 1 ENB RNG NE} {XEN2 n 0.84 0.5 1 NE PDB VSS} {XEN5 n 0.42 0.5 1 EN ENB VSS}
  {XH1A n 0.84 0.5 1 G1H G1 NH1} {XH1B n 0.84 0.5 1 NH1 GR VSS}
  {XH2A n 0.84 0.5 1 G2H G2 NH2} {XH2B n 0.84 0.5 1 NH2 GR VSS}
  {XH3A n 0.84 0.5 1 G3H G3 NH3} {XH3B n 0.84 0.5 1 NH3 GR VSS}}}
lappend rows {LP down {
  {XIH2 p 0.84 0.5 1 HOLDB HOLD VDD} {XIR2 p 0.84 0.5 1 RSTB RST VDD} {XIG2 p 2 0.5 1 G1 RSTB VDD}
  {XNA3 p 2 0.5 1 G3 G1 VDD} {XNA4 p 2 0.5 1 G3 HOLDB VDD} {XID2 p 0.42 2 1 G1B G1 VDD}
  {XID4 p 2 0.5 1 G2 G1B VDD} {XIE2 p 1 0.5 1 G1D G1 VDD} {XID6 p 1 0.5 1 G2B G2 VDD}
  {XIP2 p 0.84 0.5 1 PDB PD VDD}
  {XIG6 p 0.84 0.5 1 RNGB RNG VDD} {XIG8 p 0.84 0.5 1 GR RNGB VDD}
  {XEN3 p 0.84 0.5 1 ENB RNG VDD} {XEN4 p 0.84 0.5 1 ENB PDB VDD} {XEN6 p 0.84 0.5 1 EN ENB VDD}
  {XH1C p 2 0.5 1 G1H G1 VDD} {XH1D p 2 0.5 1 G1H GR VDD}
  {XH2C p 2 0.5 1 G2H G2 VDD} {XH2D p 2 0.5 1 G2H GR VDD}
  {XH3C p 2 0.5 1 G3H G3 VDD} {XH3D p 2 0.5 1 G3H GR VDD}}}
# switches: fingers of W=4 (one row height); S1 drawn with IIN on its inner strips (less IIN
# junction), S1 and D1 at the right end of the M well, under the IIN strap. Each p-well of the deep
# n-well is its own run; GAP 1.065 leaves 0.8 um from a p-well ring to an n-well strip (the pfet's
# well reaches 0.265 um past its ring), GAP 3.4 a bare n-well strip between two p-wells. S1H and
# S2H have IIN and VINT on their inner strips; the SR devices share X.
lappend rows {SW up {
  {XS3 nl 4 1 6 M G3 VREF M} {XS1 nl 4 1 4 M G1 IIN M} {XD1 nl 4 1 2 IIN G1D IIN M}
  {GAP 1.065}
  {XS1H pl 4 0.35 4 M G1H IIN} {XS3H pl 4 0.35 2 M G3H VREF} {XS2H pl 4 0.35 4 M G2H VINT}
  {GAP 1.065}
  {XS2 nl 4 1 6 M G2 VINT VINT} {XD2 nl 4 1 3 VINT G2B VINT VINT}
  {GAP 3.4}
  {XSRB nl 4 0.5 1 X GR VINT VSS}
  {GAP 1.065}
  {XSRBP pl 4 0.35 2 X RNGB VINT} {XSRM pl 1 0.35 1 X GR VREF} {XSRAP pl 4 0.35 2 X RNGB C2}
  {GAP 1.065}
  {XSRA nl 4 0.5 1 C2 GR X X}}}
# input pair and tail: both rows face each other over channel 4, which takes every source and drain
# (T, F1, F2 and nothing else of the OTA), so T lives in one channel. Pair 4 + 4 in common centroid,
# ABBA over ABBA with a dummy at each end (the columns of both rows carry the same nets, so the two
# rows' stubs meet on one net), 4 tail units on each side of it in both rows. The tail reference
# diodes sit in the NM row with the other NB units: NB kept out of channel 4, so no T stub crosses it
# (capacitance on the bias nodes cost ramp linearity: ss_cold 0.23% with it, 0.15% with it taken
# out of the extracted netlist, ramp at a 0.2 ns step, 2026-12-23).
set T {T NB VSS}
set TL1 {}; set TR1 {}; set TL2 {}; set TR2 {}
foreach i {1 2 3 4} {lappend TL1 "XNT$i n $U $T"; lappend TR1 "XNT[expr {$i+4}] n $U $T"}
foreach i {9 10 11 12} {lappend TL2 "XNT$i n $U $T"; lappend TR2 "XNT[expr {$i+4}] n $U $T"}
set A {F1 VREF T}; set B {F2 IIN T}; set D {VSS VSS VSS}
lappend rows [list PA up [list {*}$TL1 "XDA1 n $P6 $D" "XMPa n $P6 $A" "XMMa n $P6 $B" "XMMb n $P6 $B" "XMPb n $P6 $A" "XDA2 n $P6 $D" {*}$TR1]]
lappend rows [list PB down [list {*}$TL2 "XDB1 n $P6 $D" "XMPc n $P6 $A" "XMMc n $P6 $B" "XMMd n $P6 $B" "XMPd n $P6 $A" "XDB2 n $P6 $D" {*}$TR2]]
# folding sources: both rows face each other over channel 6 (F1, F2, their cascodes' sources). Each
# row reads VPF-diode, then F1 F2 F2 F1 three times (equal centroids, and the same nets in each
# column of the two rows); the cascodes XP3 (D1) and XP4 (VO) at the left end, next to the spines,
# each across a gap from the other so that no column holds two nets; then the high range's
# cascodes XP3H (D1H) and XP4H (VO) the same way. The high-range folding units close both rows:
# F1 F2 F2 F1 F1 over F1 F2 F2 F1 F2 (5 + 5, equal centroids along the rows; in the last column
# FA's F1 stubs end below FB's F2 stubs in channel 6, so the column may hold both).
set HC {8 0.5 2}         ;# high-range cascode W=16 L=0.5: two fingers of W=8
set HF {8 1 2}           ;# high-range folding unit W=16 L=1: two fingers of W=8 (the rows stay short)
set fa [list {XP3 p 4 1 1 D1 VPC F1} {GAP p 4 1 1} "XP3H p $HC F1 VPCH D1H" "GAP p $HC" "XPFa p $U VPF VPF VDD"]
set fb [list {GAP p 4 1 1} {XP4 p 4 1 1 VO VPC F2} "GAP p $HC" "XP4H p $HC F2 VPCH VO" "XPFb p $U VPF VPF VDD"]
foreach k {0 1 2} {
    set i [expr {2*$k + 1}]; set j [expr {2*$k + 2}]
    lappend fa "XP1_$i p $U F1 VPF VDD" "XP2_$i p $U F2 VPF VDD" "XP2_$j p $U F2 VPF VDD" "XP1_$j p $U F1 VPF VDD"
    set i [expr {$i + 6}]; set j [expr {$j + 6}]
    lappend fb "XP1_$i p $U F1 VPF VDD" "XP2_$i p $U F2 VPF VDD" "XP2_$j p $U F2 VPF VDD" "XP1_$j p $U F1 VPF VDD"
}
# (VDD on the outer strips of the high-range units, F1 or F2 on the middle one)
foreach {i net} {1 F1 1 F2 2 F2 2 F1 3 F1} {lappend fa "XP[string index $net 1]H$i p $HF VDD VPFH $net"}
foreach {i net} {4 F1 3 F2 4 F2 5 F1 5 F2} {lappend fb "XP[string index $net 1]H$i p $HF VDD VPFH $net"}
lappend rows [list FA up $fa] [list FB down $fb]
# high-range tail units at the right ends of the pair rows (T on the inner strips), 3 over 2
foreach {name units} {PA {1 2 3} PB {4 5}} {
    set r [lsearch -index 0 $rows $name]
    foreach i $units {lset rows $r 2 end+1 "XNTH$i n $W16 VSS NBH T"}
}
# NM: the over-range detector's nfets at the left (DET = NOR(F2, PD), then two inverters to OVR),
# the NMOS cascode mirrors (N3 N1 N2 N4, then N4H N2H N1H N3H: VO's drains side by side) under D1
# and VO, VNC stack, PD pulls, the bias units fed from NB (VPC stack, folding reference), and the
# high range's references from NBH with their EN pulls
lappend rows {NM down {
  {XDN2 n 0.42 0.5 1 DET PD VSS} {XDN1 n 0.42 2 1 DET F2 VSS} {XDI1 n 0.42 0.5 1 OVRB DET VSS}
  {XDI3 n 0.84 0.5 1 OVR OVRB VSS}
  {XN3 n 4 2 1 D1 VNC N1} {XN1 n 3 3 1 N1 D1 VSS} {XN2 n 3 3 1 N2 D1 VSS} {XN4 n 4 2 1 VO VNC N2}
  {XN4H n 4 1 2 N2H VNCH VO} {XN2H n 4 2 2 VSS D1H N2H} {XN1H n 4 2 2 VSS D1H N1H}
  {XN3H n 4 1 2 N1H VNCH D1H} {XD1HX n 0.42 0.5 1 D1H ENB VSS}
  {XNCa n 0.42 8 1 VNC VNC NC1} {XNCb n 0.42 8 1 NC1 VNC NC2} {XNCc n 0.42 8 1 NC2 VNC VSS}
  {XN1X n 0.42 0.5 1 D1 PD VSS} {XNBX n 0.42 0.5 1 NB PD VSS} {XNCX n 0.42 0.5 1 VNC PD VSS}
  {XNPa n 2 4 1 NPM NB VSS} {XNBa n 2 4 1 NB NB VSS} {XNPb n 2 4 1 VPC NB NPM}
  {XNFa n 2 4 1 VPF NB VSS} {XNBb n 2 4 1 NB NB VSS} {XNFb n 2 4 1 VPF NB VSS}
  {XNBH n 4 1 1 NBH NBH VSS} {XNBHX n 0.42 0.5 1 NBH ENB VSS} {XNFH n 4 1 2 VSS NBH VPFH}
  {XNCH n 4 1 1 VPCH NBH VSS} {XNNH n 0.42 4 1 VNCH VNCH VSS} {XNNHX n 0.42 0.5 1 VNCH ENB VSS}}}
set PA "p $U NB IB VDD"; set PB "p $U IB IB VDD"
lappend rows [list PM up [list \
  {XDP1 p 0.42 1 1 DP PD VDD} {XDP2 p 0.42 1 1 DET F2 DP} {XDI2 p 0.84 0.5 1 OVRB DET VDD} \
  {XDI4 p 1.68 0.5 1 OVR OVRB VDD} \
  "XPAa $PA" "XPBa $PB" "XPAb $PA" "XPAc $PA" "XPBb $PB" "XPAd $PA" \
  "XPC p $U VNC IB VDD" {XPRH p 3 1 1 PRH IB VDD} {XPRS p 2 0.5 1 NBH ENB PRH} \
  {XPK1 p 2 0.5 1 PK IB VDD} {XPK2 p 2 0.5 1 NB HOLDB PK} \
  {XPPa p 0.42 8 1 VPC VPC PP1} {XPPb p 0.42 8 1 PP1 VPC PP2} {XPPc p 0.42 8 1 PP2 VPC VDD} \
  {XPBX p 0.42 0.5 1 IB PDB VDD} {XPFX p 0.42 0.5 1 VPF PDB VDD} {XPPX p 0.42 0.5 1 VPC PDB VDD} \
  {XPFH p 8 1 1 VPFH VPFH VDD} {XPFHX p 0.42 0.5 1 VPFH EN VDD} {XPNH p 4 1 1 VNCH VPFH VDD} \
  {XPCH p 0.42 3 1 VPCH VPCH VDD} {XPCHX p 0.42 0.5 1 VPCH EN VDD}]]

# channel c lies below row c; explicit track orders (bottom to top) where it matters ("-": an
# empty slot). Channel 3: VINT and C2 are strapped straight up to their bottom plates (the straps
# are wide met3: 0.4 um to other met3), so the slot below each stays empty and every net above
# VINT ends left of Cf; C2 on top, its track left of Cf; the switch row's nets below, then IIN
# (it ends left of the array), so that the pair's gate stubs (from above) never cross a switch
# stub of another net. Channels 4 and 6: an empty slot on each side of T, F1 and F2 (less
# coupling to the neighbours); F1 below F2 (a pair unit miswired to F1 still builds, and fails
# LVS). Channel 5: IIN above the pair's other gate nets (their stubs from below do not cross it),
# an empty slot, then the folding rows' gates (no two stubs of one column overlap); the array's
# top plates are reached from this IIN track. Channel 7: VPFH below VPF (the high-range folding
# units' gate stubs from below and the folding reference's drain stubs from above share columns).
array set ORDER {
  3 {M X VREF VSS IIN - VINT NB NBH - C2}
  4 {VSS - T - F1 - F2}
  5 {NBH NB VSS VREF IIN - VPF VPC VPFH VPCH}
  6 {VDD D1 D1H VO - F1 - F2 - VPF}
  7 {VPC VPCH VPFH VPF DET VSS OVRB OVR D1 N1 N2 VO N2H N1H D1H VNC NC1 NC2 NB NPM NBH VNCH}
}
# nets joined between channels by a met4 jumper over the rows instead of a spine: {net x channels},
# x "pair" (beside the pair's centre: F1, F2 from the pair's drains in channel 4 to the folding
# rows in channel 6) or "det" (beside the detector's F2 gates: F2 from channel 6 to channel 8)
set JUMPS {{F1 pair {4 6}} {F2 pair {4 6}} {F2 det {6 8}}}
# spines, left to right: supplies, clocked lines, then the quiet bias and signal nets
set SPINES {VDD VSS RST HOLD RNG RSTB HOLDB RNGB GR G1 G1B G2 G3 G1D G2B G1H G2H G3H PD PDB EN ENB
            OVR OVRB DET IB VO NB NBH VNC VNCH D1 D1H VPC VPCH VPF VPFH NPM T F1 F2 VREF}
set PORTS  {VDD VSS VREF IIN VINT VO RST HOLD RNG PD IB OVR}
# feedback capacitor array: NX x NY units, Cf at column CFC of the bottom row, C2's strap at
# column C2C of the bottom row; MGAP between the units' bottom plates
set NX 5; set NY 2; set CFC 2; set C2C 1; set MGAP 2.0

# ---------------------------------------------------------------- generate the device cells
load bt_integrator
proc devcell {kind w l nf {dir up}} {
    global MODEL CELL
    # no tap contacts on the ring's sides: abutted rings of unequal height would put two contact
    # rows side by side (licon.2); the top and bottom sides keep theirs. Below L = 0.5 the gate
    # contacts' met1 is short of the minimum area (met1.6): such a device has them on its gate
    # side only, where the stubs' via pads cover them.
    set tb {}
    if {$l < 0.5} {set tb [expr {$dir eq "up" ? {topc 0 botc 1} : {topc 1 botc 0}}]; set k "$kind,$w,$l,$nf,$dir"} else {set k "$kind,$w,$l,$nf"}
    if {![info exists CELL($k)]} {
        set CELL($k) [magic::gencell_makecell sky130::$MODEL($kind) w $w l $l nf $nf m 1 guard 1 glc 0 grc 0 {*}$tb]
    }
    return $CELL($k)
}
foreach row $rows {
    foreach d [lindex $row 2] {
        if {[lindex $d 0] ne "GAP" || [llength $d] == 5} {devcell {*}[lrange $d 1 4] [lindex $row 1]}
    }
}
set MIM [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 22.21 l 22.21]
writeall force {*}[lmap {k v} [array get CELL] {set v}] $MIM

# A device's ring box (FIXED_BBOX) and its met1 terminals, read back from the .mag just written:
# vertical strips are the source/drains, horizontal ones the gate contacts (top and bottom).
proc geom {cell} {
    set f [open $cell.mag]; set layer ""; set rs {}; set bb {}
    while {[gets $f line] >= 0} {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {FIXED_BBOX (\S+) (\S+) (\S+) (\S+)} $line -> a b c d]} {set bb [list $a $b $c $d]}
        if {$layer eq "metal1" && [scan $line "rect %d %d %d %d" a b c d] == 4} {lappend rs [list $a $b $c $d]}
    }
    close $f
    set blobs {}
    foreach r $rs {
        set keep {}
        foreach b $blobs {
            lassign $r x1 y1 x2 y2; lassign $b u1 v1 u2 v2
            if {$x1 <= $u2 && $u1 <= $x2 && $y1 <= $v2 && $v1 <= $y2} {
                set r [list [expr {min($x1,$u1)}] [expr {min($y1,$v1)}] [expr {max($x2,$u2)}] [expr {max($y2,$v2)}]]
            } else {lappend keep $b}
        }
        set blobs [lappend keep $r]
    }
    set sd {}; set gt {}; set gb {}
    foreach b [lsort -real -index 0 $blobs] {
        set b [lmap v $b {expr {$v * 0.005}}]
        lassign $b x1 y1 x2 y2
        if {$y2 - $y1 > $x2 - $x1} {lappend sd $b} elseif {$y1 > 0} {lappend gt $b} else {lappend gb $b}
    }
    return [dict create bb [lmap v $bb {expr {$v * 0.005}}] sd $sd gt $gt gb $gb]
}
# the bounding box (um) of a layer's rectangles in a cell's .mag
proc magbox {cell layer} {
    set f [open $cell.mag]; set l ""; set bb {1e9 1e9 -1e9 -1e9}
    while {[gets $f line] >= 0} {
        if {[regexp {^<< (\S+) >>} $line -> l]} continue
        if {$l eq $layer && [scan $line "rect %d %d %d %d" a b c d] == 4} {
            lassign $bb x1 y1 x2 y2
            set bb [list [expr {min($x1,$a)}] [expr {min($y1,$b)}] [expr {max($x2,$c)}] [expr {max($y2,$d)}]]
        }
    }
    close $f
    return [lmap v $bb {expr {$v * 0.005}}]
}

# width of a GAP entry: a number, or the ring width of the device it names
proc gapw {d} {
    if {[llength $d] == 2} {return [lindex $d 1]}
    lassign [dict get [geom [devcell {*}[lrange $d 1 4]]] bb] x1 y1 x2 y2
    return [expr {$x2 - $x1}]
}

# ---------------------------------------------------------------- wells and rails, row by row
proc body {d} {
    set k [lindex $d 1]
    if {$k eq "n"} {return VSS} elseif {$k in {p pl}} {return VDD} else {return [lindex $d 8]}
}
# a row's body runs, left to right: {body x1 x2 kind} (x from the row's start; a GAP ends a run)
proc runs {devs dir} {
    global G
    set runs {}; set x 0.0; set brk 1
    foreach d $devs {
        if {[lindex $d 0] eq "GAP"} {set x [expr {$x + [gapw $d]}]; set brk 1; continue}
        lassign [dict get [geom [devcell {*}[lrange $d 1 4] $dir]] bb] a b c e
        set bn [body $d]; set k [lindex $d 1]
        if {!$brk && [lindex $runs end 0] eq $bn} {
            lset runs end 2 [expr {$x + $c - $a}]
        } else {lappend runs [list $bn $x [expr {$x + $c - $a}] $k]}
        set x [expr {$x + $c - $a}]; set brk 0
    }
    return $runs
}
# How a run's ring is tied: "spine" (met1 rail to the supply's spine: only where every run to its
# left has the same body), "well" (a pfet_01v8_lvt in the deep n-well: its well is the deep
# n-well's ring, tied to VDD) or "stub" (a stub to the body's track in the source/drain channel).
proc tie {runs i} {
    lassign [lindex $runs $i] bn x1 x2 k
    if {$k eq "pl"} {return well}
    if {$bn in {VDD VSS}} {
        foreach r [lrange $runs 0 $i] {if {[lindex $r 0] ne $bn} {return stub}}
        return spine
    }
    return stub
}

# ---------------------------------------------------------------- channels: nets and tracks
set nrows [llength $rows]
for {set c 0} {$c <= $nrows} {incr c} {set LO($c) {}; set HI($c) {}}
proc addnet {var net} {upvar $var l; if {[lsearch -exact $l $net] < 0} {lappend l $net}}
set r 0
foreach row $rows {
    lassign $row name dir devs
    if {$dir eq "up"} {set sdv LO([expr {$r+1}]); set gv HI($r)} else {set sdv HI($r); set gv LO([expr {$r+1}])}
    foreach d $devs {
        if {[lindex $d 0] eq "GAP"} continue
        lassign $d inst kind w l nf dn gn sn
        addnet $sdv $dn; addnet $sdv $sn; addnet $gv $gn
    }
    set rs [runs $devs $dir]
    for {set i 0} {$i < [llength $rs]} {incr i} {
        if {[tie $rs $i] eq "stub"} {addnet $sdv [lindex $rs $i 0]}
    }
    incr r
}
for {set c 0} {$c <= $nrows} {incr c} {
    if {[info exists ORDER($c)]} {
        set TR($c) $ORDER($c)
        foreach n [concat $LO($c) $HI($c)] {
            if {[lsearch $TR($c) $n] < 0} {error "channel $c: $n missing from ORDER"}
        }
    } else {
        # nets from below, then those both sides use, then those from above
        set TR($c) {}
        foreach n $LO($c) {if {[lsearch $HI($c) $n] < 0} {lappend TR($c) $n}}
        foreach n $LO($c) {if {[lsearch $HI($c) $n] >= 0} {lappend TR($c) $n}}
        foreach n $HI($c) {if {[lsearch $LO($c) $n] < 0} {lappend TR($c) $n}}
    }
    foreach n $TR($c) {if {$n ne "-"} {lappend CHANS($n) $c}}
    puts "channel $c tracks (bottom to top): $TR($c)"
}
# a net needs a spine if it has tracks in two channels, or is a port (IIN and VINT are joined and
# labelled beside the array instead; jumped nets join on met4)
set JNETS [lsort -unique [lmap j $JUMPS {lindex $j 0}]]
foreach j $JUMPS {
    foreach c [lindex $j 2] {if {[lsearch $TR($c) [lindex $j 0]] < 0} {error "jumper [lindex $j 0]: no track in channel $c"}}
}
set spined {}
foreach n [array names CHANS] {
    if {([llength $CHANS($n)] > 1 || [lsearch $PORTS $n] >= 0) && [lsearch [concat IIN VINT $JNETS] $n] < 0} {lappend spined $n}
}
foreach n {VDD VSS} {addnet spined $n}
foreach n $spined {if {[lsearch $SPINES $n] < 0} {error "net $n needs a spine: add it to SPINES"}}
set keep {}
foreach n $SPINES {if {[lsearch $spined $n] >= 0} {lappend keep $n}}
set SPINES $keep

# ---------------------------------------------------------------- place rows and channels
proc tracky {c net} {
    global CY TR PITCH
    set i [lsearch -exact $TR($c) $net]
    if {$i < 0} {error "no track for $net in channel $c"}
    return [expr {$CY($c) + $i*$PITCH}]
}
# row widths; every row starts at x = 0 except SW, which ends under the array's column C2C
foreach row $rows {
    set w 0.0
    foreach d [lindex $row 2] {
        if {[lindex $d 0] eq "GAP"} {set w [expr {$w + [gapw $d]}]; continue}
        lassign [dict get [geom [devcell {*}[lrange $d 1 4] [lindex $row 1]]] bb] x1 y1 x2 y2
        set w [expr {$w + $x2 - $x1}]
    }
    set RW([lindex $row 0]) $w
}
# the array: its unit's bottom plate (met3, with the plate's contact strip at the right), top
# plate (met4 over the cap contact) and contact strip (met4), from the unit's origin
set UM3 [magbox $MIM metal3]
set UTP [magbox $MIM mimcapcontact]
set UST [magbox $MIM via3]
lassign $UM3 m3x1 m3y1 m3x2 m3y2
set PX [expr {$m3x2 - $m3x1 + $MGAP}]
set PY [expr {$m3y2 - $m3y1 + $MGAP}]
# its left edge (bottom plates): right of the pair and folding rows (their tracks end 1.4 um
# short of it, capm.2b_a 1.2 um) and 2.4 um right of the IIN strap, which stands 1.2 um right of
# the pair rows
set xl [expr {max($RW(PA), $RW(PB)) + 1.2}]
set mx [expr {max($xl + 2.4, max($RW(PA), $RW(PB), $RW(FA), $RW(FB)) + 1.6)}]
for {set i 0} {$i < $NX} {incr i} {set CX($i) [expr {$mx - $m3x1 + $i*$PX}]}
set SWX [expr {$CX($C2C) + $m3x2 - 1.0 - $RW(SW)}]
set DNM 1.8                ;# deep n-well edge beyond the switch rings (n-well ring 1.03 inside it)
set y 0.0
set r 0
foreach row $rows {
    lassign $row name dir devs
    # channel r below this row
    set n [llength $TR($r)]
    set CY($r) [expr {$y + $EDGE}]
    set y [expr {$y + 2*$EDGE + ($n - 1)*$PITCH}]
    if {$name eq "SW"} {set y [expr {$y + $DNM}]}
    # the row: its rings abut; source/drain side aligned
    set h 0
    foreach d $devs {
        if {[lindex $d 0] eq "GAP"} continue
        set G([lindex $d 0]) [geom [devcell {*}[lrange $d 1 4] $dir]]
        lassign [dict get $G([lindex $d 0]) bb] x1 y1 x2 y2
        set h [expr {max($h, $y2 - $y1)}]
    }
    set x [expr {$name eq "SW" ? $SWX : 0.0}]
    set ROW($name) [list $x $y]
    foreach d $devs {
        set inst [lindex $d 0]
        if {$inst eq "GAP"} {set x [expr {$x + [gapw $d]}]; continue}
        lassign [dict get $G($inst) bb] x1 y1 x2 y2
        set cx [expr {$x - $x1}]
        set cy [expr {$dir eq "up" ? $y + $h - $y2 : $y - $y1}]
        box values 0 0 0 0
        getcell [devcell {*}[lrange $d 1 4] $dir] child 0 0 parent [g $cx]um [g $cy]um
        identify $inst
        set AT($inst) [list $cx $cy]
        set x [expr {$x + $x2 - $x1}]
    }
    lappend ROW($name) $x [expr {$y + $h}]
    set y [expr {$y + $h}]
    incr r
}
set n [llength $TR($r)]
set CY($r) [expr {$y + $EDGE}]
set ytop [expr {$y + 2*$EDGE + ($n - 1)*$PITCH}]

# two pfet rows that face each other across a narrow channel share one n-well (nwell.2a)
for {set r 1} {$r < $nrows} {incr r} {
    lassign [lindex $rows [expr {$r-1}]] n1 d1 v1
    lassign [lindex $rows $r] n2 d2 v2
    if {[lsearch -index 1 -not $v1 p] < 0 && [lsearch -index 1 -not $v2 p] < 0} {
        lassign $ROW($n1) a0 a1 a2 a3; lassign $ROW($n2) b0 b1 b2 b3
        rect nwell [expr {max($a0,$b0) - 0.33}] $a3 [expr {min($a2,$b2) + 0.33}] $b1
    }
}

# ---------------------------------------------------------------- stubs from every terminal
set M2 {}                  ;# vertical met2 pieces {net x y1 y2 halfwidth}, checked for clashes
proc stub {net x y0 c} {
    global STUB M2 XS
    set yt [tracky $c $net]
    via1 $x $y0
    rect metal2 [expr {$x - $STUB/2}] $y0 [expr {$x + $STUB/2}] $yt
    via2 $x $yt
    lappend M2 [list $net $x [expr {min($y0,$yt) - 0.19}] [expr {max($y0,$yt) + 0.19}] 0.14]
    lappend XS($c,$net) $x
}
# 1 if a vertical met2 piece of net at x (y1..y2, half width h) keeps the met2 space to every other net's
proc clear {net x y1 y2 h} {
    global M2
    foreach b $M2 {
        lassign $b nb xb b1 b2 hb
        if {$nb ne $net && abs($xb - $x) - $h - $hb < 0.14 && $y1 < $b2 && $b1 < $y2} {return 0}
    }
    return 1
}
set r 0
foreach row $rows {
    lassign $row name dir devs
    set sdc [expr {$dir eq "up" ? $r + 1 : $r}]
    set gc  [expr {$dir eq "up" ? $r : $r + 1}]
    foreach d $devs {
        set inst [lindex $d 0]
        if {$inst eq "GAP"} continue
        lassign $d inst kind w l nf dn gn sn
        lassign $AT($inst) cx cy
        set k 0
        foreach s [dict get $G($inst) sd] {
            lassign $s x1 y1 x2 y2
            set net [expr {$k % 2 ? $sn : $dn}]
            set ys [expr {$dir eq "up" ? $cy + $y2 - 0.18 : $cy + $y1 + 0.18}]
            stub $net [expr {$cx + ($x1 + $x2)/2}] $ys $sdc
            incr k
        }
        foreach s [dict get $G($inst) [expr {$dir eq "up" ? "gb" : "gt"}]] {
            lassign $s x1 y1 x2 y2
            # a gate stub slides along its gate contact (up to 0.3 um, inside the contact) when
            # the stub of another net from the row across the channel stands in its way
            set xg [expr {$cx + ($x1 + $x2)/2}]; set yg [expr {$cy + ($y1 + $y2)/2}]
            set lim [expr {min(0.3, ($x2 - $x1)/2 - 0.16)}]   ;# via1 pad half width 0.16
            set yt [tracky $gc $gn]
            set off 0.0
            foreach o {0 -0.05 0.05 -0.1 0.1 -0.15 0.15 -0.2 0.2 -0.25 0.25 -0.3 0.3} {
                if {abs($o) > $lim + 1e-9} continue
                if {[clear $gn [expr {$xg + $o}] [expr {min($yg,$yt) - 0.19}] [expr {max($yg,$yt) + 0.19}] 0.14]} {set off $o; break}
            }
            stub $gn [expr {$xg + $off}] $yg $gc
        }
    }
    incr r
}

# ---------------------------------------------------------------- rails on the guard rings
# met1 over the source/drain-side ring edge, one run per body: a VDD/VSS run with no other body
# to its left goes left to its spine; any other run (a switch well's M, VINT, C2, SRB's VSS) gets
# a stub to its track; the pfets in the deep n-well are tied by the well itself.
set XSP0 -3.0              ;# rightmost spine
set i 0
foreach n [lreverse $SPINES] {set SX($n) [expr {$XSP0 - $i*$SPACE}]; incr i}
set RAILS {}
set r 0
foreach row $rows {
    lassign $row name dir devs
    lassign $ROW($name) x0 yb x1 yt
    set yl [expr {$dir eq "up" ? $yt : $yb}]
    set sdc [expr {$dir eq "up" ? $r + 1 : $r}]
    set rs [runs $devs $dir]
    for {set i 0} {$i < [llength $rs]} {incr i} {
        set how [tie $rs $i]
        if {$how eq "well"} continue
        lassign [lindex $rs $i] bn ra rb
        set ra [expr {$x0 + $ra}]; set rb [expr {$x0 + $rb}]
        cbox [expr {($ra + $rb)/2}] $yl [expr {($rb - $ra)/2}] 0.085
        sky130::mcon_draw horz
        if {$how eq "spine"} {
            rect metal1 [expr {$SX($bn) - 0.18}] [expr {$yl - 0.115}] $ra [expr {$yl + 0.115}]
            via1 $SX($bn) $yl
            lappend RAILS [list $bn $yl]
        } else {
            stub $bn $ra $yl $sdc
        }
    }
    incr r
}

# ---------------------------------------------------------------- deep n-well of the switches
lassign $ROW(SW) sx0 sy0 sx1 sy1
cbox [expr {($sx0+$sx1)/2}] [expr {($sy0+$sy1)/2}] [expr {($sx1-$sx0)/2 + $DNM}] [expr {($sy1-$sy0)/2 + $DNM}]
set dnw [lmap v [box values] {expr {$v * 0.005}}]
sky130::deep_nwell_draw
# n-well over every stretch between two p-wells (nfet runs), 0.8 um from their rings, across the
# deep n-well's height: it holds the pfets and joins the deep n-well's ring
set prev ""
foreach run [runs [lindex $rows [lsearch -index 0 $rows SW] 2] up] {
    lassign $run bn a b k
    if {$k eq "pl"} continue
    if {$prev ne ""} {rect nwell [expr {$sx0 + $prev + 0.8}] [lindex $dnw 1] [expr {$sx0 + $a - 0.8}] [lindex $dnw 3]}
    set prev $b
}
# ring tap (li, on the deep n-well edge) to the VDD spine
set yd [expr {($sy0 + $sy1)/2}]
set xd [expr {[lindex $dnw 0] - 0.03}]
cbox $xd $yd 0.085 0.5
sky130::mcon_draw vert
rect metal1 [expr {$SX(VDD) - 0.18}] [expr {$yd - 0.115}] $xd [expr {$yd + 0.115}]
via1 $SX(VDD) $yd
lappend RAILS [list VDD $yd]

# ---------------------------------------------------------------- IIN strap beside the pair
lassign $ROW(PA) ax0 ay0 ax1 ay1
lassign $ROW(PB) bx0 by0 bx1 by1
foreach x $XS(3,IIN) {if {abs($x - $xl) < 0.8} {set xl $x}}   ;# share a switch stub's via
set yi3 [tracky 3 IIN]; set yi5 [tracky 5 IIN]; set yv [tracky 3 VINT]; set yc [tracky 3 C2]
rect metal2 [expr {$xl - 0.1}] $yi3 [expr {$xl + 0.1}] $yi5
via2 $xl $yi3; via2 $xl $yi5
lappend M2 [list IIN $xl [expr {$yi3 - 0.19}] [expr {$yi5 + 0.19}] 0.14]
lappend XS(3,IIN) $xl; lappend XS(5,IIN) $xl

# ---------------------------------------------------------------- the feedback capacitor array
# Ten units of the one generator cell at pitch PX x PY (MGAP between bottom plates everywhere);
# the bottom row's plates start 0.4 um above the C2 track. Extracted (signoff run
# signoff/bt_integrator.toml, C only, 2026-12-23): IIN-VINT 46.4 fF beside Cf (43.9 fF of it the
# MIM cell's own), VINT-C2 3.3 fF, C2 92 fF of wiring to the rails and X.
set my [expr {$yc + $TW/2 + 0.4}]
set oy [expr {$my - $m3y1}]
for {set j 0} {$j < $NY} {incr j} {set CYM($j) [expr {$oy + $j*$PY}]}
proc unit {i j} {global CFC; expr {$i == $CFC && $j == 0 ? "VINT" : "C2"}}
for {set j 0} {$j < $NY} {incr j} {
    for {set i 0} {$i < $NX} {incr i} {
        box values 0 0 0 0
        getcell $MIM child 0 0 parent [g $CX($i)]um [g $CYM($j)]um
        identify [expr {[unit $i $j] eq "VINT" ? "XCF" : "XCF2[string index abcdefghi [expr {$j*$NX + $i - ($j > 0 || $i > $CFC)}]]"}]
    }
}
# Every track at the array's height ends 1.4 um short of it (capm.2b_a: 1.2 um from a bottom
# plate); the IIN and VINT tracks, and C2's, belong to it.
set xmax -1e9
foreach key [array names XS] {
    lassign [split $key ,] c net
    if {$net in {IIN VINT C2}} continue
    set yt [tracky $c $net]
    if {$yt + $TW/2 > $my - 1.3 && $yt - $TW/2 < $my + $NY*$PY - $MGAP + 1.3} {
        set xmax [expr {max($xmax, [tcl::mathfunc::max {*}$XS($key)] + 0.19)}]
        if {[tcl::mathfunc::max {*}$XS($key)] + 0.19 + 1.4 > $mx} {puts stderr "channel $c: $net's track ends too close to the array"}
    }
}
if {$xmax + 1.4 > $mx} {error "a track ends [g [expr {$xmax + 1.4 - $mx}]] um too close to the array"}
# straps: VINT from its track to Cf's bottom plate, C2 from its track to column C2C's, each the
# plate's width (no notch under the plate); the tracks reach into them
lassign $UTP tpx1 tpy1 tpx2 tpy2
foreach {net i yt} [list VINT $CFC $yv C2 $C2C $yc] {
    rect metal3 [expr {$CX($i) + $m3x1}] [expr {$yt - $TW/2}] [expr {$CX($i) + $m3x2}] $my
    lappend XS(3,$net) [expr {$CX($i) + $m3x1 + 0.19}]
}
# every net above VINT in channel 3 ends 0.4 um short of Cf's strap, which crosses its slot; C2's
# track stays left of it too
set xcf [expr {$CX($CFC) + $m3x1 - 0.4}]
foreach net [lrange $TR(3) [expr {[lsearch $TR(3) VINT] + 1}] end] {
    if {$net eq "-" || ![info exists XS(3,$net)]} continue
    if {[tcl::mathfunc::max {*}$XS(3,$net)] + 0.19 > $xcf} {error "$net's track in channel 3 runs under Cf's strap"}
}
# C2: the nine bottom plates joined on met3, across the gaps of each row (4 um wide) and between
# the rows beside the top plates' links (4 um wide, right of the middle)
for {set j 0} {$j < $NY} {incr j} {
    for {set i 0} {$i < $NX - 1} {incr i} {
        if {[unit $i $j] eq "C2" && [unit [expr {$i+1}] $j] eq "C2"} {
            rect metal3 [expr {$CX($i) + $m3x2 - 0.1}] [expr {$CYM($j) - 2}] [expr {$CX([expr {$i+1}]) + $m3x1 + 0.1}] [expr {$CYM($j) + 2}]
        }
    }
}
for {set j 0} {$j < $NY - 1} {incr j} {
    for {set i 0} {$i < $NX} {incr i} {
        if {[unit $i $j] eq "C2" && [unit $i [expr {$j+1}]] eq "C2"} {
            rect metal3 [expr {$CX($i) + 3}] [expr {$CYM($j) + $m3y2 - 0.1}] [expr {$CX($i) + 7}] [expr {$CYM([expr {$j+1}]) + $m3y1 + 0.1}]
        }
    }
}
# IIN: a met4 bus midway between the two rows of units (0.46 um from the bottom plates' contact
# strips), each top plate linked to it by a 2 um met4 link at its middle, the same for every unit
set ybus [expr {$oy + $m3y2 + $MGAP/2}]
set tcx [expr {($tpx1 + $tpx2)/2}]
rect metal4 [expr {$CX(0) + $tcx - 1}] [expr {$ybus - 0.6}] [expr {$CX([expr {$NX-1}]) + $tcx + 1}] [expr {$ybus + 0.6}]
for {set i 0} {$i < $NX} {incr i} {
    rect metal4 [expr {$CX($i) + $tcx - 1}] [expr {$CYM(0) + $tpy2 - 0.1}] [expr {$CX($i) + $tcx + 1}] [expr {$CYM(1) + $tpy1 + 0.1}]
}
# the IIN track of channel 5 meets the bus by a via3 and a met4 line left of the array
via3 [expr {$mx - 1.9}] $yi5
rect metal4 [expr {$mx - 2.065}] [expr {min($yi5, $ybus) - 0.165}] [expr {$mx - 1.735}] [expr {max($yi5, $ybus) + 0.165}]
rect metal4 [expr {$mx - 2.065}] [expr {$ybus - 0.6}] [expr {$CX(0) + $tcx}] [expr {$ybus + 0.6}]
lappend XS(5,IIN) [expr {$mx - 1.9}]

# ---------------------------------------------------------------- met4 jumpers
# one via3 on the net's track in each of its channels at x, a met4 line between them: beside the
# middle of the pair (between XMMa and XMMb) so that the pair's drains reach it in a few um, or
# 1 um left of the detector's leftmost F2 gate stub
set xc [expr {([lindex $AT(XMMa) 0] + [lindex $AT(XMMb) 0])/2}]
set i 0
foreach j $JUMPS {
    lassign $j net where chans
    if {$where eq "pair"} {
        set jx [expr {$xc - 0.6 + 1.2*$i}]; incr i
    } else {
        set jx [expr {[tcl::mathfunc::min {*}$XS([lindex $chans end],$net)] - 1.0}]
    }
    set ys {}
    foreach c $chans {
        set yt [tracky $c $net]
        via3 $jx $yt
        lappend XS($c,$net) $jx
        lappend ys $yt
    }
    rect metal4 [expr {$jx - 0.165}] [expr {[tcl::mathfunc::min {*}$ys] - 0.165}] \
                [expr {$jx + 0.165}] [expr {[tcl::mathfunc::max {*}$ys] + 0.165}]
}

# ---------------------------------------------------------------- tracks and spines
foreach key [array names XS] {
    lassign [split $key ,] c net
    set xs $XS($key)
    if {[info exists SX($net)]} {lappend xs $SX($net)}
    set yt [tracky $c $net]
    rect metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.19}] [expr {$yt - $TW/2}] \
                [expr {[tcl::mathfunc::max {*}$xs] + 0.19}] [expr {$yt + $TW/2}]
    if {[info exists SX($net)]} {via2 $SX($net) $yt; lappend SY($net) $yt}
}
foreach {net yl} [concat {*}$RAILS] {lappend SY($net) $yl}
foreach net $SPINES {
    set w [expr {[lsearch {VDD VSS} $net] >= 0 ? 0.6 : $SW}]
    set y1 [expr {[tcl::mathfunc::min {*}$SY($net)] - 0.3}]
    set y2 [expr {[tcl::mathfunc::max {*}$SY($net)] + ([lsearch $PORTS $net] >= 0 ? 1.0 : 0.3)}]
    rect metal2 [expr {$SX($net) - $w/2}] $y1 [expr {$SX($net) + $w/2}] $y2
    lappend M2 [list $net $SX($net) $y1 $y2 [expr {$w/2}]]
    set SPAN($net) [list $y1 $y2]
}

# met2 pieces of different nets closer than the met2 space (0.14) and overlapping in y: a clash
set bad 0
foreach a $M2 {
    foreach b $M2 {
        lassign $a na xa a1 a2 ha; lassign $b nb xb b1 b2 hb
        if {$na ne $nb && $xa <= $xb && $xb - $xa - $ha - $hb < 0.14 && $a1 < $b2 && $b1 < $a2} {
            puts stderr "met2 clash: $na at x=$xa ($a1..$a2) and $nb at x=$xb ($b1..$b2)"
            incr bad
        }
    }
}
if {$bad} {error "$bad met2 clashes"}

# ---------------------------------------------------------------- ports: labels on metal
foreach net $PORTS {
    if {[info exists SX($net)]} {
        lassign $SPAN($net) y1 y2
        cbox $SX($net) [expr {$y2 - 0.3}] 0.1 0.1
        label $net c metal2
    } elseif {$net eq "IIN"} {
        cbox $xl [expr {($yi3 + $yi5)/2}] 0.1 0.1
        label $net c metal2
    } elseif {$net eq "VINT"} {
        cbox [expr {$CX($CFC) + $m3x1 + 3}] [expr {($yv + $my)/2}] 0.1 0.1
        label $net c metal3
    }
    port make
}

select top cell
set bb [lmap v [box values] {expr {$v * 0.005}}]
puts "bt_integrator: [format %.2f [expr {[lindex $bb 2]-[lindex $bb 0]}]] x [format %.2f [expr {[lindex $bb 3]-[lindex $bb 1]}]] um"
save bt_integrator
gds write bt_integrator.gds
puts "wrote $out/bt_integrator.gds"
quit -noprompt
