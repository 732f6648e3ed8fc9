* =============================================================================
* spuribias_startup.spice    current-starved start-up injector on pg
* =============================================================================

.subckt spuribias_startup VDD VSS pg ng n3g

* ---- starved pull-up -------------------------------------------------------
* Ten long units in series, gated from the N3 diode. The gate is at VSS while
* the loop is off and near 0.9 V once it runs, which leaves about 1 nA.
* W = 0.5 um because the ss model of W = 0.42 um, L = 20 um has a negative
* pclm and stops ngspice.
XMU1  su1  n3g VDD  VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU2  su2  n3g su1  VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU3  su3  n3g su2  VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU4  su4  n3g su3  VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5  su5  n3g su4  VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU6  su6  n3g su5  VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU7  su7  n3g su6  VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU8  su8  n3g su7  VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU9  su9  n3g su8  VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU10 kick n3g su9  VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---- shut-off on ng --------------------------------------------------------
* one N2 unit, so it sinks about 25 nA once the loop runs
XMS  kick ng VSS VSS sky130_fd_pr__nfet_01v8 W=100 L=0.15 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5

* ---- injector --------------------------------------------------------------
* pulls pg far enough that the uncascoded leg of the cascode bias starts pc
XMI  pg kick VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- estimated wire loads --------------------------------------------------
Cw_kick kick VSS 3f

.ends spuribias_startup
