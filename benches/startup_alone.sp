* spuribias start-up alone, kick into pg and release on n3g and pc
* =============================================================================
* startup_alone.sp    injector current and idle current of the start-up
* =============================================================================

.param vdd=1.8

* ---- supply ------------------------------------------------------------------
Vstim vstim 0 dc {vdd} pwl(0 0 10u {vdd})
Rfeed vstim VDD 1

* ---- pg from a core-mirror diode ---------------------------------------------
XPD  pdio pdio VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Vpg  pdio pg 0

* ---- n3g from a copy of the N3 string ----------------------------------------
* no current until 100 us, then 100 nA from a 1 GOhm Norton source
In3  VDD n3g pwl(0 0 100u 0 110u 100n)
Rn3  n3g 0 1g
XN3a n3g n3g n3_1 0 sky130_fd_pr__nfet_01v8 W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XN3b n3_1 n3g n3_2 0 sky130_fd_pr__nfet_01v8 W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XN3c n3_2 n3g n3_3 0 sky130_fd_pr__nfet_01v8 W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XN3d n3_3 n3g n3_4 0 sky130_fd_pr__nfet_01v8 W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XN3e n3_4 n3g n3_5 0 sky130_fd_pr__nfet_01v8 W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XN3f n3_5 n3g n3_6 0 sky130_fd_pr__nfet_01v8 W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XN3g n3_6 n3g n3_7 0 sky130_fd_pr__nfet_01v8 W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XN3h n3_7 n3g 0    0 sky130_fd_pr__nfet_01v8 W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* ---- pc from a copy of the cascode bias's PMOS stack ------------------------
* no current until 100 us, then 25 nA, as the NMOS leg of the cascode bias
* pulls once the loop runs
Ipc  pc 0 pwl(0 0 100u 0 110u 25n)
Rpc  pc 0 1g
XPSa pc_1 pc VDD  VDD sky130_fd_pr__pfet_01v8 W=1.25 L=20 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
XPSb pc_2 pc pc_1 VDD sky130_fd_pr__pfet_01v8 W=1.25 L=20 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
XPSc pc_3 pc pc_2 VDD sky130_fd_pr__pfet_01v8 W=1.25 L=20 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
XPSd pc_4 pc pc_3 VDD sky130_fd_pr__pfet_01v8 W=1.25 L=20 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
XPSe pc_5 pc pc_4 VDD sky130_fd_pr__pfet_01v8 W=1.25 L=20 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
XPSf pc   pc pc_5 VDD sky130_fd_pr__pfet_01v8 W=1.25 L=20 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08

* ---- device ------------------------------------------------------------------
Xdut    su_vdd 0 pg n3g pc spuribias_startup
Vsu_vdd VDD su_vdd 0

.control
save vpg#branch vsu_vdd#branch
tran 0.2u 300u 0 1u

* ---- kick with the loop off --------------------------------------------------
meas tran kick_avg avg i(vpg) from=60u to=100u
let inject = kick_avg * 1e9
print inject

* ---- idle once n3g runs ------------------------------------------------------
meas tran supply_end avg i(vsu_vdd) from=250u to=300u
meas tran pg_end     avg i(vpg)     from=250u to=300u
let idle = abs(supply_end) * 1e9
print idle
let idle = abs(pg_end) * 1e9
print idle
.endc
.end
