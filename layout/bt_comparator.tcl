# bt_comparator: layout from the kit's device generators, wired by straight straps.
#
# From the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/bt_comparator.tcl
# writes $BT_LAYOUT_OUT/bt_comparator.gds (default build/layout; generated, never committed).
# It matches ip/bt_comparator.spice device for device (LVS); the pair's four dummies have every
# terminal on VDD. The wiring scheme is that of layout/bt_integrator.tcl.
#
# Floorplan, bottom to top (rows of generator cells abutted on their guard rings, one routing
# channel between each two rows; the rows are right-aligned):
#   PT2, PT1  pfet W=1 L=4 units: preamp tail (5), bias diode, OTA tail (1), VC stack, trip
#             source; at the right the second-stage tail, one pfet of ten fingers W=4 L=1
#   N         nfets: PD pull-downs, inverters, trip device and replicas, catch, mirror (X, D2 side
#             at the right)
#   PS        pfets: PD pull-ups, inverters
#   PA, PB    input pair, 4 + 4 units of two fingers round a shared drain, common centroid
#             (ABBA over BAAB) with a dummy at each end; PA ends with the OTA pair XM2A/XM2B and
#             the second-stage pair XM8A/XM8B
# Right of the rows: local met2 straps for the signal nets that live in two or three channels
# (X, D2, Y, Z, Z2, OUT, NA, NP, T4, T4S), short so that the high-impedance nodes carry little
# wire; then the resistors, 8 + 8 (preamp loads), 8 + 8 (second-stage loads) and 2 (second-stage
# tail degeneration) strips of res_high_po 0.35 x 86.6 um in one guard ring, both ends of each
# resistor at the top, next to the AP, AN, NA, NP and T4S tracks of the top channel.
#
# Wiring: each row has a source/drain side and a gate side. Every source/drain strip gets a met2
# stub to the channel on its row's source/drain side, every gate a met2 stub to the channel on the
# gate side, each ending on its net's met3 track there. Supply, bias and port nets that live in
# more than one channel join on vertical met2 spines left of the rows; the guard-ring edge on the
# source/drain side carries a met1 rail to the VDD or VSS spine.

set out [expr {[info exists env(BT_LAYOUT_OUT)] ? $env(BT_LAYOUT_OUT) : "build/layout"}]
file mkdir $out
set out [file normalize $out]
cd $out
file delete -force bt_comparator.mag bt_comparator.gds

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

set PITCH 0.7    ;# met3 track pitch: 0.34 track, 0.36 space (met3 space 0.3)
set TW    0.34
set EDGE  0.8    ;# guard-ring line to the nearest track centre
set SPACE 0.8    ;# spine and strap pitch (met2)
set SW    0.3    ;# spine width; VDD and VSS wider
set STUB  0.2    ;# met2 stub width

# ---------------------------------------------------------------- the netlist, row by row
# device: {instance kind W L fingers drain gate source}; kind n/p = nfet/pfet_01v8, nv/pl =
# nfet/pfet_01v8_lvt (bodies VSS/VDD). W is a finger's width. Source/drain strips alternate
# drain, source, drain... from the left: a pair unit's "drain" is the outer strips (T1) and its
# "source" the shared middle strip (AP or AN). dir: side of the source/drains.
array set MODEL {n sky130_fd_pr__nfet_01v8 p sky130_fd_pr__pfet_01v8
                 nv sky130_fd_pr__nfet_01v8_lvt pl sky130_fd_pr__pfet_01v8_lvt}
set U {1 4 1}            ;# tail unit W=1 L=4
set rows {}
set pt2 {}
foreach s {A B C D E} {lappend pt2 "XMT1$s p $U T1 IB VDD"}
lappend pt2 "XMB p $U IB IB VDD"
lappend rows [list PT2 down $pt2]
set pt1 {}
foreach s {A} {lappend pt1 "XMT2$s p $U T2 IB VDD"}
lappend pt1 "XMBE p $U VBD IB VDD" "XMBD p $U VBC IB VBD" "XMBC p $U VC IB VBC" "XMT3 p $U Y IB VDD"
lappend pt1 "XMT4A p 4 1 10 T4S IB T4"
lappend rows [list PT1 up $pt1]
lappend rows {N down {
  {XMPDN n 0.42 1 1 PDB PD VSS} {XM4R nv 1 0.5 1 VR VR VSS} {XMCR nv 1 0.5 1 VC VC VR}
  {XM3A nv 1 2 1 D2 D2 VSS} {XM3B nv 1 2 1 X D2 VSS} {XMC nv 1 0.5 1 D2 VC X}
  {XMXO n 0.42 0.3 1 X PD VSS} {XM4N nv 1 0.5 1 Y X VSS} {XM6N n 0.42 0.3 1 Z Y VSS}
  {XM7N n 0.42 0.5 1 Z2 Z VSS} {XM5N n 0.42 0.5 1 OUT Z2 VSS}}}
lappend rows {PS up {
  {XMPDP p 0.42 1 1 PDB PD VDD} {XMBO p 0.42 0.5 1 IB PDB VDD} {XMYO p 0.42 0.3 1 Y PDB VDD}
  {XM6P p 0.42 0.5 1 Z Y VDD} {XM7P p 0.42 0.3 1 Z2 Z VDD} {XM5P p 1 0.5 1 OUT Z2 VDD}}}
set P2 {5 2 2}           ;# pair unit: two fingers W=5 L=2 round the drain
set A "pl $P2 T1 INP AP"; set B "pl $P2 T1 INN AN"; set D "pl $P2 VDD VDD VDD"
set GI {GAP 1.6}          ;# INN's strap runs up the middle of the pair, between the B units
# The OTA pair XM2A/XM2B and the second stage XM8A/XM8B (two fingers round the drain) stand
# flipped (F) at the end of row PA, gates up into the pair's drain channel: AP and AN are one track
# each, from the pair past XM8's gates to the resistors, and NA and NP run in the same channel from
# XM2's gates to theirs; drains and sources (D2, X, T2, NA, NP, T4) go down. The second stage's
# tail sits at the end of PT1.
lappend rows [list PA up   [list "XDA1 $D" "XM1P0 $A" "XM1N0 $B" $GI "XM1N1 $B" "XM1P1 $A" "XDA2 $D" \
  "XM2A pl 3 1 1 D2 NA T2 F" "XM2B pl 3 1 1 X NP T2 F" "XM8A pl 4 1 2 T4 AP NA F" \
  "XM8B pl 4 1 2 T4 AN NP F"]]
lappend rows [list PB down [list "XDB1 $D" "XM1P2 $A" "XM1N2 $B" $GI "XM1N3 $B" "XM1P3 $A" "XDB2 $D"]]

# channel c lies below row c; explicit track orders (bottom to top, "-": an empty slot). A net
# that swings is kept off the tracks next to the nets it drives or is driven by (gate and drain of
# one device: X/NP, D2/NA, NA/AP, NP/AN, X/Y, Y/Z, Z/Z2, Z2/OUT, AP/AN, AN/INN): quiet nets,
# empty slots or a net that moves the same way (X beside NA, D2 beside NP, AP beside NP, AN beside
# NA) between them. Extracted, the first order (nets from below, both, from above) put 10 fF
# between AP and AN, 5 fF between Y and Z, 24 fF on INN.
array set ORDER {
  2 {T4S T4 T2 VBD VBC VDD Y VC Z VSS Z2 PDB OUT VR D2 - X}
  3 {X VR D2 VC PD Y PDB Z - Z2}
  4 {Y IB Z PDB Z2 - OUT VDD INP - INN - T4 NP D2 - T2 NA X}
  5 {NP AP - T1 - AN NA VDD VSS T4S}
  6 {INP VDD INN}
}
# gate stubs offset from the gate centre where two rows share a channel from both sides
array set GOFF {}
# spines (left of the rows, left to right) and straps (right of the rows, left to right; "-" an
# empty slot): the signal nets stay short, on the side of the pair and the resistors
set SPINES {VDD VSS PD PDB IB T1 T2 VC VR}
set STRAPS {Y - Z - Z2 - OUT - X - D2 - INP - NA - NP - T4 - T4S}
set MIDSTRAP INN         ;# strap in the pair's middle gap
set PORTS  {VDD VSS INP INN OUT PD IB}
set NSTRIP 8            ;# preamp load strips a side (even: both ends at the top)
set NQ 8                 ;# second-stage load strips a side (even)
set NS 2                 ;# second-stage tail degeneration strips (even)
set RL 86.6              ;# strip length
set NRES [expr {2*$NSTRIP + 2*$NQ + $NS}]

# ---------------------------------------------------------------- generate the device cells
load bt_comparator
proc devcell {kind w l nf dir} {
    global MODEL CELL
    set k "$kind,$w,$l,$nf,$dir"
    if {![info exists CELL($k)]} {
        # no tap contacts on the ring's sides: abutted rings of unequal height would put two
        # contact rows side by side (licon.2); the top and bottom sides keep theirs. Gate
        # contacts only on the gate side (dir: side of the source/drains): the other side's
        # contacts would only add gate wiring over the well.
        set tb [expr {$dir eq "up" ? {topc 0 botc 1} : {topc 1 botc 0}}]
        set CELL($k) [magic::gencell_makecell sky130::$MODEL($kind) w $w l $l nf $nf m 1 guard 1 glc 0 grc 0 {*}$tb]
    }
    return $CELL($k)
}
# a device's own direction: its row's, or the other for a flipped one (F after its nets)
proc ddir {d rowdir} {
    if {[lindex $d 8] eq "F"} {return [expr {$rowdir eq "up" ? "down" : "up"}]}
    return $rowdir
}
foreach row $rows {
    foreach d [lindex $row 2] {
        if {[lindex $d 0] ne "GAP"} {devcell {*}[lrange $d 1 4] [ddir $d [lindex $row 1]]}
    }
}
set RES [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 l $RL nx $NRES]
writeall force {*}[lmap {k v} [array get CELL] {set v}] $RES

# A cell's box (FIXED_BBOX) and its met1 terminals, read back from the .mag just written:
# vertical strips are the source/drains (a resistor's end pads), horizontal ones the gate
# contacts (top and bottom).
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

# ---------------------------------------------------------------- channels: nets and tracks
proc body {d} {
    if {[lsearch {n nv} [lindex $d 1]] >= 0} {return VSS} else {return VDD}
}
proc ispfet {d} {expr {[lsearch {p pl} [lindex $d 1]] >= 0}}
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
        if {[ddir $d $dir] ne $dir} {addnet $gv $dn; addnet $gv $sn; addnet $sdv $gn; continue}
        addnet $sdv $dn; addnet $sdv $sn; addnet $gv $gn
    }
    incr r
}
# the resistors' ends come up into channel RC, between the two pair rows
set RC [expr {$nrows - 1}]
foreach n {AP AN VSS NA NP VDD T4S} {addnet LO($RC) $n}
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
# a net needs a spine or a strap if it has tracks in two channels, or is a port
set spined {}
foreach n [array names CHANS] {
    if {[llength $CHANS($n)] > 1 || [lsearch $PORTS $n] >= 0} {lappend spined $n}
}
foreach n {VDD VSS} {addnet spined $n}
foreach n $spined {
    if {[lsearch [concat $SPINES $STRAPS $MIDSTRAP] $n] < 0} {error "net $n needs a spine: add it to SPINES or STRAPS"}
}
set keep {}
foreach n $SPINES {if {[lsearch $spined $n] >= 0} {lappend keep $n}}
set SPINES $keep
set keep {}
foreach n $STRAPS {if {$n eq "-" || [lsearch $spined $n] >= 0} {lappend keep $n}}
set STRAPS $keep

# ---------------------------------------------------------------- place rows and channels
proc tracky {c net} {
    global CY TR PITCH
    set i [lsearch -exact $TR($c) $net]
    if {$i < 0} {error "no track for $net in channel $c"}
    return [expr {$CY($c) + $i*$PITCH}]
}
# row widths first: the rows are right-aligned at XR
set XR 0.0
foreach row $rows {
    set w 0.0
    foreach d [lindex $row 2] {
        if {[lindex $d 0] eq "GAP"} {set w [expr {$w + [lindex $d 1]}]; continue}
        lassign [dict get [geom [devcell {*}[lrange $d 1 4] [ddir $d [lindex $row 1]]]] bb] x1 y1 x2 y2
        set w [expr {$w + $x2 - $x1}]
    }
    set RW([lindex $row 0]) $w
    set XR [expr {max($XR, $w)}]
}
set y 0.0
set r 0
foreach row $rows {
    lassign $row name dir devs
    # channel r below this row
    set n [llength $TR($r)]
    set CY($r) [expr {$y + $EDGE}]
    set y [expr {$y + 2*$EDGE + ($n - 1)*$PITCH}]
    # the row: its rings abut; source/drain side aligned
    set h 0
    foreach d $devs {
        if {[lindex $d 0] eq "GAP"} continue
        set G([lindex $d 0]) [geom [devcell {*}[lrange $d 1 4] [ddir $d $dir]]]
        lassign [dict get $G([lindex $d 0]) bb] x1 y1 x2 y2
        set h [expr {max($h, $y2 - $y1)}]
    }
    # right-aligned, but PB starts where PA starts (the pair's columns line up; PA carries the
    # OTA pair at its right end)
    set x [expr {$name eq "PB" ? $XR - $RW(PA) : $XR - $RW($name)}]
    set ROW($name) [list $x $y]
    foreach d $devs {
        set inst [lindex $d 0]
        if {$inst eq "GAP"} {set x [expr {$x + [lindex $d 1]}]; continue}
        lassign [dict get $G($inst) bb] x1 y1 x2 y2
        set cx [expr {$x - $x1}]
        set cy [expr {$dir eq "up" ? $y + $h - $y2 : $y - $y1}]
        box values 0 0 0 0
        getcell [devcell {*}[lrange $d 1 4] [ddir $d $dir]] child 0 0 parent [g $cx]um [g $cy]um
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

# consecutive pfet rows share one n-well, a rectangle over the rows and the channels between
# them, 0.5 um past the rings (nwell.2a: no slots or notches between the rings' wells)
set grp {}
foreach row [concat $rows {{END x {}}}] {
    set allp [expr {[lindex $row 0] ne "END"}]
    foreach d [lindex $row 2] {if {[lindex $d 0] ne "GAP" && ![ispfet $d]} {set allp 0}}
    if {$allp} {lappend grp [lindex $row 0]; continue}
    if {[llength $grp] > 1} {
        set xs {}; set x2s {}
        foreach n $grp {lappend xs [lindex $ROW($n) 0]; lappend x2s [lindex $ROW($n) 2]}
        rect nwell [expr {[tcl::mathfunc::min {*}$xs] - 0.33}] [expr {[lindex $ROW([lindex $grp 0]) 1] - 0.5}] \
                   [expr {[tcl::mathfunc::max {*}$x2s] + 0.33}] [expr {[lindex $ROW([lindex $grp end]) 3] + 0.5}]
    }
    set grp {}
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
set r 0
foreach row $rows {
    lassign $row name dir devs
    set sdc [expr {$dir eq "up" ? $r + 1 : $r}]
    set gc  [expr {$dir eq "up" ? $r : $r + 1}]
    set goff [expr {[info exists GOFF($name)] ? $GOFF($name) : 0.0}]
    foreach d $devs {
        set inst [lindex $d 0]
        if {$inst eq "GAP"} continue
        lassign $d inst kind w l nf dn gn sn
        lassign $AT($inst) cx cy
        set dd [ddir $d $dir]
        set dsc [expr {$dd eq $dir ? $sdc : $gc}]
        set dgc [expr {$dd eq $dir ? $gc : $sdc}]
        set k 0
        foreach s [dict get $G($inst) sd] {
            lassign $s x1 y1 x2 y2
            set net [expr {$k % 2 ? $sn : $dn}]
            set ys [expr {$dd eq "up" ? $cy + $y2 - 0.18 : $cy + $y1 + 0.18}]
            stub $net [expr {$cx + ($x1 + $x2)/2}] $ys $dsc
            incr k
        }
        foreach s [dict get $G($inst) [expr {$dd eq "up" ? "gb" : "gt"}]] {
            lassign $s x1 y1 x2 y2
            stub $gn [expr {$cx + ($x1 + $x2)/2 + $goff}] [expr {$cy + ($y1 + $y2)/2}] $dgc
        }
        # the gate contacts on the other side stay bare: below L = 0.5 their met1 is short of
        # the minimum area (met1.6), so widen them along the gate contact
        foreach s [dict get $G($inst) [expr {$dd eq "up" ? "gt" : "gb"}]] {
            lassign $s x1 y1 x2 y2
            if {($x2 - $x1)*($y2 - $y1) < 0.09} {
                set hw [expr {max(($x2 - $x1)/2, 0.09/($y2 - $y1)/2)}]
                rect metal1 [expr {$cx + ($x1 + $x2)/2 - $hw}] [expr {$cy + $y1}] [expr {$cx + ($x1 + $x2)/2 + $hw}] [expr {$cy + $y2}]
            }
        }
    }
    incr r
}

# ---------------------------------------------------------------- spine and strap positions
set XSP0 -3.0              ;# rightmost spine
set i 0
foreach n [lreverse $SPINES] {set SX($n) [expr {$XSP0 - $i*$SPACE}]; incr i}
set XST0 [expr {$XR + 1.2}] ;# leftmost strap
set i 0
foreach n $STRAPS {if {$n ne "-"} {set SX($n) [expr {$XST0 + $i*$SPACE}]}; incr i}
set XSTN [expr {$XST0 + ($i - 1)*$SPACE}]
# the middle strap: centre of the gap in row PA (PB has the same columns)
set x [lindex $ROW(PA) 0]
foreach d [lindex [lsearch -inline -index 0 $rows PA] 2] {
    if {[lindex $d 0] eq "GAP"} {set SX($MIDSTRAP) [expr {$x + [lindex $d 1]/2}]; set GAPX [list $x [expr {$x + [lindex $d 1]}]]; break}
    lassign [dict get $G([lindex $d 0]) bb] a b c e
    set x [expr {$x + $c - $a}]
}


# ---------------------------------------------------------------- rails on the guard rings
# met1 over the source/drain-side ring edge, one run per body net, left to its spine.
set RAILS {}
set r 0
foreach row $rows {
    lassign $row name dir devs
    lassign $ROW($name) x0 yb x1 yt
    set yl [expr {$dir eq "up" ? $yt : $yb}]
    set runs {}
    set x $x0
    foreach d $devs {
        if {[lindex $d 0] eq "GAP"} {set x [expr {$x + [lindex $d 1]}]; lappend runs {}; continue}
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
        rect metal1 [expr {$SX($bn) - 0.18}] [expr {$yl - 0.115}] $ra [expr {$yl + 0.115}]
        via1 $SX($bn) $yl
        lappend RAILS [list $bn $yl]
    }
    incr r
}

# ---------------------------------------------------------------- load resistors
# One generator cell of all the strips, left to right: RLA (AP at the top of strip 7, VSS at
# the top of strip 0), RLB (AN at the top of strip 8, VSS at the top of strip 15), then the
# second stage's RQA (VSS at the top of its first strip, NA at its last) and RQP (NP first, VSS
# last) side by side, so that NA and NP face each other in the middle, and the tail's RS (VDD,
# then T4S). Each chain has an even count: both its ends at the top; met1 jumpers join
# neighbours at alternate ends, the first at the bottom. Its top sits just under channel RC.
set RG [geom $RES]
lassign [dict get $RG bb] rx1 ry1 rx2 ry2
set rcx [expr {$XSTN + 1.4 - $rx1}]
set rcy [expr {$CY($RC) - 0.9 - $ry2}]
box values 0 0 0 0
getcell $RES child 0 0 parent [g $rcx]um [g $rcy]um
identify XRL
set tops {}; set bots {}
foreach s [dict get $RG sd] {
    lassign $s x1 y1 x2 y2
    set p [list [expr {$rcx + ($x1 + $x2)/2}] [expr {$rcy + $y1}] [expr {$rcy + $y2}]]
    if {$y1 > 0} {lappend tops $p} else {lappend bots $p}
}
set tops [lsort -real -index 0 $tops]; set bots [lsort -real -index 0 $bots]
if {[llength $tops] != $NRES || [llength $bots] != $NRES} {error "resistor: [llength $tops] top and [llength $bots] bottom pads"}
proc jumper {a b top} {
    # met1 across the outer 0.3 um of two neighbouring end pads
    lassign $a xa ya1 ya2; lassign $b xb yb1 yb2
    if {$top} {rect metal1 $xa [expr {$ya2 - 0.3}] $xb $ya2} else {rect metal1 $xa $ya1 $xb [expr {$ya1 + 0.3}]}
}
proc seq {a n} {set l {}; for {set i 0} {$i < $n} {incr i} {lappend l [expr {$a + $i}]}; return $l}
set q0 [expr {2*$NSTRIP}]; set s0 [expr {$q0 + 2*$NQ}]
# chains: {net at the first strip's top, strips in order, net at the last strip's top}
set CHAINS [list [list AP [lreverse [seq 0 $NSTRIP]] VSS] [list AN [seq $NSTRIP $NSTRIP] VSS] \
                 [list VSS [seq $q0 $NQ] NA] [list NP [seq [expr {$q0 + $NQ}] $NQ] VSS] \
                 [list VDD [seq $s0 $NS] T4S]]
set VSSK {}
foreach ch $CHAINS {
    lassign $ch na ks nb
    for {set i 0} {$i < [llength $ks] - 1} {incr i} {
        set top [expr {$i % 2}]
        set pads [expr {$top ? $tops : $bots}]
        jumper [lindex $pads [lindex $ks $i]] [lindex $pads [lindex $ks [expr {$i + 1}]]] $top
    }
    foreach {net k} [list $na [lindex $ks 0] $nb [lindex $ks end]] {
        lassign [lindex $tops $k] x y1 y2
        stub $net $x [expr {$y2 - 0.2}] $RC
        if {$net eq "VSS"} {lappend VSSK $k}
    }
}
# the guard ring (p-tap, li) to VSS: mcons on its top edge over the VSS strips, met1 down to
# their pads
set ringy [expr {$rcy + $ry2 - 0.17}]
foreach k $VSSK {
    lassign [lindex $tops $k] x y1 y2
    cbox $x $ringy 0.085 0.085
    sky130::mcon_draw horz
    rect metal1 [expr {$x - 0.125}] [expr {$y2 - 0.3}] [expr {$x + 0.125}] [expr {$ringy + 0.1}]
}

# ---------------------------------------------------------------- tracks, spines and straps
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
foreach net [concat $SPINES [lsearch -all -inline -not $STRAPS -] $MIDSTRAP] {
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
    lassign $SPAN($net) y1 y2
    cbox $SX($net) [expr {$y2 - 0.3}] 0.1 0.1
    label $net c metal2
    port make
}

select top cell
set bb [lmap v [box values] {expr {$v * 0.005}}]
puts "bt_comparator: [format %.2f [expr {[lindex $bb 2]-[lindex $bb 0]}]] x [format %.2f [expr {[lindex $bb 3]-[lindex $bb 1]}]] um"
save bt_comparator
gds write bt_comparator.gds
puts "wrote $out/bt_comparator.gds"
quit -noprompt
