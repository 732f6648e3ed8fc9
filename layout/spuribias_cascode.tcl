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

# a row of units at the pitch, names starting with D taking the dummy
proc place_row {names y unit unit_offset dummy dummy_offset} {
    global pitch
    set slot 0
    foreach name $names {
        set x [expr {$slot * $pitch}]
        if {[string match D* $name]} {
            place $dummy $dummy_offset $name $x $y
        } else {
            place $unit $unit_offset $name $x $y
        }
        incr slot
    }
}

proc pin {name x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    label $name center metal1
    port make
}

# ---- unit cells --------------------------------------------------------------
# sizes as the schematic, gate contacts on the side away from the rail
set nunit  [device sky130_fd_pr__nfet_01v8 w 0.5 l 20 nf 1 guard 0 botc 0]
set ndummy [device sky130_fd_pr__nfet_01v8 w 0.5 l 20 nf 1 guard 0 topc 0]
set punit  [device sky130_fd_pr__pfet_01v8 w 1.25 l 20 nf 1 guard 0 topc 0]
set pdummy [device sky130_fd_pr__pfet_01v8 w 1.25 l 20 nf 1 guard 0 botc 0]

# ---- floorplan ---------------------------------------------------------------
# x from the centre of the first unit; y puts every port where the top level
# reaches it
set pitch    21.5     ;# 20.58 um of diffusion and a 0.9 um gap
set sd_in    10.03    ;# source and drain metal, inner edge
set sd_mid   10.145   ;# source and drain metal, centre
set sd_out   10.26    ;# source and drain metal, outer edge
set gate     9.98     ;# gate contact metal, half length
set stub     0.2      ;# half width of stubs and vertical wires
set half_n   0.25
set half_p   0.625
set y_lower  0.25     ;# lower NMOS row, its nc bus on the nc port
set y_upper  5.5      ;# upper NMOS row
set y_pmos   9.75
set track_a  -1.1     ;# lower row, outer units
set track_b  -2.1     ;# lower row, inner units
set track_c  4.15     ;# upper row, outer units
set track_d  3.35     ;# upper row, inner units
set track_e  2.55     ;# NB from the upper row down
set track_f  1.75     ;# NL from the upper row down
set y_port   4.58     ;# pc and pg ports
set y_vss    -4.5     ;# p-tap ring bottom, VSS rail
set y_ptop   7.0      ;# p-tap ring top
set y_well   8.0      ;# n-tap ring bottom
set y_vdd    12.0     ;# n-tap ring top, VDD rail
set ring     11.8     ;# tap rings beyond the end unit centres
set rail     0.4      ;# half width of the rails
set n_units  14
set p_units  10
set n_last   [expr {($n_units - 1) * $pitch}]
set p_last   [expr {($p_units - 1) * $pitch}]
set xmin     -12.4
set xmax     [expr {$n_last + 12.4}]

# ---- NMOS rows ---------------------------------------------------------------
# Outer slots 1 4 5 8 9 12 and inner slots 2 3 6 7 10 11 share the centroid of
# a row. NB takes the inner slots above and the outer ones below, NL the other
# way round; each stack runs through the upper row first. Every unit has its
# drain on the left.
set lower {DN0 NB7 NL7 NL8 NB8 NB9 NL9 NL10 NB10 NB11 NL11 NL12 NB12 DN1}
set upper {DN2 NL1 NB1 NB2 NL2 NL3 NB3 NB4 NL4 NL5 NB5 NB6 NL6 DN3}
set n_offset       [channel $nunit nmos]
set n_dummy_offset [channel $ndummy nmos]
place_row $lower $y_lower $nunit $n_offset $ndummy $n_dummy_offset
place_row $upper $y_upper $nunit $n_offset $ndummy $n_dummy_offset

# ---- PMOS row ----------------------------------------------------------------
set prow {DP0 PS6 PS5 PS4 PS3 PS2 PS1 PBb PBa DP1}
place_row $prow $y_pmos $punit [channel $punit pmos] $pdummy [channel $pdummy pmos]

# ---- tap rings ---------------------------------------------------------------
box values [um -$ring] [um $y_vss] [um [expr {$n_last + $ring}]] [um $y_ptop]
sky130::subconn_guard_draw
# The n-well runs the whole length of the NMOS rows, so that the pg bus to
# the right edge lies over VDD and not over the substrate.
box values [um -$ring] [um $y_well] [um [expr {$n_last + $ring}]] [um $y_vdd]
sky130::nwell_draw

# ---- rails -------------------------------------------------------------------
foreach y [list $y_vss $y_vdd] {
    rect metal1 $xmin [expr {$y - $rail}] $xmax [expr {$y + $rail}]
    box values [um [expr {0.6 - $ring}]] [um [expr {$y - 0.085}]] \
        [um [expr {$n_last + $ring - 0.6}]] [um [expr {$y + 0.085}]]
    sky130::mcon_draw
}

# ---- NMOS wiring -------------------------------------------------------------
set lower_bottom [expr {$y_lower - $half_n}]
set upper_bottom [expr {$y_upper - $half_n}]

# nc gate buses, joined inside the pc wire on the left edge
set bus_lo [expr {$y_lower + $half_n + 0.16}]
set bus_hi [expr {$y_lower + $half_n + 0.56}]
set upper_bus_lo [expr {$y_upper + $half_n + 0.16}]
set upper_bus_hi [expr {$y_upper + $half_n + 0.56}]
set x_join [expr {$xmin + 1.2}]
rect metal1 $xmin $bus_lo [expr {12 * $pitch + $gate}] $bus_hi
rect metal1 $x_join $upper_bus_lo [expr {12 * $pitch + $gate}] $upper_bus_hi
rect metal1 $x_join $bus_lo [expr {$x_join + 2 * $stub}] $upper_bus_hi

# NB1 diode
rect metal1 [expr {2 * $pitch - $sd_out}] [expr {$y_upper + $half_n}] \
    [expr {2 * $pitch - $sd_in}] $upper_bus_lo

# neighbours in one stack
foreach y [list $y_lower $y_upper] {
    foreach slot {2 4 6 8 10} {
        set x [expr {$slot * $pitch}]
        rect metal1 [expr {$x + $sd_in}] [expr {$y - $half_n}] \
            [expr {$x + $pitch - $sd_in}] [expr {$y + $half_n}]
    }
}

# stacks across other units
foreach {from to track bottom} [list \
        1 4 $track_a $lower_bottom  5 8 $track_a $lower_bottom \
        9 12 $track_a $lower_bottom  3 6 $track_b $lower_bottom \
        7 10 $track_b $lower_bottom  1 4 $track_c $upper_bottom \
        5 8 $track_c $upper_bottom  9 12 $track_c $upper_bottom \
        3 6 $track_d $upper_bottom  7 10 $track_d $upper_bottom] {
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

# upper halves down to the lower ones, NB6 to NB7 and NL6 to NL7
foreach {from to track} [list 11 1 $track_e 12 2 $track_f] {
    set x0 [expr {$from * $pitch + $sd_mid}]
    set x1 [expr {$to * $pitch - $sd_mid}]
    rect metal1 [expr {$x0 - $stub}] [expr {$track - $stub}] \
        [expr {$x0 + $stub}] [expr {$upper_bottom + $stub}]
    via1 $x0 $track
    rect metal1 [expr {$x1 - $stub}] [expr {$y_lower - $stub}] \
        [expr {$x1 + $stub}] [expr {$y_lower + $stub}]
    via1 $x1 $y_lower
    rect metal2 [expr {$x1 - $stub}] [expr {$track - $stub}] \
        [expr {$x0 + $stub}] [expr {$track + $stub}]
    rect metal2 [expr {$x1 - $stub}] [expr {$y_lower - $stub}] \
        [expr {$x1 + $stub}] [expr {$track + $stub}]
}

# stack feet on VSS
foreach slot {11 12} {
    set x [expr {$slot * $pitch + $sd_mid}]
    rect metal1 [expr {$x - $stub}] [expr {$y_vss - $rail}] \
        [expr {$x + $stub}] [expr {$lower_bottom + $stub}]
}

# dummies on VSS
# The lower nc bus runs over the left pair, so each upper dummy reaches the
# one below by a metal2 strap.
set y_strap_lo -0.5
set y_strap_hi [expr {$bus_hi + 0.6}]
foreach slot {0 13} {
    set x [expr {$slot * $pitch}]
    rect metal1 [expr {$x - $sd_out}] [expr {$y_vss - $rail}] \
        [expr {$x + $sd_out}] [expr {$lower_bottom + $stub}]
    rect metal1 [expr {$x - $sd_out}] [expr {$y_strap_hi - $stub}] \
        [expr {$x + $sd_out}] [expr {$upper_bottom + $stub}]
    via1 $x $y_strap_lo
    via1 $x $y_strap_hi
    rect metal2 [expr {$x - $stub}] [expr {$y_strap_lo - $stub}] \
        [expr {$x + $stub}] [expr {$y_strap_hi + $stub}]
}

# ---- PMOS wiring -------------------------------------------------------------
set bottom [expr {$y_pmos - $half_p}]
set top    [expr {$y_pmos + $half_p}]

# pc gate bus and PS6 diode
set bar_hi [expr {$bottom - 0.205}]
set bar_lo [expr {$bottom - 0.635}]
rect metal1 $xmin $bar_lo [expr {6 * $pitch + $gate}] $bar_hi
rect metal1 [expr {$pitch - $sd_out}] $bar_hi [expr {$pitch - $sd_in}] $bottom

# pg gate bus to the right edge
rect metal1 [expr {7 * $pitch - $gate}] $bar_lo $xmax $bar_hi

# neighbours in one stack
foreach slot {1 2 3 4 5 7} {
    set x [expr {$slot * $pitch}]
    rect metal1 [expr {$x + $sd_in}] $bottom [expr {$x + $pitch - $sd_in}] $top
}

# sources on VDD
foreach slot {6 8} {
    set x [expr {$slot * $pitch + $sd_mid}]
    rect metal1 [expr {$x - $stub}] [expr {$top - $stub}] \
        [expr {$x + $stub}] [expr {$y_vdd + $rail}]
}

# dummies on VDD
foreach slot {0 9} {
    set x [expr {$slot * $pitch}]
    rect metal1 [expr {$x - $sd_out}] [expr {$top - $stub}] \
        [expr {$x + $sd_out}] [expr {$y_vdd + $rail}]
}

# ---- rows joined -------------------------------------------------------------
# NL1 drain up to the pc bus
set x [expr {$pitch - $sd_mid}]
set y_bar [expr {($bar_lo + $bar_hi) / 2}]
rect metal1 [expr {$x - $stub}] [expr {$y_upper - $stub}] \
    [expr {$x + $stub}] [expr {$y_upper + $stub}]
via1 $x $y_upper
via1 $x $y_bar
rect metal2 [expr {$x - $stub}] [expr {$y_upper - $stub}] \
    [expr {$x + $stub}] [expr {$y_bar + $stub}]

# PBb drain down to the upper nc bus
set x [expr {7 * $pitch - $sd_mid}]
set y_bus [expr {($upper_bus_lo + $upper_bus_hi) / 2}]
rect metal1 [expr {$x - $stub}] [expr {$y_pmos - $stub}] \
    [expr {$x + $stub}] [expr {$y_pmos + $stub}]
via1 $x $y_pmos
via1 $x $y_bus
rect metal2 [expr {$x - $stub}] [expr {$y_bus - $stub}] \
    [expr {$x + $stub}] [expr {$y_pmos + $stub}]

# pc and pg down the block's ends to their ports
set port_lo [expr {$y_port - 0.215}]
set port_hi [expr {$y_port + 0.215}]
rect metal1 $xmin $port_lo [expr {$xmin + 2 * $stub}] $bar_hi
rect metal1 $xmin $port_lo [expr {$xmin + 1}] $port_hi
rect metal1 [expr {$xmax - 2 * $stub}] $port_lo $xmax $bar_hi
rect metal1 [expr {$xmax - 1}] $port_lo $xmax $port_hi

# ---- ports -------------------------------------------------------------------
pin VDD $xmin [expr {$y_vdd - $rail}] [expr {$xmin + 1}] [expr {$y_vdd + $rail}]
pin VSS $xmin [expr {$y_vss - $rail}] [expr {$xmin + 1}] [expr {$y_vss + $rail}]
pin pg  [expr {$xmax - 1}] $port_lo $xmax $port_hi
pin pc  $xmin $port_lo [expr {$xmin + 1}] $port_hi
pin nc  $xmin $bus_lo [expr {$xmin + 1}] $bus_hi

# ---- output ------------------------------------------------------------------
gds write spuribias_cascode.gds
quit -noprompt
