# Pufcyc NMOS-input comparator layout (Magic)
# The drawing procedures below also draw pufcyc_cmpp: layout/pufcyc_cmpp.tcl sets CMP_LIB
# and sources this file for them.

source [file join [file dirname [file normalize [info script]]] common.tcl]
set pitch 0.6 ;# track pitch (0.3 wide, 0.3 apart)

# ---- floor plan ----
# Rows of single-finger devices, bottom to top; a row is {type orient left right}: type
# nmos or pmos; orient up (S/D strips into the channel above, gates into the one below) or
# down. left and right are the items, left to right, on each side of the cell's axis x = 0:
# tap (substrate or well tie column), | (a wider gap), or a device {name w l {left right}
# gate [mirror name]}, w and l of its one finger. [mirror ITEMS] gives the right side as the
# mirror image of the left, each pair net (SWAP) exchanged for its partner: the comparator's
# two halves are drawn, and wired, as mirror images.
# Wiring: each S/D strip and gate on Metal1 to a Metal2 track of the channel on its side;
# Metal3 verticals join a net's tracks. Sub-channels r.lo and r.hi lie below and above
# row r. Pair nets get mirror-image verticals and tracks; nets of both halves (SELF) get
# tracks symmetric about the axis and a vertical on each side. Verticals 1.8 um apart and
# an empty track beside a pair keep the critical nets' sidewall coupling low: the first cut,
# with rail shields on both sides of each pair, decided in 25.8 ns (cmpp, ss_cold).
proc swapnet {n} {
    global SWAP
    if {[info exists SWAP($n)]} { return $SWAP($n) }
    return $n
}
proc mirror {items} {
    set out {}
    foreach it [lreverse $items] {
        if {[llength $it] < 5} { lappend out $it; continue }
        lassign $it name w l nets gnet mname
        lassign $nets a b
        lappend out [list $mname $w $l [list [swapnet $b] [swapnet $a]] [swapnet $gnet]]
    }
    return $out
}
proc dparams {w l orient} {
    set params [list w $w l $l nf 1 conn_gates 1 viagate 0 viasrc 0 viadrn 0]
    if {$orient eq "up"} { lappend params topc 0 botc 1 } else { lappend params topc 1 botc 0 }
    return $params
}
# Place items from x (left edge of the first body); returns {placed xend}. A placed device
# is {name type params xbody strips-x {nets} gate gx gy...}; all in row coordinates.
proc placeitems {r type orient items x0} {
    global DEVS TAPS STUBS
    set g 0.4 ;# body to body
    set gt 0.6 ;# beside a tap column or a group
    if {$orient eq "up"} { set sdsc $r.hi; set gsc $r.lo } else { set sdsc $r.lo; set gsc $r.hi }
    if {$type eq "nmos"} { set rail VSS; set tkind psd } else { set rail VDD; set tkind nsd }
    set x $x0
    set prev ""
    set out {}
    foreach it $items {
        if {$it eq "|"} { set x [expr {$x + $gt - $g}]; continue }
        if {$prev eq "tap" || ($prev ne "" && $it eq "tap")} { set x [expr {$x + $gt}] } elseif {$prev ne ""} { set x [expr {$x + $g}] }
        if {$it eq "tap"} {
            lappend out [list tap [expr {$x + 0.18}] $tkind $rail $sdsc]
            set x [expr {$x + 0.36}]
            set prev tap
            continue
        }
        lassign $it name w l nets gnet
        set params [dparams $w $l $orient]
        lassign [geom sg13_lv_$type $params {bbox body strips pcs}] bb body strips gates
        set dx [expr {$x - [lindex $body 0]}]
        lappend out [list dev $name $type $params $dx $nets $gnet $sdsc $gsc]
        set x [expr {[lindex $body 2] + $dx}]
        set prev dev
    }
    return [list $out $x]
}
proc cmp_draw {cell rows pairs selfnets ports} {
    global pitch SWAP
    load $cell
    array unset SWAP
    foreach p $pairs { lassign $p a b; set SWAP($a) $b; set SWAP($b) $a }
    set gc 0.4 ;# across the axis
    set nrow [llength $rows]
    set SCORDER {}
    set PL {}
    # ---- place: the left side ends at -gc/2, the right side starts at +gc/2 ----
    for {set r 0} {$r < $nrow} {incr r} {
        lassign [lindex $rows $r] type orient left right
        lappend SCORDER $r.lo $r.hi
        lassign [placeitems $r $type $orient $left 0.0] pl xe
        set sh [expr {-$gc / 2.0 - $xe}]
        foreach p $pl {
            if {[lindex $p 0] eq "tap"} { lset p 1 [expr {[lindex $p 1] + $sh}] } else { lset p 4 [expr {[lindex $p 4] + $sh}] }
            lappend PL [concat $r $orient $p]
        }
        lassign [placeitems $r $type $orient $right [expr {$gc / 2.0}]] pl xe
        foreach p $pl { lappend PL [concat $r $orient $p] }
    }
    # tap heights: the row's longest strip; stubs: {row sc net x yend}
    for {set r 0} {$r < $nrow} {incr r} { set HT($r) 0.5 }
    foreach p $PL {
        lassign $p r orient kind
        if {$kind ne "dev"} { continue }
        lassign $p r orient kind name type params dx
        lassign [geom sg13_lv_$type $params {bbox body strips pcs}] bb body strips gates
        set s0 [lindex $strips 0]
        set HT($r) [expr {max($HT($r), [lindex $s0 2] - [lindex $s0 1])}]
    }
    set STUBS {}
    set DEVS {}
    set TAPS {}
    foreach p $PL {
        lassign $p r orient kind
        if {$kind eq "tap"} {
            lassign $p r orient kind xc tkind rail sc
            if {$orient eq "up"} { set ylo [expr {-$HT($r)}]; set yhi 0.0 } else { set ylo 0.0; set yhi $HT($r) }
            lappend TAPS [list $r $tkind $xc $ylo $yhi]
            lappend STUBS [list $r $sc $rail $xc 0.0]
            continue
        }
        lassign $p r orient kind name type params dx nets gnet sdsc gsc
        lassign [geom sg13_lv_$type $params {bbox body strips pcs}] bb body strips gates
        set s0 [lindex $strips 0]
        if {$orient eq "up"} { set dy [expr {-[lindex $s0 2]}] } else { set dy [expr {-[lindex $s0 1]}] }
        lappend DEVS [list $r $name $type $params [expr {[lindex $bb 0] + $dx}] [expr {[lindex $bb 1] + $dy}] \
            [expr {[lindex $bb 2] + $dx}] [expr {[lindex $bb 3] + $dy}] [expr {[lindex $body 1] + $dy}] [expr {[lindex $body 3] + $dy}]]
        set k 0
        foreach s $strips {
            lassign $s sx sl sh
            if {$orient eq "up"} { set yend [expr {$sh + $dy}] } else { set yend [expr {$sl + $dy}] }
            lappend STUBS [list $r $sdsc [lindex $nets $k] [expr {$sx + $dx}] $yend]
            incr k
        }
        lassign [lindex $gates 0] a b c d
        if {$orient eq "up"} { set gy [expr {$b + $dy}] } else { set gy [expr {$d + $dy}] }
        lappend STUBS [list $r $gsc $gnet [expr {($a + $c) / 2.0 + $dx}] $gy]
    }
    array unset CONN
    foreach s $STUBS { lassign $s r sc net x y; lappend CONN($sc,$net) $x }

    # ---- net classes: pair (mirror images), self (symmetric about the axis), other ----
    set nets {}
    foreach k [array names CONN] {
        lassign [split $k ,] sc net
        lappend SCN($net) $sc
        foreach xx $CONN($k) { lappend XS($net) $xx }
        if {[lsearch $nets $net] < 0} { lappend nets $net }
    }
    foreach n $nets {
        if {[info exists SWAP($n)]} { set CLS($n) pair } elseif {[lsearch $selfnets $n] >= 0} { set CLS($n) self } else { set CLS($n) other }
    }
    # a pair's sub-channels are the union of both nets' (mirror images)
    foreach p $pairs {
        lassign $p a b
        if {![info exists SCN($a)] || ![info exists SCN($b)]} { continue }
        set u [lsort -unique [concat $SCN($a) $SCN($b)]]
        set SCN($a) $u; set SCN($b) $u
    }
    # ---- Metal3 verticals, 1.8 um apart where their channels meet ----
    set M3 {}
    proc m3free {M3 cand lo hi} {
        foreach m $M3 {
            lassign $m n2 x2 lo2 hi2
            if {abs($x2 - $cand) < 1.75 && $lo <= $hi2 + 1 && $lo2 <= $hi + 1} { return 0 }
        }
        return 1
    }
    set done {}
    set order {}
    foreach p $pairs { foreach n $p { if {[lsearch $nets $n] >= 0} { lappend order $n } } }
    foreach n [lsort $nets] { if {$CLS($n) eq "self"} { lappend order $n } }
    foreach n [lsort $nets] { if {$CLS($n) eq "other"} { lappend order $n } }
    foreach net $order {
        if {[lsearch $done $net] >= 0} { continue }
        set scs [lsort -unique $SCN($net)]
        if {[llength $scs] < 2} { continue }
        set idx [lmap sc $scs {lsearch $SCORDER $sc}]
        set lo [lmin $idx]; set hi [lmax $idx]
        set xs [lsort -real $XS($net)]
        set xm [lindex $xs [expr {[llength $xs] / 2}]]
        if {$CLS($net) ne "other"} { set xm [expr {abs($xm)}] }
        set xm [expr {round($xm / 0.6) * 0.6}]
        for {set i 0} {$i < 400} {incr i} {
            set cand [expr {$xm + (($i % 2) ? 1 : -1) * (($i + 1) / 2) * 0.6}]
            if {$CLS($net) eq "other"} {
                if {[m3free $M3 $cand $lo $hi]} { break }
            } elseif {$cand >= 0.9 && [m3free $M3 $cand $lo $hi] && [m3free $M3 [expr {-$cand}] $lo $hi]} {
                break
            }
        }
        if {$CLS($net) eq "other"} {
            lappend M3 [list $net $cand $lo $hi]
            foreach sc $scs { lappend CONN($sc,$net) $cand }
            lappend done $net
        } elseif {$CLS($net) eq "self"} {
            lappend M3 [list $net $cand $lo $hi] [list $net [expr {-$cand}] $lo $hi]
            foreach sc $scs { lappend CONN($sc,$net) $cand [expr {-$cand}] }
            lappend done $net
        } else {
            # the pair: this net on the side of most of its connections, its partner mirrored
            set b $SWAP($net)
            set sgn [expr {[lindex $xs [expr {[llength $xs] / 2}]] < 0 ? -1 : 1}]
            set xa [expr {$sgn * $cand}]
            lappend M3 [list $net $xa $lo $hi] [list $b [expr {-$xa}] $lo $hi]
            foreach sc $scs { lappend CONN($sc,$net) $xa; lappend CONN($sc,$b) [expr {-$xa}] }
            lappend done $net $b
        }
    }
    # ---- tracks: spans made symmetric (self) or mirror images (pairs), then packed ----
    foreach k [array names CONN] {
        set xs [lsort -real $CONN($k)]
        set SPAN($k) [list [expr {[lindex $xs 0] - 0.15}] [expr {[lindex $xs end] + 0.15}]]
    }
    foreach k [array names SPAN] {
        lassign [split $k ,] sc net
        lassign $SPAN($k) a b
        if {$CLS($net) eq "self"} {
            set SPAN($k) [list [expr {min($a, -$b)}] [expr {max($b, -$a)}]]
        } elseif {$CLS($net) eq "pair"} {
            set pk $sc,$SWAP($net)
            if {[info exists SPAN($pk)]} {
                lassign $SPAN($pk) c d
                set SPAN($k) [list [expr {min($a, -$d)}] [expr {max($b, -$c)}]]
            }
        }
    }
    foreach k [array names SPAN] {
        lassign $SPAN($k) a b
        # Metal2 area (M2.d, 0.144 um2): at least 0.6 um long
        if {$b - $a < 0.6} { set m [expr {($a + $b) / 2.0}]; set SPAN($k) [list [expr {$m - 0.3}] [expr {$m + 0.3}]] }
    }
    proc fits {occ a b} {
        foreach o $occ { lassign $o c d; if {!($b + 0.4 < $c || $d + 0.4 < $a)} { return 0 } }
        return 1
    }
    foreach sc $SCORDER {
        set units {}
        set seen {}
        foreach k [array names SPAN "$sc,*"] {
            set net [lindex [split $k ,] 1]
            if {[lsearch $seen $net] >= 0} { continue }
            lassign $SPAN($k) a b
            if {$CLS($net) eq "pair" && [info exists SPAN($sc,$SWAP($net))]} {
                set pn $SWAP($net)
                lappend seen $net $pn
                lassign $SPAN($sc,$pn) c d
                set ov [expr {!($b + 0.4 < $c || $d + 0.4 < $a)}]
                # overlapping pairs nearest the row, then the other pairs, rails, the rest
                set pri [expr {$ov ? 0 : 1}]
                lappend units [list $pri [lsort [list $net $pn]] $ov]
            } else {
                lappend seen $net
                if {$net eq "VDD" || $net eq "VSS"} { set pri 2 } elseif {$CLS($net) eq "other"} { set pri 4 } else { set pri 3 }
                lappend units [list $pri [list $net] 0]
            }
        }
        set units [lsort -index 1 $units]
        set units [lsort -integer -index 0 $units]
        # Pairs that overlap take two tracks, nearest the row; the track beyond them is
        # left empty over their span, so that both nets of the pair see the same neighbours
        # (the pair's own coupling is mutual). Pairs that do not overlap share one track.
        set ovu [lsearch -all -inline -index 2 $units 1]
        set OCC {}
        set t 0
        foreach u $ovu {
            lassign [lindex $u 1] n1 n2
            lassign $SPAN($sc,$n1) a1 b1
            lassign $SPAN($sc,$n2) a2 b2
            set a [expr {min($a1,$a2) - 0.6}]; set b [expr {max($b1,$b2) + 0.6}]
            lappend OCC [list $SPAN($sc,$n1)] [list $SPAN($sc,$n2)] [list [list $a $b]]
            set TRACK($sc,$n1) $t
            set TRACK($sc,$n2) [expr {$t + 1}]
            incr t 3
        }
        set units [lsearch -all -inline -not -index 2 $units 1]
        foreach u $units {
            lassign $u pri unets ov
            for {set t 0} {$t < 100} {incr t} {
                while {[llength $OCC] < $t + 2} { lappend OCC {} }
                if {[llength $unets] == 1} {
                    lassign $SPAN($sc,$unets) a b
                    if {[fits [lindex $OCC $t] $a $b]} {
                        lset OCC $t [concat [lindex $OCC $t] [list [list $a $b]]]
                        set TRACK($sc,$unets) $t
                        break
                    }
                } else {
                    lassign $unets n1 n2
                    lassign $SPAN($sc,$n1) a1 b1
                    lassign $SPAN($sc,$n2) a2 b2
                    set t2 [expr {$ov ? $t + 1 : $t}]
                    if {[fits [lindex $OCC $t] $a1 $b1] && [fits [lindex $OCC $t2] $a2 $b2] && ($ov || $b1 + 0.4 < $a2 || $b2 + 0.4 < $a1)} {
                        lset OCC $t [concat [lindex $OCC $t] [list [list $a1 $b1]]]
                        lset OCC $t2 [concat [lindex $OCC $t2] [list [list $a2 $b2]]]
                        set TRACK($sc,$n1) $t
                        set TRACK($sc,$n2) $t2
                        break
                    }
                }
            }
        }
        set NR($sc) 0
        foreach k [array names TRACK "$sc,*"] { set NR($sc) [expr {max($NR($sc), $TRACK($k) + 1)}] }
    }
    # ---- rows and tracks in y ----
    # each side of a row: the outermost stub end; the first track 0.8 um beyond an S/D
    # side, 0.6 um beyond a gate side; rows at least 1.2 um apart (2.0 um from NMOS to PMOS)
    for {set r 0} {$r < $nrow} {incr r} {
        set lo 1e9; set hi -1e9; set blo 1e9; set bhi -1e9
        foreach s $STUBS {
            lassign $s rr sc net x y
            if {$rr != $r} { continue }
            if {$sc eq "$r.lo"} { set lo [expr {min($lo, $y)}] } else { set hi [expr {max($hi, $y)}] }
        }
        foreach d $DEVS {
            lassign $d rr n t p x1 y1 x2 y2 b1 b2
            if {$rr != $r} { continue }
            set blo [expr {min($blo, $b1)}]; set bhi [expr {max($bhi, $b2)}]
        }
        if {$lo > 1e8} { set lo $blo }
        if {$hi < -1e8} { set hi $bhi }
        set orient [lindex [lindex $rows $r] 1]
        if {$orient eq "up"} { set mlo 0.6; set mhi 0.8 } else { set mlo 0.8; set mhi 0.6 }
        set ATT($r) [list [expr {$lo - $mlo}] [expr {$hi + $mhi}] $blo $bhi]
    }
    set YROW(0) 0.0
    for {set r 1} {$r < $nrow} {incr r} {
        set p [expr {$r - 1}]
        lassign $ATT($p) plo phi pblo pbhi
        lassign $ATT($r) clo chi cblo cbhi
        set ya [expr {$YROW($p) + $phi + max($NR($p.hi) - 1, 0) * $pitch}]
        set yb [expr {$ya + ($NR($p.hi) > 0 ? $pitch : 0) + max($NR($r.lo) - 1, 0) * $pitch}]
        set y [expr {$yb - $clo}]
        set sep 1.2
        if {[lindex [lindex $rows $p] 0] ne [lindex [lindex $rows $r] 0]} { set sep 2.4 }
        set y [expr {max($y, $YROW($p) + $pbhi + $sep - $cblo)}]
        set YROW($r) $y
    }
    for {set r 0} {$r < $nrow} {incr r} {
        lassign $ATT($r) lo hi blo bhi
        set YT($r.lo) [expr {$YROW($r) + $lo}]; set DIR($r.lo) -1
        set YT($r.hi) [expr {$YROW($r) + $hi}]; set DIR($r.hi) 1
    }
    foreach k [array names TRACK] {
        set sc [lindex [split $k ,] 0]
        set TY($k) [expr {$YT($sc) + $DIR($sc) * $TRACK($k) * $pitch}]
    }

    # ---- draw ----
    box 0 0 0 0
    foreach d $DEVS {
        lassign $d r name type params x1 y1
        set y [expr {$y1 + $YROW($r)}]
        box [q $x1]um [q $y]um [q $x1]um [q $y]um
        magic::gencell sg13g2::sg13_lv_$type $name {*}$params
    }
    foreach t $TAPS {
        lassign $t r kind xc ylo yhi
        tiecol $kind $xc [expr {$ylo + $YROW($r)}] [expr {$yhi + $YROW($r)}]
    }
    # one well over the PMOS rows (every PMOS body is VDD)
    set wx1 1e9; set wy1 1e9; set wx2 -1e9; set wy2 -1e9
    foreach d $DEVS {
        lassign $d r name type params x1 y1 x2 y2
        if {$type ne "pmos"} { continue }
        set wx1 [expr {min($wx1, $x1)}]; set wx2 [expr {max($wx2, $x2)}]
        set wy1 [expr {min($wy1, $y1 + $YROW($r))}]; set wy2 [expr {max($wy2, $y2 + $YROW($r))}]
    }
    foreach t $TAPS {
        lassign $t r kind xc ylo yhi
        if {$kind ne "nsd"} { continue }
        set wx1 [expr {min($wx1, $xc - 0.5)}]; set wx2 [expr {max($wx2, $xc + 0.5)}]
        set wy1 [expr {min($wy1, $ylo + $YROW($r) - 0.5)}]; set wy2 [expr {max($wy2, $yhi + $YROW($r) + 0.5)}]
    }
    rect nwell [expr {$wx1 - 0.2}] [expr {$wy1 - 0.2}] [expr {$wx2 + 0.2}] [expr {$wy2 + 0.2}]
    # Metal1 stubs with Via1 onto their track
    foreach s $STUBS {
        lassign $s r sc net sx sy
        stub $sx [expr {$sy + $YROW($r)}] $TY($sc,$net)
    }
    # Metal2 tracks
    foreach k [array names TRACK] {
        lassign $SPAN($k) a b
        rect metal2 $a [expr {$TY($k) - 0.15}] $b [expr {$TY($k) + 0.15}]
    }
    # Metal3 verticals with Via2 on each track of the net
    foreach m $M3 {
        lassign $m net mx lo hi
        set ys {}
        foreach sc [lsort -unique $SCN($net)] {
            if {![info exists TY($sc,$net)]} { continue }
            lappend ys $TY($sc,$net)
            via $mx $TY($sc,$net) metal2 via2 metal3
        }
        rect metal3 [expr {$mx - 0.15}] [expr {[lmin $ys] - 0.15}] [expr {$mx + 0.15}] [expr {[lmax $ys] + 0.15}]
    }
    # ports: labels on a Metal2 track of the net (box inside the metal), in the .subckt order
    foreach pname $ports {
        set k ""
        foreach sc $SCORDER { if {[info exists TRACK($sc,$pname)]} { set k $sc,$pname; break } }
        if {$k eq ""} { error "cmp_draw: port $pname has no track" }
        pin $pname metal2 [expr {[lindex $SPAN($k) 0] + 0.3}] $TY($k)
    }
    select top cell
    puts "$cell: bbox [box values], tracks [lmap sc $SCORDER {set NR($sc)}]"
    writeall force
    gds write $::env(GDS_OUT)
}

if {[info exists CMP_LIB]} { return }

# ---- pufcyc_cmpn, bottom to top ----
# Pairs interdigitated ABAB between dummies, mirror images about the axis: input pair
# M1 M2 (2 x 0.75 um each, the tail split in two halves outside), NMOS latch pair M3 M4 and
# PMOS latch pair M5 M6 (2 x 1 um each) with the precharge devices; then the NAND latch.
set pairs {{XA XB} {SA SB} {INP INN} {Q QB} {N1 N2}}
array set SWAP {}
foreach p $pairs { lassign $p a b; set SWAP($a) $b; set SWAP($b) $a }
set r0 {tap {XMTA 0.25 3 {VSS TL} CLK XMTB}
        {DA1 0.75 0.5 {VSS VSS} VSS DA2} {XM1A 0.75 0.5 {XA TL} INP XM2B} {XM2A 0.75 0.5 {XB TL} INN XM1B}}
set r1 {tap {DB1 1 0.13 {VSS VSS} VSS DB2} {XM3A 1 0.13 {SA XA} SB XM4B} {XM4A 1 0.13 {SB XB} SA XM3B}}
set r2 {tap {XM9 0.3 2 {VDD XA} CLK XM10} {XM7 0.3 2 {VDD SA} CLK XM8}
        {DC1 1 0.13 {VDD VDD} VDD DC2} {XM5A 1 0.13 {SA VDD} SB XM6B} {XM6A 1 0.13 {SB VDD} SA XM5B}}
set r3 {tap {XM11 0.6 0.13 {VDD Q} SA XM15} {XM12 0.6 0.13 {VDD Q} QB XM16}}
set rows [list \
    [list nmos up $r0 [mirror $r0]] \
    [list nmos up $r1 [mirror $r1]] \
    [list pmos down $r2 [mirror $r2]] \
    [list pmos up $r3 [concat [mirror $r3] {{XM19 0.6 0.13 {VDD QB} EN} tap}]] \
    [list nmos up {tap {XM14 0.6 0.13 {VSS N1} SA} {XM13 0.6 0.13 {N1 Q} QB}} \
        {{XM17 0.6 0.13 {QB N2} Q} {XM18 0.6 0.13 {N2 N3} SB} {XM20 1.2 0.13 {N3 VSS} EN} tap}]]
cmp_draw pufcyc_cmpn $rows $pairs {VDD VSS TL CLK} {VDD VSS CLK INP INN Q QB EN}
quit -noprompt
