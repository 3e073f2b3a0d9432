# Pufcyc constant-gm bias layout (Magic)
source [file join [file dirname [file normalize [info script]]] common.tcl]

load pufcyc_bias -force
drc off

# ---- devices in rows, stubs into channels ----
# A row's S/D strips run on Metal1 into the channel on one side (sd), its gates into the
# channel on the other (g); every stub ends in Via1 on its net's Metal2 track there. Each
# net's tracks meet on its Metal3 spine at the cell's left edge; VSS tracks end on the ring.
# Row modes: down = strips' bottoms at Y, gate contacts on top; up = strips' tops at Y,
# gate contacts below (the lower mirror row).
set STUBS {}
set BBOX {}
proc mpar {mode} {
    set p {conn_gates 1 viagate 0 viasrc 0 viadrn 0}
    if {$mode eq "down"} { return [concat $p {topc 1 botc 0}] }
    return [concat $p {topc 0 botc 1}]
}
# place a device with its centre at xc; nets of its strips left to right, gate net
proc devc {name type w l xc y mode sdch gch nets gnet {extra {}}} {
    global STUBS BBOX
    set params [concat [list w $w l $l nf 1] [mpar $mode] $extra]
    lassign [geom $type $params {bbox strips pcbox polybox}] bb strips g pb
    lassign $bb bx1 by1 bx2 by2
    set s0 [lindex $strips 0]
    if {$mode eq "down"} { set dy [expr {$y - [lindex $s0 1]}] } else { set dy [expr {$y - [lindex $s0 2]}] }
    box values [q [expr {$xc + $bx1}]]um [q [expr {$by1 + $dy}]]um [q [expr {$xc + $bx1}]]um [q [expr {$by1 + $dy}]]um
    magic::gencell sg13g2::$type $name {*}$params
    lappend BBOX [list [expr {$xc + $bx1}] [expr {$by1 + $dy}] [expr {$xc + $bx2}] [expr {$by2 + $dy}]]
    set k 0
    set out {}
    foreach s $strips {
        lassign $s sx sl sh
        set net [lindex $nets $k]
        if {$mode eq "down"} { set ye [expr {$sl + $dy}] } else { set ye [expr {$sh + $dy}] }
        if {$net ne "-"} { lappend STUBS [list $sdch $net [expr {$xc + $sx}] $ye] }
        lappend out [list [expr {$xc + $sx}] [expr {$sl + $dy}] [expr {$sh + $dy}]]
        incr k
    }
    lassign $g gx1 gy1 gx2 gy2
    if {$gx1 > $gx2} {
        # no gate contact from the generator (topc 0 botc 0, mode down): one of our own, a
        # 0.3 um poly pad on the gate's top end at its middle
        lassign $pb px1 py1 px2 py2
        set gx1 [expr {($px1 + $px2) / 2.0 - 0.08}]; set gx2 [expr {$gx1 + 0.16}]
        set gy1 [expr {$py2 + 0.07}]; set gy2 [expr {$gy1 + 0.16}]
        set cx [expr {$xc + ($gx1 + $gx2) / 2.0}]
        set cy [expr {$dy + ($gy1 + $gy2) / 2.0}]
        rect poly [expr {$cx - 0.15}] [expr {$py2 + $dy - 0.05}] [expr {$cx + 0.15}] [expr {$cy + 0.15}]
        rect metal1 [expr {$cx - 0.13}] [expr {$cy - 0.13}] [expr {$cx + 0.13}] [expr {$cy + 0.13}]
        rect polycont [expr {$cx - 0.08}] [expr {$cy - 0.08}] [expr {$cx + 0.08}] [expr {$cy + 0.08}]
        set gy2 [expr {$gy2 + 0.05}]
    }
    if {$mode eq "down"} { set gy [expr {$gy2 + $dy}] } else { set gy [expr {$gy1 + $dy}] }
    lappend STUBS [list $gch $gnet [expr {$xc + ($gx1 + $gx2) / 2.0}] $gy]
    return [list [expr {$xc + $bx1}] [expr {$by1 + $dy}] [expr {$xc + $bx2}] [expr {$by2 + $dy}] $out $gy]
}
# same, placed by its left edge; returns the right edge
proc dev {name type w l x y mode sdch gch nets gnet {extra {}}} {
    set params [concat [list w $w l $l nf 1] [mpar $mode] $extra]
    lassign [lindex [geom $type $params] 0] bx1 by1 bx2 by2
    devc $name $type $w $l [expr {$x - $bx1}] $y $mode $sdch $gch $nets $gnet $extra
    return [expr {$x - $bx1 + $bx2}]
}
# tie column (psd: substrate, nsd: well) from y to y + h, stub into channel ch
set TAPS {}
proc tap {kind x y h net ch} {
    global STUBS TAPS
    set xc [expr {$x + 0.18}]
    lappend TAPS [list $kind $xc $y [expr {$y + $h}]]
    lappend STUBS [list $ch $net $xc $y]
    return [expr {$x + 0.36}]
}

# ---- channels: their nets' tracks, bottom to top, 0.6 um pitch ----
# A net may have two tracks in a channel (NET.2): the row below reaches the lower tracks
# and the row above the upper ones, so that no stub crosses another's track end
set pitch 0.6
array set CHN {
    n1g {VSS VBN}
    mid {VSSI X1 X2 XO VBPC VBN VBP VSS}
    np  {VSS VBN NR VDD VBPC}
    pg  {VBPC NR VDD VDD.2 VBP VBPC.2 ENB VSS NST VBN VSSI}
    p2g {VBP VDD EN ENB VBN NST}
}
proc chan {ch y0} {
    global CHY CHN pitch
    set CHY($ch) $y0
    return [expr {$y0 + ([llength $CHN($ch)] - 1) * $pitch}]
}
proc ty {ch net} {
    global CHY CHN pitch
    set i [lsearch $CHN($ch) $net]
    if {$i < 0} { error "pufcyc_bias.tcl: no track $net in channel $ch" }
    return [expr {$CHY($ch) + $i * $pitch}]
}
# spines (Metal3) at the left edge, in this order; VBN, ENB and NST get theirs beside N3 (SPX)
set SPINES {VDD NR VBPC VBN VBP VSSI EN ENB NST}
set ring_w 0.6
proc spx {net} {
    global SPINES SPX
    if {[info exists SPX($net)]} { return $SPX($net) }
    return [expr {1.5 + 0.6 * [lsearch $SPINES $net]}]
}
set x0 [expr {[spx EN] + 3.5}]

# ---- floor plan, bottom to top ----
# ring; Rb; channel n1g (mirror gates); N1: mirror lower devices; channel mid; N2: mirror
# upper devices; channel np; P1: MP2 | MP1 | MP2 array; channel pg; P2: VBP diode XMPO,
# sleep and start-up PMOS, and N3 beside it: start-up, sleep, foot switch NMOS; channel
# p2g; ring
set yrb0 1.3    ;# Rb's lower strip (EXTBlock 0.31 um from the ring's pSD)
set ytop_n1g [chan n1g [expr {$yrb0 + 2.2 + 1.0 + 1.0}]]

# N1 / N2: the mirror's columns, each a lower unit (0.5 / 5 um) under its upper unit
# (2 / 0.5 um)
# column 0  1  2  3  4  5  6  7  8  9
# unit   D  C  A  B  C  C  B  A  C  D     A: XMN1 (VBPC), B: XMN2 (VBN), C: XMNO (VBP)
# A at 2 and 7, B at 3 and 6, C at 1, 4, 5 and 8: each centroid at 4.5, the row's centre;
# columns 5-9 are the mirror image of 0-4 (drain sides too). D: dummies, all on VSS.
set cols {D C A B C C B A C D}
array set CNET {A {X1 VBPC XMN1} B {X2 VBN XMN2} C {XO VBP XMNO}}
set cp 6.2
lassign [geom sg13_lv_nmos [concat {w 0.5 l 5 nf 1} [mpar up]] {bbox strips pcbox}] n1bb n1st n1g
# lower units: gate contacts' bottom 0.6 um over the last track of n1g
set y_n1 [expr {$ytop_n1g + 0.6 - [lindex $n1g 1] + [lindex $n1st 0 2]}]
set y_n1top $y_n1
set ytop_mid [chan mid [expr {$y_n1top + 0.8}]]
set y_n2 [expr {$ytop_mid + 0.8}]
set xn0 [expr {$x0 + 1.0}]
array set CNT {A 0 B 0 C 0 D 0}
set XCOL {}
for {set k 0} {$k < 10} {incr k} {
    set u [lindex $cols $k]
    set xc [expr {$xn0 + $cp / 2.0 + $k * $cp}]
    lappend XCOL $xc
    set flip [expr {$k >= 5}]
    set i [incr CNT($u)]
    if {$u eq "D"} {
        devc XDN1_$i sg13_lv_nmos 0.5 5 $xc $y_n1 up mid n1g {VSS VSS} VSS
        lassign [devc XDN2_$i sg13_lv_nmos 2 0.5 $xc $y_n2 down mid np {VSS VSS} VSS] a b c d st gy
        set gy_n2 $gy
        continue
    }
    lassign $CNET($u) xn dn nm
    # lower: source (VSSI) outside, drain (X) inside; upper: drain outside, source (X)
    # inside; flipped columns mirror both. The X tracks join a device's two columns.
    if {$flip} { set ln [list $xn VSSI]; set un [list $xn $dn] } else { set ln [list VSSI $xn]; set un [list $dn $xn] }
    devc ${nm}A_$i sg13_lv_nmos 0.5 5 $xc $y_n1 up mid n1g $ln VBN
    lassign [devc ${nm}B_$i sg13_lv_nmos 2 0.5 $xc $y_n2 down mid np $un VBN] a b c d ust gy
    set gy_n2 $gy
}
set xn_end [expr {$xn0 + 10 * $cp}]
puts "pufcyc_bias.tcl: mirror columns [format %.2f [lindex $XCOL 0]] .. [format %.2f [lindex $XCOL end]], centre [format %.2f [expr {([lindex $XCOL 0] + [lindex $XCOL end]) / 2.0}]]"

# P1: MP2's 16 units (10 / 1.33 um) about MP1, in NR wells and MP1's own VDD well:
# tie DN MP2 x 8 DN tie | tie DV MP1 DV tie | tie DN MP2 x 8 DN tie
# (DN: dummies on NR, the well's own net; DV: dummies on VDD). Both halves mirror each
# other, so MP2's centroid is MP1's at the row's centre.
set ytop_np [chan np [expr {$gy_n2 + 0.6}]]
set y_p1 [expr {$ytop_np + 0.8}]
set pp 2.4       ;# unit pitch
set gt 0.6       ;# device to tie column
set xcen [expr {([lindex $XCOL 0] + [lindex $XCOL end]) / 2.0}]
lassign [geom sg13_lv_pmos [concat {w 10 l 1.33 nf 1} [mpar down]] {bbox strips pcbox}] p1bb p1st p1g
set p1hw [expr {([lindex $p1bb 2] - [lindex $p1bb 0]) / 2.0}]
set p1h 4.0      ;# tie columns' contact length
# island: DV MP1 DV centred at xcen, ties pp/2 + ... beyond
set xi_l [expr {$xcen - $pp - $p1hw - $gt - 0.36}]
set xi_r [expr {$xcen + $pp + $p1hw + $gt}]
set WELLS {}
tap nsd $xi_l $y_p1 $p1h VDD np
devc XDV_1 sg13_lv_pmos 10 1.33 [expr {$xcen - $pp}] $y_p1 down np pg {VDD VDD} VDD
lassign [devc XMP1 sg13_lv_pmos 10 1.33 $xcen $y_p1 down np pg {VDD VBPC} VBPC] a b c d st gy_p1
devc XDV_2 sg13_lv_pmos 10 1.33 [expr {$xcen + $pp}] $y_p1 down np pg {VDD VDD} VDD
tap nsd $xi_r $y_p1 $p1h VDD np
lappend WELLS [list VDD [expr {$xi_l - 0.42}] [expr {$xi_r + 0.36 + 0.42}]]
# NR halves: their inner ties 1.8 um of PWell (NW.b1) and 0.84 um of enclosures away
set wgap 2.8
set k 0
foreach side {-1 1} {
    if {$side < 0} { set xt_in [expr {$xi_l - $wgap - 0.36}] } else { set xt_in [expr {$xi_r + 0.36 + $wgap}] }
    tap nsd $xt_in $y_p1 $p1h NR np
    # first unit centre, inner dummy first
    set xt_c [expr {$xt_in + 0.18}]
    set x1 [expr {$xt_c + $side * (0.18 + $gt + $p1hw)}]
    for {set j 0} {$j < 10} {incr j} {
        set xc [expr {$x1 + $side * $j * $pp}]
        if {$j == 0 || $j == 9} {
            devc XDNR_[incr k] sg13_lv_pmos 10 1.33 $xc $y_p1 down np pg {NR NR} NR
        } else {
            # source (NR) on the side away from MP1, drain (VBN) towards it
            if {$side < 0} { set nets {NR VBN} } else { set nets {VBN NR} }
            devc XMP2_[expr {$side < 0 ? 9 - $j : 8 + $j}] sg13_lv_pmos 10 1.33 $xc $y_p1 down np pg $nets VBPC
        }
    }
    set xt_out [expr {$xc + $side * ($p1hw + $gt + 0.18) - 0.18}]
    tap nsd $xt_out $y_p1 $p1h NR np
    if {$side < 0} {
        lappend WELLS [list NR [expr {$xt_out - 0.42}] [expr {$xt_in + 0.36 + 0.42}]]
        set xp1_l [expr {$xt_out - 0.42}]
    } else {
        lappend WELLS [list NR [expr {$xt_in - 0.42}] [expr {$xt_out + 0.36 + 0.42}]]
        set xp1_r [expr {$xt_out + 0.36 + 0.42}]
    }
}
set yw_p1 [list [expr {$y_p1 - [lindex $p1st 0 1] + [lindex $p1bb 1]}] [expr {$y_p1 - [lindex $p1st 0 1] + [lindex $p1bb 3]}]]
foreach w $WELLS {
    lassign $w n a b
    rect nwell $a [lindex $yw_p1 0] $b [lindex $yw_p1 1]
}
puts "pufcyc_bias.tcl: P1 wells [join [lmap w $WELLS {format {%s %.2f-%.2f} {*}$w}] {, }]"

# P2: VBP diode XMPO (4 x 6 / 1 um) between dummies, then the sleep and start-up PMOS
# (XMS1 with a gate contact of our own: the generator's Metal1 over its 0.15 um ends
# breaks M1.b), one VDD well with three ties
set ytop_pg [chan pg [expr {$gy_p1 + 0.6}]]
set y_p2 [expr {$ytop_pg + 0.8}]
set p2h 3.0
set x [expr {$xp1_l + 0.42}]
set xp2_l $x
set nbb0 [llength $BBOX]
set x [expr {[tap nsd $x $y_p2 $p2h VDD.2 pg] + $gt}]
set x [expr {[dev XDP_1 sg13_lv_pmos 6 1 $x $y_p2 down pg p2g {VDD.2 VDD.2} VDD] - 0.3}]
set x [expr {[dev XMPO_1 sg13_lv_pmos 6 1 $x $y_p2 down pg p2g {VDD.2 VBP} VBP] - 0.3}]
set x [expr {[dev XMPO_2 sg13_lv_pmos 6 1 $x $y_p2 down pg p2g {VDD.2 VBP} VBP] - 0.3}]
set x [expr {[dev XMPO_3 sg13_lv_pmos 6 1 $x $y_p2 down pg p2g {VBP VDD.2} VBP] - 0.3}]
set x [expr {[dev XMPO_4 sg13_lv_pmos 6 1 $x $y_p2 down pg p2g {VBP VDD.2} VBP] - 0.3}]
set x [expr {[dev XDP_2 sg13_lv_pmos 6 1 $x $y_p2 down pg p2g {VDD.2 VDD.2} VDD] + $gt}]
set x [expr {[tap nsd $x $y_p2 $p2h VDD.2 pg] + $gt}]
set x [expr {[dev XMPU sg13_lv_pmos 0.5 0.13 $x $y_p2 down pg p2g {VBP VDD.2} EN] + $gt}]
set x [expr {[dev XMPC sg13_lv_pmos 0.3 0.13 $x $y_p2 down pg p2g {VDD.2 VBPC.2} EN] + $gt}]
set x [expr {[dev XMI1 sg13_lv_pmos 0.3 0.13 $x $y_p2 down pg p2g {ENB VDD.2} EN] + $gt}]
set x [expr {[dev XMS1 sg13_lv_pmos 0.15 20 $x $y_p2 down pg p2g {VDD.2 NST} ENB {topc 0}] + $gt}]
set x [tap nsd $x $y_p2 $p2h VDD.2 pg]
set xp2_r $x
set p2top -1e9
set p2bot 1e9
foreach b [lrange $BBOX $nbb0 end] { set p2top [expr {max($p2top, [lindex $b 3])}]; set p2bot [expr {min($p2bot, [lindex $b 1])}] }
rect nwell [expr {$xp2_l - 0.42}] [expr {min($p2bot, $y_p2 - 0.42)}] [expr {$xp2_r + 0.42}] [expr {max($p2top, $y_p2 + $p2h + 0.42)}]
puts "pufcyc_bias.tcl: PWell between P1 and P2 [format %.2f [expr {min($p2bot, $y_p2 - 0.42) - [lindex $yw_p1 1]}]] um"

# N3, right of P2 on the same line: start-up (NST's devices next to XMS1's drain), enable
# inverter, sleep pull-down and the foot switch
set n3h 2.0
set x [expr {$xp2_r + 0.42 + 1.0}]
set x [expr {[tap psd $x $y_p2 $n3h VSS pg] + $gt}]
set x [expr {[dev XMS2 sg13_lv_nmos 1 0.5 $x $y_p2 down pg p2g {NST VSS} VBN] + $gt}]
set x [expr {[dev XMS4 sg13_lv_nmos 0.15 0.13 $x $y_p2 down pg p2g {NST VSS} ENB] + $gt}]
set x [expr {[dev XMS3 sg13_lv_nmos 0.3 0.13 $x $y_p2 down pg p2g {VBPC.2 VSS} NST] + $gt}]
set x_ms3g [lindex $STUBS end 2]
set x [expr {[tap psd $x $y_p2 $n3h VSS pg] + $gt}]
set x [expr {[dev XMI2 sg13_lv_nmos 0.15 0.13 $x $y_p2 down pg p2g {ENB VSS} EN] + $gt}]
set x [expr {[dev XMPD sg13_lv_nmos 0.3 0.13 $x $y_p2 down pg p2g {VSS VBN} ENB] + $gt}]
set x [expr {[tap psd $x $y_p2 $n3h VSS pg] + $gt}]
set x [expr {[dev XMF sg13_lv_nmos 4 0.13 $x $y_p2 down pg p2g {VSSI VSS} EN] + $gt}]
set x [tap psd $x $y_p2 $n3h VSS pg]
set x_n3 $x
# the start-up's own nets join their two channels beside N3, not at the left edge: a spine
# there put 50 fF on NST (charged by XMS1's 0.3 uA) and delayed the start by 130 ns
set SPX(ENB) [expr {$x_n3 + 0.9}]
set SPX(NST) [expr {$x_ms3g + 0.6}]
# VBN's spine on the right too, beside XMS2 and XMPD: 120 um less Metal2 than at the left
# edge (VBN's wiring cost the wake-up 57 ns of 80)
set SPX(VBN) [expr {$x_n3 + 1.5}]
set gy_p2 -1e9
foreach s $STUBS { if {[lindex $s 0] eq "p2g"} { set gy_p2 [expr {max($gy_p2, [lindex $s 3])}] } }
set ytop_p2g [chan p2g [expr {$gy_p2 + 0.6}]]

# ---- Rb: two 55 um rppd strips in series under the mirror (LVS merges them) ----
# Each strip turned to lie along x; their left heads are VDD (lower) and NR (upper), their
# right heads joined on Metal1; Metal2 from the left heads to the spines.
set rpar {w 1 l 55 guard 0 bar 0 vias 0}
lassign [geom rppd $rpar {bbox strips pcbox}] rbb rst rpc
lassign $rbb rx1 ry1 rx2 ry2
set rlen [expr {$ry2 - $ry1}]
set rwid [expr {$rx2 - $rx1}]
set hx [expr {[lindex $rpc 3] - 0.08 - $ry1}]  ;# head centre from the strip's end
set xrb [expr {$xcen - $rlen / 2.0}]
set yrb(VDD) $yrb0
set yrb(NR) [expr {$yrb0 + 2.2}]
foreach n {VDD NR} {
    box values [q $xrb]um [q $yrb($n)]um [q $xrb]um [q $yrb($n)]um
    magic::gencell sg13g2::rppd XRB_$n {*}$rpar
    select cell XRB_$n
    clockwise 90
    select clear
    set yc [expr {$yrb($n) + $rwid / 2.0}]
    via [expr {$xrb + $rlen - $hx}] $yc metal1 via1 metal2
    rect metal2 [expr {[spx $n] - 0.15}] [expr {$yc - 0.15}] [expr {$xrb + $rlen - $hx}] [expr {$yc + 0.15}]
    via [spx $n] $yc metal2 via2 metal3
    lappend SPY($n) $yc
}
set xj [expr {$xrb + $hx}]
rect metal1 [expr {$xj - 0.15}] [expr {$yrb(VDD) + $rwid / 2.0}] [expr {$xj + 0.15}] [expr {$yrb(NR) + $rwid / 2.0}]
set ext [list [expr {$xrb - 0.18}] [expr {$yrb(VDD) - 0.18}] [expr {$xrb + $rlen + 0.18}] [expr {$yrb(NR) + $rwid + 0.18}]]

# ---- ring (VSS): p+ tie and Metal1 round the cell ----
set ring_l 0.0
set ring_b 0.0
set ring_r [expr {[lmax [list $xn_end $xp1_r $xp2_r [expr {$SPX(VBN) + 0.4}]]] + 1.0}]
set ring_t [expr {$ytop_p2g + 1.0}]
ring $ring_l $ring_b $ring_r $ring_t $ring_w

# ---- tie columns ----
foreach t $TAPS { tiecol {*}$t }

# ---- stubs, tracks, spines ----
foreach s $STUBS {
    lassign $s ch net sx sy
    stub $sx $sy [ty $ch $net]
    lappend TX($ch,$net) $sx
}
foreach k [array names TX] {
    lassign [split $k ,] ch net
    set yt [ty $ch $net]
    if {$net eq "VSS"} {
        # to both sides of the ring
        set xa [expr {$ring_l + 0.3}]
        set xb [expr {$ring_r - 0.3}]
        via $xa $yt metal1 via1 metal2
        via $xb $yt metal1 via1 metal2
    } elseif {[lsearch $SPINES [lindex [split $net .] 0]] < 0} {
        # local (X1, X2, XO)
        set xa [lmin $TX($k)]
        set xb [lmax $TX($k)]
    } else {
        set base [lindex [split $net .] 0]
        set xa [expr {min([spx $base], [lmin $TX($k)])}]
        set xb [expr {max([spx $base], [lmax $TX($k)])}]
        via [spx $base] $yt metal2 via2 metal3
        lappend SPY($base) $yt
    }
    rect metal2 [expr {$xa - 0.15}] [expr {$yt - 0.15}] [expr {$xb + 0.15}] [expr {$yt + 0.15}]
}
foreach net $SPINES {
    set xs [spx $net]
    set ya [expr {[lmin $SPY($net)] - 0.15}]
    set yb [expr {max([lmax $SPY($net)] + 0.15, $ya + 0.6)}]
    rect metal3 [expr {$xs - 0.15}] $ya [expr {$xs + 0.15}] $yb
}

# ---- ports: labels on metal in the top cell, schematic order ----
pin VDD metal3 [spx VDD] [ty np VDD]
pin VSS metal1 [expr {$ring_l + 0.3}] [expr {($ring_b + $ring_t) / 2.0}]
pin EN metal3 [spx EN] [ty p2g EN]
pin VBP metal3 [spx VBP] [ty mid VBP]
pin VBN metal3 [spx VBN] [ty mid VBN]

select top cell
puts "pufcyc_bias.tcl: bbox [box values], [format %.2f [expr {$ring_r - $ring_l}]] x [format %.2f [expr {$ring_t - $ring_b}]] um"
catch {cellname delete "(UNNAMED)"}
writeall force
# Magic's GDS beside the .mag files; $GDS_OUT (from `make`) with one EXTBlock over both
# strips, 0.18 um round their poly
puts "pufcyc_bias.tcl: [gds_extblock pufcyc_bias_magic.gds $ext]"
quit -noprompt
