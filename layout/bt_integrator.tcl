# bt_integrator: layout from the kit's device generators, wired by straight straps.
#
# From the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/bt_integrator.tcl
# writes $BT_LAYOUT_OUT/bt_integrator.gds (default build/layout; generated, never committed).
# It matches ip/bt_integrator.spice device for device (LVS); the pair's dummies are shorted to VSS.
#
# Floorplan, bottom to top (rows of generator cells abutted on their guard rings, one routing
# channel between each two rows). Second cut: the OTA's internal nodes stay in few channels (T in
# channel 4 only; F1, F2 in channels 4 and 6, joined by met4 jumpers at the pair, no spine).
#   LN logic nfets   LP logic pfets        clocked lines stay at the bottom, far from IIN
#   SW reset switches, nfet_01v8_lvt in one deep n-well (tied to VDD): S3, S1, D1 in the p-well M,
#      an n-well strip, S2, D2 in the p-well VINT (each body as in the netlist); S1 and D1 sit
#      at the right; their gates (clocked) leave downwards, IIN upwards
#   PA, PB input pair, 4 + 4 units in common centroid (ABBA over ABBA, a dummy at each end), 4
#      tail units on each side of it in both rows, a tail reference diode at the far end of each
#      row; the two rows face each other over channel 4 (T, F1, F2); gates leave outwards (IIN,
#      VREF, NB to channels 3 and 5). The MIM stands right of the pair and the folding rows: top
#      plate on IIN (from channel 5), bottom plate on VINT (from channel 3)
#   FA, FB folding sources, F1 F2 F2 F1 three times in both rows (equal centroids), VPF diode units
#      at the left, the PMOS cascodes XP3 (D1) and XP4 (VO) at the left end; the rows face each
#      other over channel 6 (one n-well across the two rows)
#   NM cascode mirror (N3 N1 N2 N4 at the left, under D1 and VO), VNC diode stack, PD pulls, the
#      VPC stack's and the folding reference's nfet units
#   PM IB mirror (XPA/XPB interleaved ABAABA, centroids equal), VPC stack, PD pulls
#
# Wiring: each row has a source/drain side and a gate side. Every source/drain strip gets a met2
# stub to the channel on its row's source/drain side, every gate a met2 stub to the channel on the
# gate side, each ending on its net's met3 track there. Nets that live in more than one channel
# (and the ports) join on vertical met2 spines left of the rows, except F1 and F2 (met4 jumpers);
# the guard-ring edge on the source/drain side carries a met1 rail to the VDD or VSS spine. IIN's
# two tracks (switches and pair gates in channel 3, pair gates in channel 5) join on a met2 strap
# right of the pair, next to the MIM, away from every clocked track.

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
# device: {instance kind W L fingers drain gate source [body]}; kind n/p = nfet/pfet_01v8 (body
# VSS/VDD), nl = nfet_01v8_lvt in the deep n-well (body given). Source/drain strips alternate
# drain, source, drain... from the left. GAP w leaves w um free; GAP kind W L nf leaves the width
# of that device's ring free (its column stays empty). dir: side of the source/drains.
array set MODEL {n sky130_fd_pr__nfet_01v8 p sky130_fd_pr__pfet_01v8 nl sky130_fd_pr__nfet_01v8_lvt}
set U  {2 4 1}           ;# mirror unit W=2 L=4 (pfet and nfet)
set P6 {6 1 1}           ;# input pair unit W=6 L=1
set rows {}
# logic: nfet and pfet of each gate in the same column (same L, so same ring width)
lappend rows {LN up {
  {XIH1 n 0.42 0.5 1 HOLDB HOLD VSS} {XIR1 n 0.42 0.5 1 RSTB RST VSS} {XIG1 n 1 0.5 1 G1 RSTB VSS}
  {XNA1 n 0.84 0.5 1 G3 G1 NA} {XNA2 n 0.84 0.5 1 NA HOLDB VSS} {XID1 n 0.42 2 1 G1B G1 VSS}
  {XID3 n 1 0.5 1 G2 G1B VSS} {XIE1 n 0.42 0.5 1 G1D G1 VSS} {XID5 n 0.42 0.5 1 G2B G2 VSS}
  {XIP1 n 0.42 0.5 1 PDB PD VSS}}}
lappend rows {LP down {
  {XIH2 p 0.84 0.5 1 HOLDB HOLD VDD} {XIR2 p 0.84 0.5 1 RSTB RST VDD} {XIG2 p 2 0.5 1 G1 RSTB VDD}
  {XNA3 p 2 0.5 1 G3 G1 VDD} {XNA4 p 2 0.5 1 G3 HOLDB VDD} {XID2 p 0.42 2 1 G1B G1 VDD}
  {XID4 p 2 0.5 1 G2 G1B VDD} {XIE2 p 1 0.5 1 G1D G1 VDD} {XID6 p 1 0.5 1 G2B G2 VDD}
  {XIP2 p 0.84 0.5 1 PDB PD VDD}}}
# switches: fingers of W=4 (one row height); S1 drawn with IIN on its inner strips (less IIN junction),
# S1 and D1 at the right end of the M well, under the IIN strap and the MIM
lappend rows {SW up {
  {XS3 nl 4 1 6 M G3 VREF M} {XS1 nl 4 1 4 M G1 IIN M} {XD1 nl 4 1 2 IIN G1D IIN M}
  {GAP 3.4}
  {XS2 nl 4 1 6 M G2 VINT VINT} {XD2 nl 4 1 3 VINT G2B VINT VINT}}}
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
# each across a gap from the other so that no column holds two nets.
set fa [list {XP3 p 4 1 1 D1 VPC F1} {GAP p 4 1 1} "XPFa p $U VPF VPF VDD"]
set fb [list {GAP p 4 1 1} {XP4 p 4 1 1 VO VPC F2} "XPFb p $U VPF VPF VDD"]
foreach k {0 1 2} {
    set i [expr {2*$k + 1}]; set j [expr {2*$k + 2}]
    lappend fa "XP1_$i p $U F1 VPF VDD" "XP2_$i p $U F2 VPF VDD" "XP2_$j p $U F2 VPF VDD" "XP1_$j p $U F1 VPF VDD"
    set i [expr {$i + 6}]; set j [expr {$j + 6}]
    lappend fb "XP1_$i p $U F1 VPF VDD" "XP2_$i p $U F2 VPF VDD" "XP2_$j p $U F2 VPF VDD" "XP1_$j p $U F1 VPF VDD"
}
lappend rows [list FA up $fa] [list FB down $fb]
# NMOS cascode mirror (N3 N1 N2 N4 at the left, next to the spines, under D1 and VO), VNC stack, PD
# pulls, and the bias units fed from NB (VPC stack, folding reference)
lappend rows {NM down {
  {XN3 n 4 2 1 D1 VNC N1} {XN1 n 3 3 1 N1 D1 VSS} {XN2 n 3 3 1 N2 D1 VSS} {XN4 n 4 2 1 VO VNC N2}
  {XNCa n 0.42 8 1 VNC VNC NC1} {XNCb n 0.42 8 1 NC1 VNC NC2} {XNCc n 0.42 8 1 NC2 VNC VSS}
  {XN1X n 0.42 0.5 1 D1 PD VSS} {XNBX n 0.42 0.5 1 NB PD VSS} {XNCX n 0.42 0.5 1 VNC PD VSS}
  {XNPa n 2 4 1 NPM NB VSS} {XNBa n 2 4 1 NB NB VSS} {XNPb n 2 4 1 VPC NB NPM}
  {XNFa n 2 4 1 VPF NB VSS} {XNBb n 2 4 1 NB NB VSS} {XNFb n 2 4 1 VPF NB VSS}}}
set PA "p $U NB IB VDD"; set PB "p $U IB IB VDD"
lappend rows [list PM up [list "XPAa $PA" "XPBa $PB" "XPAb $PA" "XPAc $PA" "XPBb $PB" "XPAd $PA" \
  "XPC p $U VNC IB VDD" \
  {XPPa p 0.42 8 1 VPC VPC PP1} {XPPb p 0.42 8 1 PP1 VPC PP2} {XPPc p 0.42 8 1 PP2 VPC VDD} \
  {XPBX p 0.42 0.5 1 IB PDB VDD} {XPFX p 0.42 0.5 1 VPF PDB VDD} {XPPX p 0.42 0.5 1 VPC PDB VDD}]]

# channel c lies below row c; explicit track orders (bottom to top) where it matters ("-": an
# empty slot). Channel 3: the VINT track joins the MIM's bottom plate, so the slot below it stays
# empty (met3 by wide met3 0.4 um, by the plate 1.2 um); IIN and VREF above it, in that order, so
# that the pair's gate stubs (from above) never cross a switch stub of another net whichever
# units carry IIN. Channels 4 and 6: an empty slot on each side of T, F1 and F2 (less coupling to
# the neighbours); F1 below F2 (a pair unit miswired to F1 still builds, and fails LVS).
# Channel 5: IIN above the pair's other gate nets (their stubs from below do not cross it), an
# empty slot, then the folding rows' gates (no two stubs of one column overlap); the MIM's top
# plate is reached from this IIN track.
array set ORDER {
  3 {M - VINT VREF IIN VSS NB}
  4 {VSS - T - F1 - F2}
  5 {NB VSS VREF IIN - VPF VPC}
  6 {VDD D1 VO - F1 - F2 - VPF}
}
# nets joined between channels by a met4 jumper over the rows instead of a spine: x from the pair's
# centre (F1, F2: pair drains in channel 4, folding rows in channel 6)
set JUMP {F1 F2}
# spines, left to right: supplies, clocked lines, then the quiet bias and signal nets
set SPINES {VDD VSS RST HOLD RSTB HOLDB G1 G1B G2 G3 G1D G2B PD PDB IB VO NB VNC D1 VPC VPF NPM T F1 F2 VREF}
set PORTS  {VDD VSS VREF IIN VINT VO RST HOLD PD IB}

# ---------------------------------------------------------------- generate the device cells
load bt_integrator
proc devcell {kind w l nf} {
    global MODEL CELL
    set k "$kind,$w,$l,$nf"
    if {![info exists CELL($k)]} {
        # no tap contacts on the ring's sides: abutted rings of unequal height would put two
        # contact rows side by side (licon.2); the top and bottom sides keep theirs
        set CELL($k) [magic::gencell_makecell sky130::$MODEL($kind) w $w l $l nf $nf m 1 guard 1 glc 0 grc 0]
    }
    return $CELL($k)
}
foreach row $rows {
    foreach d [lindex $row 2] {
        if {[lindex $d 0] ne "GAP" || [llength $d] == 5} {devcell {*}[lrange $d 1 4]}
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

# width of a GAP entry: a number, or the ring width of the device it names
proc gapw {d} {
    if {[llength $d] == 2} {return [lindex $d 1]}
    lassign [dict get [geom [devcell {*}[lrange $d 1 4]]] bb] x1 y1 x2 y2
    return [expr {$x2 - $x1}]
}

# ---------------------------------------------------------------- channels: nets and tracks
proc body {d} {
    set k [lindex $d 1]
    if {$k eq "n"} {return VSS} elseif {$k eq "p"} {return VDD} else {return [lindex $d 8]}
}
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
        if {[lsearch {VDD VSS} [body $d]] < 0} {addnet $sdv [body $d]}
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
# labelled beside the MIM instead)
set spined {}
foreach n [array names CHANS] {
    if {([llength $CHANS($n)] > 1 || [lsearch $PORTS $n] >= 0) && [lsearch [concat IIN VINT $JUMP] $n] < 0} {lappend spined $n}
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
# the switch row starts SWX um to the right, so that S1 and D1 sit under the IIN strap (right of
# the pair) and S2, D2 under the MIM: IIN's and VINT's tracks in channel 3 stay short
set SWX 46.0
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
        set G([lindex $d 0]) [geom [devcell {*}[lrange $d 1 4]]]
        lassign [dict get $G([lindex $d 0]) bb] x1 y1 x2 y2
        set h [expr {max($h, $y2 - $y1)}]
    }
    set x [expr {$name eq "SW" ? $DNM + 1.0 + $SWX : 0.0}]
    set ROW($name) [list $x $y]
    foreach d $devs {
        set inst [lindex $d 0]
        if {$inst eq "GAP"} {set x [expr {$x + [gapw $d]}]; continue}
        lassign [dict get $G($inst) bb] x1 y1 x2 y2
        set cx [expr {$x - $x1}]
        set cy [expr {$dir eq "up" ? $y + $h - $y2 : $y - $y1}]
        box values 0 0 0 0
        getcell [devcell {*}[lrange $d 1 4]] child 0 0 parent [g $cx]um [g $cy]um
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
# met1 over the source/drain-side ring edge, one run per body net: VDD/VSS runs go left to their
# spine; a switch well's run (M, VINT) gets a stub to its track.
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
    set runs {}
    set x $x0
    foreach d $devs {
        if {[lindex $d 0] eq "GAP"} {set x [expr {$x + [gapw $d]}]; lappend runs {}; continue}
        lassign [dict get $G([lindex $d 0]) bb] a b c e
        set bn [body $d]
        if {[llength $runs] && [lindex $runs end 0] eq $bn} {
            lset runs end 2 [expr {$x + $c - $a}]
        } else {lappend runs [list $bn $x [expr {$x + $c - $a}]]}
        set x [expr {$x + $c - $a}]
    }
    foreach run $runs {
        if {![llength $run]} continue
        lassign $run bn ra rb
        cbox [expr {($ra + $rb)/2}] $yl [expr {($rb - $ra)/2}] 0.085
        sky130::mcon_draw horz
        if {[info exists SX($bn)]} {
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
# n-well strip between the two p-wells (M | VINT), merged into the ring's n-well
set gx0 -1
set x $sx0
foreach d [lindex $rows 2 2] {
    if {[lindex $d 0] eq "GAP"} {set gx0 $x; set x [expr {$x + [gapw $d]}]; continue}
    lassign [dict get $G([lindex $d 0]) bb] a b c e
    set x [expr {$x + $c - $a}]
}
set gw [lindex [lsearch -inline -index 0 [lindex $rows 2 2] GAP] 1]
rect nwell [expr {$gx0 + 0.8}] [lindex $dnw 1] [expr {$gx0 + $gw - 0.8}] [lindex $dnw 3]
# ring tap (li, on the deep n-well edge) to the VDD spine
set yd [expr {($sy0 + $sy1)/2}]
set xd [expr {[lindex $dnw 0] - 0.03}]
cbox $xd $yd 0.085 0.5
sky130::mcon_draw vert
rect metal1 [expr {$SX(VDD) - 0.18}] [expr {$yd - 0.115}] $xd [expr {$yd + 0.115}]
via1 $SX(VDD) $yd
lappend RAILS [list VDD $yd]

# ---------------------------------------------------------------- MIM and IIN beside the pair
lassign $ROW(PA) ax0 ay0 ax1 ay1
lassign $ROW(PB) bx0 by0 bx1 by1
set xl [expr {max($ax1, $bx1) + 1.2}]              ;# IIN strap, right of the pair
foreach x $XS(3,IIN) {if {abs($x - $xl) < 0.8} {set xl $x}}   ;# share a switch stub's via
set yi3 [tracky 3 IIN]; set yi5 [tracky 5 IIN]; set yv [tracky 3 VINT]
rect metal2 [expr {$xl - 0.1}] $yi3 [expr {$xl + 0.1}] $yi5
via2 $xl $yi3; via2 $xl $yi5
lappend M2 [list IIN $xl [expr {$yi3 - 0.19}] [expr {$yi5 + 0.19}] 0.14]
lappend XS(3,IIN) $xl; lappend XS(5,IIN) $xl
# MIM: its met3 bottom plate starts 0.4 um above the VINT track and is strapped to it; its met4
# top plate is reached from the IIN track of channel 5 by a via3 left of the plate. Every other
# track at the MIM's height ends 1.4 um short of it (capm.2b 1.2 um).
lassign [dict get [geom $MIM] bb] b0 b1 b2 b3
# (at least 0.4 um above the VINT track; high enough that the IIN track of channel 5 crosses the
# plate 1.6 um below its top edge; the VINT strap below it grows to fill the space)
set my [expr {max($yv + $TW/2 + 0.4, $yi5 + 1.6 - ($b3 - $b1))}]
set xmax -1e9
foreach key [array names XS] {
    lassign [split $key ,] c net
    if {$net in {IIN VINT}} continue
    set yt [tracky $c $net]
    if {$yt + $TW/2 > $my - 1.3 && $yt - $TW/2 < $my + $b3 - $b1 + 1.3} {
        set xmax [expr {max($xmax, [tcl::mathfunc::max {*}$XS($key)] + 0.19)}]
    }
}
set mx [expr {max($xl + 2.4, $xmax + 1.4, [tcl::mathfunc::max {*}$XS(3,VINT)] + 0.4 + 2*$b0)}]
box values 0 0 0 0
getcell $MIM child ll parent [g $mx]um [g $my]um
identify XCF
set mb [lmap v [box values] {expr {$v * 0.005}}]
lassign $mb mx1 my1 mx2 my2
# (the strap spans the plate's width: no met3 notch under the cap, capm.11)
rect metal3 $mx1 [expr {$yv - $TW/2}] $mx2 $my1
lappend XS(3,VINT) [expr {$mx2 - 0.19}]
if {[tcl::mathfunc::max {*}$XS(3,VINT)] > $mx2 - 0.19} {error "VINT track runs past the MIM"}
if {$yi5 < $my1 + 1.5 || $yi5 > $my2 - 1.5} {error "IIN track (channel 5) misses the MIM top plate ([g $my1]..[g $my2], IIN at [g $yi5])"}
# (other met3 keeps 1.2 um from the bottom plate, 1.34 um from the cap: capm.2b, capm.11)
via3 [expr {$mx - 1.9}] $yi5
rect metal4 [expr {$mx - 2.065}] [expr {$yi5 - 0.165}] [expr {$mx + 1.5}] [expr {$yi5 + 0.165}]
lappend XS(5,IIN) [expr {$mx - 1.9}]

# ---------------------------------------------------------------- met4 jumpers (F1, F2)
# one via3 on the net's track in each of its channels at x, a met4 line between them; x beside the
# middle of the pair (between XMMa and XMMb), so the pair's drains reach it in a few um
set xc [expr {([lindex $AT(XMMa) 0] + [lindex $AT(XMMb) 0])/2}]
set i 0
foreach net $JUMP {
    set jx [expr {$xc - 0.6 + 1.2*$i}]
    set ys {}
    foreach c $CHANS($net) {
        set yt [tracky $c $net]
        via3 $jx $yt
        lappend XS($c,$net) $jx
        lappend ys $yt
    }
    rect metal4 [expr {$jx - 0.165}] [expr {[tcl::mathfunc::min {*}$ys] - 0.165}] \
                [expr {$jx + 0.165}] [expr {[tcl::mathfunc::max {*}$ys] + 0.165}]
    incr i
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
        if {$na ne $nb && $xa < $xb && $xb - $xa - $ha - $hb < 0.14 && $a1 < $b2 && $b1 < $a2} {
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
        cbox [expr {$mx1 + 3}] [expr {($yv + $my1)/2}] 0.1 0.1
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
