# Pufcyc clock generator layout (Magic)
set here [file dirname [file normalize [info script]]] ;# layout/, for extblock.py

# ---- devices, nets and ports from the schematic ----
set fp [open [file join $here .. cells pufcyc_clkgen.spice]]
set sptext [read $fp]
close $fp
set PORTS {}
set MOS {}     ;# {name type w l d g s}, netlist order
set RES {}     ;# {name a b w l}
set CAP {}     ;# {name top bot w l}
set inhdr 0
foreach ln [split $sptext "\n"] {
    if {[regexp {^\.subckt\s+\S+\s+(.*)$} $ln -> ps]} { set PORTS $ps; set inhdr 1; continue }
    if {$inhdr && [regexp {^\+\s*(.*)$} $ln -> ps]} { lappend PORTS {*}$ps; continue }
    set inhdr 0
    if {![regexp {\sw=([0-9.]+)u} $ln -> w] || ![regexp {\sl=([0-9.]+)u} $ln -> l]} { continue }
    if {[regexp {^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\s} $ln -> nm d g s b type]} {
        # a wide device as parallel pieces of at most 3 um (LVS merges them): rows stay low
        set n [expr {int(ceil($w / 3.0 - 1e-9))}]
        for {set i 1} {$i <= $n} {incr i} {
            set pn [expr {$n > 1 ? "${nm}_$i" : $nm}]
            lappend MOS [list $pn $type [expr {$w / $n}] $l $d $g $s]
        }
    } elseif {[regexp {^(X\S+)\s+(\S+)\s+(\S+)\s+\S+\s+rppd\s} $ln -> nm a b]} {
        lappend RES [list $nm $a $b $w $l]
    } elseif {[regexp {^(X\S+)\s+(\S+)\s+(\S+)\s+cap_cmim\s} $ln -> nm a b]} {
        lappend CAP [list $nm $a $b $w $l]
    }
}
set PORTS [string map {"\t" " "} $PORTS]
if {[llength $RES] != 2 || [llength $CAP] != 2} { error "pufcyc_clkgen.tcl: expected two rppd and two cap_cmim" }

load pufcyc_clkgen -force
drc off

# ---- small helpers: q, rect, via, lmin, lmax from layout/common.tcl ----
source [file join $here common.tcl]
# a label on a 0.2 um box (ports are made in PORTS order below)
proc lpin {name layer x y} {
    box values [q [expr {$x - 0.1}]]um [q [expr {$y - 0.1}]]um [q [expr {$x + 0.1}]]um [q [expr {$y + 0.1}]]um
    label $name c $layer
}

# Geometry of a generated device (cell coordinates, um): paint bbox, S/D contact strips
# {x ylo yhi} left to right, gate contacts' box, poly box, and the bbox without the well
proc cgeom {type params} { return [geom $type $params {bbox strips pcbox polybox body}] }

# ---- floor plan ----
# Bottom to top: VSS ring; macro band (C1, R1, R2, C2) under the gates the capacitors drive;
# channel 0 of Metal2 tracks for the macro's nets; then NP row pairs. In a pair the NMOS row
# and the PMOS row face one gate channel; their S/D strips go into a channel on the outer
# side, which a rail closes (VSS p+ tie; VDD n+ tie in the well); odd pairs are upside
# down and share rails. Devices stand in columns, an NMOS and a PMOS on one gate net in one
# column, whose Metal1 line joins both gates across the gate channel. Each other terminal is
# one Metal1 stub into its channel (a source on the rail's supply: into the rail), with a
# Via1 on its net's track. A net in more than one channel joins its tracks on one Metal3
# trunk; a port's trunk runs on to the north edge, where its label is. The chain's nets
# (CRIT) keep the tracks and trunk columns beside them empty: their wire capacitance sets
# the non-overlap chain (its wiring alone moved the last closing 1.3 ns at tt).
set NP 3          ;# row pairs
set TP 0.6        ;# track pitch
set CP 0.6        ;# trunk column pitch
set WT 0.1        ;# half width of tracks (Metal2) and trunks (Metal3); their vias have 0.3 um pads
set GAP 0.34      ;# device to device, between their bboxes without the well
set CLR 0.55      ;# row edge to the nearest track's centre
set RCLR 0.95     ;# rail centre to the nearest track's centre
set RW 1.0        ;# rail and ring width
set WIDE {VDDG}   ;# nets drawn 0.4 um wide (the header's output): 0.25 um to a pad beside (M2.e)
set WMIN_GC 0.3   ;# narrower devices get a gate contact of our own (M1.b at the generator's)

proc side_of {type p} {
    # row of a type in pair p: position (0 below the gate channel, 1 above) and S/D side
    # (-1: S/D channel below the row)
    set flip [expr {$p % 2}]
    if {($type eq "sg13_lv_nmos") == !$flip} { return {0 -1} }
    return {1 1}
}
proc mparams {w l gside} {
    global WMIN_GC
    set p [list w $w l $l nf 1 conn_gates 1 viagate 0 viasrc 0 viadrn 0]
    if {$w < $WMIN_GC} { return [concat $p {topc 0 botc 0}] }
    if {$gside > 0} { return [concat $p {topc 1 botc 0}] }
    return [concat $p {topc 0 botc 1}]
}

# groups: a gate's devices, a new one at each PMOS that follows an NMOS
set GROUPS {}
set cur {}
set prev ""
foreach m $MOS {
    set t [lindex $m 1]
    if {$t eq "sg13_lv_pmos" && $prev eq "sg13_lv_nmos"} { lappend GROUPS $cur; set cur {} }
    lappend cur $m
    set prev $t
}
lappend GROUPS $cur
proc dwidth {m gside} {
    global GAP
    lassign $m nm type w l
    set core [lindex [cgeom $type [mparams $w $l $gside]] 4]
    return [expr {[lindex $core 2] - [lindex $core 0] + $GAP}]
}
# a group's columns: an NMOS and a PMOS on one gate net share a column, gates in line, so
# that one Metal1 line joins both across the gate channel; the rest stand alone
proc gcols {grp} {
    set ps [lsearch -all -inline -index 1 $grp sg13_lv_pmos]
    set cols {}
    foreach m $grp {
        if {[lindex $m 1] ne "sg13_lv_nmos"} { continue }
        set k [lsearch -index 5 $ps [lindex $m 5]]
        if {$k >= 0} {
            lappend cols [list $m [lindex $ps $k]]
            set ps [lreplace $ps $k $k]
        } else {
            lappend cols [list $m -]
        }
    }
    foreach m $ps { lappend cols [list - $m] }
    return $cols
}
proc colw {col} {
    set w 0.0
    foreach m $col { if {$m ne "-"} { set w [expr {max($w, [dwidth $m 1])}] } }
    return $w
}
proc glen {grp} {
    set l 0.0
    foreach c [gcols $grp] { set l [expr {$l + [colw $c]}] }
    return $l
}
set total 0.0
foreach grp $GROUPS { set total [expr {$total + [glen $grp]}] }
set target [expr {$total / $NP}]

# ---- group order: annealed, weighted wire length ----
# The netlist's order sets only the start. Cost: each net's x span plus YP per pair it
# crosses; a port's trunk runs to the north edge; the RC nodes' nets reach the macro band
# under pair 0, centred on the gates the capacitors drive. The chain's nets (clock to BO)
# weigh four times, the static ones (EN, EN_B, VDDG) a third: their wires delay nothing.
set NG [llength $GROUPS]
set CRIT {CKB C1 D1 D1B C2 D2 BTM BT WOM WOX WO BO}  ;# clock to BO
set CW 4.0
set MACN {}
foreach r $RES { lappend MACN [lindex $r 1] [lindex $r 2] }
set CAPN [lmap c $CAP {lindex $c 1}]
set MACG {}
for {set i 0} {$i < $NG} {incr i} {
    set GW($i) [glen [lindex $GROUPS $i]]
    foreach m [lindex $GROUPS $i] {
        if {[lindex $m 5] in $CAPN && [lsearch $MACG $i] < 0} { lappend MACG $i }
        foreach net [lrange $m 4 6] {
            if {$net in {VSS VDD}} { continue }
            if {![info exists GNETS($net)] || [lsearch $GNETS($net) $i] < 0} { lappend GNETS($net) $i }
        }
    }
}
set ANETS {}
foreach net [lsort [array names GNETS]] {
    set w 1.0
    if {$net in $CRIT} { set w $CW } elseif {$net in {BFO_B EN VDDG}} { set w 0.3 }
    lappend ANETS [list $GNETS($net) $w [expr {$net in $PORTS}] [expr {$net in $MACN}]]
}
set YP 28.0
proc order_cost {perm} {
    global GW ANETS NP target YP MACG
    set p 0; set acc 0.0
    foreach i $perm {
        set gl $GW($i)
        if {$p < $NP - 1 && $acc > 0 && $acc + $gl / 2.0 > $target} { incr p; set acc 0.0 }
        set X($i) [expr {$acc + $gl / 2.0}]
        set Y($i) $p
        set acc [expr {$acc + $gl}]
    }
    if {$p != $NP - 1} { return 1e9 }
    set xm 0.0
    foreach i $MACG { set xm [expr {$xm + $X($i)}] }
    set xm [expr {$xm / [llength $MACG]}]
    set c 0.0
    foreach n $ANETS {
        lassign $n gs w isport ismac
        set x1 1e9; set x2 -1e9; set y1 99; set y2 -99
        foreach i $gs {
            set x $X($i); set y $Y($i)
            if {$x < $x1} { set x1 $x }
            if {$x > $x2} { set x2 $x }
            if {$y < $y1} { set y1 $y }
            if {$y > $y2} { set y2 $y }
        }
        if {$isport} { set y2 [expr {$NP - 0.5}] }
        if {$ismac} { set y1 -0.5; set x1 [expr {min($x1, $xm)}]; set x2 [expr {max($x2, $xm)}] }
        set c [expr {$c + $w * ($x2 - $x1 + $YP * ($y2 - $y1))}]
    }
    return $c
}
expr {srand(11)}
set perm {}
for {set i 0} {$i < $NG} {incr i} { lappend perm $i }
set cost0 [order_cost $perm]
set cur $cost0
set T 40.0
set NIT 30000
set alpha [expr {pow(0.05 / $T, 1.0 / $NIT)}]
for {set it 0} {$it < $NIT} {incr it} {
    set a [expr {int(rand() * $NG)}]
    set b [expr {int(rand() * $NG)}]
    if {$a == $b} { continue }
    if {rand() < 0.5} {
        set np $perm
        lset np $a [lindex $perm $b]
        lset np $b [lindex $perm $a]
    } else {
        set g [lindex $perm $a]
        set np [linsert [lreplace $perm $a $a] $b $g]
    }
    set c [order_cost $np]
    if {$c <= $cur || rand() < exp(($cur - $c) / $T)} { set perm $np; set cur $c }
    set T [expr {$T * $alpha}]
}
puts "pufcyc_clkgen.tcl: group order cost [format %.0f $cost0] -> [format %.0f $cur]"
set GROUPS [lmap i $perm {lindex $GROUPS $i}]

# place: x from 0 in each pair (shifted by xr0 later); per device {name type w l d g s p pos sd x}
set PLACED {}
set p 0
set acc 0.0
set xc 0.0
set ROWLEN {}
set PAIRG {}   ;# NMOS name -> PMOS name of a shared column
foreach grp $GROUPS {
    set gl [glen $grp]
    if {$p < $NP - 1 && $acc > 0 && $acc + $gl / 2.0 > $target} {
        lappend ROWLEN $xc
        incr p
        set acc 0.0
        set xc 0.0
    }
    set acc [expr {$acc + $gl}]
    foreach col [gcols $grp] {
        set cw_ [colw $col]
        set xm [expr {$xc + $cw_ / 2.0}]
        foreach m $col {
            if {$m eq "-"} { continue }
            lassign [side_of [lindex $m 1] $p] pos sd
            set gside [expr {-$sd}]
            lassign [cgeom [lindex $m 1] [mparams [lindex $m 2] [lindex $m 3] $gside]] bb strips g pb core
            # origin so that the gate's centre is on the column's centre
            lappend PLACED [concat $m [list $p $pos $sd [expr {$xm - ([lindex $pb 0] + [lindex $pb 2]) / 2.0}]]]
        }
        if {[lindex $col 0] ne "-" && [lindex $col 1] ne "-"} { dict set PAIRG [lindex $col 0 0] [lindex $col 1 0] }
        set xc [expr {$xc + $cw_}]
    }
}
lappend ROWLEN $xc
if {$p != $NP - 1} { error "pufcyc_clkgen.tcl: only [expr {$p + 1}] pairs filled" }
set rowmax [lmax $ROWLEN]
puts "pufcyc_clkgen.tcl: [llength $MOS] MOS in [llength $GROUPS] groups, rows [join [lmap v $ROWLEN {format %.1f $v}] {, }] um"

# ---- channels ----
# channel 0: the macro band's; pair p: 3p+1 below it, 3p+2 its gate channel, 3p+3 above it.
# Rail k under pair k (k even VSS, odd VDD). Row (p, pos): its S/D channel, its gate channel.
set NCH [expr {3 * $NP + 1}]
proc sdch {p pos} { expr {3 * $p + 1 + 2 * $pos} }
proc gch {p} { expr {3 * $p + 2} }
proc railnet {k} { expr {$k % 2 ? "VDD" : "VSS"} }
proc rowsupply {type} { expr {$type eq "sg13_lv_nmos" ? "VSS" : "VDD"} }

# ---- horizontal frame ----
set ring_l 0.0
set xr0 [expr {$ring_l + $RW + 1.5}]
# macro band under pair 0, centred on the gates the capacitors drive: C1, R1, R2, C2 west to
# east (the capacitor whose gates lie further west first). Each resistor is NSEG vertical
# strips in series (LVS merges them; the PEX netlist keeps 2 (NSEG - 1) more contact ends,
# 6 x 70 Ohm on 18.6 kOhm), its two ends at the top: the RC node on its capacitor's side.
lassign [cgeom cap_cmim {w 7.3 l 7.3}] cbb
set cw [expr {[lindex $cbb 2] - [lindex $cbb 0]}]
set NSEG 4
set SP 1.2      ;# strip pitch
set capx {}
foreach c $CAP {
    set xs {}
    foreach d $PLACED { if {[lindex $d 5] eq [lindex $c 1]} { lappend xs [lindex $d 10] } }
    lappend capx [list $c [expr {[lmin $xs] + [lmax $xs]}]]
}
set CAPS [lmap c [lsort -real -index 1 $capx] {lindex $c 0}]
set RSEG {}     ;# per capacitor (west to east), its resistor: {name prms rls hy node driven w}
foreach c $CAPS {
    set r [lsearch -inline -index 1 $RES [lindex $c 1]]
    if {$r eq ""} { set r [lsearch -inline -index 2 $RES [lindex $c 1]] }
    lassign $r nm a b w l
    if {$b eq [lindex $c 1]} { set t $a; set a $b; set b $t }  ;# a: the RC node
    # whole-um strips (a 11.25 um strip came back from the GDS as 11 um), the first one longer
    set ls [expr {floor($l / $NSEG)}]
    set segs [concat [expr {$l - ($NSEG - 1) * $ls}] [lrepeat [expr {$NSEG - 1}] $ls]]
    set prms {}; set rls {}
    foreach sl $segs {
        set prm [list w $w l $sl guard 0 bar 0 vias 0]
        lassign [cgeom rppd $prm] rbb rst rg
        lappend prms $prm
        lappend rls [expr {[lindex $rbb 3] - [lindex $rbb 1]}]
        set hy [expr {[lindex $rbb 3] - ([lindex $rg 3] - 0.08)}]
        set rwid [expr {[lindex $rbb 2] - [lindex $rbb 0]}]
    }
    lappend RSEG [list $nm $prms $rls $hy $a $b $rwid]
}
set MW [expr {2 * $cw + 3.0 + 2 * ($NSEG - 1) * $SP + 2.0}]
set xmid 0.0
foreach c $capx { set xmid [expr {$xmid + [lindex $c 1] / 4.0}] }
set xm0 [expr {max($xr0, $xr0 + $xmid - $MW / 2.0)}]
set xcap(0) $xm0
set xcap(1) [expr {$xm0 + $MW - $cw}]
# strip centres: first resistor west to east from its capacitor, second mirrored
for {set k 0} {$k < $NSEG} {incr k} {
    set xst(0,$k) [expr {$xm0 + $cw + 1.5 + $k * $SP}]
    set xst(1,$k) [expr {$xcap(1) - 1.5 - $k * $SP}]
}
set band_r [expr {$xm0 + $MW}]
set xr1 [expr {$xr0 + $rowmax}]
set xcont [expr {max($xr1, $band_r)}]
set x_strap [expr {$xcont + 1.5}]   ;# VDD strap (Metal2, 1 um)
set ring_r [expr {$x_strap + 0.5 + 1.5 + $RW}]

# ---- terminals: {net ch half x kind y0 (dev)} ----
# kinds: sd (strip end), g (gate pad edge), gp (a column's two gates), rh (resistor head,
# M1 up), m3 (capacitor stack, M3 up); half is 0 (halves of a channel are not used)
set TERMS {}
set RAILT {}   ;# {net p pos x} stubs into a rail
# cap stacks and resistor heads in channel 0
array set CAPX {}
set k 0
foreach c $CAPS {
    lassign $c nm top bot
    set CAPX($nm) [expr {$xcap($k) + $cw / 2.0}]
    lappend TERMS [list $top 0 0 $CAPX($nm) m3 {} $nm]
    set rn [lindex $RSEG $k 0]
    lappend TERMS [list [lindex $RSEG $k 4] 0 0 $xst($k,0) rh {} "$rn,0"]
    lappend TERMS [list [lindex $RSEG $k 5] 0 0 $xst($k,[expr {$NSEG - 1}]) rh {} "$rn,[expr {$NSEG - 1}]"]
    incr k
}
# devices: S/D strips (left D, right S), gate
set DEVX {}    ;# {name type params ox p pos sd own-gate-contact}
foreach d $PLACED {
    lassign $d nm type w l dn gn sn p pos sd x
    set gside [expr {-$sd}]
    set prm [mparams $w $l $gside]
    lassign [cgeom $type $prm] bb strips g pb core
    set ox [expr {$xr0 + $x}]
    set nets [list $dn $sn]
    foreach s $strips net $nets {
        set sx [expr {$ox + [lindex $s 0]}]
        if {$net eq [rowsupply $type]} {
            lappend RAILT [list $net $p $pos $sx]
        } else {
            lappend TERMS [list $net [sdch $p $pos] 0 $sx sd {} $nm]
        }
    }
    if {[lindex $g 0] < [lindex $g 2]} {
        set gx [expr {$ox + ([lindex $g 0] + [lindex $g 2]) / 2.0}]
        set own 0
    } else {
        set gx [expr {$ox + ([lindex $pb 0] + [lindex $pb 2]) / 2.0}]
        set own 1
    }
    if {[dict exists $PAIRG $nm]} {
        lappend TERMS [list $gn [gch $p] 0 $gx gp {} [list $nm [dict get $PAIRG $nm]]]
    } elseif {$nm ni [dict values $PAIRG]} {
        lappend TERMS [list $gn [gch $p] 0 $gx g {} $nm]
    }
    lappend DEVX [list $nm $type $prm $ox $p $pos $sd $own]
}

# ---- nets: trunks ----
array set NT {}
foreach t $TERMS { lappend NT([lindex $t 0]) $t }
set TRUNK {}   ;# {net x clo chi}
set OCC {}     ;# Metal3 columns in use {x clo chi chain-net}
foreach c $CAP { lappend OCC [list $CAPX([lindex $c 0]) 0 0 0] }
set need {}
foreach net [array names NT] {
    set keys [lsort -unique [lmap t $NT($net) {list [lindex $t 1] [lindex $t 2]}]]
    set isport [expr {[lsearch $PORTS $net] >= 0}]
    if {[llength $keys] < 2 && !$isport} { continue }
    set chs [lmap k $keys {lindex $k 0}]
    set clo [lmin $chs]
    set chi [expr {$isport ? $NCH : [lmax $chs]}]
    set xs [lsort -real [lmap t $NT($net) {lindex $t 3}]]
    set xpref [lindex $xs [expr {[llength $xs] / 2}]]
    lappend need [list $net $clo $chi $xpref]
}
# longest first, each on the free column nearest its terminals' median
set need [lsort -integer -decreasing -command {apply {{a b} {
    expr {([lindex $a 2] - [lindex $a 1]) - ([lindex $b 2] - [lindex $b 1])}}}} $need]
set ncol [expr {int(floor(($xr1 - $xr0 - 0.3) / $CP)) + 1}]
foreach n $need {
    lassign $n net clo chi xpref
    set crit [expr {$net in $CRIT}]
    set k0 [expr {int(round(($xpref - $xr0 - 0.15) / $CP))}]
    set found ""
    for {set dk 0} {$dk < 2 * $ncol && $found eq ""} {incr dk} {
        foreach k [list [expr {$k0 + $dk}] [expr {$k0 - $dk}]] {
            if {$k < 0 || $k >= $ncol} { continue }
            set x [expr {$xr0 + 0.15 + $k * $CP}]
            set ok 1
            foreach o $OCC {
                lassign $o ox olo ohi oc
                if {abs($ox - $x) < $CP * (1 + ($oc || $crit)) - 0.01 && $clo <= $ohi && $olo <= $chi} { set ok 0; break }
            }
            if {$ok} { set found $x; break }
        }
    }
    if {$found eq ""} { error "pufcyc_clkgen.tcl: no Metal3 column for $net (channels $clo-$chi)" }
    lappend OCC [list $found $clo $chi $crit]
    lappend TRUNK [list $net $found $clo $chi]
    set TX($net) $found
}

# ---- tracks: left-edge packing in each channel ----
array set TRK {}    ;# (ch,half,net) -> {track a b}
array set NTRK {}   ;# (ch,half) -> count
for {set ch 0} {$ch < $NCH} {incr ch} {
    foreach half {0 1} {
        set iv {}
        foreach net [array names NT] {
            set xs {}
            foreach t $NT($net) { if {[lindex $t 1] == $ch && [lindex $t 2] == $half} { lappend xs [lindex $t 3] } }
            if {$xs eq ""} { continue }
            if {[info exists TX($net)]} { lappend xs $TX($net) }
            set a [expr {[lmin $xs] - 0.15}]
            set b [expr {[lmax $xs] + 0.15}]
            if {$b - $a < 0.8} { set m [expr {($a + $b) / 2.0}]; set a [expr {$m - 0.4}]; set b [expr {$m + 0.4}] }
            lappend iv [list $net $a $b]
        }
        set iv [lsort -real -index 1 $iv]
        # a chain net keeps the tracks beside it empty along its length
        set nt 0
        foreach i $iv {
            lassign $i net a b
            set crit [expr {$net in $CRIT}]
            for {set tk 0} {1} {incr tk} {
                set ok 1
                foreach j [list [expr {$tk - 1}] $tk [expr {$tk + 1}]] {
                    if {![info exists OCCT($j)]} { continue }
                    foreach o $OCCT($j) {
                        lassign $o oa ob oc
                        if {$a < $ob + 0.35 && $oa < $b + 0.35 && ($j == $tk || $crit || $oc)} { set ok 0; break }
                    }
                    if {!$ok} { break }
                }
                if {$ok} { break }
            }
            lappend OCCT($tk) [list $a $b $crit]
            set nt [expr {max($nt, $tk + 1)}]
            set TRK($ch,$half,$net) [list $tk $a $b]
        }
        array unset OCCT
        set NTRK($ch,$half) $nt
    }
}

# ---- vertical frame, bottom up ----
set ring_b 0.0
set yband [expr {$ring_b + $RW + 1.2}]    ;# capacitors' lower edge
set ycs [expr {$yband + $cw + 1.4}]        ;# top-plate stacks
set rlmax [lmax [concat {*}[lmap r $RSEG {lindex $r 2}]]]
set yrbot $yband                            ;# strips' bottom ends
set y [expr {max($ycs + 0.6, $yrbot + $rlmax) + 0.8}]
# track y of channel ch, half, index
proc chan_place {ch y0} {
    global NTRK TP CHY
    set CHY($ch) $y0
    set n [expr {$NTRK($ch,0) + $NTRK($ch,1)}]
    return [expr {$y0 + max(0, $n - 1) * $TP}]
}
proc ty {ch half k} {
    global NTRK TP CHY
    return [expr {$CHY($ch) + ($half ? $NTRK($ch,0) : 0) * $TP + $k * $TP}]
}
set ylast [chan_place 0 $y]
# rows: per (p,pos) the S/D-side and gate-side reach from the strip line
proc rowreach {p pos} {
    global DEVX GEOM
    set sdr 0.0; set gr 0.0
    foreach d $DEVX {
        lassign $d nm type prm ox dp dpos sd own
        if {$dp != $p || $dpos != $pos} { continue }
        lassign [cgeom $type $prm] bb strips g pb core
        set slo [lmin [lmap s $strips {lindex $s 1}]]
        set shi [lmax [lmap s $strips {lindex $s 2}]]
        if {$sd < 0} {
            set sdr [expr {max($sdr, $slo - [lindex $core 1])}]
            set gt [expr {[lindex $core 3] - $slo}]
            if {$own} { set gt [expr {max($gt, [lindex $pb 3] + 0.30 - $slo)}] }
        } else {
            set sdr [expr {max($sdr, [lindex $core 3] - $shi)}]
            set gt [expr {$shi - [lindex $core 1]}]
            if {$own} { set gt [expr {max($gt, $shi - ([lindex $pb 1] - 0.30))}] }
        }
        set gr [expr {max($gr, $gt)}]
    }
    return [list $sdr $gr]
}
set RAILY {}
# ROWY(p,pos): strip line of a row; ROWG(p,pos): its gate-side reach
for {set p 0} {$p < $NP} {incr p} {
    # rail p
    set yr [expr {$ylast + $RCLR}]
    lappend RAILY $yr
    set ylast [chan_place [expr {3 * $p + 1}] [expr {$yr + $RCLR}]]
    # lower row: S/D below (sd -1)
    lassign [rowreach $p 0] sdr gr
    set ROWY($p,0) [expr {$ylast + $CLR + $sdr}]
    set ROWG($p,0) [expr {$ROWY($p,0) + $gr}]
    set ylast [chan_place [gch $p] [expr {$ROWG($p,0) + $CLR}]]
    # upper row: S/D above (sd +1)
    lassign [rowreach $p 1] sdr gr
    set ROWG($p,1) [expr {$ylast + $CLR}]
    set ROWY($p,1) [expr {$ROWG($p,1) + $gr}]
    set ylast [chan_place [expr {3 * $p + 3}] [expr {$ROWY($p,1) + $sdr + $CLR}]]
}
set yr [expr {$ylast + $RCLR}]
lappend RAILY $yr
set ring_t [expr {$yr + $RW / 2.0 + 1.5 + $RW}]
puts "pufcyc_clkgen.tcl: [format {%.2f x %.2f um} [expr {$ring_r - $ring_l}] [expr {$ring_t - $ring_b}]], tracks [join [lmap c [lsort -dictionary [array names NTRK]] {expr {$NTRK($c)}}] { }]"

# ---- draw: devices ----
box values 0 0 0 0
foreach d $DEVX {
    lassign $d nm type prm ox p pos sd own
    lassign [cgeom $type $prm] bb strips g pb core
    if {$sd < 0} { set dy [expr {$ROWY($p,$pos) - [lmin [lmap s $strips {lindex $s 1}]]}] } else {
        set dy [expr {$ROWY($p,$pos) - [lmax [lmap s $strips {lindex $s 2}]]}] }
    box values [q [expr {$ox + [lindex $bb 0]}]]um [q [expr {$dy + [lindex $bb 1]}]]um [q [expr {$ox + [lindex $bb 0]}]]um [q [expr {$dy + [lindex $bb 1]}]]um
    magic::gencell sg13g2::$type $nm {*}$prm
    set cx [expr {$ox + ([lindex $pb 0] + [lindex $pb 2]) / 2.0}]
    if {$own} {
        # gate contact of our own: a 0.3 um poly pad on the gate's end, away from the strips
        if {$sd < 0} {
            set pe [expr {$dy + [lindex $pb 3]}]
            set cy [expr {$pe + 0.15}]
            rect poly [expr {$cx - 0.15}] [expr {$pe - 0.05}] [expr {$cx + 0.15}] [expr {$cy + 0.15}]
            set GEDGE($nm) [expr {$cy + 0.13}]
        } else {
            set pe [expr {$dy + [lindex $pb 1]}]
            set cy [expr {$pe - 0.15}]
            rect poly [expr {$cx - 0.15}] [expr {$cy - 0.15}] [expr {$cx + 0.15}] [expr {$pe + 0.05}]
            set GEDGE($nm) [expr {$cy - 0.13}]
        }
        rect metal1 [expr {$cx - 0.13}] [expr {$cy - 0.13}] [expr {$cx + 0.13}] [expr {$cy + 0.13}]
        rect polycont [expr {$cx - 0.08}] [expr {$cy - 0.08}] [expr {$cx + 0.08}] [expr {$cy + 0.08}]
    } else {
        if {$sd < 0} { set GEDGE($nm) [expr {$dy + [lindex $g 3]}] } else { set GEDGE($nm) [expr {$dy + [lindex $g 1]}] }
    }
}

# ---- draw: macro band ----
set k 0
foreach c $CAPS {
    lassign $c nm top bot w l
    box values [q $xcap($k)]um [q $yband]um [q $xcap($k)]um [q $yband]um
    # TopVia1 and TopMetal1 on a quarter of the plate (a 1.7 um strip): Magic counts TopMetal1
    # over the bottom plate as wiring, 2 fF on the RC node with the full cover
    magic::gencell sg13g2::cap_cmim $nm w $w l $l ccov 25
    # top plate: TopMetal1 strap north out of the plate, TopVia1, Metal5 and Metal4 pads, Via3
    set xs $CAPX($nm)
    rect metal6 [expr {$xs - 1.0}] [expr {$yband + $cw - 0.8 - 2.0}] [expr {$xs + 1.0}] [expr {$ycs + 1.0}]
    rect via5 [expr {$xs - 0.45}] [expr {$ycs - 0.45}] [expr {$xs + 0.45}] [expr {$ycs + 0.45}]
    via $xs $ycs metal4 via4 metal5 1.2
    via $xs $ycs metal3 via3 metal4 0.4
    set CAPY0($nm) $ycs
    # bottom plate (VSS): Metal5 tab south onto the ring, Via4-Via1 stack
    rect metal5 [expr {$xs - 1.0}] [expr {$ring_b + 0.1}] [expr {$xs + 1.0}] [expr {$yband + 0.5}]
    foreach v {via4 via3 via2 via1} {
        rect $v [expr {$xs - 0.5}] [expr {$ring_b + 0.25}] [expr {$xs + 0.5}] [expr {$ring_b + $RW - 0.25}]
    }
    # resistor strips, bottoms at yrbot; Metal1 joins: bottoms of 0-1, 2-3, tops of 1-2, ...
    lassign [lindex $RSEG $k] rn prms rls hy a b rwid
    for {set j 0} {$j < $NSEG} {incr j} {
        set x $xst($k,$j)
        box values [q [expr {$x - $rwid / 2.0}]]um [q $yrbot]um [q [expr {$x - $rwid / 2.0}]]um [q $yrbot]um
        magic::gencell sg13g2::rppd ${rn}_[expr {$j + 1}] {*}[lindex $prms $j]
        set RESY0($rn,$j) [expr {$yrbot + [lindex $rls $j] - $hy}]
        if {$j == $NSEG - 1} { continue }
        set xn $xst($k,[expr {$j + 1}])
        if {$j % 2} { set yh [expr {$yrbot + [lindex $rls $j] - $hy}] } else { set yh [expr {$yrbot + $hy}] }
        rect metal1 [expr {min($x, $xn) - 0.23}] [expr {$yh - 0.13}] [expr {max($x, $xn) + 0.23}] [expr {$yh + 0.13}]
    }
    incr k
}
set rx [lsort -real [list $xst(0,0) $xst(0,[expr {$NSEG - 1}]) $xst(1,0) $xst(1,[expr {$NSEG - 1}])]]
set ext [list [expr {[lindex $rx 0] - 0.25 - 0.18}] [expr {$yrbot - 0.18}] \
    [expr {[lindex $rx end] + 0.25 + 0.18}] [expr {$yrbot + $rlmax + 0.18}]]

# ---- draw: stubs ----
proc trk_y {net ch half} {
    global TRK
    return [ty $ch $half [lindex $TRK($ch,$half,$net) 0]]
}
foreach t $TERMS {
    lassign $t net ch half x kind y0 dev
    set yt [trk_y $net $ch $half]
    switch $kind {
        sd {
            lassign [lsearch -inline -index 0 $DEVX $dev] nm type prm ox p pos sd
            set y0 $ROWY($p,$pos)
            set y0 [expr {$y0 - $sd * 0.1}]
        }
        g { set y0 [expr {$GEDGE($dev) + ($yt > $GEDGE($dev) ? -0.08 : 0.08)}] }
        gp {
            # both gates of the column and the track, one Metal1 line
            lassign $dev dn dp
            set ya [expr {min($GEDGE($dn), $GEDGE($dp)) - 0.08}]
            set yb [expr {max($GEDGE($dn), $GEDGE($dp)) + 0.08}]
            rect metal1 [expr {$x - 0.13}] $ya [expr {$x + 0.13}] $yb
            via $x $yt metal1 via1 metal2
            continue
        }
        rh { set y0 [expr {$RESY0($dev) - 0.1}] }
        m3 {
            rect metal3 [expr {$x - 0.15}] [expr {$CAPY0($dev) - 0.2}] [expr {$x + 0.15}] [expr {$yt + 0.15}]
            via $x $yt metal2 via2 metal3
            continue
        }
    }
    rect metal1 [expr {$x - 0.13}] [expr {min($y0, $yt) - 0.15 * ($yt < $y0)}] [expr {$x + 0.13}] [expr {max($y0, $yt) + 0.15 * ($yt > $y0)}]
    via $x $yt metal1 via1 metal2
}
# rail stubs
foreach t $RAILT {
    lassign $t net p pos x
    set yrow $ROWY($p,$pos)
    set yr [lindex $RAILY [expr {$p + $pos}]]
    rect metal1 [expr {$x - 0.13}] [expr {min($yrow, $yr) - 0.1 * ($yrow < $yr)}] [expr {$x + 0.13}] [expr {max($yrow, $yr) + 0.1 * ($yrow > $yr)}]
}

# ---- draw: tracks and trunks ----
foreach key [array names TRK] {
    lassign [split $key ,] ch half net
    lassign $TRK($key) tk a b
    set yt [ty $ch $half $tk]
    set hw [expr {$net in $WIDE ? 0.2 : $WT}]
    rect metal2 $a [expr {$yt - $hw}] $b [expr {$yt + $hw}]
    # vias closer than their pads' notch rule: full width between them
    set xs {}
    foreach t $NT($net) { if {[lindex $t 1] == $ch && [lindex $t 2] == $half} { lappend xs [lindex $t 3] } }
    if {[info exists TX($net)]} { lappend xs $TX($net) }
    set xs [lsort -real $xs]
    foreach x1 [lrange $xs 0 end-1] x2 [lrange $xs 1 end] {
        if {$x2 - $x1 < 0.8} { rect metal2 [expr {$x1 - 0.15}] [expr {$yt - 0.15}] [expr {$x2 + 0.15}] [expr {$yt + 0.15}] }
    }
    if {[info exists TX($net)]} {
        via $TX($net) $yt metal2 via2 metal3
        lappend TY($net) $yt
    }
}
foreach tr $TRUNK {
    lassign $tr net x clo chi
    set ya [lmin $TY($net)]
    set yb [lmax $TY($net)]
    if {[lsearch $PORTS $net] >= 0} { set yb $ring_t }
    set hw [expr {$net in $WIDE ? 0.2 : $WT}]
    rect metal3 [expr {$x - $hw}] [expr {$ya - 0.15}] [expr {$x + $hw}] [expr {$yb + 0.15 * ($yb < $ring_t)}]
}

# ---- draw: rails, wells, ring, VDD strap ----
set k 0
foreach yr $RAILY {
    if {[railnet $k] eq "VSS"} {
        rect metal1 $ring_l [expr {$yr - $RW / 2.0}] $ring_r [expr {$yr + $RW / 2.0}]
        rect psd $ring_l [expr {$yr - 0.35}] $ring_r [expr {$yr + 0.35}]
        rect psc [expr {$ring_l + 0.2}] [expr {$yr - 0.08}] [expr {$ring_r - 0.2}] [expr {$yr + 0.08}]
    } else {
        rect metal1 [expr {$xr0 - 0.4}] [expr {$yr - $RW / 2.0}] [expr {$x_strap + 0.5}] [expr {$yr + $RW / 2.0}]
        rect nsd [expr {$xr0 - 0.2}] [expr {$yr - 0.35}] [expr {$x_strap}] [expr {$yr + 0.35}]
        rect nsc [expr {$xr0}] [expr {$yr - 0.08}] [expr {$x_strap - 0.2}] [expr {$yr + 0.08}]
        rect via1 [expr {$x_strap - 0.35}] [expr {$yr - 0.35}] [expr {$x_strap + 0.35}] [expr {$yr + 0.35}]
        # the well: from the lower pair's PMOS row to the upper pair's
        set ylo [expr {$ROWG([expr {$k - 1}],1) - 0.4}]
        if {$k < $NP} { set yhi [expr {$ROWG($k,0) + 0.4}] } else { set yhi [expr {$yr + 0.8}] }
        rect nwell [expr {$xr0 - 0.9}] $ylo [expr {$x_strap + 1.0}] $yhi
        lappend VDDY $yr
    }
    incr k
}
rect metal2 [expr {$x_strap - 0.5}] [expr {[lmin $VDDY] - 0.5}] [expr {$x_strap + 0.5}] $ring_t
foreach {x1 y1 x2 y2} [list $ring_l $ring_b $ring_r [expr {$ring_b + $RW}] \
        $ring_l [expr {$ring_t - $RW}] $ring_r $ring_t \
        $ring_l $ring_b [expr {$ring_l + $RW}] $ring_t \
        [expr {$ring_r - $RW}] $ring_b $ring_r $ring_t] {
    rect psd $x1 $y1 $x2 $y2
    rect metal1 $x1 $y1 $x2 $y2
}
foreach {x1 y1 x2 y2} [list $ring_l $ring_b $ring_r [expr {$ring_b + $RW}] \
        $ring_l [expr {$ring_t - $RW}] $ring_r $ring_t] {
    rect psc [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
}
foreach {x1 y1 x2 y2} [list $ring_l $ring_b [expr {$ring_l + $RW}] $ring_t \
        [expr {$ring_r - $RW}] $ring_b $ring_r $ring_t] {
    rect psc [expr {$x1 + 0.2}] [expr {$y1 + 1.2}] [expr {$x2 - 0.2}] [expr {$y2 - 1.2}]
}

# ---- ports: labels on metal at the north edge, schematic order ----
set i 1
foreach pname $PORTS {
    if {$pname eq "VDD"} {
        lpin VDD metal2 $x_strap [expr {$ring_t - 0.2}]
    } elseif {$pname eq "VSS"} {
        lpin VSS metal1 [expr {$ring_l + 0.5}] [expr {$ring_t - 0.5}]
    } else {
        lpin $pname metal3 $TX($pname) [expr {$ring_t - 0.2}]
    }
    port make $i
    incr i
}

select top cell
puts "pufcyc_clkgen.tcl: bbox [box values]"
catch {cellname delete "(UNNAMED)"}
writeall force
gds write pufcyc_clkgen_magic.gds

# Magic writes rppd without EXTBlock (111/0): one block over both resistors, 0.18 um round
set py [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
puts "pufcyc_clkgen.tcl: [exec $py [file join $here extblock.py] [file normalize pufcyc_clkgen_magic.gds] $::env(GDS_OUT) {*}$ext]"
quit -noprompt
