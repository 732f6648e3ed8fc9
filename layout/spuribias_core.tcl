# =============================================================================
# spuribias_core.tcl    core loop drawn from the kit's generators
# =============================================================================

# ---- device cells -------------------------------------------------------------
load spuribias_core
foreach {key type w l nf} {
    pair    nfet 10   0.15 10
    mnb     nfet 1.5  20   1
    casc    nfet 10   2    1
    narrow  nfet 9.4  2    1
    diode   nfet 1    12   1
    upper   nfet 1    20   1
    mirror  pfet 5    20   1
    quarter pfet 1.25 20   1
    pcasc   pfet 2    0.5  1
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

proc place {cell name x y {turn {}}} {
    area $x $y $x $y
    getcell $cell {*}$turn child 0 0
    identify $name
    select clear
}

# ---- generated cell geometry --------------------------------------------------
# A generated device is centred on its origin. Each contact column carries a
# metal1 strip 0.23 um wide over the full width W, centred 0.145 um beyond the
# gate edge. The gate contacts lie 0.16 to 0.39 um beyond the diffusion (0.205
# to 0.435 um on a pfet), and the gate bars below cover them out to 0.5 um.
proc contact {x l side} { return [expr {$x + $side * ($l / 2.0 + 0.145)}] }

# ---- metal3 trunks in the middle ----------------------------------------------
# The bus sits between the N1/N2 array and the cascodes. Trunks n1 to VSS stop
# below the n-well, which leaves room for the first PMOS cascode riser above.
set column 42.0
foreach net {n1 n2 vs VSS ng VDD pc pg n3g ncg ncu} {
    set trunk($net) $column
    set reach($net) {}
    set column [expr {$column + 1.0}]
}

# every horizontal metal2 track ends on the trunk of its net, from either side
proc track {net y x2} {
    global trunk reach
    if {$x2 > $trunk($net)} {
        set x1 [expr {$trunk($net) - 0.2}]
    } else {
        set x1 [expr {$trunk($net) + 0.2}]
    }
    hwire metal2 $x1 $x2 $y 0.15
    via2 $trunk($net) $y
    lappend reach($net) $y
}

# ---- floorplan, um ------------------------------------------------------------
set left   1.0
set right  150.8
set top    72.3
set rowA   7.0
set pitchA 13.0
set rowC   42.0
set rowB   39.75
set rowD   49.6
set ringP  53.0
set wellY1 54.565
set rowP   58.565
set rowPC  64.565
set wellY2 71.165

# =============================================================================
# N1/N2 common centroid, 4 rows of 5 between dummies
# =============================================================================

# N2 takes columns 2 and 4 of the two middle rows. Fingers alternate source
# and drain at a 0.48 um pitch, with sources at both ends.
set columnA {}
for {set c 0} {$c <= 6} {incr c} { lappend columnA [expr {4.5 + 5.6 * $c}] }
set x1 [lindex $columnA 1]
set x5 [lindex $columnA 5]
set startA [expr {[lindex $columnA 0] - 2.40}]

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

    track ng  [expr {$y + 5.33}] $startA
    track n1  [expr {$y + 3.0}]  $startA
    track n2  [expr {$y + 1.0}]  $startA
    track vs  [expr {$y - 1.0}]  $startA
    track VSS [expr {$y - 3.0}]  $startA
    track ng  [expr {$y - 5.33}] $startA
}

# =============================================================================
# NMOS cascodes
# =============================================================================

# One row, NU1 next to the bus so that pg stays short, then NC1 and NC2. Each
# unit has its drain on the left strip. NC2 is 0.6 um narrower and stands
# 0.3 um higher, which lines its top gate contact up with NC1's. Track heights
# stay clear of the array's tracks that run to trunks further right.
set columnC {}
for {set c 0} {$c <= 6} {incr c} { lappend columnC [expr {56.0 + 3.5 * $c}] }
proc xc {c} { global columnC; return [lindex $columnC $c] }

foreach c {0 1 2 3 4 5 6} name {nu1a nu1b nu1c nc1a nc1b nc2 nc1c} {
    if {$name eq "nc2"} {
        place $unit(narrow) $name [xc $c] [expr {$rowC + 0.3}]
    } else {
        place $unit(casc) $name [xc $c] $rowC
    }
}

# drains on pg, n1c and ng, sources on n1c, n1 and n2
foreach c {0 1 2 3 4 5 6} {drain source} {40 38  40 38  40 38  38 44  38 44  42 46  38 44} {
    via1 [contact [xc $c] 2 -1] $drain
    via1 [contact [xc $c] 2 1] $source
}
track n1 44.0 [contact [xc 6] 2 1]
track n2 46.0 [contact [xc 5] 2 1]
track ng 42.0 [contact [xc 5] 2 -1]
track pg 40.0 [contact [xc 2] 2 -1]

# n1c stays in the row
hwire metal2 [contact [xc 0] 2 1] [contact [xc 6] 2 -1] 38.0 0.15

# ncu on the bottom gate bar of NU1, ncg on the top bar of NC1 and NC2
set yNcu [expr {$rowC - 5.33}]
wire metal1 [expr {[xc 0] - 0.98}] [expr {$rowC - 5.5}] [expr {[xc 2] + 0.98}] [expr {$rowC - 5.16}]
wire metal1 [expr {[xc 3] - 0.98}] [expr {$rowC + 5.16}] [expr {[xc 6] + 0.98}] [expr {$rowC + 5.5}]
via1 [xc 0] $yNcu
via1 [xc 3] [expr {$rowC + 5.33}]
track ncg [expr {$rowC + 5.33}] [xc 3]

# =============================================================================
# Cascode gate diodes
# =============================================================================

# NCE, eight units turned 90 degrees beside the cascodes. Current runs up and
# down in turn, so each link is a metal1 jumper at the top or the bottom. The
# jumpers keep 0.15 um above the gate contacts, which end 9.98 um out.
set pitchE  3.1
set columnE {}
for {set c 0} {$c <= 7} {incr c} { lappend columnE [expr {82.0 + $pitchE * $c}] }
proc xe {c} { global columnE; return [lindex $columnE $c] }

for {set c 0} {$c <= 7} {incr c} {
    place $unit(upper) nce_$c [xe $c] $rowB 90
    via1 [expr {[xe $c] - 0.775}] $yNcu
}
foreach c {0 1 2 3 4 5 6} side {1 -1 1 -1 1 -1 1} {
    set x [xe $c]
    wire metal1 [expr {$x - 0.5}] [expr {$rowB + 10.13 * $side}] \
                [expr {$x + $pitchE + 0.5}] [expr {$rowB + 10.47 * $side}]
}

# ncu, the first unit's bottom tied to its gate, the gate line on to NU1
wire metal1 [expr {[xe 0] - 0.89}] [expr {$rowB - 10.26}] [expr {[xe 0] - 0.3}] [expr {$rowB - 9.9}]
track ncu $yNcu [expr {[xe 7] - 0.775}]

# the last unit's bottom on the VSS track of the N3/N4 row
via1 [xe 7] [expr {$rowB - 10.145}]
vwire metal2 [xe 7] 29.0 [expr {$rowB - 10.145}] 0.13

# NCD, two units in series below the ring's top edge
set xDiodeA 60.5
set xDiodeB 73.5
place $unit(diode) ncda $xDiodeA $rowD
place $unit(diode) ncdb $xDiodeB $rowD

# ncg on the top gate bar, tied to NCDa's outer strip
vwire metal1 [contact $xDiodeA 12 -1] $rowD [expr {$rowD + 1.0}] 0.115
wire metal1 [expr {[contact $xDiodeA 12 -1] - 0.115}] [expr {$rowD + 0.66}] \
            [expr {$xDiodeB + 5.98}] [expr {$rowD + 1.0}]
via1 $xDiodeA [expr {$rowD + 0.83}]
track ncg [expr {$rowD + 0.83}] $xDiodeA

# ncd between the units, NCDb's source on VSS
hwire metal1 [contact $xDiodeA 12 1] [contact $xDiodeB 12 -1] $rowD 0.5
via1 [contact $xDiodeB 12 1] $rowD
track VSS $rowD [contact $xDiodeB 12 1]

# =============================================================================
# N3/N4 row, N4 in the middle between four N3 units each side
# =============================================================================

# The units are turned 90 degrees together, so the row stands 21 um tall in
# place of a 240 um strip. Current runs downwards in every unit, and each link
# climbs from one unit's bottom to the next unit's top.
set pitchB  3.1
set columnB {}
for {set c 0} {$c <= 11} {incr c} { lappend columnB [expr {108.6 + $pitchB * $c}] }
set yTop [expr {$rowB + 10.145}]
set yBot [expr {$rowB - 10.145}]
proc xb {c} { global columnB; return [lindex $columnB $c] }

for {set c 0} {$c <= 11} {incr c} {
    place $unit(mnb) mnb_$c [xb $c] $rowB 90
}

# dummies on the VSS track
foreach c {0 11} {
    set x [xb $c]
    wire metal1 [expr {$x - 1.25}] [expr {$rowB - 10.26}] [expr {$x + 1.25}] [expr {$rowB + 10.26}]
    via1 $x 29.9
    vwire metal2 $x 29.0 29.9 0.13
}

# series links, metal3 risers between the units
proc link {c} {
    global yTop yBot pitchB
    set x [xb $c]
    set xr [expr {$x + $pitchB / 2.0}]
    via1 $x $yBot
    hwire metal2 $x $xr $yBot 0.15
    via2 $xr $yBot
    vwire metal3 $xr $yBot $yTop 0.2
    via2 $xr $yTop
    hwire metal2 $xr [xb [expr {$c + 1}]] $yTop 0.15
    via1 [xb [expr {$c + 1}]] $yTop
}
foreach c {1 2 3 7 8 9} { link $c }

# N4 link on metal2, so that the N3 string crosses it on metal3
set xr [expr {[xb 5] + $pitchB / 2.0}]
via1 [xb 5] $yBot
hwire metal2 [xb 5] $xr $yBot 0.15
vwire metal2 $xr $yBot $yTop 0.15
hwire metal2 $xr [xb 6] $yTop 0.15
via1 [xb 6] $yTop

# N3 string over N4
set xl [expr {[xb 4] + $pitchB / 2.0}]
set xr [expr {[xb 6] + $pitchB / 2.0}]
via1 [xb 4] $yBot
hwire metal2 [xb 4] $xl $yBot 0.15
via2 $xl $yBot
vwire metal3 $xl $yBot [expr {$rowB + 0.2}] 0.2
hwire metal3 [expr {$xl - 0.2}] [expr {$xr + 0.2}] $rowB 0.2
vwire metal3 $xr [expr {$rowB - 0.2}] $yTop 0.2
via2 $xr $yTop
hwire metal2 $xr [xb 7] $yTop 0.15
via1 [xb 7] $yTop

# n3g gate bars, the top bus and the diode tie
for {set c 1} {$c <= 10} {incr c} {
    set x [xb $c]
    wire metal1 [expr {$x - 1.25}] [expr {$rowB - 10.26}] [expr {$x - 0.91}] [expr {$yTop + 0.94}]
    wire metal1 [expr {$x + 0.91}] [expr {$rowB - 10.26}] [expr {$x + 1.25}] [expr {$yTop + 0.94}]
}
wire metal1 [expr {[xb 1] - 1.25}] [expr {$yTop + 0.6}] [expr {[xb 10] + 1.25}] [expr {$yTop + 0.94}]
vwire metal1 [xb 1] $yTop [expr {$yTop + 0.94}] 0.115
via1 [expr {[xb 1] - 1.08}] 33.0
track n3g 33.0 [expr {[xb 1] - 1.08}]

# N4 drain on vs, N4 and N3 sources on VSS
via1 [xb 5] $yTop
vwire metal2 [xb 5] 31.0 $yTop 0.15
track vs 31.0 [xb 5]
foreach c {6 10} {
    via1 [xb $c] $yBot
    vwire metal2 [xb $c] 29.0 $yBot 0.15
}
track VSS 29.0 [xb 11]

# =============================================================================
# PMOS mirror and its cascodes in one n-well
# =============================================================================

# Order P4 P3 P1 P2 P5 between dummies. Each cascode stands on its mirror
# device's drain, and its own drain rises to a channel track under VDD.
set columnP {}
for {set c 0} {$c <= 6} {incr c} { lappend columnP [expr {12.29 + 21.2 * $c}] }
set outputs {{} ncg n3g pg ng ncu {}}
set channel {pc pg ng n3g ncg ncu}

# P4 and P5 are two narrow units each, stacked in their columns with the
# source unit on top. Their inner node crosses the VDD track on metal3, and the
# gate contacts between the units are joined, so both reach the pg bar below.
set yUpper [expr {$rowP + 1.875}]
set yLower [expr {$rowP - 1.875}]

for {set c 0} {$c <= 6} {incr c} {
    set x  [lindex $columnP $c]
    set xs [contact $x 20 1]
    if {$c == 1 || $c == 5} {
        place $unit(quarter) mirror_${c}a $x $yUpper
        place $unit(quarter) mirror_${c}b $x $yLower
        via1 $xs [expr {$rowP + 1.45}]
        vwire metal2 $xs [expr {$rowP + 1.0}] [expr {$rowP + 1.45}] 0.13
        stack [contact $x 20 -1] $yUpper
        stack [contact $x 20 -1] $yLower
        vwire metal3 [contact $x 20 -1] $yLower $yUpper 0.2
        wire metal1 [expr {$x - 9.98}] [expr {$rowP - 1.045}] [expr {$x + 9.98}] [expr {$rowP + 1.045}]
        set yd $yLower
    } else {
        place $unit(mirror) mirror_$c $x $rowP
        via1 [contact $x 20 -1] [expr {$rowP + 1.0}]
        set yd [expr {$rowP - 1.0}]
    }
    if {$c == 0 || $c == 6} {
        wire metal1 [expr {$x - 10.26}] [expr {$rowP - 3.0}] [expr {$x + 10.26}] [expr {$rowP + 3.0}]
        continue
    }

    place $unit(pcasc) pcasc_$c [expr {$xs + 0.395}] $rowPC
    stack $xs $yd
    stack $xs $rowPC
    vwire metal3 $xs $yd $rowPC 0.2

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
track VDD [expr {$rowP + 1.0}] [contact [lindex $columnP 0] 20 -1]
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

# p-tap ring, strips between the array rows and one below the right-hand rows
area $left 0.5 $right $ringP
sky130::subconn_guard_draw
foreach {x1 x2 y} [list $left 41.3 13.5  $left 41.3 26.5  $left 41.3 39.5  53.0 $right 24.5] {
    area $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    sky130::subconn_draw
}

# n-well and its n-tap ring
area $left $wellY1 $right $wellY2
sky130::nwell_draw

# rails over the ring edges
wire metal1 0.3 0.0 $right 1.0
mcon [expr {$left + 0.5}] [expr {$right - 0.5}] 0.5
wire metal1 0.3 [expr {$wellY2 - 0.5}] $right [expr {$wellY2 + 0.5}]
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
area 0.3 0.0 1.3 1.0
label VSS c metal1
area 0.3 [expr {$wellY2 - 0.5}] 1.3 [expr {$wellY2 + 0.5}]
label VDD c metal1

# plain labels, which name the pair's nodes and the cascode gates in the
# extracted netlist
foreach net {n1 n2 vs ncg ncu} {
    square $trunk($net) [lindex [lsort -real $reach($net)] 0] 0.15
    label $net c metal3
}

gds write spuribias_core.gds
quit -noprompt
