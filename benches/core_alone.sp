* spuribias core loop alone, current and pair drains after a start-up kick
* =============================================================================
* core_alone.sp    loop current and pair VDS of the core on its own
* =============================================================================

.include cells/spuribias_core.spice

.param vdd=1.8

* ---- supply and device -------------------------------------------------------
Vstim vstim 0 dc {vdd} pwl(0 0 10u {vdd})
Rfeed vstim VDD 1
Xdut  VDD 0 pg pc ng n3g spuribias_core

* ---- cascode gate pc ---------------------------------------------------------
* the cascode bias's own structure at a quarter of the loop current: a leg on
* pg into an NMOS stacked diode, and an NMOS leg into a PMOS stack on pc
XBP1  bp1   pg  VDD   VDD sky130_fd_pr__pfet_01v8 W=1.25 L=20 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
XBP2  nc    pg  bp1   VDD sky130_fd_pr__pfet_01v8 W=1.25 L=20 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
XBN1  nc    nc  bn1   0   sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XBN2  bn1   nc  bn2   0   sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XBN3  bn2   nc  bn3   0   sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XBN4  bn3   nc  bn4   0   sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XBN5  bn4   nc  bn5   0   sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XBN6  bn5   nc  bn6   0   sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XBN7  bn6   nc  bn7   0   sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XBN8  bn7   nc  bn8   0   sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XBN9  bn8   nc  bn9   0   sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XBN10 bn9   nc  bn10  0   sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XBN11 bn10  nc  bn11  0   sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XBN12 bn11  nc  0     0   sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XBL1  pc    nc  bl1   0   sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XBL2  bl1   nc  bl2   0   sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XBL3  bl2   nc  bl3   0   sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XBL4  bl3   nc  bl4   0   sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XBL5  bl4   nc  bl5   0   sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XBL6  bl5   nc  bl6   0   sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XBL7  bl6   nc  bl7   0   sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XBL8  bl7   nc  bl8   0   sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XBL9  bl8   nc  bl9   0   sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XBL10 bl9   nc  bl10  0   sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XBL11 bl10  nc  bl11  0   sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XBL12 bl11  nc  0     0   sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XBS1  bs1   pc  VDD   VDD sky130_fd_pr__pfet_01v8 W=1.25 L=20 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
XBS2  bs2   pc  bs1   VDD sky130_fd_pr__pfet_01v8 W=1.25 L=20 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
XBS3  bs3   pc  bs2   VDD sky130_fd_pr__pfet_01v8 W=1.25 L=20 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
XBS4  bs4   pc  bs3   VDD sky130_fd_pr__pfet_01v8 W=1.25 L=20 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
XBS5  bs5   pc  bs4   VDD sky130_fd_pr__pfet_01v8 W=1.25 L=20 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
XBS6  pc    pc  bs5   VDD sky130_fd_pr__pfet_01v8 W=1.25 L=20 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08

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
save i(vread) v(pg) v(ng) v(xdut.n1) v(xdut.n2) v(xdut.vs)
tran 0.2u 300u 0 1u

* ---- settled copy, in nA -----------------------------------------------------
meas tran icopy avg i(vread) from=250u to=300u
let iloop = icopy * 1e9
print iloop

* ---- pair drains, in mV ------------------------------------------------------
* N1's VDS against N2's. A loop outside 50 to 200 nA has lost its bias, so the
* figure is forced to 1 V and fails the row.
meas tran n1 avg v(xdut.n1) from=250u to=300u
meas tran n2 avg v(xdut.n2) from=250u to=300u
meas tran vs avg v(xdut.vs) from=250u to=300u
let biased = (icopy gt 50e-9) and (icopy lt 200e-9)
let pair_vds_signed_mv = (n1 - vs - n2) * 1e3
let pair_vds_mv = biased * abs(pair_vds_signed_mv) + (1 - biased) * 1e3
echo "pair_vds_signed_mv = $&pair_vds_signed_mv"
print pair_vds_mv
.endc
.end
