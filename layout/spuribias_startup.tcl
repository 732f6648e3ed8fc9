# =============================================================================
# spuribias_startup.tcl    layout of the start-up latch and injector
# =============================================================================

drc off
load spuribias_startup

# ---- helpers -----------------------------------------------------------------
proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x0 y0 x1 y1} {
    box values [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] \
        [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
    paint $layer
}

proc via1 {x y} {
    box values [um [expr {$x - 0.13}]] [um [expr {$y - 0.13}]] \
        [um [expr {$x + 0.13}]] [um [expr {$y + 0.13}]]
    sky130::via1_draw
}

proc via2 {x y} {
    box values [um [expr {$x - 0.14}]] [um [expr {$y - 0.14}]] \
        [um [expr {$x + 0.14}]] [um [expr {$y + 0.14}]]
    sky130::via2_draw
}

proc mcon {x y} {
    box values [um [expr {$x - 0.085}]] [um [expr {$y - 0.085}]] \
        [um [expr {$x + 0.085}]] [um [expr {$y + 0.085}]]
    sky130::mcon_draw
}

proc device {kind args} {
    box values 0 0 0 0
    magic::gencell sky130::$kind seed {*}$args
    set cell [instance list celldef seed]
    select cell seed
    delete
    return $cell
}

# centre of a layer's area in a generated cell, in um
proc centre {cell layer} {
    load $cell
    box values -100um -100um 100um 100um
    select clear
    select area $layer
    set bbox [select bbox]
    load spuribias_startup
    return [magic::i2u [expr {([lindex $bbox 1] + [lindex $bbox 3]) / 2}]]
}

# Units are placed by their channel centre, which the generator moves off the
# origin when the gate contact is on one side only.
proc place {cell name x y} {
    global offset
    box values 0 0 0 0
    getcell $cell child 0 0 parent [um $x] [um [expr {$y - $offset($cell)}]]
    identify $name
}

proc pin {name layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    label $name center $layer
    port make
}

# m2 riser from a pin to an m3 track
proc riser {x y0 y1} {
    rect metal2 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] $y1
    via2 $x $y1
}

# ---- unit cells --------------------------------------------------------------
# gate contacts face the gap between the rows, dummies face their rail
set cells {
    inj      nfet_01v8     nmos    0.5 20   {topc 1 botc 0}
    inj_d    nfet_01v8     nmos    0.5 20   {topc 0 botc 1}
    sense    nfet_01v8     nmos    1   13.5 {topc 1 botc 0}
    sense_d  nfet_01v8     nmos    1   13.5 {topc 0 botc 1}
    ninv     nfet_01v8     nmos    0.5 1    {topc 1 botc 0}
    ncap     nfet_01v8     nmos    2   16   {topc 1 botc 0}
    string   pfet_01v8     pmos    0.5 20   {topc 0 botc 1}
    string_d pfet_01v8     pmos    0.5 20   {topc 1 botc 0}
    switch   pfet_01v8_lvt pmoslvt 2   4    {topc 0 botc 1}
    pinv     pfet_01v8     pmos    0.5 1    {topc 0 botc 1}
    pcap     pfet_01v8     pmos    2   2    {topc 0 botc 1}
    hold     pfet_01v8_hvt pmoshvt 0.5 16   {topc 0 botc 1}
}
foreach {key type layer w l contacts} $cells {
    set unit($key) [device sky130_fd_pr__$type w $w l $l nf 1 guard 0 {*}$contacts]
    set offset($unit($key)) [centre $unit($key) $layer]
    set gate($key) [expr {[centre $unit($key) polycont] - $offset($unit($key))}]
    set column($key) [expr {$l / 2.0 + 0.145}]
    set half($key) [expr {$w / 2.0}]
}

# ---- floorplan ---------------------------------------------------------------
# x of unit centres, y of channel centres and m3 tracks
set pitch_l  21.5     ;# L = 20 um units, 20.58 um of diffusion and a gap
set pitch_s  15.0     ;# L = 13.5 um units
set stub     0.2      ;# half width of m1 stubs
set y_vss    -3.0     ;# p-tap ring bottom, VSS rail
set y_wp     0.9
set y_pg     1.7
set y_n3g    2.5
set y_yb     2.5      ;# short, clear of the n3g track
set y_ptop   2.6      ;# p-tap ring top
set y_kick   3.3
set y_w      4.1
set y_well   4.1      ;# n-tap ring bottom
set y_y      4.9
set y_pc     5.7      ;# over the n-well, so that pc's track couples to VDD
set y_pmos   6.8
set y_vdd    9.8      ;# n-tap ring top, VDD rail
set rail     0.4      ;# half width of the rails
set x_ring0  -11.8
set x_ring1  275.9
set xmin     -12.4
set xmax     276.5

# ---- NMOS row ----------------------------------------------------------------
# injector pair and N3 copies, each between dummies, then the small devices
set x_inj    {0 21.5 43 64.5}
set x_sense  {83 98 113 128}
set x_inv1   139
set x_inva   143
set x_inv2   147
set x_ncaps  {158 176 194 212 230 248 266}
set x_pcap   158.0
set x_switch {123 129}

foreach name {DI0 MIb MIa DI1} x $x_inj {
    place $unit([expr {[string match D* $name] ? "inj_d" : "inj"}]) $name $x 0
}
foreach name {DS0 MSb MSa DS1} x $x_sense {
    place $unit([expr {[string match D* $name] ? "sense_d" : "sense"}]) $name $x 0
}
place $unit(ninv) IN1 $x_inv1 0
place $unit(ninv) INA $x_inva 0
place $unit(ninv) IN2 $x_inv2 0
foreach name {CWa CWb CWc CWd CWe CWf CWg} x $x_ncaps {
    place $unit(ncap) $name $x 0
}

# ---- PMOS row ----------------------------------------------------------------
# the hold and four string units, a dummy, then the two switch units,
# inverters and capacitor. The hold stands at the row's start, next to the pc
# pin, so that pc's track stays short.
set x_string {0 21.5 43 64.5 86 107.5}
set x_hold   [lindex $x_string 0]
place $unit(hold) IPC $x_hold $y_pmos
foreach name {MU1 MU2 MU3 MU4 DU1} x [lrange $x_string 1 end] {
    place $unit([expr {[string match D* $name] ? "string_d" : "string"}]) $name $x $y_pmos
}
foreach name {MWa MWb} x $x_switch {
    place $unit(switch) $name $x $y_pmos
}
place $unit(pinv)   IP1 $x_inv1 $y_pmos
place $unit(pinv)   IPA $x_inva $y_pmos
place $unit(pinv)   IP2 $x_inv2 $y_pmos
place $unit(pcap)   CY  $x_pcap $y_pmos

# ---- tap rings ---------------------------------------------------------------
box values [um $x_ring0] [um $y_vss] [um $x_ring1] [um $y_ptop]
sky130::subconn_guard_draw
box values [um $x_ring0] [um $y_well] [um $x_ring1] [um $y_vdd]
sky130::nwell_draw

# ---- rails -------------------------------------------------------------------
foreach y [list $y_vss $y_vdd] {
    rect metal1 $xmin [expr {$y - $rail}] $xmax [expr {$y + $rail}]
    box values [um [expr {$x_ring0 + 0.6}]] [um [expr {$y - 0.085}]] \
        [um [expr {$x_ring1 - 0.6}]] [um [expr {$y + 0.085}]]
    sky130::mcon_draw
}

# ---- NMOS wiring -------------------------------------------------------------
# dummies, gate, source and drain on VSS
foreach x [list [lindex $x_inj 0] [lindex $x_inj 3]] {
    set reach [expr {$column(inj) + 0.115}]
    rect metal1 [expr {$x - $reach}] [expr {$y_vss - $rail}] \
        [expr {$x + $reach}] [expr {$half(inj) - $stub}]
}
foreach x [list [lindex $x_sense 0] [lindex $x_sense 3]] {
    set reach [expr {$column(sense) + 0.115}]
    rect metal1 [expr {$x - $reach}] [expr {$y_vss - $rail}] \
        [expr {$x + $reach}] [expr {$half(sense) - $stub}]
}

# sources on VSS
foreach {x side key} [list [lindex $x_inj 1] -1 inj [lindex $x_sense 1] -1 sense \
                          $x_inv1 -1 ninv $x_inva -1 ninv $x_inv2 -1 ninv \
                          {*}[concat {*}[lmap x $x_ncaps {list $x -1 ncap $x 1 ncap}]]] {
    set xs [expr {$x + $side * $column($key)}]
    rect metal1 [expr {$xs - $stub}] [expr {$y_vss - $rail}] \
        [expr {$xs + $stub}] [expr {$stub - $half($key)}]
}

# series joints mi and ys
foreach {x pitch key} [list [lindex $x_inj 1] $pitch_l inj [lindex $x_sense 1] $pitch_s sense] {
    rect metal1 [expr {$x + $column($key) - 0.115}] [expr {-$half($key)}] \
        [expr {$x + $pitch - $column($key) + 0.115}] $half($key)
}

# gate buses, kick on the injector and n3g on the N3 copies
foreach {x pitch key} [list [lindex $x_inj 1] $pitch_l inj [lindex $x_sense 1] $pitch_s sense] {
    set l [expr {2 * ($column($key) - 0.145)}]
    rect metal1 [expr {$x - $l / 2 + 0.02}] [expr {$half($key) + 0.16}] \
        [expr {$x + $pitch + $l / 2 - 0.02}] [expr {$half($key) + 0.56}]
}
set y_bus_inj   [expr {$half(inj) + 0.36}]
set y_bus_sense [expr {$half(sense) + 0.36}]
set x_kick [expr {[lindex $x_inj 1] + $pitch_l / 2}]
set x_n3g  [expr {[lindex $x_sense 1] + $pitch_s / 2}]
via1  $x_kick $y_bus_inj
riser $x_kick $y_bus_inj $y_kick
via1  $x_n3g $y_bus_sense
riser $x_n3g $y_bus_sense $y_n3g

# injector drain on pg, N3 copy drain on y
set x_pg [expr {[lindex $x_inj 2] + $column(inj)}]
via1  $x_pg 0
riser $x_pg 0 $y_pg
set x_yn [expr {[lindex $x_sense 2] + $column(sense)}]
via1  $x_yn 0
riser $x_yn 0 $y_y

# capacitor gates on w
foreach x $x_ncaps {
    via1  $x $gate(ncap)
    riser $x $gate(ncap) $y_w
}

# ---- PMOS wiring -------------------------------------------------------------
# dummy, gate, source and drain on VDD
foreach x [list [lindex $x_string 5]] {
    set reach [expr {$column(string) + 0.115}]
    rect metal1 [expr {$x - $reach}] [expr {$y_pmos - $half(string) + $stub}] \
        [expr {$x + $reach}] [expr {$y_vdd + $rail}]
}

# sources on VDD
foreach {x side key} [list [lindex $x_switch 0] -1 switch [lindex $x_switch 1] -1 switch \
                          $x_inva -1 pinv $x_inv2 -1 pinv $x_hold -1 hold \
                          $x_pcap -1 pcap $x_pcap 1 pcap] {
    set xs [expr {$x + $side * $column($key)}]
    rect metal1 [expr {$xs - $stub}] [expr {$y_pmos + $half($key) - $stub}] \
        [expr {$xs + $stub}] [expr {$y_vdd + $rail}]
}

# series joints su1 to su3
foreach slot {1 2 3} {
    set x [lindex $x_string $slot]
    rect metal1 [expr {$x + $column(string) - 0.115}] [expr {$y_pmos - $half(string)}] \
        [expr {$x + $pitch_l - $column(string) + 0.115}] [expr {$y_pmos + $half(string)}]
}

# string gates on VSS through the p-tap ring top
set bar_hi [expr {$y_pmos - $half(string) - 0.205}]
set bar_lo [expr {$y_pmos - $half(string) - 0.635}]
set l [expr {2 * ($column(string) - 0.145)}]
rect metal1 [expr {[lindex $x_string 1] - $l / 2 + 0.02}] $bar_lo \
    [expr {[lindex $x_string 4] + $l / 2 - 0.02}] $bar_hi
foreach slot {1 4} {
    set x [lindex $x_string $slot]
    rect metal1 [expr {$x - $stub}] [expr {$y_ptop - 0.2}] [expr {$x + $stub}] $bar_lo
    mcon $x $y_ptop
}

# switch drains to the first string unit on su0, on m3 along the row
set x_su0a [expr {[lindex $x_string 1] - $column(string)}]
set x_su0b [expr {[lindex $x_switch 0] + $column(switch)}]
set x_su0c [expr {[lindex $x_switch 1] + $column(switch)}]
foreach x [list $x_su0a $x_su0b $x_su0c] {
    via1 $x $y_pmos
    via2 $x $y_pmos
}
rect metal3 [expr {$x_su0a - 0.19}] [expr {$y_pmos - 0.2}] [expr {$x_su0c + 0.19}] [expr {$y_pmos + 0.2}]

# switch gates on w, last string unit's drain on y
set y_gp [expr {$y_pmos + $gate(switch)}]
foreach x $x_switch {
    via1  $x $y_gp
    riser $x $y_gp $y_w
}
set x_yp [expr {[lindex $x_string 4] + $column(string)}]
via1  $x_yp $y_pmos
riser $x_yp $y_pmos $y_y

# capacitor gate on y
set y_gc [expr {$y_pmos + $gate(pcap)}]
via1  $x_pcap $y_gc
riser $x_pcap $y_gc $y_y

# hold gate on pc, drain to the first inverter's source on wp
set y_gh [expr {$y_pmos + $gate(hold)}]
via1  $x_hold $y_gh
riser $x_hold $y_gh $y_pc
set x_wpa [expr {$x_inv1 - $column(pinv)}]
set x_wpb [expr {$x_hold + $column(hold)}]
foreach x [list $x_wpa $x_wpb] {
    via1  $x $y_pmos
    riser $x $y_pmos $y_wp
}

# ---- inverters ---------------------------------------------------------------
# each NMOS and PMOS pair shares one gate riser and one drain riser
foreach {x gate_track drain_track} [list $x_inv1 $y_y $y_w $x_inva $y_y $y_yb \
                                          $x_inv2 $y_yb $y_kick] {
    set y_gn $gate(ninv)
    set y_gp [expr {$y_pmos + $gate(pinv)}]
    via1 $x $y_gn
    via1 $x $y_gp
    rect metal2 [expr {$x - 0.13}] $y_gn [expr {$x + 0.13}] $y_gp
    via2 $x $gate_track
    set xd [expr {$x + $column(ninv)}]
    via1 $xd 0
    via1 $xd $y_pmos
    rect metal2 [expr {$xd - 0.13}] 0 [expr {$xd + 0.13}] $y_pmos
    via2 $xd $drain_track
}

# ---- m3 tracks ---------------------------------------------------------------
foreach {y x0 x1} [list $y_pg $xmin $x_pg \
                       $y_n3g $xmin $x_n3g \
                       $y_w [lindex $x_switch 0] [lindex $x_ncaps end] \
                       $y_kick $x_kick [expr {$x_inv2 + $column(ninv)}] \
                       $y_yb [expr {$x_inva + $column(ninv)}] $x_inv2 \
                       $y_y $x_yp $x_pcap \
                       $y_pc $xmin $x_hold \
                       $y_wp $x_wpb $x_wpa] {
    rect metal3 [expr {$x0 - 0.19}] [expr {$y - 0.2}] [expr {$x1 + 0.19}] [expr {$y + 0.2}]
}

# ---- ports -------------------------------------------------------------------
pin VDD metal1 $xmin [expr {$y_vdd - $rail}] [expr {$xmin + 1}] [expr {$y_vdd + $rail}]
pin VSS metal1 $xmin [expr {$y_vss - $rail}] [expr {$xmin + 1}] [expr {$y_vss + $rail}]
pin pg  metal3 $xmin [expr {$y_pg - 0.2}] [expr {$xmin + 1}] [expr {$y_pg + 0.2}]
pin n3g metal3 $xmin [expr {$y_n3g - 0.2}] [expr {$xmin + 1}] [expr {$y_n3g + 0.2}]
pin pc  metal3 $xmin [expr {$y_pc - 0.2}] [expr {$xmin + 1}] [expr {$y_pc + 0.2}]

# ---- output ------------------------------------------------------------------
gds write spuribias_startup.gds
quit -noprompt
