* =============================================================================
* units.spice    copies of the N3 and N4 unit strings for law fits
* =============================================================================

* The core is simulated from its extracted layout, which has no inner
* subcircuits, so the law fits use these copies of its strings. Units and
* junction areas are those of the core, W = 1, L = 13.5 um.

* ---- N3 diode string, eight units ---------------------------------------------
.subckt law_n3_string d s
XU1 d  d u1 s sky130_fd_pr__nfet_01v8 W=1 L=13.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU2 u1 d u2 s sky130_fd_pr__nfet_01v8 W=1 L=13.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU3 u2 d u3 s sky130_fd_pr__nfet_01v8 W=1 L=13.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU4 u3 d u4 s sky130_fd_pr__nfet_01v8 W=1 L=13.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU5 u4 d u5 s sky130_fd_pr__nfet_01v8 W=1 L=13.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU6 u5 d u6 s sky130_fd_pr__nfet_01v8 W=1 L=13.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU7 u6 d u7 s sky130_fd_pr__nfet_01v8 W=1 L=13.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU8 u7 d s  s sky130_fd_pr__nfet_01v8 W=1 L=13.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends law_n3_string

* ---- N4 triode string, two units ---------------------------------------------
.subckt law_n4_string d g s
XU1 d  g u1 s sky130_fd_pr__nfet_01v8 W=1 L=13.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU2 u1 g s  s sky130_fd_pr__nfet_01v8 W=1 L=13.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends law_n4_string
