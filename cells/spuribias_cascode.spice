* =============================================================================
* spuribias_cascode.spice    stacked-diode cascode bias for nc and pc
* =============================================================================

.subckt spuribias_cascode VDD VSS pg pc nc

* ---- input leg on pg ---------------------------------------------------------
* two quarter-width units in series, a quarter of the loop current. Not
* cascoded, so that a kick on pg also pulls pc down through this leg.
XPBa pbm pg VDD VDD sky130_fd_pr__pfet_01v8 W=1.25 L=20 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
XPBb nc  pg pbm VDD sky130_fd_pr__pfet_01v8 W=1.25 L=20 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08

* ---- NMOS stacked diode, nc --------------------------------------------------
* a quarter of the six output-mirror units' W/L at a quarter of their current,
* which keeps nc about 0.15 V above nb at tt
XNB1  nc    nc nb1   VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNB2  nb1   nc nb2   VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNB3  nb2   nc nb3   VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNB4  nb3   nc nb4   VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNB5  nb4   nc nb5   VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNB6  nb5   nc nb6   VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNB7  nb6   nc nb7   VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNB8  nb7   nc nb8   VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNB9  nb8   nc nb9   VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNB10 nb9   nc nb10  VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNB11 nb10  nc nb11  VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNB12 nb11  nc VSS   VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---- NMOS leg into the PMOS stack --------------------------------------------
XNL1  pc    nc nl1   VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNL2  nl1   nc nl2   VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNL3  nl2   nc nl3   VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNL4  nl3   nc nl4   VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNL5  nl4   nc nl5   VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNL6  nl5   nc nl6   VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNL7  nl6   nc nl7   VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNL8  nl7   nc nl8   VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNL9  nl8   nc nl9   VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNL10 nl9   nc nl10  VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNL11 nl10  nc nl11  VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNL12 nl11  nc VSS   VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---- PMOS stacked diode, pc --------------------------------------------------
* six quarter-width units in series at a quarter of the loop current put pc
* about 0.13 V below pg at tt, as four core-mirror units did at its full value
XPS1  ps1   pc VDD   VDD sky130_fd_pr__pfet_01v8 W=1.25 L=20 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
XPS2  ps2   pc ps1   VDD sky130_fd_pr__pfet_01v8 W=1.25 L=20 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
XPS3  ps3   pc ps2   VDD sky130_fd_pr__pfet_01v8 W=1.25 L=20 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
XPS4  ps4   pc ps3   VDD sky130_fd_pr__pfet_01v8 W=1.25 L=20 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
XPS5  ps5   pc ps4   VDD sky130_fd_pr__pfet_01v8 W=1.25 L=20 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
XPS6  pc    pc ps5   VDD sky130_fd_pr__pfet_01v8 W=1.25 L=20 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08

.ends spuribias_cascode
