* =============================================================================
* units.spice    copies of the core's units for law and model fits
* =============================================================================

* The blocks are simulated from their extracted layouts, which have no inner
* subcircuits, so the law and model fits use these copies of their units, with
* the blocks' geometry and junction areas.

* ---- N3 diode string, eight units --------------------------------------------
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

* ---- P1 under its cascode ----------------------------------------------------
* PC1's drain is pg itself, as in the core
.subckt model_p1_leg g c vdd
XP1  x g vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPC1 g c x   vdd sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends model_p1_leg

* ---- XPL under its splitter units, at the reset code -------------------------
* The eleven always-on units feed da and the three switched-in units ds, both
* held at nb by the bench; the other four are dumped to VSS.
.subckt model_xpl_leg da ds g c vdd vss
XPL  po g vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=15.56 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XU0  da c po vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU1  da c po vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU2  da c po vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU3  da c po vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU4  da c po vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU5  da c po vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU6  da c po vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU7  da c po vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU8  da c po vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU9  da c po vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU10 da c po vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT0  ds c po vss vdd vss model_trim_step
XT1  ds c po vss vdd vss model_trim_step
XT2  ds c po vss vdd vss model_trim_step
XT3  ds c po vdd vdd vss model_trim_step
XT4  ds c po vdd vdd vss model_trim_step
XT5  ds c po vdd vdd vss model_trim_step
XT6  ds c po vdd vdd vss model_trim_step
.ends model_xpl_leg

* ---- switched trim unit and its steering pair --------------------------------
.subckt model_trim_step d c s sw vdd vss
XU  x c  s   vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSP d sw x   vdd sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSN x sw vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends model_trim_step

* ---- NMOS reference diode on nb ----------------------------------------------
.subckt model_nb_diode nb nc vss
XNRa xr  nb NRm vss sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNRb NRm nb vss vss sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNRC nb  nc xr  vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends model_nb_diode

* ---- cascode bias generator --------------------------------------------------
* pc and nc as the drawn generator makes them from pg
.subckt model_cascode_bias pg pc nc vdd vss
XPB  nc  pg  vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XNB1 nc  nc  nb1 vss sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNB2 nb1 nc  nb2 vss sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNB3 nb2 nc  nb3 vss sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNB4 nb3 nc  nb4 vss sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNB5 nb4 nc  nb5 vss sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNB6 nb5 nc  vss vss sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNL1 pc  nc  nl1 vss sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNL2 nl1 nc  nl2 vss sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNL3 nl2 nc  nl3 vss sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNL4 nl3 nc  nl4 vss sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNL5 nl4 nc  nl5 vss sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNL6 nl5 nc  vss vss sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPS1 ps1 pc  vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPS2 ps2 pc  ps1 vdd sky130_fd_pr__pfet_01v8 W=5 L=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPS3 ps3 pc  ps2 vdd sky130_fd_pr__pfet_01v8 W=5 L=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPS4 pc  pc  ps3 vdd sky130_fd_pr__pfet_01v8 W=5 L=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends model_cascode_bias
