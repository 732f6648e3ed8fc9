* =============================================================================
* spuribias_startup.spice    start-up latch injecting into pg
* =============================================================================

.subckt spuribias_startup VDD VSS pg n3g pc

* ---- latch -------------------------------------------------------------------
* y holds the injector on until N3 conducts. The N3 copy then pulls y below
* the pull-up, and w turns the pull-up off, so the released latch draws no
* static current. w is pulled up through a copy of the cascode bias on pc,
* so the latch stays released only while the loop runs. After a dip or a
* short outage the loop can sit near zero with the latch released, and w
* then stays low and re-arms it.

* ---- pull-up on y ------------------------------------------------------------
* The switch sits at the top of the string, so that its gate drive is the
* whole of w's distance under the supply: after a dip to 1.0 V about 0.6 V,
* where the switch and the string must still outrun the N3 copy while the
* loop recovers. Low threshold for the same reason, and two units of W = 2,
* L = 4 um, whose leakage, which the N3 copy sinks once the loop runs, is
* about 0.5 nA at ff, 70 C.
XMWa su0  w   VDD  VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMWb su0  w   VDD  VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* four long units, so that the latch releases once N3 carries 25 to 60 nA
XMU1 su1  VSS su0  VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU2 su2  VSS su1  VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU3 su3  VSS su2  VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU4 y    VSS su3  VDD sky130_fd_pr__pfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---- N3 copy -----------------------------------------------------------------
* two N3 units, four times the N3 current at the same n3g
XMSa y    n3g ys   VSS sky130_fd_pr__nfet_01v8 W=1 L=13.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSb ys   n3g VSS  VSS sky130_fd_pr__nfet_01v8 W=1 L=13.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- inverter y to w ---------------------------------------------------------
* The hold XIPC has a high threshold. It carries 15 to 80 nA with pc 1.18 V
* under the supply, where the running loop holds it, and 0.7 to 15 nA with
* the 1.0 V that pc keeps after a dip to about 1.0 V, so that w stays where
* the dip left it for the first 10 us after the ramp back. L = 16 um; its
* gate loads pc towards w, which the w capacitors hold still at 1 MHz.
XIPC wp   pc  VDD  VDD sky130_fd_pr__pfet_01v8_hvt W=0.5 L=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIP1 w    y   wp   VDD sky130_fd_pr__pfet_01v8 W=0.5 L=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIN1 w    y   VSS  VSS sky130_fd_pr__nfet_01v8 W=0.5 L=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---- inverters y to yb to kick -----------------------------------------------
* The kick follows y alone, so it ends once the N3 copy pulls y down, even
* while the hold still keeps w low.
XIPA yb   y   VDD  VDD sky130_fd_pr__pfet_01v8 W=0.5 L=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XINA yb   y   VSS  VSS sky130_fd_pr__nfet_01v8 W=0.5 L=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIP2 kick yb  VDD  VDD sky130_fd_pr__pfet_01v8 W=0.5 L=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIN2 kick yb  VSS  VSS sky130_fd_pr__nfet_01v8 W=0.5 L=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---- power-up state ----------------------------------------------------------
* Gate capacitors tie y to VDD and w to VSS during the ramp. Without them y
* lagged the supply, and the latch came up released at ss, 0 C on the 10 us
* ramp and at ff, 70 C on the 1 ms ramp. The y capacitor is small, so that
* the string lifts y within a few microseconds of a ramp back after a dip,
* before the loop's own recovery gives the N3 copy the upper hand. The seven
* w capacitors, 1.9 pF, hold w within about 20 mV of the level a dip left it
* at through a 10 us ramp back, against the coupling of the switches' gates,
* so that the switches keep the whole drive that the dip gave them.
XCY  VDD  y   VDD  VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCWa VSS  w   VSS  VSS sky130_fd_pr__nfet_01v8 W=2 L=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCWb VSS  w   VSS  VSS sky130_fd_pr__nfet_01v8 W=2 L=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCWc VSS  w   VSS  VSS sky130_fd_pr__nfet_01v8 W=2 L=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCWd VSS  w   VSS  VSS sky130_fd_pr__nfet_01v8 W=2 L=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCWe VSS  w   VSS  VSS sky130_fd_pr__nfet_01v8 W=2 L=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCWf VSS  w   VSS  VSS sky130_fd_pr__nfet_01v8 W=2 L=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCWg VSS  w   VSS  VSS sky130_fd_pr__nfet_01v8 W=2 L=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- injector ----------------------------------------------------------------
* two long units in series limit the kick to 0.6 to 1.5 uA
XMIa pg   kick mi  VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMIb mi   kick VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends spuribias_startup
