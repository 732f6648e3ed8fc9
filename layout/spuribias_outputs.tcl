# =============================================================================
# spuribias_outputs.tcl    layout of the trimmed leg, mirrors and filters
# =============================================================================

drc off
load spuribias_outputs

# ---- helpers -----------------------------------------------------------------
proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x0 y0 x1 y1} {
    box values [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] \
        [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
    paint $layer
}

proc hwire {layer x0 x1 y half} {
    rect $layer $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]
}

proc vwire {layer x y0 y1 half} {
    rect $layer [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
}

# Via pads run along the strip they land on: "v" for a source or drain strip
# of an upright device, "h" for a gate bar or a strip of a turned device.
proc via1 {x y {run v}} {
    set cut [list [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]]
    rect via1 {*}$cut
    if {$run eq "v"} {
        rect metal1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    } else {
        rect metal1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    }
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
}

proc via2 {x y} {
    box values [um [expr {$x - 0.14}]] [um [expr {$y - 0.14}]] \
        [um [expr {$x + 0.14}]] [um [expr {$y + 0.14}]]
    sky130::via2_draw
}

proc via3 {x y} {
    box values [um [expr {$x - 0.16}]] [um [expr {$y - 0.16}]] \
        [um [expr {$x + 0.16}]] [um [expr {$y + 0.16}]]
    sky130::via3_draw
}

proc mcon {x0 x1 y} {
    box values [um $x0] [um [expr {$y - 0.085}]] [um $x1] [um [expr {$y + 0.085}]]
    sky130::mcon_draw
}

# tap strip along the box
proc tap {kind x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    if {$kind eq "p"} {
        sky130::subconn_draw
        return
    }
    set along [expr {$x1 - $x0 > $y1 - $y0 ? {e w} : {n s}}]
    paint nsc
    foreach side $along { box grow $side 0.08um }
    paint li
    foreach side $along { box grow $side 0.04um }
    paint nsd
}

proc htap {kind x0 x1 y} {
    tap $kind $x0 [expr {$y - 0.085}] $x1 [expr {$y + 0.085}]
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
# contact moves the channel off the origin. Devices are placed by the centre
# of their channel, after the turn.
proc channel {cell layer} {
    load $cell
    box values -100um -100um 100um 100um
    select clear
    select area $layer
    set bbox [select bbox]
    load spuribias_outputs
    return [list [magic::i2u [expr {([lindex $bbox 0] + [lindex $bbox 2]) / 2}]] \
                 [magic::i2u [expr {([lindex $bbox 1] + [lindex $bbox 3]) / 2}]]]
}

proc place {cell name x y {turn 0}} {
    global offset
    lassign $offset($cell) cx cy
    switch $turn {
        0  { set dx $cx;  set dy $cy }
        v  { set dx $cx;  set dy [expr {-$cy}] }
        90 { set dx $cy;  set dy [expr {-$cx}] }
    }
    box values 0 0 0 0
    set where [list child 0 0 parent [um [expr {$x - $dx}]] [um [expr {$y - $dy}]]]
    if {$turn eq "0"} {
        getcell $cell {*}$where
    } else {
        getcell $cell $turn {*}$where
    }
    identify $name
}

proc pin {name layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    label $name center $layer
    port make
}

# ---- device cells ------------------------------------------------------------
# gate contacts on one side
set cells {
    leg     pfet_01v8     5    15.56 pmos
    unit    pfet_01v8     2    4     pmos
    steer_p pfet_01v8     1    1     pmos
    steer_n nfet_01v8     1    1     nmos
    mirror  nfet_01v8     1    20    nmos
    ncasc   nfet_01v8     2    0.5   nmos
    source  pfet_01v8_lvt 1.5  20    pmoslvt
    pcasc   pfet_01v8     8    0.5   pmos
}
foreach {key type w l layer} $cells {
    set cell($key) [device sky130_fd_pr__$type w $w l $l nf 1 guard 0 topc 1 botc 0]
    set offset($cell($key)) [channel $cell($key) $layer]
}
set mim30 [device sky130_fd_pr__cap_mim_m3_1 w 30 l 30]
set mim20 [device sky130_fd_pr__cap_mim_m3_1 w 20 l 20]
set mim10 [device sky130_fd_pr__cap_mim_m3_1 w 10 l 10]
set offset($mim30) {0 0}
set offset($mim20) {0 0}
set offset($mim10) {0 0}

# ---- floorplan ---------------------------------------------------------------
# um from the lower left corner
set xmax     139.0
set y_vss    0.4      ;# VSS rail and p-tap, block bottom
set y_vdd    77.0     ;# VDD rail and n-tap, block top
set rail     0.4      ;# half width of the rails
set ytop     [expr {$y_vdd + $rail}]

# trimmed leg
set x_leg    9.5
set x_slot0  19.2     ;# first dummy unit
set pitch_u  2.9      ;# 2 um of diffusion, gate contact and poly spacing
set y_unit   71.3
set y_nbu    74.8     ;# nb over the unit drains, clear of the well and the rail
set y_ntrim  68.4     ;# n-tap between po and the steering PMOS
set y_sp     67.2     ;# steering PMOS
set y_nbl    65.4     ;# nb under the steering PMOS
set y_sn     64.0     ;# dump NMOS
set y_ptrim  63.0     ;# p-tap and VSS under the dump NMOS
set x_well   75.6     ;# n-well of the leg, right edge
set y_well0  66.45
set y_well1  74.0
set x_link   77.3     ;# nb between the two nb rows
set x_nc     81.0     ;# nc down to the sink cascodes
set x_nb     82.0     ;# nb down to the mirrors
set x_pc     83.3     ;# pc riser on metal3

# NMOS mirror rows, top down
set x_nb_b   95.54    ;# VSS-end unit of each pair
set x_nb_a   117.04   ;# drain-end unit
set x_ncasc  130.0
set y_nrows  {22.8 20.0 17.2 14.4 11.6 8.8 6.0 3.2}
set y_ptap_n 24.6
set y_nbrun  10.0     ;# nb across the mirror gates, between rows 4 and 5
set y_ncrun  1.7      ;# nc under the mirror rows
set x_ptap1  130.3    ;# p-taps end short of the n-well under the sinks
set x_swell  131.0    ;# n-well under the sink outputs
set y_swell  {2.0 27.0}
set x_neck   {133.0 136.0}
set x_pb     134.5    ;# pb up to the sources, over the n-well neck

# PMOS mirror rows, top down
set x_ps_a   95.54    ;# VDD-end unit
set x_ps_b   117.04
set x_pcasc  131.7
set y_prows  {74.3 71.5 68.7 65.9 63.1}
set x_pwell  84.3
set x_pwell1 136.45
set y_pwell  61.9
set x_isrc   137.45   ;# p-tap under the source outputs
set y_vddrun 58.5     ;# VDD from the pc filter plate to the VDD bar

# MIM filters, cell centres
set x_mim    {17.0 48.85}
set y_mim0   16.6
set y_mim1   44.2     ;# 20 um unit kept 1.7 um above the nb bus
set x_cnc    45.5
set x_cpc    69.5
set x_cpb    95.3
set y_bus    32.4     ;# nb top plates joined on metal4 between the rows
set y_ncap   56.0     ;# top plate stacks of nc and pb, 1.34 um over the units
set y_pcap   57.5
set x_drop   124.5    ;# nb from metal4 down to the mirrors
set y_drop   33.6

# Slots of the unit row: dummies at 0 and 19, code line k at code_slot(k).
# The switched units alternate about the centre in the order of the code, so
# a gradient along the row does not add up as the code rises.
array set code_slot {0 10 1 8 2 12 3 6 4 14 5 4 6 16}
proc slot_x {slot} {
    global x_slot0 pitch_u
    return [expr {$x_slot0 + $slot * $pitch_u}]
}

# =============================================================================
# Trimmed leg
# =============================================================================

# ---- XPL ---------------------------------------------------------------------
# upright like P1 in the core
place $cell(leg) XPL $x_leg $y_unit
set leg_bottom [expr {$y_unit - 2.5}]

# source to VDD over the n-tap
rect metal1 0.4 [expr {$y_well0 + 0.4}] [expr {$x_leg - 7.95}] $ytop

# pg up to the top edge
set y_pg [expr {$y_unit + 2.82}]
via1 $x_leg $y_pg h
vwire metal2 $x_leg $y_pg $ytop 0.13

# ---- unit row ----------------------------------------------------------------
# Every unit is turned with its gate contact on the right, sources at the
# bottom on po and drains at the top.
set names {}
for {set slot 0} {$slot < 20} {incr slot} { lappend names {} }
set k 0
foreach slot {1 2 3 5 7 9 11 13 15 17 18} {
    lset names $slot XPC$k
    incr k
}
foreach line [array names code_slot] {
    lset names $code_slot($line) XT${line}U
}
lset names 0  DU0
lset names 19 DU1

for {set slot 0} {$slot < 20} {incr slot} {
    place $cell(unit) [lindex $names $slot] [slot_x $slot] $y_unit 90
}

set strip_lo [expr {$y_unit - 2.26}]
set strip_hi [expr {$y_unit + 2.26}]
set u_first  [slot_x 1]
set u_last   [slot_x 18]

# po along the source strips
set po_lo [expr {$y_unit - 2.29}]
set po_hi [expr {$y_unit - 2.15}]
rect metal1 [expr {$u_first - 1.3}] $po_lo [expr {$u_last + 1.0}] $po_hi

# po around DU0 to XPL
set x_jog [expr {[slot_x 0] + 1.9}]
rect metal1 [expr {$x_leg + 7.81}] [expr {$po_lo - 0.56}] $x_jog [expr {$po_lo - 0.16}]
rect metal1 [expr {$x_jog - 0.3}] [expr {$po_lo - 0.56}] $x_jog $po_hi
rect metal1 [expr {$x_leg + 7.81}] [expr {$po_lo - 0.56}] [expr {$x_leg + 8.04}] $leg_bottom

# pc across the channels
hwire metal1 [expr {$u_first + 1.205}] [expr {$u_last + 1.435}] $y_unit 0.15

# nb over the drains
set x_nbu0 [expr {$u_first - 0.2}]
hwire metal1 $x_nbu0 [expr {$x_link + 0.2}] $y_nbu 0.15
for {set slot 1} {$slot <= 18} {incr slot} {
    if {[string match XPC* [lindex $names $slot]]} {
        set x [slot_x $slot]
        rect metal1 [expr {$x - 0.2}] [expr {$strip_hi - 0.23}] [expr {$x + 0.2}] [expr {$y_nbu + 0.15}]
    }
}

# dummies shorted to VDD
foreach slot {0 19} {
    set x [slot_x $slot]
    rect metal1 [expr {$x - 1.0}] $strip_lo [expr {$x + 1.435}] $strip_hi
}
rect metal1 [expr {[slot_x 0] - 1.0}] $strip_hi [expr {[slot_x 0] + 0.6}] $ytop

# DU1 over nb on metal2
set x [slot_x 19]
via1 $x [expr {$strip_hi - 0.4}]
vwire metal2 $x [expr {$strip_hi - 0.4}] $y_vdd 0.13
via1 $x $y_vdd

# nb link right of DU1
vwire metal1 $x_link [expr {$y_nbl - 0.15}] [expr {$y_nbu + 0.15}] 0.2

# ---- steering pairs ----------------------------------------------------------
# Each pair stands under its unit: the unit drain comes down on metal2 to the
# PMOS source and the NMOS drain, and the code line rises to both gates.
foreach line [lsort [array names code_slot]] {
    set x [slot_x $code_slot($line)]
    set c [expr {$x + 0.645}]
    place $cell(steer_p) XT${line}SP $c $y_sp
    place $cell(steer_n) XT${line}SN $c $y_sn

    # unit drain x
    via1 $x [expr {$strip_hi - 0.115}] h
    via1 $x $y_sp
    via1 $x $y_sn
    vwire metal2 $x $y_sn [expr {$strip_hi - 0.115}] 0.15

    # nb and VSS ends
    rect metal1 [expr {$x + 1.175}] [expr {$y_nbl - 0.15}] [expr {$x + 1.405}] $y_sp
    rect metal1 [expr {$x + 1.175}] [expr {$y_ptrim - 0.25}] [expr {$x + 1.405}] $y_sn

    # code line to both gates
    set y_gp [expr {$y_sp + 0.82}]
    set y_gn [expr {$y_sn + 0.775}]
    via1 $c $y_gp h
    via1 $c $y_gn h
    vwire metal2 $c 0 $y_gp 0.13
    pin tn$line metal2 [expr {$c - 0.13}] 0 [expr {$c + 0.13}] 1.0
}

# nb under the steering row
set x_sp_first [expr {[slot_x $code_slot(5)] + 1.175}]
hwire metal1 $x_sp_first [expr {$x_nb + 0.2}] $y_nbl 0.15

# ---- n-well, taps and VSS of the leg -----------------------------------------
# The well stops just past the diffusion, so both nb rows run over the
# substrate: nb is held against VSS, and any capacitance to VDD would carry
# supply ripple into it. The n-tap lies between po and the steering row.
rect nwell 0.3 $y_well0 $x_well $y_well1
tap n 0.515 [expr {$y_well0 + 0.35}] 0.685 [expr {$y_well1 - 0.3}]
box values [um 0.515] [um [expr {$y_well0 + 0.55}]] [um 0.685] [um [expr {$y_well1 - 0.5}]]
sky130::mcon_draw
htap n 0.6 [expr {$x_well - 0.5}] $y_ntrim

htap p 0.5 [expr {$x_well + 0.4}] $y_ptrim
mcon 1.0 [expr {$x_well - 0.1}] $y_ptrim
hwire metal1 0 [expr {$x_well + 0.4}] $y_ptrim 0.25

# VSS down the left edge
rect metal1 0 0 0.8 [expr {$y_ptrim + 0.25}]

# =============================================================================
# NMOS mirror
# =============================================================================

# ---- units -------------------------------------------------------------------
# Pairs in rows, VSS end on the left. Rows 3 and 4 cross the reference and the
# leg into the PMOS reference, so both centroids fall on the centre. Rows 4 to
# 7 are mirrored top to bottom, which keeps their gate contacts out of the
# crossing and leaves the current direction as in the rows above.
set nrow {
    {DN0a DN0b} {XNS0b XNS0a} {XNS1b XNS1a} {XNRb XNLa}
    {XNLb XNRa} {XNS2b XNS2a} {XNS3b XNS3a} {DN1a DN1b}
}
set row 0
foreach pair $nrow y $y_nrows {
    set turn [expr {$row < 4 ? "0" : "v"}]
    place $cell(mirror) [lindex $pair 0] $x_nb_b $y $turn
    place $cell(mirror) [lindex $pair 1] $x_nb_a $y $turn
    incr row
}
proc nrow_y {row} {
    global y_nrows
    return [lindex $y_nrows $row]
}

# ---- cascodes ----------------------------------------------------------------
set ncasc_names {{} XNSC0 XNSC1 XNLC XNRC XNSC2 XNSC3}
for {set row 1} {$row <= 6} {incr row} {
    set turn [expr {$row < 4 ? "0" : "v"}]
    place $cell(ncasc) [lindex $ncasc_names $row] $x_ncasc [nrow_y $row] $turn
}

# ---- wiring ------------------------------------------------------------------
set x_vss_n [expr {$x_nb_b - 10.46}]
vwire metal1 $x_vss_n 0 $y_ptap_n 0.2

# dummies on VSS
foreach row {0 7} {
    set y [nrow_y $row]
    set lo [expr {$row == 0 ? $y - 0.5 : $y - 0.89}]
    set hi [expr {$row == 0 ? $y + 0.89 : $y + 0.5}]
    rect metal1 [expr {$x_nb_b - 10.26}] $lo [expr {$x_nb_a + 10.26}] $hi
}

# pairs joined in the middle
foreach row {1 2 5 6} {
    set y [nrow_y $row]
    rect metal1 [expr {$x_nb_b + 10.03}] [expr {$y - 0.5}] [expr {$x_nb_a - 10.03}] [expr {$y + 0.5}]
}

# crossed pairs: NRm on metal1, NLm on metal2
set x_in_b [expr {$x_nb_b + 10.145}]
set x_in_a [expr {$x_nb_a - 10.145}]
set y3 [nrow_y 3]
set y4 [nrow_y 4]
set y_cross [expr {($y3 + $y4) / 2}]
vwire metal1 $x_in_b $y_cross [expr {$y3 - 0.5}] 0.115
hwire metal1 [expr {$x_in_b - 0.115}] [expr {$x_in_a + 0.115}] $y_cross 0.115
vwire metal1 $x_in_a [expr {$y4 + 0.5}] $y_cross 0.115
via1 $x_in_a [expr {$y3 - 0.2}]
via1 $x_in_b [expr {$y4 + 0.2}]
vwire metal2 $x_in_a $y_cross [expr {$y3 - 0.2}] 0.13
hwire metal2 [expr {$x_in_b - 0.13}] [expr {$x_in_a + 0.13}] $y_cross 0.13
vwire metal2 $x_in_b [expr {$y4 + 0.2}] $y_cross 0.13

# drain ends to the cascodes
for {set row 1} {$row <= 6} {incr row} {
    set y [nrow_y $row]
    rect metal1 [expr {$x_nb_a + 10.03}] [expr {$y - 0.15}] [expr {$x_ncasc - 0.28}] [expr {$y + 0.15}]
}

# nb gate spines
foreach x [list $x_nb_b $x_nb_a] {
    vwire metal1 $x [expr {[nrow_y 6] - 0.89}] [expr {[nrow_y 1] + 0.89}] 0.15
    via1 $x $y_nbrun
}

# nc spine, fed from below
vwire metal1 $x_ncasc [expr {$y_ncrun - 0.18}] [expr {[nrow_y 1] + 1.39}] 0.1
via1 $x_ncasc $y_ncrun

# sink outputs
set x_drain [expr {$x_ncasc + 0.395}]
foreach row {1 2 5 6} name {isnk0 isnk1 isnk2 isnk3} {
    set y [nrow_y $row]
    via1 $x_drain $y
    hwire metal2 [expr {$x_drain - 0.13}] $xmax $y 0.13
    pin $name metal2 [expr {$xmax - 1.0}] [expr {$y - 0.13}] $xmax [expr {$y + 0.13}]
}

# NLC to pb, NRC to nb
via1 $x_drain $y3
hwire metal2 [expr {$x_drain - 0.13}] [expr {$x_pb + 0.14}] $y3 0.13
via2 $x_pb $y3
set y_nrc [expr {$y4 - 0.65}]
via1 $x_drain $y_nrc
vwire metal2 $x_drain $y_nbrun $y_nrc 0.13
hwire metal2 [expr {$x_nb - 0.13}] [expr {$x_drain + 0.13}] $y_nbrun 0.13

# ---- taps --------------------------------------------------------------------
htap p [expr {$x_vss_n + 0.1}] $x_ptap1 $y_ptap_n
mcon [expr {$x_vss_n + 0.3}] [expr {$x_ptap1 - 0.3}] $y_ptap_n
hwire metal1 [expr {$x_vss_n - 0.2}] $x_ptap1 $y_ptap_n 0.25

# n-well under the sink outputs
lassign $y_swell y0 y1
rect nwell $x_swell $y0 $xmax $y1
rect nwell [lindex $x_neck 0] [expr {$y1 - 1.0}] [lindex $x_neck 1] [expr {$y_pwell + 0.2}]

# =============================================================================
# PMOS mirror
# =============================================================================

# ---- units -------------------------------------------------------------------
# reference between the sources
set prow {
    {DP0a DP0b} {XPS0a XPS0b} {XPRa XPRb} {XPS1a XPS1b} {DP1a DP1b}
}
foreach pair $prow y $y_prows {
    place $cell(source) [lindex $pair 0] $x_ps_a $y
    place $cell(source) [lindex $pair 1] $x_ps_b $y
}
proc prow_y {row} {
    global y_prows
    return [lindex $y_prows $row]
}

# ---- cascodes ----------------------------------------------------------------
# turned, gate contact on the right; the source output of row 3 leaves from
# the bottom strip, so the pc spine stays between the two outputs
foreach row {1 2 3} name {XPSC0 XPRC XPSC1} {
    place $cell(pcasc) $name $x_pcasc [prow_y $row] 90
}

# ---- wiring ------------------------------------------------------------------
set x_vdd_p [expr {$x_ps_a - 10.46}]
vwire metal1 $x_vdd_p [expr {$y_vddrun - 0.2}] $ytop 0.2

# dummies on VDD
foreach row {0 4} {
    set y [prow_y $row]
    set hi [expr {$row == 0 ? $ytop : $y + 1.185}]
    rect metal1 [expr {$x_ps_a - 10.26}] [expr {$y - 0.75}] [expr {$x_ps_b + 10.26}] $hi
}

# pairs joined in the middle
foreach row {1 2 3} {
    set y [prow_y $row]
    rect metal1 [expr {$x_ps_a + 10.03}] [expr {$y - 0.75}] [expr {$x_ps_b - 10.03}] [expr {$y + 0.75}]
}

# drain ends to the cascodes
foreach row {1 2 3} side {-1 -1 1} {
    set y [expr {[prow_y $row] + $side * 0.395}]
    hwire metal1 [expr {$x_ps_b + 10.03}] [expr {$x_pcasc - 3.5}] $y 0.115
}

# pb spines and XPRC drain
set y_pbrun [expr {[prow_y 2] + 0.395}]
foreach x [list $x_ps_a $x_ps_b] {
    vwire metal1 $x [expr {[prow_y 3] + 0.955}] [expr {[prow_y 1] + 1.185}] 0.15
    via1 $x $y_pbrun
}
via1 $x_pb $y_pbrun h
via2 $x_pb $y_pbrun
hwire metal2 [expr {$x_cpb - 0.14}] [expr {$x_pb + 0.14}] $y_pbrun 0.13
vwire metal3 $x_pb [nrow_y 3] $y_pbrun 0.2

# pc spine on the cascode gates
set x_spine [expr {$x_pcasc + 4.32}]
vwire metal1 $x_spine [expr {[prow_y 3] - 0.23}] [expr {[prow_y 1] + 0.23}] 0.115
set y_pcrun [expr {([prow_y 2] + [prow_y 3]) / 2}]
via1 $x_spine $y_pcrun

# source outputs
set x_out [expr {$x_pcasc + 3.6}]
foreach row {1 3} side {1 -1} name {isrc0 isrc1} {
    set y [expr {[prow_y $row] + $side * 0.395}]
    via1 $x_out $y h
    hwire metal2 [expr {$x_out - 0.18}] $xmax $y 0.13
    pin $name metal2 [expr {$xmax - 1.0}] [expr {$y - 0.13}] $xmax [expr {$y + 0.13}]
}

# ---- well and taps -----------------------------------------------------------
# n-tap under the whole VDD rail
rect nwell $x_pwell $y_pwell $x_pwell1 [expr {$y_vdd + 0.265}]
rect nwell 0.3 [expr {$y_vdd - 0.6}] $x_pwell [expr {$y_vdd + 0.265}]
htap n 0.6 [expr {$x_pwell1 - 0.4}] $y_vdd
mcon 1.0 [expr {$x_pwell1 - 0.6}] $y_vdd

# p-tap under the source outputs
tap p [expr {$x_isrc - 0.085}] [expr {[prow_y 3] - 1.2}] [expr {$x_isrc + 0.085}] [expr {[prow_y 1] + 1.2}]

# =============================================================================
# Filters
# =============================================================================

# filter units
foreach x $x_mim k {1 2} {
    place $mim30 XCnb$k $x $y_mim0
}
place $mim10 XCnc $x_cnc $y_mim1
place $mim10 XCpc $x_cpc $y_mim1
place $mim20 XCpb $x_cpb $y_mim1

# nb plates joined on metal4
hwire metal4 [expr {[lindex $x_mim 0] - 0.3}] [expr {$x_drop + 0.2}] $y_bus 0.25
foreach x $x_mim {
    vwire metal4 $x [expr {$y_mim0 + 14.7}] $y_bus 0.3
}
vwire metal4 $x_drop $y_bus [expr {$y_drop + 0.2}] 0.2
via3 $x_drop $y_drop
via2 $x_drop $y_drop
rect metal3 [expr {$x_drop - 0.3}] [expr {$y_drop - 0.3}] [expr {$x_drop + 0.3}] [expr {$y_drop + 0.3}]
vwire metal2 $x_drop $y_nbrun $y_drop 0.13

# VSS plates merged and tied
set y_gap_lo [expr {$y_mim0 + 15.1}]
set y_gap_hi [expr {$y_mim1 - 5.1}]
rect metal3 [expr {$x_cnc - 1.0}] $y_gap_lo [expr {$x_cnc + 1.0}] $y_gap_hi
rect metal3 0.2 9.6 [expr {[lindex $x_mim 0] - 15.8}] 10.4
via2 0.55 10.0
via1 0.55 10.0

# VDD plates of pb and pc
set x_vddtie [expr {$x_cpb + 10.1}]
via2 $x_vddtie [expr {$y_mim1 + 9.3}]
vwire metal2 $x_vddtie [expr {$y_mim1 + 9.3}] [prow_y 4] 0.14
via1 $x_vddtie [prow_y 4]
set x_vddtie [expr {$x_cpc + 5.1}]
via2 $x_vddtie [expr {$y_mim1 + 4.4}]
via1 $x_vddtie [expr {$y_mim1 + 4.4}]
vwire metal1 $x_vddtie [expr {$y_mim1 + 4.2}] [expr {$y_vddrun + 0.2}] 0.2
hwire metal1 [expr {$x_vddtie - 0.2}] $x_vdd_p $y_vddrun 0.2

# top plates to their nets
foreach x [list $x_cnc $x_cpc $x_cpb] y [list $y_ncap $y_pcap $y_ncap] half {4.7 4.7 9.7} {
    vwire metal4 $x [expr {$y_mim1 + $half}] [expr {$y + 0.2}] 0.2
    via3 $x $y
}
hwire metal3 [expr {$x_cnc - 0.2}] [expr {$x_nc + 0.2}] $y_ncap 0.2
via2 $x_nc $y_ncap
vwire metal3 $x_cpb [expr {$y_ncap - 0.2}] [expr {$y_pbrun + 0.2}] 0.2
via2 $x_cpb $y_pbrun

# =============================================================================
# Bias routes
# =============================================================================

# nb down to the mirrors
via1 $x_nb $y_nbl h
vwire metal2 $x_nb [expr {$y_nbrun - 0.13}] $y_nbl 0.13

# nc from the top edge
set x_ncpin 58.9
vwire metal3 $x_ncpin [expr {$y_nbu - 0.2}] $ytop 0.2
hwire metal3 [expr {$x_ncpin - 0.2}] [expr {$x_nc + 0.2}] $y_nbu 0.2
via2 $x_nc $y_nbu
vwire metal2 $x_nc [expr {$y_ncrun - 0.13}] $y_nbu 0.13
hwire metal2 [expr {$x_nc - 0.13}] [expr {$x_ncasc + 0.13}] $y_ncrun 0.13

# pc to the cascodes and filter
set x_gate18 [expr {$u_last + 1.32}]
set y_pcleg  [expr {$y_unit - 1.3}]
via1 $x_gate18 $y_pcleg
via2 $x_gate18 $y_pcleg
hwire metal3 [expr {$x_gate18 - 0.19}] [expr {$x_pc + 0.2}] $y_pcleg 0.2
vwire metal3 $x_pc [expr {$y_pcap - 0.2}] [expr {$y_pcleg + 0.2}] 0.2
hwire metal3 [expr {$x_cpc - 0.2}] [expr {$x_pc + 0.2}] $y_pcap 0.2
via2 $x_pc $y_pcrun
hwire metal2 [expr {$x_pc - 0.14}] [expr {$x_spine + 0.13}] $y_pcrun 0.13

# pc pin
set x_pcpin [slot_x 13]
via1 $x_pcpin $y_unit h
vwire metal2 $x_pcpin $y_unit $ytop 0.13

# =============================================================================
# Rails and ports
# =============================================================================

# VSS along the bottom, VDD along the top
hwire metal1 0 $xmax $y_vss $rail
htap p 0.5 $x_ptap1 $y_vss
mcon 1.0 [expr {$x_ptap1 - 0.5}] $y_vss
hwire metal1 0 $xmax $y_vdd $rail

pin VDD metal1 0 [expr {$y_vdd - $rail}] 1.0 $ytop
pin VSS metal1 0 [expr {$y_vss - $rail}] 1.0 [expr {$y_vss + $rail}]
pin pg  metal2 [expr {$x_leg - 0.13}] [expr {$ytop - 0.5}] [expr {$x_leg + 0.13}] $ytop
pin pc  metal2 [expr {$x_pcpin - 0.13}] [expr {$ytop - 0.5}] [expr {$x_pcpin + 0.13}] $ytop
pin nc  metal3 [expr {$x_ncpin - 0.2}] [expr {$ytop - 0.5}] [expr {$x_ncpin + 0.2}] $ytop

# ---- output ------------------------------------------------------------------
gds write spuribias_outputs.gds
quit -noprompt
