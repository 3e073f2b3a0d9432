# Pufcyc threshold ladder layout (Magic)
source [file join [file dirname [file normalize [info script]]] common.tcl]

load pufcyc_ladder -force
drc off

# M2 track from xa to xb at y
proc m2 {xa xb y} {
    rect metal2 [expr {min($xa, $xb) - 0.15}] [expr {$y - 0.15}] [expr {max($xa, $xb) + 0.15}] [expr {$y + 0.15}]
}
# place a device with its paint bbox's lower left at (x, y); returns
# {bbox-in-layout strips-in-layout gate-contact-box-in-layout}
proc place {name type params x y} {
    lassign [geom $type $params] bb strips pcs
    lassign $bb bx1 by1 bx2 by2
    set dx [expr {$x - $bx1}]
    set dy [expr {$y - $by1}]
    box values [q $x]um [q $y]um [q $x]um [q $y]um
    magic::gencell sg13g2::$type $name {*}$params
    set s2 {}
    foreach s $strips {
        lassign $s sx sl sh
        lappend s2 [list [expr {$sx + $dx}] [expr {$sl + $dy}] [expr {$sh + $dy}]]
    }
    set gx1 1e9; set gy1 1e9; set gx2 -1e9; set gy2 -1e9
    foreach g $pcs {
        lassign $g a b c d
        set gx1 [expr {min($gx1,$a + $dx)}]; set gx2 [expr {max($gx2,$c + $dx)}]
        set gy1 [expr {min($gy1,$b + $dy)}]; set gy2 [expr {max($gy2,$d + $dy)}]
    }
    return [list [list $x $y [expr {$bx2 + $dx}] [expr {$by2 + $dy}]] $s2 [list $gx1 $gy1 $gx2 $gy2]]
}

# ---- resistor row: eleven straight rppd strips, 2 x 96 um, 3 um pitch ----
# slot  0  1  2  3  4  5  6  7  8  9  10
# unit  D  R1 R7 R5 R6 D  R3 R4 R2 R8 D      (D: dummy, both ends on VSS)
# About the centre slot 5, R1-R3 sit at -4, +1, +3, R4-R5 at +2, -2, R6-R8 at -1, -3, +4:
# each group's centroid is the row's, so a linear gradient moves neither tap (a row of eight
# has no three slots whose mean is its centre; the centre dummy makes one). A gradient along
# the strips is common to all. Second order: R1-R3 see 26 of d^2 (22.5 would cancel), R1-R5 34
# (37.5).
set P 3.0
set rpar {w 2 l 96 guard 0 bar 0 vias 0}
set units {D R1 R7 R5 R6 D R3 R4 R2 R8 D}
# chain: R1 VR0-T1, R2 T1-T2, R3 T2-VTL, R4 VTL-T4, R5 T4-VTH, R6 VTH-T6, R7 T6-T7, R8 T7-T8;
# each unit's top and bottom net (alternate units upside down)
array set ends {R1 {T1 VR0} R2 {T1 T2} R3 {VTL T2} R4 {VTL T4} R5 {VTH T4} R6 {VTH T6}
                R7 {T7 T6} R8 {T7 T8} D {VSS VSS}}
lassign [geom rppd $rpar] rbb rstrips rpcs
lassign $rbb rx1 ry1 rx2 ry2
set rw [expr {$rx2 - $rx1}]
set rh [expr {$ry2 - $ry1}]
# heads (polycont rows) relative to the strip's centre
set yhead_t -1e9; set yhead_b 1e9
foreach g $rpcs {
    lassign $g a b c d
    set ym [expr {($b + $d) / 2.0 - ($ry1 + $ry2) / 2.0}]
    if {$ym > 0} { set yhead_t [expr {max($yhead_t, $ym)}] } else { set yhead_b [expr {min($yhead_b, $ym)}] }
}
puts "pufcyc_ladder.tcl: rppd strip $rw x $rh um, heads at $yhead_b / $yhead_t"
proc sx {s} { global P; expr {$s * $P} }
set ndum 0
for {set s 0} {$s < 11} {incr s} {
    set u [lindex $units $s]
    if {$u eq "D"} { set name [format XD%d [incr ndum]] } else { set name X$u }
    box values [q [expr {[sx $s] - $rw / 2.0}]]um [q [expr {-$rh / 2.0}]]um [q [expr {[sx $s] - $rw / 2.0}]]um [q [expr {-$rh / 2.0}]]um
    magic::gencell sg13g2::rppd $name {*}$rpar
}
set ypoly [expr {$rh / 2.0}]

# ---- channels: Metal1 stubs from the heads, Metal2 tracks ----
set yt0 [expr {$yhead_t + 0.8}]        ;# first track above the row
set yb0 [expr {$yhead_b - 0.8}]        ;# first track below
proc ytop {r} { global yt0; expr {$yt0 + 0.6 * $r} }
proc ybot {r} { global yb0; expr {$yb0 - 0.6 * $r} }
array set TROW {VTL 0 VTH 1 T1 2 T7 3}  ;# above
array set BROW {VR0 0 T6 0 T2 0 T8 0 T4 1 VR2 1} ;# below
# ring (VSS): p+ tie, Metal1, around the cell
set ring_t [expr {[ytop 3] + 1.2}]
set ring_b [expr {[ybot 1] - 1.4}]
set ring_l [expr {[sx 0] - 3.6}]
# x of each net's connections
for {set s 0} {$s < 11} {incr s} {
    set u [lindex $units $s]
    lassign $ends($u) nt nb
    set x [sx $s]
    if {$u eq "D"} {
        # dummy: Metal1 straight to the ring at both ends
        rect metal1 [expr {$x - 0.5}] [expr {$yhead_t - 0.15}] [expr {$x + 0.5}] [expr {$ring_t + 0.6}]
        rect metal1 [expr {$x - 0.5}] [expr {$ring_b - 0.6}] [expr {$x + 0.5}] [expr {$yhead_b + 0.15}]
        continue
    }
    stub $x $yhead_t [ytop $TROW($nt)] 0.5 0.15
    stub $x $yhead_b [ybot $BROW($nb)] 0.5 0.15
    lappend XT($nt) $x
    lappend XB($nb) $x
}

# ---- tap capacitors: 1 pF cap_cmim each, VTH above VTL, right of the row ----
set cpar {w 25.8 l 25.8}
set capx [expr {[sx 10] + 6.0}]
lassign [geom cap_cmim $cpar] cbb
set cw [expr {[lindex $cbb 2] - [lindex $cbb 0]}]
set cap_top [expr {$ypoly + 0.2}]
set cy(VTH) [expr {$cap_top - $cw}]
set cy(VTL) [expr {$cy(VTH) - 1.6 - $cw}]
foreach n {VTH VTL} nm {XC2 XC1} {
    box values [q $capx]um [q $cy($n)]um [q $capx]um [q $cy($n)]um
    magic::gencell sg13g2::cap_cmim $nm {*}$cpar
}
set ring_r [expr {$capx + $cw + 1.6}]
# top plate: Metal3 vertical from the tap's track, Via3, Via4 to a Metal5 pad left of the
# plate, TopVia1, TopMetal1 into the top plate (the same for both taps)
set xv(VTL) [expr {$capx - 2.6}]
set xv(VTH) [expr {$capx - 1.6}]
foreach n {VTL VTH} {
    set yt [ytop $TROW($n)]
    set yp [expr {$cy($n) + $cw / 2.0}]
    lappend XT($n) $xv($n)
    via $xv($n) $yt metal2 via2 metal3
    rect metal3 [expr {$xv($n) - 0.15}] [expr {$yp - 0.2}] [expr {$xv($n) + 0.15}] [expr {$yt + 0.15}]
    via $xv($n) $yp metal3 via3 metal4 0.4
    via $xv($n) $yp metal4 via4 metal5 1.2
    rect via5 [expr {$xv($n) - 0.45}] [expr {$yp - 0.45}] [expr {$xv($n) + 0.45}] [expr {$yp + 0.45}]
    rect metal6 [expr {$xv($n) - 1.0}] [expr {$yp - 1.0}] [expr {$capx + 3.0}] [expr {$yp + 1.0}]
}
# bottom plate: Metal5 tab east over the ring, Via4-Via1 stack at two places
foreach n {VTL VTH} {
    set yp [expr {$cy($n) + $cw / 2.0}]
    rect metal5 [expr {$capx + $cw - 0.5}] [expr {$yp - 3.0}] [expr {$ring_r + 0.6}] [expr {$yp + 3.0}]
    foreach dy {-2.0 2.0} {
        set x [expr {$ring_r + 0.3}]
        foreach v {via4 via3 via2 via1} {
            rect $v [expr {$x - 0.25}] [expr {$yp + $dy - 0.25}] [expr {$x + 0.25}] [expr {$yp + $dy + 0.25}]
        }
    }
}

# ---- series switch and EN inverter, below the capacitors ----
# NWell (VDD): switch (4 x 10 um), well tie, inverter PMOS; the inverter NMOS beside it.
# Strip bottoms at ydev; S/D stubs down to the channel below the row, gates up.
set ydev [expr {[ybot 0] + 2.0}]
set mpar {l 0.13 conn_gates 1 viagate 0 viasrc 0 viadrn 0 topc 1 botc 0}
set xsw [expr {$capx + 2.0}]
proc placeat {name type params x ystrip} {
    # place so that the first strip's bottom is at ystrip
    lassign [geom $type $params] bb strips
    set dy [expr {$ystrip - [lindex $strips 0 1]}]
    return [place $name $type $params $x [expr {[lindex $bb 1] + $dy}]]
}
lassign [placeat XMS sg13_lv_pmos [concat {w 10 nf 4} $mpar] $xsw $ydev] sw_bb sw_st sw_g
set xtap [expr {[lindex $sw_bb 2] + 0.8}]
lassign [placeat XMI2 sg13_lv_pmos [concat {w 1 nf 1} $mpar] [expr {$xtap + 2.4}] $ydev] p_bb p_st p_g
set nw_x2 [expr {[lindex $p_bb 2] + 0.3}]
lassign [placeat XMI1 sg13_lv_nmos [concat {w 0.5 nf 1} $mpar] [expr {$nw_x2 + 1.6}] $ydev] n_bb n_st n_g
# well tie column
set ytap_hi [expr {$ydev + 10.0}]
tiecol nsd $xtap $ydev $ytap_hi
set nw_y1 [expr {min([lindex $sw_bb 1], [lindex $p_bb 1]) - 0.3}]
set nw_y2 [expr {max([lindex $sw_bb 3], [lindex $p_bb 3], $ytap_hi + 0.5)}]
rect nwell [expr {[lindex $sw_bb 0] - 0.3}] $nw_y1 $nw_x2 $nw_y2
# switch: strips 0, 2, 4 T8 (ladder side), 1, 3 VR2; gate ENB on a track above
set i 0
foreach s $sw_st {
    lassign $s x yl yh
    if {$i % 2} { set n VR2 } else { set n T8 }
    stub $x $yl [ybot $BROW($n)] 0.26 0.15
    lappend XB($n) $x
    incr i
}
lassign $sw_g gx1 gy1 gx2 gy2
set y_enb_t [expr {$gy2 + 0.8}]
set x_e [expr {$xtap + 1.2}]
stub [expr {($gx1 + $gx2) / 2.0}] $gy2 $y_enb_t 0.26 0.15
m2 [expr {($gx1 + $gx2) / 2.0}] $x_e $y_enb_t
# inverter: drains on ENB (below), PMOS source and well tie on VDD (below), NMOS source to
# the ring, gates on EN (above)
set BROW(ENB) 0
set BROW(VDD) 1
lassign [lindex $p_st 0] x yl; stub $x $yl [ybot 0] 0.26 0.15; lappend XB(ENB) $x
lassign [lindex $p_st 1] x yl; stub $x $yl [ybot 1] 0.26 0.15; lappend XB(VDD) $x
lassign [lindex $n_st 0] x yl; stub $x $yl [ybot 0] 0.26 0.15; lappend XB(ENB) $x
lassign [lindex $n_st 1] x yl
rect metal1 [expr {$x - 0.13}] [expr {$ring_b - 0.1}] [expr {$x + 0.13}] [expr {$yl + 0.1}]
stub $xtap $ydev [ybot 1] 0.26 0.15; lappend XB(VDD) $xtap
lappend XB(ENB) $x_e
via $x_e [ybot 0] metal2 via2 metal3
via $x_e $y_enb_t metal2 via2 metal3
rect metal3 [expr {$x_e - 0.15}] [ybot 0] [expr {$x_e + 0.15}] $y_enb_t
set y_en [expr {max([lindex $p_g 3], [lindex $n_g 3]) + 0.8}]
foreach g [list $p_g $n_g] {
    lassign $g a b c d
    set x [expr {($a + $c) / 2.0}]
    stub $x $d $y_en 0.26 0.15
    lappend XEN $x
}
m2 [lindex $XEN 0] [lindex $XEN 1] $y_en

# ---- tracks ----
set xl_port [expr {$ring_l + 0.3}]
lappend XB(VR0) $xl_port
foreach n [array names XT] { m2 [tcl::mathfunc::min {*}$XT($n)] [tcl::mathfunc::max {*}$XT($n)] [ytop $TROW($n)] }
foreach n [array names XB] { m2 [tcl::mathfunc::min {*}$XB($n)] [tcl::mathfunc::max {*}$XB($n)] [ybot $BROW($n)] }

# ---- substrate ring (VSS) ----
ring $ring_l [expr {$ring_b - 0.6}] [expr {$ring_r + 0.6}] [expr {$ring_t + 0.6}]

# ---- ports: labels on metal in the top cell, schematic order ----
pin VR0 metal2 [expr {$xl_port + 0.2}] [ybot $BROW(VR0)]
pin VR2 metal2 [lindex $XB(VR2) 0] [ybot $BROW(VR2)]
pin VTL metal3 $xv(VTL) [expr {[ytop $TROW(VTL)] - 2.0}]
pin VTH metal3 $xv(VTH) [expr {[ytop $TROW(VTH)] - 2.0}]
pin EN metal2 [lindex $XEN 0] $y_en
pin VDD metal2 $xtap [ybot 1]
pin VSS metal1 [expr {$ring_l + 0.3}] 0.0

select top cell
puts "pufcyc_ladder.tcl: bbox [box values]"
set ext [list [expr {[sx 0] - $rw / 2.0 - 0.18}] [expr {-$ypoly - 0.18}] \
             [expr {[sx 10] + $rw / 2.0 + 0.18}] [expr {$ypoly + 0.18}]]
catch {cellname delete "(UNNAMED)"}
writeall force
# Magic's GDS beside the .mag files; $GDS_OUT (from `make`) with one EXTBlock over the row,
# 0.18 um round every strip's poly
puts "pufcyc_ladder.tcl: [gds_extblock pufcyc_ladder_magic.gds $ext]"
quit -noprompt
