* =============================================================================
* spuribias_startup.spice    current-starved start-up injector on pg
* =============================================================================

.subckt spuribias_startup VDD VSS pg ng n3g

* ---- starved pull-up ---------------------------------------------------------
* Eight long units with their gates on VSS set a current of a few tens of nA.
* W = 0.5 um because the ss model of W = 0.42 um, L = 20 um has a negative
* pclm and stops ngspice.
XMU1 su1  VSS VDD  VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU2 su2  VSS su1  VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU3 su3  VSS su2  VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU4 su4  VSS su3  VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5 su5  VSS su4  VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU6 su6  VSS su5  VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU7 su7  VSS su6  VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU8 sw   VSS su7  VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* The switch is gated from the N3 diode, at VSS while the loop is off and near
* 0.9 V once it runs. Its gate is small, so the supply ramp cannot couple the
* N3 diode up through it and turn it off before the loop has started.
XMW  kick n3g sw   VDD sky130_fd_pr__pfet_01v8 W=0.5 L=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---- shut-off on ng ----------------------------------------------------------
* four N2 units copy the N2 current, about 100 nA once the loop runs, which
* holds kick low against the switch at ff, 70 C and 1.98 V
XMS1 kick ng VSS VSS sky130_fd_pr__nfet_01v8 W=100 L=0.15 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
XMS2 kick ng VSS VSS sky130_fd_pr__nfet_01v8 W=100 L=0.15 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
XMS3 kick ng VSS VSS sky130_fd_pr__nfet_01v8 W=100 L=0.15 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
XMS4 kick ng VSS VSS sky130_fd_pr__nfet_01v8 W=100 L=0.15 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5

* ---- injector ----------------------------------------------------------------
* pulls pg far enough that the uncascoded leg of the cascode bias starts pc
XMI  pg kick VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- estimated wire loads ----------------------------------------------------
Cw_kick kick VSS 3f

.ends spuribias_startup
