# Pufcyc residue amplifier layout (Magic)

set pitch 0.6 ;# track pitch (0.3 wide, 0.3 apart)

# ---- sizes of XCC and XM8 from the schematic (the compensation is swept) ----
set here [file dirname [file normalize [info script]]]
source [file join $here common.tcl]
set spfile [file join $here .. cells pufcyc_opamp.spice]
if {[info exists ::env(OPAMP_SPICE)]} { set spfile $::env(OPAMP_SPICE) } ;# scripts/cc_sweep.py
set fp [open $spfile]
set sptext [read $fp]
close $fp
proc spval {line key} {
    if {![regexp "(?i)\[ \t\]$key=(\[0-9.e+-\]+)u" $line -> v]} {
        error "pufcyc_opamp.tcl: no $key in: $line"
    }
    return $v
}
set ccline ""
set m8line ""
foreach ln [split $sptext "\n"] {
    if {[regexp {^XCC } $ln]} { set ccline $ln }
    if {[regexp {^XM8 } $ln]} { set m8line $ln }
}
if {$ccline eq "" || $m8line eq ""} { error "pufcyc_opamp.tcl: XCC or XM8 not in $spfile" }
set cc_w [spval $ccline w]
set cc_l [spval $ccline l]
set m8_w [spval $m8line w]
set m8_l [spval $m8line l]
puts "pufcyc_opamp.tcl: Cc $cc_w x $cc_l um, M8 $m8_w / $m8_l um"
if {$m8_w > 24.0} { error "pufcyc_opamp.tcl: M8 wider than the 24 um NMOS row" }

load pufcyc_opamp

# Floor plan, bottom to top: NMOS gate channel; NMOS row (enable logic, mirror, replica,
# second stage); S/D channel; PMOS current sources on VBP (VDD well); gate channel; input pair
# (TAIL well) with Cc to its right. Fingers vertical; S/D strips on Metal1 into the channel on
# one side of their row, gates on Metal1 into the other; each channel half holds Metal2
# tracks; Metal3 verticals join a net's tracks.
# Connection points: CONN(subchannel,net) = list of x; STUB = M1 stubs to draw.
# Sub-channels: ng (below NMOS), nsd, p1sd, p1g, p2sd, p2g (bottom to top);
# "cap" (added below) stands for the plates' ends of NC and OUT.
set STUBS {}
set SCORDER {ng nsd p1sd p1g p2sd p2g}
proc conn {sc net x} {
    global CONN
    lappend CONN($sc,$net) $x
}
# place a device; align = top (strip tops at yref) or bot (strip bottoms at yref)
# nets = {even-strip net, odd-strip net}; sdsc/gsc: sub-channels of S/D and gate
proc dev {name type w l nf x yref align nets gnet sdsc gsc} {
    global STUBS PLACE
    set params [list w $w l $l nf $nf conn_gates 1 viagate 0 viasrc 0 viadrn 0]
    if {$align eq "top"} { lappend params topc 0 botc 1 } else { lappend params topc 1 botc 0 }
    lassign [geom $type $params] bb strips gates
    lassign $bb bx1 by1 bx2 by2
    set s0 [lindex $strips 0]
    if {$align eq "top"} { set dy [expr {$yref - [lindex $s0 2]}] } else { set dy [expr {$yref - [lindex $s0 1]}] }
    set dx [expr {$x - $bx1}]
    lappend PLACE [list $name $type $params [expr {$x}] [expr {$by1 + $dy}]]
    set k 0
    foreach s $strips {
        lassign $s sx sl sh
        set net [lindex $nets [expr {$k % 2}]]
        set ax [expr {$sx + $dx}]
        if {$align eq "top"} { set yend [expr {$sh + $dy}] } else { set yend [expr {$sl + $dy}] }
        lappend STUBS [list $sdsc $net $ax $yend 0.26]
        conn $sdsc $net $ax
        incr k
    }
    set gx1 1e9; set gx2 -1e9; set gy1 1e9; set gy2 -1e9
    foreach g $gates {
        lassign $g a b c d
        set gx1 [expr {min($gx1,$a)}]; set gx2 [expr {max($gx2,$c)}]
        set gy1 [expr {min($gy1,$b)}]; set gy2 [expr {max($gy2,$d)}]
    }
    set gx [expr {($gx1 + $gx2) / 2.0 + $dx}]
    if {$align eq "top"} { set gy [expr {$gy1 + $dy}] } else { set gy [expr {$gy2 + $dy}] }
    lappend STUBS [list $gsc $gnet $gx $gy 0.26]
    conn $gsc $gnet $gx
    return [expr {$bx2 + $dx}]
}
# tap column: psd (substrate) or nsd (well), ylo..yhi of the contact; its
# Metal1 strip joins the row's S/D sub-channel like a device strip
set TAPS {}
proc tap {kind x ylo yhi net sc align} {
    global STUBS TAPS
    set xc [expr {$x + 0.18}]
    lappend TAPS [list $kind $xc $ylo $yhi]
    if {$align eq "top"} { set yend $yhi } else { set yend $ylo }
    lappend STUBS [list $sc $net $xc $yend 0.26]
    conn $sc $net $xc
    return [expr {$x + 0.36}]
}

# ---- NMOS row: strip tops at y = 0, gates below ----
# Each finger is as wide as the schematic's device (w, or w/m): the kit's
# model gives a narrower finger less output resistance (a first cut with
# 6 um fingers lost 5 dB of DC gain at tt).
set g 0.4 ;# gap between devices
set gt 0.6 ;# gap between a device and a tap column
set yn 0.0
set yt -23.86 ;# bottom of the tap contacts (24 um fingers)
set x 0.0
set x [tap psd $x -5.86 $yn VSS nsd top]
set x [expr {$x + $gt}]
# enable inverter and power-down pull-downs
set x [expr {[dev XMI2 sg13_lv_nmos 0.15 0.13 1 $x $yn top {ENB VSS} EN nsd ng] + $g}]
set x [expr {[dev XMDO sg13_lv_nmos 0.3 0.13 1 $x $yn top {OUT VSS} ENB nsd ng] + $g}]
set x [expr {[dev XMDI sg13_lv_nmos 0.15 0.13 1 $x $yn top {INN XDI} ENB nsd ng] + $g}]
set x [expr {[dev XMDJ sg13_lv_nmos 0.15 0.13 1 $x $yn top {XDI VSS} ENB nsd ng] + $gt}]
set x [expr {[tap psd $x -5.86 $yn VSS nsd top] + $gt}]
# mirror, lower devices (6 um, L = 1 um): dummy, M3A, M4A, dummy
set x [expr {[dev DNA1 sg13_lv_nmos 6 1 1 $x $yn top {VSS VSS} VSS nsd ng] + $g}]
set x [expr {[dev XM3A sg13_lv_nmos 6 1 1 $x $yn top {X3 VSS} N1 nsd ng] + $g}]
set x [expr {[dev XM4A sg13_lv_nmos 6 1 1 $x $yn top {VSS X4} N1 nsd ng] + $g}]
set x [expr {[dev DNA2 sg13_lv_nmos 6 1 1 $x $yn top {VSS VSS} VSS nsd ng] + $gt}]
set x [expr {[tap psd $x $yt $yn VSS nsd top] + $gt}]
# mirror, upper devices (24 um, L = 0.5 um): dummy, M3B, M4B, dummy
set x [expr {[dev DNB1 sg13_lv_nmos 24 0.5 1 $x $yn top {VSS VSS} VSS nsd ng] + $g}]
set x [expr {[dev XM3B sg13_lv_nmos 24 0.5 1 $x $yn top {N1 X3} N1 nsd ng] + $g}]
set x [expr {[dev XM4B sg13_lv_nmos 24 0.5 1 $x $yn top {X4 A} N1 nsd ng] + $g}]
set x [expr {[dev DNB2 sg13_lv_nmos 24 0.5 1 $x $yn top {VSS VSS} VSS nsd ng] + $gt}]
set x [expr {[tap psd $x $yt $yn VSS nsd top] + $gt}]
# replica M11 (self-cascode diode), M9 (diode) and the nulling resistor M8
set x [expr {[dev XM11A sg13_lv_nmos 2.4 1 1 $x $yn top {X11 VSS} S9 nsd ng] + $g}]
set x [expr {[dev XM11B sg13_lv_nmos 9.6 0.5 1 $x $yn top {S9 X11} S9 nsd ng] + $g}]
set x [expr {[dev XM9 sg13_lv_nmos 2 0.5 1 $x $yn top {G8 S9} G8 nsd ng] + $g}]
set x [expr {[dev XM8 sg13_lv_nmos $m8_w $m8_l 1 $x $yn top {NC A} G8 nsd ng] + $gt}]
set x [expr {[tap psd $x $yt $yn VSS nsd top] + $gt}]
# second stage: M6A (5 x 6 um, L = 1 um), M6B (5 x 24 um, L = 0.5 um)
set x [expr {[dev XM6A sg13_lv_nmos 6 1 5 $x $yn top {X6 VSS} A nsd ng] + $g}]
set x [expr {[dev XM6B sg13_lv_nmos 24 0.5 5 $x $yn top {OUT X6} A nsd ng] + $gt}]
set x [tap psd $x $yt $yn VSS nsd top]
set xn_end $x

# ---- PMOS row 1 (VDD well): strip bottoms at yp1 (set below), gates above ----
# Placed in x now; y is moved once the channel heights are known.
set PLACE_N $PLACE
set STUBS_N $STUBS
set TAPS_N $TAPS
set PLACE {}; set STUBS {}; set TAPS {}
set yp 0.0
set ytp 12.36 ;# top of the tap contacts (12.5 um fingers)
set x 0.0
set x [expr {[tap nsd $x $yp 2.0 VDD p1sd bot] + $gt}]
set x [expr {[dev XMI1 sg13_lv_pmos 0.3 0.13 1 $x $yp bot {ENB VDD} EN p1sd p1g] + $g}]
set x [expr {[dev XMPU sg13_lv_pmos 0.5 0.13 1 $x $yp bot {VBP VDD} EN p1sd p1g] + $gt}]
set x [expr {[tap nsd $x $yp $ytp VDD p1sd bot] + $gt}]
# current sources on VBP, 12.5 x 1 um fingers: dummy, M5 (6), M10, M7 (16), dummy
set x [expr {[dev DP1 sg13_lv_pmos 12.5 1 1 $x $yp bot {VDD VDD} VDD p1sd p1g] + $g}]
set x [expr {[dev XM5 sg13_lv_pmos 12.5 1 6 $x $yp bot {TAIL VDD} VBP p1sd p1g] + $g}]
set x [expr {[dev XM10 sg13_lv_pmos 12.5 1 1 $x $yp bot {G8 VDD} VBP p1sd p1g] + $gt}]
set x [expr {[tap nsd $x $yp $ytp VDD p1sd bot] + $gt}]
set x [expr {[dev XM7 sg13_lv_pmos 12.5 1 16 $x $yp bot {VDD OUT} VBP p1sd p1g] + $g}]
set x [expr {[dev DP2 sg13_lv_pmos 12.5 1 1 $x $yp bot {VDD VDD} VDD p1sd p1g] + $gt}]
set x [tap nsd $x $yp $ytp VDD p1sd bot]
set xp1_end $x
set PLACE_P1 $PLACE; set STUBS_P1 $STUBS; set TAPS_P1 $TAPS
set PLACE {}; set STUBS {}; set TAPS {}

# ---- PMOS row 2 (TAIL well): input pair, 2 x 10 um a side: dummy, M1 M2 M2 M1, dummy ----
# (the split for the common centroid costs 0.1 dB of gain against 20 um fingers)
# The dummies sit in the TAIL well, so they are tied to TAIL (to VDD they would
# forward-bias their sources into the well).
set ytp2 9.86
set xp2 0.0
set x $xp2
set x [expr {[tap nsd $x $yp $ytp2 TAIL p2sd bot] + $gt}]
set x [expr {[dev DI1 sg13_lv_pmos 10 1 1 $x $yp bot {TAIL TAIL} TAIL p2sd p2g] + $g}]
set x [expr {[dev XM1_1 sg13_lv_pmos 10 1 1 $x $yp bot {N1 TAIL} INN p2sd p2g] + $g}]
set x [expr {[dev XM2_1 sg13_lv_pmos 10 1 1 $x $yp bot {A TAIL} INP p2sd p2g] + $g}]
set x [expr {[dev XM2_2 sg13_lv_pmos 10 1 1 $x $yp bot {A TAIL} INP p2sd p2g] + $g}]
set x [expr {[dev XM1_2 sg13_lv_pmos 10 1 1 $x $yp bot {N1 TAIL} INN p2sd p2g] + $g}]
set x [expr {[dev DI2 sg13_lv_pmos 10 1 1 $x $yp bot {TAIL TAIL} TAIL p2sd p2g] + $gt}]
set x [tap nsd $x $yp $ytp2 TAIL p2sd bot]
set xp2_end $x
set PLACE_P2 $PLACE; set STUBS_P2 $STUBS; set TAPS_P2 $TAPS

# ---- Cc: above PMOS row 1, right of the input pair ----
# NC reaches the bottom plate (Metal5) from below, through a Metal3 vertical
# and a Via3-Via4 stack under the plate; OUT's Metal3 vertical ends under the
# plate's lower edge in a stack to Metal5, TopVia1 and TopMetal1 over the top plate.
set cap_x [expr {$xp2_end + 2.5}]
lappend SCORDER cap
set FORCEX(NC) [expr {$cap_x + 2.0}]
set FORCEX(OUT) [expr {$cap_x + 4.0}]
conn cap NC $FORCEX(NC)
conn cap OUT $FORCEX(OUT)
# ---- Metal3 verticals: one a net, x near its connections, 0.6 um apart ----
set M3 {}
proc scidx {sc} { global SCORDER; return [lsearch $SCORDER $sc] }
set nets {}
foreach k [array names CONN] {
    lassign [split $k ,] sc net
    lappend SCN($net) $sc
    foreach xx $CONN($k) { lappend XS($net) $xx }
    if {[lsearch $nets $net] < 0} { lappend nets $net }
}
proc m3free {cand lo hi} {
    global M3
    foreach m $M3 {
        lassign $m n2 x2 lo2 hi2
        if {abs($x2 - $cand) < 0.55 && $lo <= $hi2 && $lo2 <= $hi} { return 0 }
    }
    return 1
}
# the cap's two first (their x is fixed), then the rest near their median
set order [concat {NC OUT} [lsort [lsearch -all -inline -not -regexp $nets {^(NC|OUT)$}]]]
foreach net $order {
    set scs [lsort -unique $SCN($net)]
    if {[llength $scs] < 2} { continue }
    set lo 99; set hi -1
    foreach sc $scs { set lo [expr {min($lo, [scidx $sc])}]; set hi [expr {max($hi, [scidx $sc])}] }
    if {[info exists FORCEX($net)]} {
        set cand $FORCEX($net)
        while {![m3free $cand $lo $hi]} { set cand [expr {$cand + 0.6}] }
    } else {
        set xs [lsort -real $XS($net)]
        set xm [lindex $xs [expr {[llength $xs] / 2}]]
        set xm [expr {round($xm / 0.6) * 0.6 + 0.3}]
        for {set i 0} {$i < 400} {incr i} {
            set cand [expr {$xm + (($i % 2) ? 1 : -1) * (($i + 1) / 2) * 0.6}]
            if {[m3free $cand $lo $hi]} { break }
        }
    }
    lappend M3 [list $net $cand $lo $hi]
    foreach sc $scs { if {$sc ne "cap"} { conn $sc $net $cand } }
}

# ---- tracks: left-edge packing of each sub-channel's nets ----
proc pack {sc} {
    global CONN TRACK
    set iv {}
    foreach k [array names CONN "$sc,*"] {
        set net [lindex [split $k ,] 1]
        set xs [lsort -real $CONN($k)]
        lappend iv [list $net [expr {[lindex $xs 0] - 0.15}] [expr {[lindex $xs end] + 0.15}]]
    }
    set iv [lsort -real -index 1 $iv]
    set ends {}
    foreach t $iv {
        lassign $t net a b
        set r -1
        for {set i 0} {$i < [llength $ends]} {incr i} {
            if {[lindex $ends $i] + 0.5 < $a} { set r $i; break }
        }
        if {$r < 0} { lappend ends $b; set r [expr {[llength $ends] - 1}] } else { lset ends $r $b }
        set TRACK($sc,$net) [list $r $a $b]
    }
    return [llength $ends]
}
foreach sc [lrange $SCORDER 0 end-1] { set NR($sc) [pack $sc] }

# ---- y positions of rows and channels ----
# lowest NMOS gate contact and highest PMOS gate contacts, from the stubs
proc gext {stubs sc fn} {
    set v {}
    foreach s $stubs { if {[lindex $s 0] eq $sc} { lappend v [lindex $s 3] } }
    return [$fn $v]
}
set n_gbot [gext $STUBS_N ng lmin]
set p1_gtop [gext $STUBS_P1 p1g lmax]
set p2_gtop [gext $STUBS_P2 p2g lmax]
# track y: YT(sc) = row-0 y, DIR(sc) = +1 (rows go up) or -1
set YT(ng) [expr {$n_gbot - 0.6}]; set DIR(ng) -1
set YT(nsd) 0.8; set DIR(nsd) 1
set top_nsd [expr {$YT(nsd) + ($NR(nsd) - 1) * $pitch}]
set yp1 [expr {$top_nsd + $pitch + ($NR(p1sd) - 1) * $pitch + 0.8}]
set YT(p1sd) [expr {$yp1 - 0.8}]; set DIR(p1sd) -1
set YT(p1g) [expr {$p1_gtop + $yp1 + 0.6}]; set DIR(p1g) 1
set top_p1g [expr {$YT(p1g) + ($NR(p1g) - 1) * $pitch}]
set yp2 [expr {max($top_p1g + $pitch + ($NR(p2sd) - 1) * $pitch + 0.8, $yp1 + $ytp + 3.0)}]
set YT(p2sd) [expr {$yp2 - 0.8}]; set DIR(p2sd) -1
set YT(p2g) [expr {$p2_gtop + $yp2 + 0.6}]; set DIR(p2g) 1
set cap_y [expr {$top_p1g + 1.5}]
set YCAP(NC) [expr {$cap_y + 1.5}]
set YCAP(OUT) [expr {$cap_y - 1.2}]
proc ty {sc net} {
    global TRACK YT DIR pitch YCAP
    if {$sc eq "cap"} { return $YCAP($net) }
    return [expr {$YT($sc) + $DIR($sc) * [lindex $TRACK($sc,$net) 0] * $pitch}]
}

# ---- draw ----
box 0 0 0 0
# devices
foreach {lst ofs} [list $PLACE_N 0.0 $PLACE_P1 $yp1 $PLACE_P2 $yp2] {
    foreach p $lst {
        lassign $p name type params llx lly
        box [q $llx]um [q [expr {$lly + $ofs}]]um [q $llx]um [q [expr {$lly + $ofs}]]um
        magic::gencell sg13g2::$type $name {*}$params
    }
}
# tap columns: diffusion, contact, Metal1 (contact 0.16 wide)
foreach {lst ofs} [list $TAPS_N 0.0 $TAPS_P1 $yp1 $TAPS_P2 $yp2] {
    foreach t $lst {
        lassign $t kind xc ylo yhi
        tiecol $kind $xc [expr {$ylo + $ofs}] [expr {$yhi + $ofs}]
    }
}
# largest gap between tie columns of a row (every device lies between two)
foreach {row lst} [list NMOS $TAPS_N PMOS1 $TAPS_P1 PMOS2 $TAPS_P2] {
    set xs [lsort -real [lmap t $lst {lindex $t 1}]]
    set gap 0
    foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] { set gap [expr {max($gap, $b - $a)}] }
    puts "pufcyc_opamp.tcl: $row tie columns [llength $xs], largest gap [format %.2f $gap] um"
}
# wells: one a PMOS row
rect nwell -0.6 [expr {$yp1 - 0.6}] [expr {$xp1_end + 0.6}] [expr {$yp1 + $ytp + 0.6}]
rect nwell [expr {$xp2 - 0.6}] [expr {$yp2 - 0.6}] [expr {$xp2_end + 0.6}] [expr {$yp2 + $ytp2 + 0.6}]
# Metal1 stubs with Via1 onto their track
foreach {lst ofs} [list $STUBS_N 0.0 $STUBS_P1 $yp1 $STUBS_P2 $yp2] {
    foreach s $lst {
        lassign $s sc net sx sy sw
        set sy [expr {$sy + $ofs}]
        stub $sx $sy [ty $sc $net] $sw
    }
}
# Metal2 tracks
foreach k [array names TRACK] {
    lassign [split $k ,] sc net
    lassign $TRACK($k) r a b
    set yt [ty $sc $net]
    rect metal2 $a [expr {$yt - 0.15}] $b [expr {$yt + 0.15}]
}
# Metal3 verticals with Via2 on each track of the net
foreach m $M3 {
    lassign $m net mx lo hi
    set ys {}
    foreach sc [lsort -unique $SCN($net)] {
        set yt [ty $sc $net]
        lappend ys $yt
        if {$sc ne "cap"} { via $mx $yt metal2 via2 metal3 }
    }
    rect metal3 [expr {$mx - 0.15}] [expr {[lmin $ys] - 0.15}] [expr {$mx + 0.15}] [expr {[lmax $ys] + 0.15}]
}
# Cc: bottom plate (Metal5) NC, top plate (TopMetal1) OUT
box [q $cap_x]um [q $cap_y]um [q $cap_x]um [q $cap_y]um
magic::gencell sg13g2::cap_cmim XCC w $cc_w l $cc_l
select cell XCC
lassign [box values] cx1 cy1 cx2 cy2
set x_nc [lindex [lsearch -index 0 -inline $M3 NC] 1]
set x_out [lindex [lsearch -index 0 -inline $M3 OUT] 1]
if {$x_nc > $cx2 - 1.0} { error "pufcyc_opamp.tcl: NC's vertical left the bottom plate" }
# NC: Via3 and Via4 from the vertical into the plate
via $x_nc $YCAP(NC) metal3 via3 metal4 0.4
via $x_nc $YCAP(NC) metal4 via4 metal5 0.4
# OUT: Via3, Via4 to a Metal5 pad below the plate, TopVia1, TopMetal1 to the top plate
via $x_out $YCAP(OUT) metal3 via3 metal4 0.4
via $x_out $YCAP(OUT) metal4 via4 metal5 1.2
set ymid [expr {($cy1 + $cy2) / 2.0}]
set xmid [expr {($cx1 + $cx2) / 2.0}]
# one TopMetal1 block from the pad into the top plate's (no notch)
rect metal6 [expr {$x_out - 1.0}] [expr {$YCAP(OUT) - 1.0}] [expr {$x_out + 3.0}] [expr {$cy1 + 3.0}]
rect via5 [expr {$x_out - 0.45}] [expr {$YCAP(OUT) - 0.45}] [expr {$x_out + 0.45}] [expr {$YCAP(OUT) + 0.45}]

# ---- ports: labels on Metal2 tracks (box inside the metal), schematic order ----
foreach {pname sc} {VDD p1sd VSS nsd EN p1g VBP p1g INP p2g INN p2g OUT nsd} {
    lassign $TRACK($sc,$pname) r a b
    pin $pname metal2 [expr {$a + 0.3}] [ty $sc $pname]
}

select top cell
puts "pufcyc_opamp.tcl: bbox [box values]"
writeall force
# GDS_OUT from `make layout`, run in build/gds/pufcyc_opamp/
gds write $::env(GDS_OUT)
quit -noprompt
