* =============================================================================
* units.spice    copies of the core's units for law and model fits
* =============================================================================

* The core is simulated from its extracted layout, which has no inner
* subcircuits, so the law and model fits use these copies of its units, with
* the core's geometry and junction areas.

* ---- N3 diode string, eight units ---------------------------------------------
.subckt law_n3_string d s
XU1 d  d u1 s sky130_fd_pr__nfet_01v8 W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XU2 u1 d u2 s sky130_fd_pr__nfet_01v8 W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XU3 u2 d u3 s sky130_fd_pr__nfet_01v8 W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XU4 u3 d u4 s sky130_fd_pr__nfet_01v8 W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XU5 u4 d u5 s sky130_fd_pr__nfet_01v8 W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XU6 u5 d u6 s sky130_fd_pr__nfet_01v8 W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XU7 u6 d u7 s sky130_fd_pr__nfet_01v8 W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XU8 u7 d s  s sky130_fd_pr__nfet_01v8 W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends law_n3_string

* ---- N4 triode string, two units ---------------------------------------------
.subckt law_n4_string d g s
XU1 d  g u1 s sky130_fd_pr__nfet_01v8 W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XU2 u1 g s  s sky130_fd_pr__nfet_01v8 W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends law_n4_string

* ---- weak-inversion pair, sixteen and four units -----------------------------
.subckt law_n1_units d g s b
XU1  d g s b sky130_fd_pr__nfet_01v8 W=100 L=0.15 nf=10 ad=16.5 as=19.4 pd=103.3 ps=123.88
XU2  d g s b sky130_fd_pr__nfet_01v8 W=100 L=0.15 nf=10 ad=16.5 as=19.4 pd=103.3 ps=123.88
XU3  d g s b sky130_fd_pr__nfet_01v8 W=100 L=0.15 nf=10 ad=16.5 as=19.4 pd=103.3 ps=123.88
XU4  d g s b sky130_fd_pr__nfet_01v8 W=100 L=0.15 nf=10 ad=16.5 as=19.4 pd=103.3 ps=123.88
XU5  d g s b sky130_fd_pr__nfet_01v8 W=100 L=0.15 nf=10 ad=16.5 as=19.4 pd=103.3 ps=123.88
XU6  d g s b sky130_fd_pr__nfet_01v8 W=100 L=0.15 nf=10 ad=16.5 as=19.4 pd=103.3 ps=123.88
XU7  d g s b sky130_fd_pr__nfet_01v8 W=100 L=0.15 nf=10 ad=16.5 as=19.4 pd=103.3 ps=123.88
XU8  d g s b sky130_fd_pr__nfet_01v8 W=100 L=0.15 nf=10 ad=16.5 as=19.4 pd=103.3 ps=123.88
XU9  d g s b sky130_fd_pr__nfet_01v8 W=100 L=0.15 nf=10 ad=16.5 as=19.4 pd=103.3 ps=123.88
XU10 d g s b sky130_fd_pr__nfet_01v8 W=100 L=0.15 nf=10 ad=16.5 as=19.4 pd=103.3 ps=123.88
XU11 d g s b sky130_fd_pr__nfet_01v8 W=100 L=0.15 nf=10 ad=16.5 as=19.4 pd=103.3 ps=123.88
XU12 d g s b sky130_fd_pr__nfet_01v8 W=100 L=0.15 nf=10 ad=16.5 as=19.4 pd=103.3 ps=123.88
XU13 d g s b sky130_fd_pr__nfet_01v8 W=100 L=0.15 nf=10 ad=16.5 as=19.4 pd=103.3 ps=123.88
XU14 d g s b sky130_fd_pr__nfet_01v8 W=100 L=0.15 nf=10 ad=16.5 as=19.4 pd=103.3 ps=123.88
XU15 d g s b sky130_fd_pr__nfet_01v8 W=100 L=0.15 nf=10 ad=16.5 as=19.4 pd=103.3 ps=123.88
XU16 d g s b sky130_fd_pr__nfet_01v8 W=100 L=0.15 nf=10 ad=16.5 as=19.4 pd=103.3 ps=123.88
.ends law_n1_units

.subckt law_n2_units d g s b
XU1  d g s b sky130_fd_pr__nfet_01v8 W=100 L=0.15 nf=10 ad=16.5 as=19.4 pd=103.3 ps=123.88
XU2  d g s b sky130_fd_pr__nfet_01v8 W=100 L=0.15 nf=10 ad=16.5 as=19.4 pd=103.3 ps=123.88
XU3  d g s b sky130_fd_pr__nfet_01v8 W=100 L=0.15 nf=10 ad=16.5 as=19.4 pd=103.3 ps=123.88
XU4  d g s b sky130_fd_pr__nfet_01v8 W=100 L=0.15 nf=10 ad=16.5 as=19.4 pd=103.3 ps=123.88
.ends law_n2_units
