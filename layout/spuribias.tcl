# =============================================================================
# spuribias.tcl    top level, the four drawn blocks joined
# =============================================================================

drc off
foreach block {core startup cascode outputs} {
    gds read spuribias_$block.gds
}
load spuribias

# ---- helpers -----------------------------------------------------------------
# Reading the leaf GDS files can refine Magic's internal grid, so every
# coordinate in um goes through i, and every box read back through u.
proc i {x} { return [expr {round($x / [magic::i2u 1])}]i }
proc u {x} { return [expr {$x * [magic::i2u 1]}] }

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

proc via1 {x y} { square $x $y 0.13; sky130::via1_draw }
proc via2 {x y} { square $x $y 0.14; sky130::via2_draw }
proc stack {x y} { via1 $x $y; via2 $x $y }

# outline of a block in its own um, from its cell's bounding box
proc outline {cell} {
    load $cell
    select top cell
    set box [box values]
    load spuribias
    return [lmap value $box { u $value }]
}

# centre of a labelled pin in the block's own um
proc pin {cell name} {
    load $cell
    box values 0i 0i 1i 1i
    findlabel $name
    lassign [box values] x1 y1 x2 y2
    load spuribias
    return [list [u [expr {($x1 + $x2) / 2.0}]] [u [expr {($y1 + $y2) / 2.0}]]]
}

proc place {cell name x y} {
    box values [i $x] [i $y] [i $x] [i $y]
    getcell $cell child 0 0
    identify $name
    select clear
}

proc terminal {name layer x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    paint $layer
    label $name c $layer
    port make
}

# ---- blocks --------------------------------------------------------------------
# The core sits at the origin, with P1 at the middle of its top row. The
# outputs block stands to its right, XPL on its left side, and the bias nets
# run in a channel above both, under the start-up and the cascode bias.
lassign [outline spuribias_core]    core_x1    core_y1    core_x2    core_y2
lassign [outline spuribias_startup] start_x1   start_y1   start_x2   start_y2
lassign [outline spuribias_cascode] casc_x1    casc_y1    casc_x2    casc_y2
lassign [outline spuribias_outputs] out_x1     out_y1     out_x2     out_y2

set left     0.3      ;# left edge of every block
set spacing  2.0      ;# between rows of blocks
set pitch    1.0      ;# channel tracks and risers

# The outputs block ends at the IP's right edge, with the output pins on it,
# and keeps its VSS rail level with the core's.
set riser_right [expr {$left - $casc_x1 + $casc_x2 + 1.0}]
set core_vss [lindex [pin spuribias_core VSS] 1]
set out_vss  [pin spuribias_outputs VSS]
set out_dx   [expr {$riser_right + 0.2 - $out_x2}]
set out_dy   [expr {$core_vss - [lindex $out_vss 1]}]
place spuribias_core    xcore    0 0
place spuribias_outputs xoutputs $out_dx $out_dy

# channel tracks above the taller of the two
set top_low [expr {max($core_y2, $out_y2 + $out_dy)}]
set track_y [expr {$top_low + $spacing}]
foreach net {pg pc nc n3g} {
    set track($net) $track_y
    set track_y [expr {$track_y + $pitch}]
}
set channel_top [expr {$track_y + $spacing - $pitch}]

set start_dx [expr {$left - $start_x1}]
set start_dy [expr {$channel_top - $start_y1}]
place spuribias_startup xstartup $start_dx $start_dy
set casc_dx  [expr {$left - $casc_x1}]
set casc_dy  [expr {$start_dy + $start_y2 + $spacing - $casc_y1}]
place spuribias_cascode xcascode $casc_dx $casc_dy
set ip_top   [expr {$casc_dy + $casc_y2}]

# ---- risers and rails on the left ------------------------------------------------
# Pins on the left edges reach metal3 risers by metal2 stubs, and the rails
# reach two metal2 straps by metal1 stubs.
set riser(n3g) -1.0
set riser(nc)  -2.0
set riser(pc)  -3.0
set riser(pg)  -4.0
set strap(VDD) -6.0
set strap(VSS) -8.0
set ip_bottom  0.0

proc riser_stub {net y x_pin} {
    global riser reach
    hwire metal2 [expr {$riser($net) - 0.15}] $x_pin $y 0.15
    via2 $riser($net) $y
    lappend reach($net) $y
}

proc rail_stub {net y half} {
    global strap reach left
    hwire metal1 [expr {$strap($net) - 0.5}] [expr {$left + 1.0}] $y $half
    via1 $strap($net) $y
    lappend reach($net) $y
}

foreach net {VDD VSS nc pc pg n3g} { set reach($net) {} }

# block rails
foreach {cell dx dy} [list spuribias_core 0 0 \
                           spuribias_startup $start_dx $start_dy \
                           spuribias_cascode $casc_dx $casc_dy] {
    foreach net {VDD VSS} {
        rail_stub $net [expr {[lindex [pin $cell $net] 1] + $dy}] 0.3
    }
}

# start-up pins on metal3, dropped to metal2 inside the block's left edge
foreach net {pg n3g pc} {
    lassign [pin spuribias_startup $net] x y
    set x [expr {$left + 0.4}]
    set y [expr {$y + $start_dy}]
    via2 $x $y
    riser_stub $net $y $x
}

# cascode bias pins on metal1, carried out of the block first
foreach net {pc nc} {
    set y [expr {[lindex [pin spuribias_cascode $net] 1] + $casc_dy}]
    hwire metal1 -0.6 [expr {$left + 0.6}] $y 0.2
    via1 -0.6 $y
    riser_stub $net $y -0.6
}

# ---- channel -----------------------------------------------------------------
foreach net {nc pc pg n3g} {
    via2 $riser($net) $track($net)
    lappend reach($net) $track($net)
}

# core pins: metal3 trunks up to their tracks
foreach net {nc pc pg n3g} { set channel_end($net) 0 }
foreach net {pc pg n3g} {
    set x [lindex [pin spuribias_core $net] 0]
    vwire metal3 $x [expr {$core_y2 - 0.3}] [expr {$track($net) + 0.2}] 0.2
    via2 $x $track($net)
    set channel_end($net) [expr {max($channel_end($net), $x)}]
}

# outputs block pins on its top edge: pg and pc on metal2, lifted to metal3
# above the block, nc already on metal3
set out_top [expr {$out_y2 + $out_dy}]
foreach net {pg pc nc} {
    set x [expr {[lindex [pin spuribias_outputs $net] 0] + $out_dx}]
    set y [expr {$out_top + 0.5}]
    if {$net eq "nc"} {
        vwire metal3 $x [expr {$out_top - 0.4}] [expr {$track($net) + 0.2}] 0.2
    } else {
        vwire metal2 $x [expr {$out_top - 0.4}] [expr {$y + 0.2}] 0.15
        via2 $x $y
        vwire metal3 $x [expr {$y - 0.2}] [expr {$track($net) + 0.2}] 0.2
    }
    via2 $x $track($net)
    set channel_end($net) [expr {max($channel_end($net), $x)}]
}

# cascode bias pg pin on its right end, down a riser of its own
set y [expr {[lindex [pin spuribias_cascode pg] 1] + $casc_dy}]
set x_right $riser_right
hwire metal1 [expr {$casc_dx + $casc_x2 - 0.6}] [expr {$x_right + 0.2}] $y 0.2
via1 $x_right $y
via2 $x_right $y
vwire metal3 $x_right [expr {$track(pg) - 0.2}] [expr {$y + 0.2}] 0.2
via2 $x_right $track(pg)
set channel_end(pg) [expr {max($channel_end(pg), $x_right)}]

foreach net {nc pc pg n3g} {
    hwire metal2 [expr {$riser($net) - 0.15}] [expr {$channel_end($net) + 0.15}] $track($net) 0.15
}

# ---- risers and straps -------------------------------------------------------------
foreach net {nc pc pg n3g} {
    set ys [lsort -real $reach($net)]
    vwire metal3 $riser($net) [expr {[lindex $ys 0] - 0.2}] [expr {[lindex $ys end] + 0.2}] 0.2
}
foreach net {VDD VSS} {
    vwire metal2 $strap($net) $ip_bottom $ip_top 0.5
}

# ---- outputs block rails -------------------------------------------------------
# VSS level with the core's rail, VDD from the core's rail up to the block's
set core_vdd [lindex [pin spuribias_core VDD] 1]
set out_vdd  [expr {[lindex [pin spuribias_outputs VDD] 1] + $out_dy}]
set x_bend   [expr {($core_x2 + $out_dx) / 2.0}]
hwire metal1 [expr {$core_x2 - 0.5}] [expr {$out_dx + 1.0}] $core_vss 0.3
hwire metal1 [expr {$core_x2 - 0.5}] [expr {$x_bend + 0.5}] $core_vdd 0.3
vwire metal1 $x_bend [expr {$core_vdd - 0.3}] [expr {$out_vdd + 0.3}] 0.5
hwire metal1 [expr {$x_bend - 0.5}] [expr {$out_dx + 1.0}] $out_vdd 0.3

# ---- channel well ----------------------------------------------------------------
# pg and pc run over n-well, which overlaps the outputs block's well under
# its VDD rail. Over bare substrate the 300 um of pg track would add to its
# capacitance to VSS, which sets the loop's supply hump.
set ip_right [expr {$out_dx + $out_x2}]
area [expr {$riser(pg) - 0.5}] [expr {$out_top - 0.4}] $ip_right [expr {$track(pc) + 0.5}]
paint nwell

# ---- ports ---------------------------------------------------------------------
terminal VDD metal2 [expr {$strap(VDD) - 0.5}] [expr {$ip_top - 1.0}] [expr {$strap(VDD) + 0.5}] $ip_top
terminal VSS metal2 [expr {$strap(VSS) - 0.5}] $ip_bottom [expr {$strap(VSS) + 0.5}] [expr {$ip_bottom + 1.0}]

# outputs on the right edge, trim lines on the bottom edge, all metal2
foreach net {isnk0 isnk1 isnk2 isnk3 isrc0 isrc1} {
    set y [expr {[lindex [pin spuribias_outputs $net] 1] + $out_dy}]
    terminal $net metal2 [expr {$ip_right - 0.6}] [expr {$y - 0.14}] $ip_right [expr {$y + 0.14}]
}
foreach net {tn0 tn1 tn2 tn3 tn4 tn5 tn6} {
    set x [expr {[lindex [pin spuribias_outputs $net] 0] + $out_dx}]
    terminal $net metal2 [expr {$x - 0.14}] $ip_bottom [expr {$x + 0.14}] [expr {$out_dy + 0.6}]
}

# ---- net labels ----------------------------------------------------------------
# the bias nets in the channel, and the N4 drain that the law bench reads
foreach net {nc pc pg n3g} {
    area [expr {$riser($net) + 0.5}] [expr {$track($net) - 0.15}] \
         [expr {$riser($net) + 0.8}] [expr {$track($net) + 0.15}]
    label $net c metal2
}
set vs_trunk [expr {[lindex [pin spuribias_core pc] 0] - 4.0}]
wire metal3 [expr {$vs_trunk - 0.2}] 20.0 [expr {$vs_trunk + 0.2}] 20.6
area [expr {$vs_trunk - 0.2}] 20.0 [expr {$vs_trunk + 0.2}] 20.6
label vs c metal3

# ---- output ------------------------------------------------------------------
gds write spuribias.gds
quit -noprompt
