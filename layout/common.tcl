# Pufcyc layout procedures (Magic)
# Sourced by each layout/pufcyc_*.tcl. Lengths in um; the manufacturing grid is 0.005 um.

set LAYOUT_DIR [file dirname [file normalize [info script]]]

# ---- drawing ----
# snap to the grid
proc q {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }
# paint a box
proc rect {layer x1 y1 x2 y2} {
    box values [q $x1]um [q $y1]um [q $x2]um [q $y2]um
    paint $layer
}
# via with square pads: lower metal, cut type, upper metal, pad size, cut size
proc via {x y lo cut hi {pad 0.3} {cs 0.2}} {
    set h [expr {$pad / 2.0}]
    set c [expr {$cs / 2.0}]
    rect $lo [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    rect $hi [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    rect $cut [expr {$x - $c}] [expr {$y - $c}] [expr {$x + $c}] [expr {$y + $c}]
}
# Metal1 stub, w wide, from a contact at (x, y0) to a Metal2 track at yt, with Via1 there;
# it ends ov beyond y0 and 0.15 beyond yt
proc stub {x y0 yt {w 0.26} {ov 0.02}} {
    set h [expr {$w / 2.0}]
    if {$yt > $y0} {
        rect metal1 [expr {$x - $h}] [expr {$y0 - $ov}] [expr {$x + $h}] [expr {$yt + 0.15}]
    } else {
        rect metal1 [expr {$x - $h}] [expr {$yt - 0.15}] [expr {$x + $h}] [expr {$y0 + $ov}]
    }
    via $x $yt metal1 via1 metal2
}
# tie column at x = xc, contact from ylo to yhi: psd (substrate) or nsd (well)
proc tiecol {kind xc ylo yhi} {
    rect $kind [expr {$xc - 0.18}] [expr {$ylo - 0.1}] [expr {$xc + 0.18}] [expr {$yhi + 0.1}]
    if {$kind eq "psd"} { set ct psc } else { set ct nsc }
    rect metal1 [expr {$xc - 0.13}] $ylo [expr {$xc + 0.13}] $yhi
    rect $ct [expr {$xc - 0.08}] $ylo [expr {$xc + 0.08}] $yhi
}
# substrate tie ring (p+, Metal1), w wide, inside the box x1 y1 x2 y2
proc ring {x1 y1 x2 y2 {w 0.6}} {
    set S [list $x1 $y1 $x2 [expr {$y1 + $w}]  $x1 [expr {$y2 - $w}] $x2 $y2 \
                $x1 $y1 [expr {$x1 + $w}] $y2  [expr {$x2 - $w}] $y1 $x2 $y2]
    foreach {a b c d} $S {
        rect ptap $a $b $c $d
        rect metal1 $a $b $c $d
    }
    foreach {a b c d} $S {
        rect ptapc [expr {$a + 0.15}] [expr {$b + 0.15}] [expr {$c - 0.15}] [expr {$d - 0.15}]
    }
}

# ---- ports ----
# label on a box, made the cell's next port
proc pinbox {name layer x1 y1 x2 y2} {
    box values [q $x1]um [q $y1]um [q $x2]um [q $y2]um
    label $name c $layer
    select area label
    port make
    select clear
}
# the same on a 0.2 um box centred at (x, y): keep it inside the metal
proc pin {name layer x y} {
    pinbox $name $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# ---- lists ----
proc lmin {v} { return [tcl::mathfunc::min {*}$v] }
proc lmax {v} { return [tcl::mathfunc::max {*}$v] }

# ---- generated devices ----
# Geometry of a kit device (its own coordinates), read back from the .mag that Magic writes
# for a probe instance; fields, returned in the order asked:
#   bbox    paint bbox {x1 y1 x2 y2}
#   body    bbox without the generator's own well
#   strips  S/D contact strips {x ylo yhi}, left to right
#   pcs     contact boxes on poly (gate or resistor heads), in file order
#   pcbox   bbox of pcs ({1e9 1e9 -1e9 -1e9} if none)
#   polybox bbox of the poly
proc geom {type params {fields {bbox strips pcs}}} {
    global GEOM
    set key "$type $params"
    if {![info exists GEOM($key)]} { set GEOM($key) [geom_probe $type $params] }
    return [lmap f $fields {dict get $GEOM($key) $f}]
}
proc bbox_add {bb a b c d} {
    lassign $bb x1 y1 x2 y2
    return [list [expr {min($x1,$a)}] [expr {min($y1,$b)}] [expr {max($x2,$c)}] [expr {max($y2,$d)}]]
}
proc geom_probe {type params} {
    box values -2000um -2000um -2000um -2000um
    magic::gencell sg13g2::$type geomprobe {*}$params
    set cd [instance list celldef]
    writeall force $cd
    select cell geomprobe
    delete
    set fp [open $cd.mag]
    set sq 0.01 ;# um per .mag unit, without magscale
    set sec ""
    set none {1e9 1e9 -1e9 -1e9}
    set bb $none; set body $none; set pcbox $none; set polybox $none
    set strips {}
    set pcs {}
    foreach ln [split [read $fp] "\n"] {
        if {[regexp {^magscale (\d+) (\d+)} $ln -> ma mb]} { set sq [expr {0.01 * $ma / $mb}] }
        if {[regexp {^<< (\S+) >>} $ln -> sec]} { continue }
        if {![regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $ln -> a b c d]} { continue }
        if {$sec eq "checkpaint"} { continue }
        set a [expr {$a * $sq}]; set b [expr {$b * $sq}]
        set c [expr {$c * $sq}]; set d [expr {$d * $sq}]
        set bb [bbox_add $bb $a $b $c $d]
        if {$sec ne "nwell"} { set body [bbox_add $body $a $b $c $d] }
        if {$sec eq "ndiffc" || $sec eq "pdiffc"} { lappend strips [list [expr {($a + $c) / 2.0}] $b $d] }
        if {$sec eq "poly"} { set polybox [bbox_add $polybox $a $b $c $d] }
        if {$sec eq "polycont"} {
            lappend pcs [list $a $b $c $d]
            set pcbox [bbox_add $pcbox $a $b $c $d]
        }
    }
    close $fp
    return [dict create bbox $bb body $body strips [lsort -real -index 0 $strips] \
        pcs $pcs pcbox $pcbox polybox $polybox]
}

# ---- output ----
# Magic writes rppd without EXTBlock (111/0), which the kit's DRC and Magic's own GDS reading
# need to see the resistors: write the top cell to src (in the run folder), then src with
# one EXTBlock box {x1 y1 x2 y2} added to $GDS_OUT; returns extblock.py's line
proc gds_extblock {src box} {
    global LAYOUT_DIR
    gds write $src
    set py [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
    return [exec $py [file join $LAYOUT_DIR extblock.py] [file normalize $src] $::env(GDS_OUT) {*}$box]
}
