# Pufcyc switch block layout (Magic)

# ---- sizes and nets from the schematic ----
set here [file dirname [file normalize [info script]]]
source [file join $here common.tcl]
set fp [open [file join $here .. cells pufcyc_switches.spice]]
set sptext [read $fp]
close $fp
foreach ln [split $sptext "\n"] {
    if {![regexp {^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\s} $ln -> nm d g s b type]} { continue }
    if {![regexp {\sw=([0-9.]+)u} $ln -> w] || ![regexp {\sl=([0-9.]+)u} $ln -> l]} {
        error "pufcyc_switches.tcl: no w or l in: $ln"
    }
    set DEV($nm) [list $type $w $l $d $g $s]
}

load pufcyc_switches

# one finger (common.tcl's geom): bbox, S/D contact strips {x ylo yhi} left to right, gate
# contact {x1 y1 x2 y2}
proc finger {type params} {
    lassign [geom $type $params {bbox strips pcs}] bb strips pcs
    if {[llength $strips] != 2 || $pcs eq ""} { error "pufcyc_switches.tcl: $type $params is not one finger" }
    return [list $bb $strips [lindex $pcs end]]
}

# ---- floor plan ----
# Bottom to top: phase ports (NMOS gates, Metal2 to the south edge); VSS tie strip; NMOS row
# (strip tops at y = 0, gates below); channel of six Metal2 rows; PMOS row (strip bottoms at
# YP, gates above); VDD well tie strip; phase ports (PMOS gates, to the north edge). A
# transmission gate stands in one slot, NMOS under PMOS; each terminal is one Metal1 vertical
# from the NMOS strip to the PMOS strip, with a Via1 onto its net's row. Every device has its
# cap-node (or local) terminal on the left. West to east: the summing-node group (tops and the
# reset), then A_CS, A_CF, B_CS, B_CF, and the comparator mux. Set B's groups are set A's
# moved east, with an empty slot where A has its VIN switch, so every switch they share sees
# the same wires.
# Channel rows (Metal2): 0 local nodes (cap bottoms, CIN), 1 INN (west) and VR1, 2 VIN,
# 3 VR0, 4 VR2, 5 OUT. The tops join their two switches in Metal1 under row 0; over them
# INN has no row beside it, and no phase line enters the channel. OUT, the longest net and
# the op-amp's load, has one neighbour, a reference, 0.7 um away (0.3 um on both sides, with
# VIN and VR0: 18 fF on OUT, 9 fF of it to those two).
proc yrow {k} { return [expr {0.7 + 0.6 * $k + ($k == 5 ? 0.4 : 0.0)}] }
array set ROW {LOCAL 0 INN 1 VR1 1 VIN 2 VR0 3 VR2 4 OUT 5}
set yjog [expr {[yrow 5] + 0.6}] ;# Metal1 jogs between a TG's NMOS and PMOS strips
set YP [expr {$yjog + 0.6}]      ;# PMOS strip bottoms

# slots: {NMOS PMOS left-net}, "-" = none; groups end with "|"
set pt 1.2 ;# slot pitch, summing-node group (L = 0.13 um)
set pb 1.6 ;# slot pitch, elsewhere (L = 0.5 um TGs)
set gg 1.0 ;# extra space between groups
set GROUPS {
    TOP  1.2 {{XTA0 - VR0} {XTAI - A_TOP} {XTB0 - VR0} {XTBI - B_TOP} {XRS - INN}}
    A_CS 1.6 {{XAINS XAINSP A_CS} {XACO XACOP A_CS} {XAR0 - A_CS} {XAR1 XAR1P A_CS} {- XAR2P A_CS}}
    A_CF 1.6 {{XAINF XAINFP A_CF} {XAFO XAFOP A_CF}}
    B_CS 1.6 {{- - B_CS} {XBCO XBCOP B_CS} {XBR0 - B_CS} {XBR1 XBR1P B_CS} {- XBR2P B_CS}}
    B_CF 1.6 {{- - B_CF} {XBFO XBFOP B_CF}}
    CIN  1.6 {{XMIN XMINP CIN} {XMOU XMOUP CIN}}
}
# the tops' pairs: TA0-TAI and TB0-TBI one slot apart, a gap between the pairs
set GAPAFTER {XTAI 0.6 XTBI 0.6}

# other terminal of a device, given one
proc other {nm net} {
    global DEV
    lassign $DEV($nm) type w l d g s
    if {$d eq $net} { return $s }
    if {$s eq $net} { return $d }
    error "pufcyc_switches.tcl: $nm has no terminal $net"
}
proc params {nm align} {
    global DEV
    lassign $DEV($nm) type w l
    set p [list w $w l $l nf 1 conn_gates 1 viagate 0 viasrc 0 viadrn 0]
    if {$align eq "top"} { lappend p topc 0 botc 1 } else { lappend p topc 1 botc 0 }
    return $p
}

set PLACE {}   ;# {name type params llx lly}
set VERT {}    ;# Metal1 verticals {x ylo yhi net}
set JOG {}     ;# Metal1 jogs {x1 x2 y}
set VIA1 {}    ;# {x row net}
set NGATE {}   ;# {name x ypad net}
set PGATE {}
set LOCX {}    ;# {net x} local-node strips, for the row 0 tracks
set x 0.0
set GX {}      ;# group x ranges
foreach {grp pitch slots} $GROUPS {
    set gx0 $x
    foreach sl $slots {
        lassign $sl nn pn lnet
        set xc [expr {$x + $pitch / 2.0}]
        set sn {}
        if {$nn ne "-"} {
            lassign [finger [lindex $DEV($nn) 0] [params $nn top]] bb strips gate
            set dy [expr {0.0 - [lindex $strips 0 2]}]
            lappend PLACE [list $nn [lindex $DEV($nn) 0] [params $nn top] \
                [expr {[lindex $bb 0] + $xc}] [expr {[lindex $bb 1] + $dy}]]
            set sn [list [expr {[lindex $strips 0 0] + $xc}] [expr {[lindex $strips 1 0] + $xc}]]
            lassign $gate a b c d
            lappend NGATE [list $nn $xc [expr {($b + $d) / 2.0 + $dy}] [lindex $DEV($nn) 4]]
        }
        set sp {}
        if {$pn ne "-"} {
            lassign [finger [lindex $DEV($pn) 0] [params $pn bot]] bb strips gate
            set dy [expr {$YP - [lindex $strips 0 1]}]
            lappend PLACE [list $pn [lindex $DEV($pn) 0] [params $pn bot] \
                [expr {[lindex $bb 0] + $xc}] [expr {[lindex $bb 1] + $dy}]]
            set sp [list [expr {[lindex $strips 0 0] + $xc}] [expr {[lindex $strips 1 0] + $xc}]]
            lassign $gate a b c d
            lappend PGATE [list $pn $xc [expr {($b + $d) / 2.0 + $dy}] [lindex $DEV($pn) 4]]
        }
        set dn [expr {$nn ne "-" ? $nn : $pn}]
        if {$dn ne "-"} {
            set nets [list $lnet [other $dn $lnet]]
            if {$nn ne "-" && $pn ne "-" && [other $pn $lnet] ne [lindex $nets 1]} {
                error "pufcyc_switches.tcl: $nn and $pn are no TG"
            }
            foreach k {0 1} {
                set net [lindex $nets $k]
                if {[info exists ROW($net)]} { set r $ROW($net) } else { set r 0 }
                if {$sn ne "" && $sp ne ""} {
                    # TG: NMOS strip up to the jog, PMOS strip down to it
                    set xv [lindex $sn $k]
                    lappend VERT [list $xv 0.0 $yjog $net]
                    lappend VERT [list [lindex $sp $k] $yjog $YP $net]
                    lappend JOG [list $xv [lindex $sp $k] $yjog]
                } elseif {$sn ne ""} {
                    set xv [lindex $sn $k]
                    # the tops' local terminals join in Metal1 at the strip tops (below)
                    if {$grp eq "TOP" && ![info exists ROW($net)]} { lappend LOCX [list $net $xv]; continue }
                    lappend VERT [list $xv 0.0 [yrow $r] $net]
                } else {
                    set xv [lindex $sp $k]
                    lappend VERT [list $xv [yrow $r] $YP $net]
                }
                lappend VIA1 [list $xv $r $net]
                if {$r == 0} { lappend LOCX [list $net $xv] }
            }
        }
        set x [expr {$x + $pitch}]
        if {$nn ne "-" && [dict exists $GAPAFTER $nn]} { set x [expr {$x + [dict get $GAPAFTER $nn]}] }
    }
    lappend GX $grp [list $gx0 $x]
    set x [expr {$x + $gg}]
}
set xend [expr {$x - $gg}]

# ---- Metal2 rows: local nodes from their strips; shared nets over every bottom group alike ----
proc gx {grp i} { global GX; return [lindex [dict get $GX $grp] $i] }
set xb0 [gx A_CS 0]; set xb1 [gx B_CF 1]
array set SPAN [list \
    VR1 [list $xb0 $xb1] VR2 [list $xb0 $xb1] VIN [list $xb0 $xend] \
    VR0 [list 0.0 $xb1] OUT [list [expr {[gx TOP 1] - 1.0}] $xend]]
# INN from the A top's strips to the reset, so that both tops have it alike overhead
set TRK {}
foreach net {VR1 VR2 VIN VR0 OUT} {
    lassign $SPAN($net) a b
    lappend TRK [list $net $ROW($net) $a $b]
}
# locals: the strips of one group, and for set B the span of set A's group moved east
foreach {net grp} {A_CS A_CS A_CF A_CF B_CS B_CS B_CF B_CF CIN CIN} {
    set xs [lmap e [lsearch -all -inline -index 0 $LOCX $net] {lindex $e 1}]
    set a [tcl::mathfunc::min {*}$xs]; set b [tcl::mathfunc::max {*}$xs]
    set LOC($net) [list $a $b]
}
# B's first slot is empty: its row 0 track starts where A's does, relative to the group
foreach {a b} {A_CS B_CS A_CF B_CF} {
    set sh [expr {[gx $b 0] - [gx $a 0]}]
    lassign $LOC($a) a0 a1
    lassign $LOC($b) b0 b1
    if {abs($b1 - ($a1 + $sh)) > 1e-6} { error "pufcyc_switches.tcl: $a and $b are not alike" }
    set LOC($b) [list [expr {$a0 + $sh}] $b1]
}
foreach net {A_CS A_CF B_CS B_CF CIN} {
    lassign $LOC($net) a b
    lappend TRK [list $net 0 [expr {$a - 0.15}] [expr {$b + 0.15}]]
}
# tops: Metal1 bridge between the pair's strips, Via1 and a Metal2 pad (the port)
set TOPS {}
foreach net {A_TOP B_TOP} {
    set xs [lsort -real [lmap e [lsearch -all -inline -index 0 $LOCX $net] {lindex $e 1}]]
    lappend TOPS [list $net [lindex $xs 0] [lindex $xs end]]
}
set xinn0 [expr {[lindex $TOPS 0 1] - 0.15}]
set xinn1 [expr {[tcl::mathfunc::max {*}[lmap v [lsearch -all -inline -index 3 $VERT INN] {lindex $v 0}]] + 0.15}]
lappend TRK [list INN $ROW(INN) $xinn0 $xinn1]

# ---- y of the gate lines, ties and edges ----
set yng [tcl::mathfunc::min {*}[lmap g $NGATE {lindex $g 2}]]
set ypg [tcl::mathfunc::max {*}[lmap g $PGATE {lindex $g 2}]]
set ygv [expr {$yng - 0.55}]      ;# NMOS gates' Via1
set ytie [expr {$ygv - 0.75}]     ;# VSS tie strip (centre)
set yj3 [expr {$ytie - 0.75}]     ;# Metal3 joiner of a phase with two gates
set ybot [expr {$yj3 - 0.6}]
set ypv [expr {$ypg + 0.55}]
set yntie [expr {$ypv + 0.75}]
set yj3p [expr {$yntie + 0.75}]
set ytop [expr {$yj3p + 0.6}]
set xw -1.0
set xe [expr {$xend + 1.0}]

# ---- draw ----
box 0 0 0 0
foreach p $PLACE {
    lassign $p name type prm llx lly
    box [q $llx]um [q $lly]um [q $llx]um [q $lly]um
    magic::gencell sg13g2::$type $name {*}$prm
}
foreach v $VERT {
    lassign $v xv y1 y2
    rect metal1 [expr {$xv - 0.13}] [expr {min($y1,$y2) - 0.15}] [expr {$xv + 0.13}] [expr {max($y1,$y2) + 0.15}]
}
foreach j $JOG {
    lassign $j x1 x2 yj
    rect metal1 [expr {min($x1,$x2) - 0.13}] [expr {$yj - 0.15}] [expr {max($x1,$x2) + 0.13}] [expr {$yj + 0.15}]
}
foreach v $VIA1 {
    lassign $v xv r
    via $xv [yrow $r] metal1 via1 metal2
}
foreach t $TRK {
    lassign $t net r a b
    rect metal2 $a [expr {[yrow $r] - 0.15}] $b [expr {[yrow $r] + 0.15}]
}
foreach t $TOPS {
    lassign $t net a b
    rect metal1 [expr {$a - 0.13}] -0.1 [expr {$b + 0.13}] 0.3
    set xm [expr {($a + $b) / 2.0}]
    via $xm 0.1 metal1 via1 metal2
    rect metal2 [expr {$xm - 0.35}] -0.05 [expr {$xm + 0.35}] 0.25 ;# M2.d: 0.144 um2
}
# gate lines: Metal1 from the gate contact to a Via1, Metal2 to the edge
set GL {}
foreach g $NGATE {
    lassign $g nm xg yg net
    rect metal1 [expr {$xg - 0.13}] [expr {$ygv - 0.15}] [expr {$xg + 0.13}] $yg
    via $xg $ygv metal1 via1 metal2
    rect metal2 [expr {$xg - 0.15}] $ybot [expr {$xg + 0.15}] $ygv
    lappend GL $net $xg
}
foreach g $PGATE {
    lassign $g nm xg yg net
    rect metal1 [expr {$xg - 0.13}] $yg [expr {$xg + 0.13}] [expr {$ypv + 0.15}]
    via $xg $ypv metal1 via1 metal2
    rect metal2 [expr {$xg - 0.15}] $ypv [expr {$xg + 0.15}] $ytop
    lappend GL $net $xg
}
# a phase with two gates (AIN, AIN_B): Metal3 joiner across the edge's lines
foreach {net yj} [list AIN $yj3 AIN_B $yj3p] {
    set xs {}
    foreach {n xg} $GL { if {$n eq $net} { lappend xs $xg } }
    foreach xg $xs { via $xg $yj metal2 via2 metal3 }
    rect metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] [expr {$yj - 0.15}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.15}] [expr {$yj + 0.15}]
}
# VSS: p+ tie strip across the cell under the NMOS row (every N+ within 5 um of it)
rect psd $xw [expr {$ytie - 0.25}] $xe [expr {$ytie + 0.25}]
rect metal1 $xw [expr {$ytie - 0.18}] $xe [expr {$ytie + 0.18}]
rect psc [expr {$xw + 0.2}] [expr {$ytie - 0.08}] [expr {$xe - 0.2}] [expr {$ytie + 0.08}]
# VDD: n+ tie strip in one well over the PMOS row
set xp0 [gx A_CS 0]; set xp1 [gx CIN 1]
rect nwell [expr {$xp0 - 0.6}] [expr {$YP - 0.6}] [expr {$xp1 + 0.6}] [expr {$yntie + 0.6}]
rect nsd $xp0 [expr {$yntie - 0.25}] $xp1 [expr {$yntie + 0.25}]
rect metal1 $xp0 [expr {$yntie - 0.18}] $xp1 [expr {$yntie + 0.18}]
rect nsc [expr {$xp0 + 0.2}] [expr {$yntie - 0.08}] [expr {$xp1 - 0.2}] [expr {$yntie + 0.08}]

# ---- ports: labels inside their metal, schematic order ----
set PORTS {VDD VSS VIN OUT INN CIN VR0 VR1 VR2 A_TOP A_CS A_CF B_TOP B_CS B_CF
    TA0 TAI AIN AIN_B ACO ACO_B AFO AFO_B AR0 AR1 AR1_B AR2_B TB0 TBI BCO BCO_B BFO BFO_B
    BR0 BR1 BR1_B BR2_B RS MIN MIN_B MOU MOU_B}
foreach pname $PORTS {
    set t [lsearch -inline -index 0 $TRK $pname]
    set tp [lsearch -inline -index 0 $TOPS $pname]
    if {$pname eq "VDD"} {
        pin VDD metal1 [expr {$xp1 - 0.5}] $yntie
    } elseif {$pname eq "VSS"} {
        pin VSS metal1 [expr {$xe - 0.5}] $ytie
    } elseif {$tp ne ""} {
        pin $pname metal2 [expr {([lindex $tp 1] + [lindex $tp 2]) / 2.0}] 0.1
    } elseif {$t ne ""} {
        lassign $t net r a b
        # west end for the summing-node side and the locals, east end for the rest
        if {$pname in {INN VR0 A_CS A_CF B_CS B_CF CIN}} { set lx [expr {$a + 0.2}] } else { set lx [expr {$b - 0.2}] }
        pin $pname metal2 $lx [yrow $r]
    } else {
        set xg [dict get $GL $pname]
        set g [lsearch -inline -index 3 $NGATE $pname]
        if {$g ne ""} { set ly [expr {$ybot + 0.2}] } else { set ly [expr {$ytop - 0.2}] }
        pin $pname metal2 $xg $ly
    }
}

select top cell
puts "pufcyc_switches.tcl: bbox [box values]"
puts "pufcyc_switches.tcl: groups $GX"
writeall force
gds write $::env(GDS_OUT)
quit -noprompt
