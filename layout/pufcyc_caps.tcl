# Pufcyc capacitor array layout (Magic)

source [file join [file dirname [file normalize [info script]]] common.tcl]

load pufcyc_caps -force
drc off
snap internal

# unit: MIM 7.46 x 7.46 (85 fF; Cs/Cf sigma 0.095 %, 5.72 gave 0.12 %); generator's Metal5
# plate uw + 1.2, TopMetal1 uw - 0.4 (inset 0.8)
set uw  7.46
set P   [expr {$uw + 1.2}]
set ins 0.8
set py  [expr {$P + 3.4}] ;# row pitch: plates 3.4 apart, room for a VSS TopMetal1 line
                      ;# 1.64 wide, 1.68 clear (TM1.b 1.64) between the rows' tops
set tw  0.3           ;# bottom track width (not a wide line)
set ts  0.8           ;# track space, beside plates too (0.24 needed, Mn.e); at 0.4 the
                      ;# tracks load OUT with 17 fF more
set tp  [expr {$tw + $ts}]
set w4  [expr {$ts + 4 * $tp}]   ;# channel of four tracks
set w8  [expr {$ts + 9 * $tp}]   ;# channel of eight tracks and a VSS shield
# channels between columns: 0|1 four tracks (column 1), 1|2 and 3|4 narrow (top-plate pairs),
# 2|3 eight tracks (columns 2 and 3) and a VSS shield, 4|5 four tracks (column 4)
set xs [list 0]
foreach gap [list $w4 0.6 $w8 0.6 $w4] {
    lappend xs [expr {[lindex $xs end] + $P + $gap}]
}
proc ux {j} { global xs; lindex $xs $j }
proc uy {i} { global py; expr {(5 - $i) * $py} }
proc cx {j} { global P; expr {[ux $j] + $P / 2.0} }
proc cy {i} { global P; expr {[uy $i] + $P / 2.0} }
set W [expr {[ux 5] + $P}]
set H [expr {[uy 0] + $P}]

# ---- units (one at a time; names as in the schematic) ----
# single cap_cmim units from the kit's generator (its array ties every bottom together): a
# 4 x 4 common-centroid core in a ring of 20 dummies (both plates VSS)
#   row 0  x x x x x x        columns 0..5, row 0 north; a = A_CS, b = A_CF,
#   row 1  x a b c d x        c = B_CS, d = B_CF, x = dummy
#   row 2  x c d a b x
#   row 3  x b a d c x
#   row 4  x d c b a x
#   row 5  x x x x x x
set core {{a b c d} {c d a b} {b a d c} {d c b a}}
array set net {a A_CS b A_CF c B_CS d B_CF}
array set top {a A b A c B d B}
set nd 0
for {set i 0} {$i < 6} {incr i} {
    for {set j 0} {$j < 6} {incr j} {
        if {$i == 0 || $i == 5 || $j == 0 || $j == 5} {
            set name [format XD%02d [incr nd]]
        } else {
            set name XC$i$j
        }
        box values [ux $j]um [uy $i]um [ux $j]um [uy $i]um
        magic::gencell sg13g2::cap_cmim $name w $uw l $uw
    }
}

# ---- bottoms (Metal5), each on its own: tab at the plate's middle, staircase track (row 1
# outermost) in its channel, Metal4 bus below the array ----
# bus y (Metal4, 0.4 wide, 1.1 apart) below the south dummies' ties; set A's at the two
# ends, B's inside, so that Cs and Cf of a set see the same to VSS
array set busn {A_CS 0 B_CS 1 B_CF 2 A_CF 3}
proc busy {n} { expr {-3.0 - $n * 1.5} }
set xmax 0
for {set i 1} {$i <= 4} {incr i} {
    for {set j 1} {$j <= 4} {incr j} {
        set u [lindex $core [expr {$i - 1}] [expr {$j - 1}]]
        set k [expr {4 - $i}]
        # columns 1 and 3 route west of the plate, 2 and 4 east
        if {$j % 2} {
            set xe [expr {[ux $j] - $ts - $k * $tp}]
            set xt [expr {$xe - $tw}]
            set xtab0 $xt; set xtab1 [ux $j]
        } else {
            set xt [expr {[ux $j] + $P + $ts + $k * $tp}]
            set xe [expr {$xt + $tw}]
            set xtab0 [expr {[ux $j] + $P}]; set xtab1 $xe
        }
        set yc [expr {[uy $i] + $P / 2.0}]
        rect m5 $xtab0 [expr {$yc - 0.2}] $xtab1 [expr {$yc + 0.2}]
        set yb [busy $busn($net($u))]
        rect m5 $xt [expr {$yb - 0.2}] $xe [expr {$yc + 0.2}]
        rect via4 $xt [expr {$yb - 0.2}] $xe [expr {$yb + 0.2}]
        if {$xe > $xmax} { set xmax $xe }
    }
}
# VSS shield between the two outer tracks of channel 2|3, tied to dummy (0,2): the outer
# tracks of channels 0|1 and 4|5 run beside dummy plates, so all four row-1 tracks see VSS
set xsh [expr {[ux 2] + $P + $ts + 4 * $tp}]
rect m5 $xsh -1.4 [expr {$xsh + $tw}] [expr {[cy 0] + 0.2}]
rect m5 [expr {[ux 2] + $P}] [expr {[cy 0] - 0.2}] [expr {$xsh + $tw}] [expr {[cy 0] + 0.2}]
# the dummy columns' plates filled along the channel side over the same height, so that
# their row gaps do not leave the outer tracks less VSS than the shield gives the inner ones
rect m5 [expr {[ux 0] + $P - $tw}] -1.4 [expr {[ux 0] + $P}] [expr {[cy 0] + 0.2}]
rect m5 [ux 5] -1.4 [expr {[ux 5] + $tw}] [expr {[cy 0] + 0.2}]
set xw -2.0
foreach n {A_CS A_CF B_CS B_CF} {
    set yb [busy $busn($n)]
    rect m4 $xw [expr {$yb - 0.2}] [expr {$xmax + 0.1}] [expr {$yb + 0.2}]
}

# ---- tops: TopMetal1 pairs across the narrow channels, a set's joined by TopMetal2 straps
# and joiners ----
for {set i 1} {$i <= 4} {incr i} {
    foreach j {1 3} {
        rect m6 [expr {[ux $j] + $ins}] [expr {[uy $i] + $ins}] \
            [expr {[ux [expr {$j + 1}]] + $P - $ins}] [expr {[uy $i] + $P - $ins}]
    }
}
# set A: straps over columns 1 and 3, joined over the north dummies
# set B: straps over columns 2 and 4, joined over the south dummies
# each strap passes both plate edges of every unit in its column: Cs and Cf see it alike
foreach j {1 3} { rect m7 [expr {[cx $j] - 1}] [expr {[uy 4] - 0.8}] [expr {[cx $j] + 1}] [expr {[cy 0] + 1}] }
rect m7 [expr {[cx 1] - 1}] [expr {[cy 0] - 1}] [expr {[cx 3] + 1}] [expr {[cy 0] + 1}]
foreach j {2 4} { rect m7 [expr {[cx $j] - 1}] [expr {[cy 5] - 1}] [expr {[cx $j] + 1}] [expr {[uy 1] + $P + 0.8}] }
rect m7 [expr {[cx 2] - 1}] [expr {[cy 5] - 1}] [expr {[cx 4] + 1}] [expr {[cy 5] + 1}]
# TopVia2: two cuts at each pair, at the unit under its own set's strap
for {set i 1} {$i <= 4} {incr i} {
    for {set j 1} {$j <= 4} {incr j} {
        set u [lindex $core [expr {$i - 1}] [expr {$j - 1}]]
        set s [expr {$j % 2 ? "A" : "B"}]
        if {$top($u) eq $s} {
            rect via6 [expr {[cx $j] - 0.95}] [expr {[cy $i] - 1.93}] \
                [expr {[cx $j] + 0.95}] [expr {[cy $i] + 1.93}]
        }
    }
}

# VSS TopMetal1 line in each gap between core rows, joined to the dummies' ring: without it
# a top's edge couples to the next row's bottoms of the other set, which follow OUT while
# that set samples, and so adds to Cf (rows 0.6 apart with no line: 0.99 fF of A_TOP to
# B_CS + B_CF, extracted; 0.34 fF here, both with the 5.72 um units)
for {set i 1} {$i < 4} {incr i} {
    set yg [expr {[uy $i] - ($py - $P) / 2.0}]
    rect m6 [expr {[ux 0] + $ins}] [expr {$yg - 0.82}] [expr {[ux 5] + $P - $ins}] [expr {$yg + 0.82}]
}

# ---- dummies: both plates on VSS; TopMetal1 ring; each bottom up to it by TopVia1 ----
rect m6 [expr {[ux 0] + $ins}] [expr {[uy 0] + $ins}] [expr {[ux 5] + $P - $ins}] [expr {[uy 0] + $P - $ins}]
rect m6 [expr {[ux 0] + $ins}] [expr {[uy 5] + $ins}] [expr {[ux 5] + $P - $ins}] [expr {[uy 5] + $P - $ins}]
foreach j {0 5} {
    rect m6 [expr {[ux $j] + $ins}] [expr {[uy 5] + $ins}] [expr {[ux $j] + $P - $ins}] [expr {[uy 0] + $P - $ins}]
}
# tie: 1.4 um of Metal5 beyond the plate, away from the core, TopVia1 row, TopMetal1 over it
proc tie {dir x y} {
    global P ins
    set e 1.4
    switch $dir {
        n { rect m5 $x [expr {$y + $P}] [expr {$x + $P}] [expr {$y + $P + $e}]
            rect m6 [expr {$x + $ins}] [expr {$y + $P - $ins}] [expr {$x + $P - $ins}] [expr {$y + $P + $e}]
            rect via5 [expr {$x + $ins + 0.32}] [expr {$y + $P + 0.4}] [expr {$x + $P - $ins - 0.32}] [expr {$y + $P + 1.02}] }
        s { rect m5 $x [expr {$y - $e}] [expr {$x + $P}] $y
            rect m6 [expr {$x + $ins}] [expr {$y - $e}] [expr {$x + $P - $ins}] [expr {$y + $ins}]
            rect via5 [expr {$x + $ins + 0.32}] [expr {$y - 1.02}] [expr {$x + $P - $ins - 0.32}] [expr {$y - 0.4}] }
        w { rect m5 [expr {$x - $e}] $y $x [expr {$y + $P}]
            rect m6 [expr {$x - $e}] [expr {$y + $ins}] [expr {$x + $ins}] [expr {$y + $P - $ins}]
            rect via5 [expr {$x - 1.02}] [expr {$y + $ins + 0.32}] [expr {$x - 0.4}] [expr {$y + $P - $ins - 0.32}] }
        e { rect m5 [expr {$x + $P}] $y [expr {$x + $P + $e}] [expr {$y + $P}]
            rect m6 [expr {$x + $P - $ins}] [expr {$y + $ins}] [expr {$x + $P + $e}] [expr {$y + $P - $ins}]
            rect via5 [expr {$x + $P + 0.4}] [expr {$y + $ins + 0.32}] [expr {$x + $P + 1.02}] [expr {$y + $P - $ins - 0.32}] }
    }
}
for {set j 0} {$j < 6} {incr j} {
    tie n [ux $j] [uy 0]
    tie s [ux $j] [uy 5]
}
for {set i 1} {$i <= 4} {incr i} {
    tie w [ux 0] [uy $i]
    tie e [ux 5] [uy $i]
}

# ---- substrate tie: p+ ring, Metal1; a via stack from the north-west dummy's tie ----
set rx0 [expr {$xw - 1.0}]; set rx1 [expr {$W + 2.4}]
set ry0 [expr {[busy 3] - 2.0}]; set ry1 [expr {$H + 2.4}]
ring $rx0 $ry0 $rx1 $ry1
set sx 0.15; set sy [expr {$H + 0.45}]
foreach v {via4 via3 via2 via1} { rect $v $sx $sy [expr {$sx + 0.5}] [expr {$sy + 0.5}] }
rect m1 $sx $sy [expr {$sx + 0.5}] $ry1

# ---- ports, labels inside their metal ----
set ya [cy 0]; set yb5 [cy 5]
pinbox A_TOP m7 [expr {[cx 1] - 0.5}] [expr {$ya - 0.5}] [expr {[cx 1] + 0.5}] [expr {$ya + 0.5}]
foreach n {A_CS A_CF} {
    set y [busy $busn($n)]
    pinbox $n m4 $xw [expr {$y - 0.15}] [expr {$xw + 0.3}] [expr {$y + 0.15}]
}
pinbox B_TOP m7 [expr {[cx 4] - 0.5}] [expr {$yb5 - 0.5}] [expr {[cx 4] + 0.5}] [expr {$yb5 + 0.5}]
foreach n {B_CS B_CF} {
    set y [busy $busn($n)]
    pinbox $n m4 $xw [expr {$y - 0.15}] [expr {$xw + 0.3}] [expr {$y + 0.15}]
}
pinbox VSS m6 [expr {[ux 0] + 1.0}] [expr {[cy 0] - 0.5}] [expr {[ux 0] + 2.0}] [expr {[cy 0] + 0.5}]

select top cell
puts "pufcyc_caps bbox (um): [box values]"
catch {cellname delete "(UNNAMED)"}
writeall force
gds write $::env(GDS_OUT)
quit -noprompt
