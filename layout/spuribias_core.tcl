# =============================================================================
# spuribias_core.tcl    core loop drawn from the kit's generators
# =============================================================================

# ---- device cells -------------------------------------------------------------
load spuribias_core
foreach {key type w l nf} {
    pair   nfet 10 0.15 10
    mnb    nfet 1  13.5 1
    casc   nfet 20 8    2
    diode  nfet 1  6    1
    upper  nfet 1  20   1
    mirror pfet 5  20   1
    pcasc  pfet 2  0.5  1
} {
    set unit($key) [magic::gencell_makecell sky130::sky130_fd_pr__${type}_01v8 \
                        w $w l $l nf $nf guard 0]
}

# ---- drawing primitives -------------------------------------------------------
# The kit's via and tap procedures read the box in internal units (5 nm), so
# the units are never changed and every coordinate in um goes through i.
proc i {x} { return [expr {round($x * 200.0)}] }

proc area {x1 y1 x2 y2} {
    box values [i [expr {min($x1, $x2)}]] [i [expr {min($y1, $y2)}]] \
               [i [expr {max($x1, $x2)}]] [i [expr {max($y1, $y2)}]]
}
proc square {x y half} {
    area [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc wire  {layer x1 y1 x2 y2} { area $x1 $y1 $x2 $y2; paint $layer }
proc hwire {layer x1 x2 y half} { wire $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}] }
proc vwire {layer x y1 y2 half} { wire $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2 }

proc via1  {x y} { square $x $y 0.13; sky130::via1_draw }
proc via2  {x y} { square $x $y 0.14; sky130::via2_draw }
proc stack {x y} { via1 $x $y; via2 $x $y }
proc mcon  {x1 x2 y} { area $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]; sky130::mcon_draw }

proc place {cell name x y} {
    area $x $y $x $y
    getcell $cell child 0 0
    identify $name
    select clear
}

# ---- generated cell geometry --------------------------------------------------
# A generated device is centred on its origin. Each contact column carries a
# metal1 strip 0.23 um wide over the full width W, centred 0.145 um beyond the
# gate edge. The gate contacts lie 0.16 to 0.39 um beyond the diffusion, and
# the gate bars below cover them out to 0.5 um.
proc contact {x l side} { return [expr {$x + $side * ($l / 2.0 + 0.145)}] }

# ---- metal3 trunks on the left ------------------------------------------------
# every horizontal metal2 track ends on the trunk of its net
set column 1.0
foreach net {pc pg ng n3g ncg ncu n1 n2 vs VSS VDD} {
    set trunk($net) $column
    set reach($net) {}
    set column [expr {$column + 1.0}]
}

proc track {net y x2} {
    global trunk reach
    hwire metal2 [expr {$trunk($net) - 0.2}] $x2 $y 0.15
    via2 $trunk($net) $y
    lappend reach($net) $y
}

# ---- floorplan, um ------------------------------------------------------------
set left   12.5
set right  190.0
set top    100.5
set rowA   7.0
set pitchA 13.0
set rowB   55.1
set rowC   69.2
set ringP  81.2
set wellY1 82.765
set rowP   86.765
set rowPC  92.765
set wellY2 99.365

# =============================================================================
# N1/N2 common centroid, 4 rows of 5 between dummies
# =============================================================================

# N2 takes columns 2 and 4 of the two middle rows. Fingers alternate source
# and drain at a 0.48 um pitch, with sources at both ends.
set columnA {}
for {set c 0} {$c <= 6} {incr c} { lappend columnA [expr {16.0 + 5.6 * $c}] }
set x1 [lindex $columnA 1]
set x5 [lindex $columnA 5]
set endA [expr {[lindex $columnA 6] + 2.0}]

for {set r 0} {$r < 4} {incr r} {
    set y [expr {$rowA + $pitchA * $r}]
    for {set c 0} {$c <= 6} {incr c} {
        set x [lindex $columnA $c]
        place $unit(pair) pair_${r}_${c} $x $y
        if {$c == 0 || $c == 6} {
            wire metal1 [expr {$x - 2.515}] [expr {$y - 5.5}] [expr {$x + 2.515}] [expr {$y + 5.5}]
            via1 [expr {$x - 2.40}] [expr {$y - 3.0}]
            continue
        }
        if {($r == 1 || $r == 2) && ($c == 2 || $c == 4)} {
            set drain 1.0
            set source -3.0
        } else {
            set drain 3.0
            set source -1.0
        }
        for {set k 0} {$k <= 10} {incr k} {
            set xs [expr {$x - 2.40 + 0.48 * $k}]
            if {$k % 2} { via1 $xs [expr {$y + $drain}] } else { via1 $xs [expr {$y + $source}] }
        }
        via1 $x [expr {$y + 5.33}]
        via1 $x [expr {$y - 5.33}]
    }

    # gate bars over the alternate finger contacts
    wire metal1 [expr {$x1 - 1.825}] [expr {$y + 5.16}] [expr {$x5 + 2.305}] [expr {$y + 5.5}]
    wire metal1 [expr {$x1 - 2.305}] [expr {$y - 5.5}] [expr {$x5 + 1.825}] [expr {$y - 5.16}]

    track ng  [expr {$y + 5.33}] $endA
    track n1  [expr {$y + 3.0}]  $endA
    track n2  [expr {$y + 1.0}]  $endA
    track vs  [expr {$y - 1.0}]  $endA
    track VSS [expr {$y - 3.0}]  $endA
    track ng  [expr {$y - 5.33}] $endA
}

# =============================================================================
# N3/N4 row, N4 in the middle between four N3 units each side
# =============================================================================

set columnB {}
for {set c 0} {$c <= 11} {incr c} { lappend columnB [expr {20.34 + 14.68 * $c}] }
proc leftB  {c} { global columnB; return [contact [lindex $columnB $c] 13.5 -1] }
proc rightB {c} { global columnB; return [contact [lindex $columnB $c] 13.5 1] }

for {set c 0} {$c <= 11} {incr c} {
    place $unit(mnb) mnb_$c [lindex $columnB $c] $rowB
}

# dummies, the left one tied to the tap strip below
foreach c {0 11} {
    set x [lindex $columnB $c]
    wire metal1 [expr {$x - 7.01}] [expr {$rowB - 1.0}] [expr {$x + 7.01}] [expr {$rowB + 1.0}]
}
set x0 [lindex $columnB 0]
vwire metal1 $x0 [expr {$rowB - 2.6}] $rowB 0.3
mcon [expr {$x0 - 0.3}] [expr {$x0 + 0.3}] [expr {$rowB - 2.6}]

# series links, the last N3 unit into the right dummy
foreach c {1 2 3 5 7 8 9 10} {
    hwire metal1 [expr {[rightB $c] - 0.115}] [expr {[leftB [expr {$c + 1}]] + 0.115}] $rowB 0.3
}

# N3 string over N4
stack [rightB 4] $rowB
stack [leftB 7] $rowB
hwire metal3 [rightB 4] [leftB 7] $rowB 0.2

# n3g gate bars and the diode tie
wire metal1 [expr {[leftB 1] - 0.115}] [expr {$rowB + 0.66}] [expr {[rightB 10] + 0.115}] [expr {$rowB + 1.0}]
wire metal1 [expr {[leftB 1] - 0.115}] [expr {$rowB - 1.0}] [expr {[rightB 10] + 0.115}] [expr {$rowB - 0.66}]
vwire metal1 [leftB 1] [expr {$rowB - 1.0}] [expr {$rowB + 1.0}] 0.115
via1 [lindex $columnB 1] [expr {$rowB + 0.83}]
track n3g [expr {$rowB + 0.83}] [lindex $columnB 1]

# N4 drain on vs, N4 and N3 sources on VSS
via1 [leftB 5] [expr {$rowB - 0.2}]
vwire metal2 [leftB 5] [expr {$rowB - 0.83}] [expr {$rowB - 0.2}] 0.13
track vs [expr {$rowB - 0.83}] [leftB 5]
foreach x [list [rightB 6] [leftB 11]] {
    via1 $x [expr {$rowB - 0.2}]
    vwire metal2 $x [expr {$rowB - 1.6}] [expr {$rowB - 0.2}] 0.13
}
track VSS [expr {$rowB - 1.6}] [leftB 11]

# =============================================================================
# NMOS cascodes and their gate diodes
# =============================================================================

# NC1 and NC2 share ncg, and NU1 sits beside them on ncu. Each unit has its
# drain on the middle column and its sources 8.29 um out on either side.
set xDiode 16.6
set columnC {}
for {set c 0} {$c < 7} {incr c} { lappend columnC [expr {29.6 + 17.47 * $c}] }
set xUpperA 154.5
set xUpperB 175.68
set xGateC [expr {[lindex $columnC 0] - 9.2}]
set xGateU [expr {[lindex $columnC 6] + 9.19}]

place $unit(diode) ncd $xDiode $rowC
foreach name {nc1a nc1b nc2 nc1c nu1a nu1b nu1c} x $columnC {
    place $unit(casc) $name $x $rowC
}
place $unit(upper) ncea $xUpperA $rowC
place $unit(upper) nceb $xUpperB $rowC

# ncg, NCD diode into the gate bar of NC1 and NC2
vwire metal1 [contact $xDiode 6 1] $rowC [expr {$rowC + 1.0}] 0.115
wire metal1 [expr {$xDiode - 2.98}] [expr {$rowC + 0.66}] [expr {$xGateC + 0.15}] [expr {$rowC + 1.0}]
vwire metal1 $xGateC [expr {$rowC + 0.66}] [expr {$rowC + 10.5}] 0.15
wire metal1 [expr {$xGateC - 0.15}] [expr {$rowC + 10.16}] [expr {[lindex $columnC 3] + 8.125}] [expr {$rowC + 10.5}]

# ncu, NCEa diode into the gate bar of NU1
vwire metal1 [contact $xUpperA 20 -1] $rowC [expr {$rowC + 1.0}] 0.115
wire metal1 [expr {$xGateU - 0.15}] [expr {$rowC + 0.66}] [expr {$xUpperB + 9.98}] [expr {$rowC + 1.0}]
vwire metal1 $xGateU [expr {$rowC + 0.66}] [expr {$rowC + 10.5}] 0.15
wire metal1 [expr {[lindex $columnC 4] - 8.125}] [expr {$rowC + 10.16}] [expr {$xGateU + 0.15}] [expr {$rowC + 10.5}]
hwire metal1 [expr {[contact $xUpperA 20 1] - 0.115}] [expr {[contact $xUpperB 20 -1] + 0.115}] $rowC 0.3

# drain and source track heights of each unit
foreach x $columnC {drain source} {2 -6  2 -6  -2 -4  2 -6  4 2  4 2  4 2} {
    via1 $x [expr {$rowC + $drain}]
    via1 [expr {$x - 8.29}] [expr {$rowC + $source}]
    via1 [expr {$x + 8.29}] [expr {$rowC + $source}]
}
via1 [contact $xDiode 6 -1] $rowC
via1 [contact $xUpperB 20 1] $rowC
via1 [lindex $columnC 0] [expr {$rowC + 10.33}]
via1 [lindex $columnC 4] [expr {$rowC + 10.33}]
vwire metal2 [lindex $columnC 4] [expr {$rowC + 10.33}] [expr {$rowC + 11.0}] 0.13

track n1  [expr {$rowC - 6.0}]   [expr {[lindex $columnC 3] + 8.29}]
track n2  [expr {$rowC - 4.0}]   [expr {[lindex $columnC 2] + 8.29}]
track ng  [expr {$rowC - 2.0}]   [lindex $columnC 2]
track VSS $rowC                  [contact $xUpperB 20 1]
track pg  [expr {$rowC + 4.0}]   [lindex $columnC 6]
track ncg [expr {$rowC + 10.33}] [lindex $columnC 0]
track ncu [expr {$rowC + 11.0}]  [lindex $columnC 4]
hwire metal2 [lindex $columnC 0] [expr {[lindex $columnC 6] + 8.29}] [expr {$rowC + 2.0}] 0.15

# =============================================================================
# PMOS mirror and its cascodes in one n-well
# =============================================================================

# Order P4 P3 P1 P2 P5 between dummies. Each cascode stands on its mirror
# device's drain, and its own drain rises to a channel track under VDD.
set columnP {}
for {set c 0} {$c <= 6} {incr c} { lappend columnP [expr {23.79 + 21.2 * $c}] }
set outputs {{} ncg n3g pg ng ncu {}}
set channel {pc pg ng n3g ncg ncu}

for {set c 0} {$c <= 6} {incr c} {
    set x [lindex $columnP $c]
    place $unit(mirror) mirror_$c $x $rowP
    via1 [contact $x 20 -1] [expr {$rowP + 1.0}]
    if {$c == 0 || $c == 6} {
        wire metal1 [expr {$x - 10.26}] [expr {$rowP - 3.0}] [expr {$x + 10.26}] [expr {$rowP + 3.0}]
        continue
    }

    set xs [contact $x 20 1]
    place $unit(pcasc) pcasc_$c [expr {$xs + 0.395}] $rowPC
    stack $xs [expr {$rowP - 1.0}]
    stack $xs $rowPC
    vwire metal3 $xs [expr {$rowP - 1.0}] $rowPC 0.2

    set xd [expr {$xs + 0.79}]
    set net [lindex $outputs $c]
    set y [expr {$rowPC + 2.2 + 0.7 * [lsearch $channel $net]}]
    stack $xd $rowPC
    vwire metal3 $xd $rowPC $y 0.2
    via2 $xd $y
    track $net $y $xd
}

# pg on the bottom gate bar of the mirror, pc on the top bar of the cascodes
set x1 [lindex $columnP 1]
set x5 [lindex $columnP 5]
wire metal1 [expr {$x1 - 9.98}] [expr {$rowP - 3.0}] [expr {$x5 + 9.98}] [expr {$rowP - 2.66}]
via1 $x1 [expr {$rowP - 2.83}]
track pg  [expr {$rowP - 2.83}] $x1
track VDD [expr {$rowP + 1.0}] [contact [lindex $columnP 6] 20 -1]

set xp1 [expr {[contact $x1 20 1] + 0.395}]
set xp5 [expr {[contact $x5 20 1] + 0.395}]
wire metal1 [expr {$xp1 - 0.23}] [expr {$rowPC + 1.16}] [expr {$xp5 + 0.23}] [expr {$rowPC + 1.5}]
set xpc [expr {$xp1 + 5.0}]
via1 $xpc [expr {$rowPC + 1.33}]
vwire metal2 $xpc [expr {$rowPC + 1.33}] [expr {$rowPC + 2.2}] 0.13
track pc [expr {$rowPC + 2.2}] $xpc

# =============================================================================
# Taps, rails and ports
# =============================================================================

# p-tap ring with strips between the NMOS rows
area $left 0.5 $right $ringP
sky130::subconn_guard_draw
foreach y {13.5 26.5 39.5 52.5 57.7} {
    area $left [expr {$y - 0.085}] $right [expr {$y + 0.085}]
    sky130::subconn_draw
}

# n-well and its n-tap ring
area $left $wellY1 $right $wellY2
sky130::nwell_draw

# rails over the ring edges
wire metal1 0.8 0.0 $right 1.0
mcon [expr {$left + 0.5}] [expr {$right - 0.5}] 0.5
wire metal1 0.8 [expr {$wellY2 - 0.5}] $right [expr {$wellY2 + 0.5}]
mcon [expr {$left + 0.5}] [expr {$right - 0.5}] $wellY2
stack $trunk(VSS) 0.5
lappend reach(VSS) 0.5
stack $trunk(VDD) $wellY2
lappend reach(VDD) $wellY2

# trunks, signal ports up to the top edge
foreach net {pc pg ng n3g} { lappend reach($net) [expr {$top - 0.25}] }
foreach net [array names trunk] {
    set ys [lsort -real $reach($net)]
    vwire metal3 $trunk($net) [expr {[lindex $ys 0] - 0.25}] [expr {[lindex $ys end] + 0.25}] 0.2
}

foreach net {pc pg ng n3g} {
    square $trunk($net) [expr {$top - 0.2}] 0.15
    label $net c metal3
}
area 0.8 0.0 1.8 1.0
label VSS c metal1
area 0.8 [expr {$wellY2 - 0.5}] 1.8 [expr {$wellY2 + 0.5}]
label VDD c metal1

gds write spuribias_core.gds
quit -noprompt
