* =============================================================================
* spuribias_core.spice    Oguey-Aebischer current reference loop
* =============================================================================

.subckt spuribias_core VDD VSS pg pc ng n3g

* ---- PMOS mirror, 100 nA a branch --------------------------------------------
* 100 um^2 a device for P1:P2 matching, under 0.1 V overdrive at 100 nA
XP1  p1 pg VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XP2  p2 pg VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XP3  p3 pg VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* P4 and P5 feed the cascode-gate diodes at a quarter of the loop current
* with half of P1's gate area. A single W = 1.25 um unit carried half of P1's
* current, because narrow units of this bin have a lower threshold.
XP4a p4m pg VDD VDD sky130_fd_pr__pfet_01v8 W=1.25 L=20 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
XP4b p4  pg p4m VDD sky130_fd_pr__pfet_01v8 W=1.25 L=20 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
XP5a p5m pg VDD VDD sky130_fd_pr__pfet_01v8 W=1.25 L=20 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
XP5b p5  pg p5m VDD sky130_fd_pr__pfet_01v8 W=1.25 L=20 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08

* low-voltage cascodes, short so that they cost little headroom
XPC1 pg  pc p1 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPC2 ng  pc p2 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPC3 n3g pc p3 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPC4 ncg pc p4 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPC5 ncu pc p5 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- N1/N2 cascodes ----------------------------------------------------------
* NC1 has about three times the width of NC2, so that its lower VGS lifts N1's
* drain by about VS and both pair devices see the same VDS. That holds in weak
* inversion only: W/L = 5 keeps NC2 near an inversion coefficient of 0.05, and
* L = 2 um keeps the gate on ncg small enough to charge at 25 nA. NC2 is
* W = 9.4 um, which centres N1's VDS on N2's over the corners: the pair's VS
* moves with process and the cascodes' lift does not.
XNC1a n1c ncg n1 VSS sky130_fd_pr__nfet_01v8 W=10 L=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XNC1b n1c ncg n1 VSS sky130_fd_pr__nfet_01v8 W=10 L=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XNC1c n1c ncg n1 VSS sky130_fd_pr__nfet_01v8 W=10 L=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XNC2  ng  ncg n2 VSS sky130_fd_pr__nfet_01v8 W=9.4 L=2 nf=1 ad=2.726 as=2.726 pd=19.38 ps=19.38

* Under NC1 alone, N1's drain still followed pg through NC1's DIBL, which does
* not fall with L (2.4 %/V at ff, 0 C). NU1 on its own gate shields NC1. Its
* drain is pg, so it is no larger than NC1 needs.
XNU1a pg  ncu n1c VSS sky130_fd_pr__nfet_01v8 W=10 L=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XNU1b pg  ncu n1c VSS sky130_fd_pr__nfet_01v8 W=10 L=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XNU1c pg  ncu n1c VSS sky130_fd_pr__nfet_01v8 W=10 L=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* cascode gate, one diode on its own 25 nA branch, which puts the drains of
* N1 and N2 near 0.14 V at tt
XNCDa ncg ncg ncd VSS sky130_fd_pr__nfet_01v8 W=1 L=12 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNCDb ncd ncg VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=12 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* upper cascode gate on its own 25 nA branch, eight units in series so that
* NC1 keeps its VDS at ss, 0 C and 1.62 V
XNCE1 ncu  ncu nce1 VSS sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNCE2 nce1 ncu nce2 VSS sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNCE3 nce2 ncu nce3 VSS sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNCE4 nce3 ncu nce4 VSS sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNCE5 nce4 ncu nce5 VSS sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNCE6 nce5 ncu nce6 VSS sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNCE7 nce6 ncu nce7 VSS sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNCE8 nce7 ncu VSS  VSS sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- weak-inversion pair, K1 = 16/4 ------------------------------------------
* L = 0.15 um is the one bin whose weak-inversion slope and body-effect slope
* give VS within 3 % of UT ln K1. W = 100 um keeps the pair offset near 0.7 mV.
XN1_1  n1 ng vs VSS sky130_fd_pr__nfet_01v8 W=100 L=0.15 nf=10 ad=16.5 as=19.4 pd=103.3 ps=123.88
XN1_2  n1 ng vs VSS sky130_fd_pr__nfet_01v8 W=100 L=0.15 nf=10 ad=16.5 as=19.4 pd=103.3 ps=123.88
XN1_3  n1 ng vs VSS sky130_fd_pr__nfet_01v8 W=100 L=0.15 nf=10 ad=16.5 as=19.4 pd=103.3 ps=123.88
XN1_4  n1 ng vs VSS sky130_fd_pr__nfet_01v8 W=100 L=0.15 nf=10 ad=16.5 as=19.4 pd=103.3 ps=123.88
XN1_5  n1 ng vs VSS sky130_fd_pr__nfet_01v8 W=100 L=0.15 nf=10 ad=16.5 as=19.4 pd=103.3 ps=123.88
XN1_6  n1 ng vs VSS sky130_fd_pr__nfet_01v8 W=100 L=0.15 nf=10 ad=16.5 as=19.4 pd=103.3 ps=123.88
XN1_7  n1 ng vs VSS sky130_fd_pr__nfet_01v8 W=100 L=0.15 nf=10 ad=16.5 as=19.4 pd=103.3 ps=123.88
XN1_8  n1 ng vs VSS sky130_fd_pr__nfet_01v8 W=100 L=0.15 nf=10 ad=16.5 as=19.4 pd=103.3 ps=123.88
XN1_9  n1 ng vs VSS sky130_fd_pr__nfet_01v8 W=100 L=0.15 nf=10 ad=16.5 as=19.4 pd=103.3 ps=123.88
XN1_10 n1 ng vs VSS sky130_fd_pr__nfet_01v8 W=100 L=0.15 nf=10 ad=16.5 as=19.4 pd=103.3 ps=123.88
XN1_11 n1 ng vs VSS sky130_fd_pr__nfet_01v8 W=100 L=0.15 nf=10 ad=16.5 as=19.4 pd=103.3 ps=123.88
XN1_12 n1 ng vs VSS sky130_fd_pr__nfet_01v8 W=100 L=0.15 nf=10 ad=16.5 as=19.4 pd=103.3 ps=123.88
XN1_13 n1 ng vs VSS sky130_fd_pr__nfet_01v8 W=100 L=0.15 nf=10 ad=16.5 as=19.4 pd=103.3 ps=123.88
XN1_14 n1 ng vs VSS sky130_fd_pr__nfet_01v8 W=100 L=0.15 nf=10 ad=16.5 as=19.4 pd=103.3 ps=123.88
XN1_15 n1 ng vs VSS sky130_fd_pr__nfet_01v8 W=100 L=0.15 nf=10 ad=16.5 as=19.4 pd=103.3 ps=123.88
XN1_16 n1 ng vs VSS sky130_fd_pr__nfet_01v8 W=100 L=0.15 nf=10 ad=16.5 as=19.4 pd=103.3 ps=123.88
XN2_1  n2 ng VSS VSS sky130_fd_pr__nfet_01v8 W=100 L=0.15 nf=10 ad=16.5 as=19.4 pd=103.3 ps=123.88
XN2_2  n2 ng VSS VSS sky130_fd_pr__nfet_01v8 W=100 L=0.15 nf=10 ad=16.5 as=19.4 pd=103.3 ps=123.88
XN2_3  n2 ng VSS VSS sky130_fd_pr__nfet_01v8 W=100 L=0.15 nf=10 ad=16.5 as=19.4 pd=103.3 ps=123.88
XN2_4  n2 ng VSS VSS sky130_fd_pr__nfet_01v8 W=100 L=0.15 nf=10 ad=16.5 as=19.4 pd=103.3 ps=123.88

* ---- N3 diode and N4 triode --------------------------------------------------
* N3 is eight units in series and N4 two, so K2 = 4 with P3 = P1.
XN3 n3g VSS spuribias_core_n3
XN4 vs n3g VSS spuribias_core_n4

.ends spuribias_core

* =============================================================================
* Group MNB strings, one unit W = 1.5, L = 20 um
* =============================================================================
* W/L near 1/13.5 sets the loop near 100 nA. The kit's mobility falls faster
* with temperature in wider units, so W = 1.5 um at the longest modelled L
* brings the drift from 10.6 to 8.4 % (design note 8.1).

* N3 diode, strong inversion near 0.3 V overdrive
.subckt spuribias_core_n3 d s
XU1 d  d u1 s sky130_fd_pr__nfet_01v8 W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XU2 u1 d u2 s sky130_fd_pr__nfet_01v8 W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XU3 u2 d u3 s sky130_fd_pr__nfet_01v8 W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XU4 u3 d u4 s sky130_fd_pr__nfet_01v8 W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XU5 u4 d u5 s sky130_fd_pr__nfet_01v8 W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XU6 u5 d u6 s sky130_fd_pr__nfet_01v8 W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XU7 u6 d u7 s sky130_fd_pr__nfet_01v8 W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XU8 u7 d s  s sky130_fd_pr__nfet_01v8 W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends spuribias_core_n3

* N4 in triode at VS
.subckt spuribias_core_n4 d g s
XU1 d  g u1 s sky130_fd_pr__nfet_01v8 W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XU2 u1 g s  s sky130_fd_pr__nfet_01v8 W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends spuribias_core_n4
