* =============================================================================
* spuribias_startup.spice    start-up latch injecting into pg
* =============================================================================

.subckt spuribias_startup VDD VSS pg n3g

* ---- latch -------------------------------------------------------------------
* y holds the injector on until N3 conducts. The N3 copy then pulls y below
* the pull-up, and w turns the pull-up off, so the released latch draws no
* static current.

* ---- pull-up on y ------------------------------------------------------------
* four long units, so that the latch releases once N3 carries 25 to 60 nA
XMU1 su1  VSS VDD  VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU2 su2  VSS su1  VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU3 su3  VSS su2  VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU4 su4  VSS su3  VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* small gate on w, so that the ramp cannot couple w up through it
XMW  y    w   su4  VDD sky130_fd_pr__pfet_01v8 W=0.5 L=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---- N3 copy -----------------------------------------------------------------
* two N3 units, four times the N3 current at the same n3g
XMSa y    n3g ys   VSS sky130_fd_pr__nfet_01v8 W=1 L=13.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSb ys   n3g VSS  VSS sky130_fd_pr__nfet_01v8 W=1 L=13.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- inverters y to w to kick ------------------------------------------------
XIP1 w    y   VDD  VDD sky130_fd_pr__pfet_01v8 W=0.5 L=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIN1 w    y   VSS  VSS sky130_fd_pr__nfet_01v8 W=0.5 L=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIP2 kick w   VDD  VDD sky130_fd_pr__pfet_01v8 W=0.5 L=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIN2 kick w   VSS  VSS sky130_fd_pr__nfet_01v8 W=0.5 L=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---- power-up state ----------------------------------------------------------
* Gate capacitors tie y to VDD and w to VSS during the ramp. Without them y
* lagged the supply, and the latch came up released at ss, 0 C on the 10 us
* ramp and at ff, 70 C on the 1 ms ramp.
* After a short outage n3g keeps about 0.35 V at ss, 0 C, and the N3 copy
* then leaks against the arming of y. The y capacitor is sized for that case
* (36 um2, against the 7 to 9 um2 that just arm it on a 1 ms ramp back).
XCY  VDD  y   VDD  VDD sky130_fd_pr__pfet_01v8 W=2 L=18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCW  VSS  w   VSS  VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- injector ----------------------------------------------------------------
* two long units in series limit the kick to 0.6 to 1.5 uA
XMIa pg   kick mi  VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMIb mi   kick VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends spuribias_startup
