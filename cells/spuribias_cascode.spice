* =============================================================================
* spuribias_cascode.spice    stacked-diode cascode bias for nc and pc
* =============================================================================

.subckt spuribias_cascode VDD VSS pg pc nc

* ---- input leg on pg ---------------------------------------------------------
* not cascoded, so that a kick on pg also pulls pc down through this leg
XPB  nc pg VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* ---- NMOS stacked diode, nc --------------------------------------------------
* six output-mirror units in series put nc about 0.15 V above nb at tt
XNB1 nc  nc nb1 VSS sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNB2 nb1 nc nb2 VSS sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNB3 nb2 nc nb3 VSS sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNB4 nb3 nc nb4 VSS sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNB5 nb4 nc nb5 VSS sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNB6 nb5 nc VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- NMOS leg into the PMOS stack --------------------------------------------
XNL1 pc  nc nl1 VSS sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNL2 nl1 nc nl2 VSS sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNL3 nl2 nc nl3 VSS sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNL4 nl3 nc nl4 VSS sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNL5 nl4 nc nl5 VSS sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNL6 nl5 nc VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- PMOS stacked diode, pc --------------------------------------------------
* four core-mirror units in series put pc about 0.13 V below pg at tt
XPS1 ps1 pc VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPS2 ps2 pc ps1 VDD sky130_fd_pr__pfet_01v8 W=5 L=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPS3 ps3 pc ps2 VDD sky130_fd_pr__pfet_01v8 W=5 L=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPS4 pc  pc ps3 VDD sky130_fd_pr__pfet_01v8 W=5 L=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

.ends spuribias_cascode
