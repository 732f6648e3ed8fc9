* spuribias core loop alone, current copied out after a start-up kick
* =============================================================================
* core_alone.sp    loop current of the core on its own
* =============================================================================

.include cells/spuribias_core.spice

.param vdd=1.8

* ---- supply and device -------------------------------------------------------
Vstim vstim 0 dc {vdd} pwl(0 0 10u {vdd})
Rfeed vstim VDD 1
Xdut  VDD 0 pg pc ng n3g spuribias_core

* ---- cascode gate pc ---------------------------------------------------------
* the cascode bias's own structure: an uncascoded leg on pg into an NMOS
* stacked diode, and an NMOS leg into four mirror units in series on pc
XBP  nc  pg  VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XBN1 nc  nc  bn1 0   sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBN2 bn1 nc  bn2 0   sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBN3 bn2 nc  bn3 0   sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBN4 bn3 nc  bn4 0   sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBN5 bn4 nc  bn5 0   sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBN6 bn5 nc  0   0   sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBL1 pc  nc  bl1 0   sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBL2 bl1 nc  bl2 0   sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBL3 bl2 nc  bl3 0   sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBL4 bl3 nc  bl4 0   sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBL5 bl4 nc  bl5 0   sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBL6 bl5 nc  0   0   sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBS1 bs1 pc  VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XBS2 bs2 pc  bs1 VDD sky130_fd_pr__pfet_01v8 W=5 L=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XBS3 bs3 pc  bs2 VDD sky130_fd_pr__pfet_01v8 W=5 L=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XBS4 pc  pc  bs3 VDD sky130_fd_pr__pfet_01v8 W=5 L=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* ---- start-up kick -----------------------------------------------------------
* A 5 us pulse after the ramp turns on a small pull-down on pg and then leaves
* it off, so the loop must hold its own operating point.
Vkick kick 0 dc 0 pwl(0 0 20u 0 20.1u {vdd} 25u {vdd} 25.1u 0)
Rkick kick kg 10k
XK pg kg 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- loop current copy into a diode load -------------------------------------
XCP cp  pg VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XCC out pc cp  VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vread out load 0
XCL load load 0 0 sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
save i(vread) v(pg) v(ng)
tran 0.2u 300u 0 1u

* ---- settled copy, in nA -----------------------------------------------------
meas tran icopy avg i(vread) from=250u to=300u
let iloop = icopy * 1e9
print iloop
.endc
.end
