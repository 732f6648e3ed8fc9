* =============================================================================
* loads.spice    standard diode loads on the six outputs
* =============================================================================

* Each sink is loaded by a diode-connected pfet_01v8 on its own load supply,
* which follows VDD, and each source by a diode-connected nfet_01v8. The 0 V
* sources read the output currents as i(v.xload.vsnkN) and i(v.xload.vsrcN).

.subckt spuribias_loads VDD VSS isnk0 isnk1 isnk2 isnk3 isrc0 isrc1

* ---- load supply -------------------------------------------------------------
Eload vload VSS VDD VSS 1

* ---- sink loads --------------------------------------------------------------
Vsnk0 lsnk0 isnk0 0
Vsnk1 lsnk1 isnk1 0
Vsnk2 lsnk2 isnk2 0
Vsnk3 lsnk3 isnk3 0
XLS0 lsnk0 lsnk0 vload vload sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLS1 lsnk1 lsnk1 vload vload sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLS2 lsnk2 lsnk2 vload vload sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLS3 lsnk3 lsnk3 vload vload sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- source loads ------------------------------------------------------------
Vsrc0 isrc0 lsrc0 0
Vsrc1 isrc1 lsrc1 0
XLR0 lsrc0 lsrc0 VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLR1 lsrc1 lsrc1 VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- pin and wire to the next stage ------------------------------------------
Cpin0 isnk0 VSS 2f
Cpin1 isnk1 VSS 2f
Cpin2 isnk2 VSS 2f
Cpin3 isnk3 VSS 2f
Cpin4 isrc0 VSS 2f
Cpin5 isrc1 VSS 2f

.ends spuribias_loads
