# =============================================================================
# spuribias_cascode.tcl    layout of the stacked-diode cascode bias
# =============================================================================

drc off
load spuribias_cascode

# ---- helpers -----------------------------------------------------------------
proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

proc via1 {x y} {
    box values [um [expr {$x - 0.13}]] [um [expr {$y - 0.13}]] \
        [um [expr {$x + 0.13}]] [um [expr {$y + 0.13}]]
    sky130::via1_draw
}

proc device {kind args} {
    box values 0 0 0 0
    magic::gencell sky130::$kind seed {*}$args
    set cell [instance list celldef seed]
    select cell seed
    delete
    return $cell
}

# The generator centres a cell on its bounding box, so a one-sided gate
# contact moves the channel off the origin. Units are placed by the channel.
proc channel {cell layer} {
    load $cell
    box values -100um -100um 100um 100um
    select clear
    select area $layer
    set bbox [select bbox]
    load spuribias_cascode
    return [magic::i2u [expr {([lindex $bbox 1] + [lindex $bbox 3]) / 2}]]
}

proc place {cell offset name x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [um $x] [um [expr {$y - $offset}]]
    identify $name
}

proc pin {name x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    label $name center metal1
    port make
}

# ---- unit cells --------------------------------------------------------------
# sizes as the schematic, gate contacts on the side away from the rail
set nunit  [device sky130_fd_pr__nfet_01v8 w 1 l 20 nf 1 guard 0 botc 0]
set ndummy [device sky130_fd_pr__nfet_01v8 w 1 l 20 nf 1 guard 0 topc 0]
set punit  [device sky130_fd_pr__pfet_01v8 w 5 l 20 nf 1 guard 0 topc 0]
set pdummy [device sky130_fd_pr__pfet_01v8 w 5 l 20 nf 1 guard 0 botc 0]

# ---- floorplan ---------------------------------------------------------------
# x from the centre of the first unit, y from the NMOS channel centre
set pitch    21.5     ;# 20.58 um of diffusion and a 0.9 um gap
set sd_in    10.03    ;# source and drain metal, inner edge
set sd_mid   10.145   ;# source and drain metal, centre
set sd_out   10.26    ;# source and drain metal, outer edge
set gate     9.98     ;# gate contact metal, half length
set stub     0.2      ;# half width of stubs and vertical wires
set half_n   0.5
set half_p   2.5
set y_pmos   7.5
set track_a  -1.6     ;# NB stack across other units
set track_b  -2.6     ;# NL stack across other units
set y_vss    -4.5     ;# p-tap ring bottom, VSS rail
set y_ptop   2.0      ;# p-tap ring top
set y_well   3.5      ;# n-tap ring bottom
set y_vdd    12.0     ;# n-tap ring top, VDD rail
set ring     11.8     ;# tap rings beyond the end unit centres
set rail     0.4      ;# half width of the rails
set n_units  14
set p_units  7
set n_last   [expr {($n_units - 1) * $pitch}]
set p_last   [expr {($p_units - 1) * $pitch}]
set xmin     -12.4
set xmax     [expr {$n_last + 12.4}]

# ---- NMOS row ----------------------------------------------------------------
# NB at 1 4 5 8 9 12 and NL at 2 3 6 7 10 11 share the centroid of the row.
# Every unit has its drain on the left.
set nrow {DN0 NB1 NL1 NL2 NB2 NB3 NL3 NL4 NB4 NB5 NL5 NL6 NB6 DN1}
set offset_unit  [channel $nunit nmos]
set offset_dummy [channel $ndummy nmos]
set slot 0
foreach name $nrow {
    set x [expr {$slot * $pitch}]
    if {[string match D* $name]} {
        place $ndummy $offset_dummy $name $x 0
    } else {
        place $nunit $offset_unit $name $x 0
    }
    incr slot
}

# ---- PMOS row ----------------------------------------------------------------
set prow {DP0 PS4 PS3 PS2 PS1 PB DP1}
set offset_unit  [channel $punit pmos]
set offset_dummy [channel $pdummy pmos]
set slot 0
foreach name $prow {
    set x [expr {$slot * $pitch}]
    if {[string match D* $name]} {
        place $pdummy $offset_dummy $name $x $y_pmos
    } else {
        place $punit $offset_unit $name $x $y_pmos
    }
    incr slot
}

# ---- tap rings ---------------------------------------------------------------
box values [um -$ring] [um $y_vss] [um [expr {$n_last + $ring}]] [um $y_ptop]
sky130::subconn_guard_draw
box values [um -$ring] [um $y_well] [um [expr {$p_last + $ring}]] [um $y_vdd]
sky130::nwell_draw

# ---- rails -------------------------------------------------------------------
foreach {y last} [list $y_vss $n_last $y_vdd $p_last] {
    rect metal1 $xmin [expr {$y - $rail}] $xmax [expr {$y + $rail}]
    box values [um [expr {0.6 - $ring}]] [um [expr {$y - 0.085}]] \
        [um [expr {$last + $ring - 0.6}]] [um [expr {$y + 0.085}]]
    sky130::mcon_draw
}

# ---- NMOS wiring -------------------------------------------------------------
set bottom [expr {-$half_n}]
set top    $half_n

# nc gate bus and NB1 diode
set bus_lo [expr {$top + 0.16}]
set bus_hi [expr {$top + 0.56}]
rect metal1 $xmin $bus_lo [expr {12 * $pitch + $gate}] $bus_hi
rect metal1 [expr {$pitch - $sd_out}] $top [expr {$pitch - $sd_in}] $bus_lo

# neighbours in one stack
foreach slot {2 4 6 8 10} {
    set x [expr {$slot * $pitch}]
    rect metal1 [expr {$x + $sd_in}] $bottom [expr {$x + $pitch - $sd_in}] $top
}

# stacks across other units
foreach {from to track} [list 1 4 $track_a 5 8 $track_a 9 12 $track_a \
                             3 6 $track_b 7 10 $track_b] {
    set x0 [expr {$from * $pitch + $sd_mid}]
    set x1 [expr {$to * $pitch - $sd_mid}]
    foreach x [list $x0 $x1] {
        rect metal1 [expr {$x - $stub}] [expr {$track - $stub}] \
            [expr {$x + $stub}] [expr {$bottom + $stub}]
        via1 $x $track
    }
    rect metal2 [expr {$x0 - $stub}] [expr {$track - $stub}] \
        [expr {$x1 + $stub}] [expr {$track + $stub}]
}

# stack feet on VSS
foreach slot {11 12} {
    set x [expr {$slot * $pitch + $sd_mid}]
    rect metal1 [expr {$x - $stub}] [expr {$y_vss - $rail}] \
        [expr {$x + $stub}] [expr {$bottom + $stub}]
}

# dummies on VSS
foreach slot {0 13} {
    set x [expr {$slot * $pitch}]
    rect metal1 [expr {$x - $sd_out}] [expr {$y_vss - $rail}] \
        [expr {$x + $sd_out}] [expr {$bottom + $stub}]
}

# ---- PMOS wiring -------------------------------------------------------------
set bottom [expr {$y_pmos - $half_p}]
set top    [expr {$y_pmos + $half_p}]

# pc gate bus and PS4 diode
set bar_hi [expr {$bottom - 0.205}]
set bar_lo [expr {$bottom - 0.635}]
rect metal1 $xmin $bar_lo [expr {4 * $pitch + $gate}] $bar_hi
rect metal1 [expr {$pitch - $sd_out}] $bar_hi [expr {$pitch - $sd_in}] $bottom

# pg to the right edge
rect metal1 [expr {5 * $pitch - $gate}] $bar_lo $xmax $bar_hi

# neighbours in the PS stack
foreach slot {1 2 3} {
    set x [expr {$slot * $pitch}]
    rect metal1 [expr {$x + $sd_in}] $bottom [expr {$x + $pitch - $sd_in}] $top
}

# sources on VDD
foreach slot {4 5} {
    set x [expr {$slot * $pitch + $sd_mid}]
    rect metal1 [expr {$x - $stub}] [expr {$top - $stub}] \
        [expr {$x + $stub}] [expr {$y_vdd + $rail}]
}

# dummies on VDD
foreach slot {0 6} {
    set x [expr {$slot * $pitch}]
    rect metal1 [expr {$x - $sd_out}] [expr {$top - $stub}] \
        [expr {$x + $sd_out}] [expr {$y_vdd + $rail}]
}

# ---- rows joined -------------------------------------------------------------
# NL1 drain up to the pc bus
set x [expr {2 * $pitch - $sd_mid}]
set y_bar [expr {($bar_lo + $bar_hi) / 2}]
rect metal1 [expr {$x - $stub}] -$stub [expr {$x + $stub}] $stub
via1 $x 0
via1 $x $y_bar
rect metal2 [expr {$x - $stub}] -$stub [expr {$x + $stub}] [expr {$y_bar + $stub}]

# PB drain down to the nc bus
set x [expr {5 * $pitch - $sd_mid}]
set y_bus [expr {($bus_lo + $bus_hi) / 2}]
rect metal1 [expr {$x - $stub}] [expr {$y_pmos - $stub}] \
    [expr {$x + $stub}] [expr {$y_pmos + $stub}]
via1 $x $y_pmos
via1 $x $y_bus
rect metal2 [expr {$x - $stub}] [expr {$y_bus - $stub}] \
    [expr {$x + $stub}] [expr {$y_pmos + $stub}]

# ---- ports -------------------------------------------------------------------
pin VDD $xmin [expr {$y_vdd - $rail}] [expr {$xmin + 1}] [expr {$y_vdd + $rail}]
pin VSS $xmin [expr {$y_vss - $rail}] [expr {$xmin + 1}] [expr {$y_vss + $rail}]
pin pg  [expr {$xmax - 1}] $bar_lo $xmax $bar_hi
pin pc  $xmin $bar_lo [expr {$xmin + 1}] $bar_hi
pin nc  $xmin $bus_lo [expr {$xmin + 1}] $bus_hi

# ---- output ------------------------------------------------------------------
gds write spuribias_cascode.gds
quit -noprompt
