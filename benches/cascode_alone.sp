* spuribias cascode bias block alone, headroom of a cascoded leg
* =============================================================================
* cascode_alone.sp    headroom that pc and nc leave a cascoded leg
* =============================================================================

.param vdd=1.8

* ---- supply ------------------------------------------------------------------
Vstim vstim 0 dc {vdd}
Rfeed vstim VDD 1

* ---- pg from a core-mirror diode ---------------------------------------------
* 100 nA drawn from the diode by a 1 GOhm Norton source
XPD  pg pg VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Ipg  pg 0 100n
Rpg  pg 0 1g

* ---- device ------------------------------------------------------------------
Xdut VDD 0 pg pc nc spuribias_cascode

* ---- reference leg as in the outputs -----------------------------------------
XPO  po  pg po_s VDD sky130_fd_pr__pfet_01v8 W=5 L=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPOC nb  pc po   VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNRC nb  nc xr   0   sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNRa xr  nb nr_m 0   sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNRb nr_m nb 0   0   sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Vpo  VDD po_s 0

.control
save pg pc nc nb xr i(vpo)
save @m.xpo.msky130_fd_pr__pfet_01v8[vds] @m.xpo.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xpoc.msky130_fd_pr__pfet_01v8[vds] @m.xpoc.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xnrc.msky130_fd_pr__nfet_01v8[vds] @m.xnrc.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xnra.msky130_fd_pr__nfet_01v8[vds] @m.xnra.msky130_fd_pr__nfet_01v8[vdsat]
op

* ---- bias points -------------------------------------------------------------
let pc_drop = v(pg) - v(pc)
let nc_level = v(nc)
let leg_na = i(vpo) * 1e9
print pc_drop nc_level leg_na

* ---- margins -----------------------------------------------------------------
* A leg outside 50 to 200 nA has lost its bias, so its margins are forced to
* -1 V and fail the row.
let biased = (i(vpo) gt 50e-9) and (i(vpo) lt 200e-9)
let margin = biased * (abs(@m.xpo.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xpo.msky130_fd_pr__pfet_01v8[vdsat])) - (1 - biased)
print margin
let margin = biased * (abs(@m.xpoc.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xpoc.msky130_fd_pr__pfet_01v8[vdsat])) - (1 - biased)
print margin
let margin = biased * (@m.xnrc.msky130_fd_pr__nfet_01v8[vds] - @m.xnrc.msky130_fd_pr__nfet_01v8[vdsat]) - (1 - biased)
print margin
let margin = biased * (@m.xnra.msky130_fd_pr__nfet_01v8[vds] - @m.xnra.msky130_fd_pr__nfet_01v8[vdsat]) - (1 - biased)
print margin
.endc
.end
