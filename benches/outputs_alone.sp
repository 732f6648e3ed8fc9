* spuribias outputs block alone, output currents at the reset code
* =============================================================================
* outputs_alone.sp    output currents against a 100 nA input leg
* =============================================================================

.param vdd=1.8

* ---- supply ------------------------------------------------------------------
Vstim vstim 0 dc {vdd}
Rfeed vstim VDD 1

* ---- pg from a core-mirror diode ---------------------------------------------
* 100 nA drawn from the diode by a 1 GOhm Norton source; Vpd reads the diode
XPD  pg pg pd  VDD sky130_fd_pr__pfet_01v8 W=5 L=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Vpd  VDD pd 0
Ipg  pg 0 100n
Rpg  pg 0 1g

* ---- pc and nc from copies of the cascode bias stacks ------------------------
XBI  nc  pg  VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XBN1 nc  nc  bn1 0   sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBN2 bn1 nc  bn2 0   sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBN3 bn2 nc  bn3 0   sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBN4 bn3 nc  bn4 0   sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBN5 bn4 nc  bn5 0   sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBN6 bn5 nc  0   0   sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBL1 pc  nc  bl1 0   sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBL2 bl1 nc  bl2 0   sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBL3 bl2 nc  bl3 0   sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBL4 bl3 nc  bl4 0   sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBL5 bl4 nc  bl5 0   sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBL6 bl5 nc  0   0   sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBP1 bp1 pc  VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XBP2 bp2 pc  bp1 VDD sky130_fd_pr__pfet_01v8 W=5 L=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XBP3 bp3 pc  bp2 VDD sky130_fd_pr__pfet_01v8 W=5 L=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XBP4 pc  pc  bp3 VDD sky130_fd_pr__pfet_01v8 W=5 L=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* ---- device ------------------------------------------------------------------
* trim lines at the reset code 3: tn0 to tn2 low, tn3 to tn6 high
Xdut VDD 0 pg pc nc 0 0 0 VDD VDD VDD VDD isnk0 isnk1 isnk2 isnk3 isrc0 isrc1
+    spuribias_outputs

* ---- outputs held near mid-rail ----------------------------------------------
Vsnk0 isnk0 0 1.0
Vsnk1 isnk1 0 1.0
Vsnk2 isnk2 0 1.0
Vsnk3 isnk3 0 1.0
Vsrc0 isrc0 0 0.6
Vsrc1 isrc1 0 0.6

.control
op

* ---- currents ----------------------------------------------------------------
* A sink draws its current out of its holding source, a source pushes it in.
let input_na = i(vpd) * 1e9
let isnk0_na = -i(vsnk0) * 1e9
let isnk1_na = -i(vsnk1) * 1e9
let isnk2_na = -i(vsnk2) * 1e9
let isnk3_na = -i(vsnk3) * 1e9
let isrc0_na = i(vsrc0) * 1e9
let isrc1_na = i(vsrc1) * 1e9
print input_na isnk0_na isnk1_na isnk2_na isnk3_na isrc0_na isrc1_na

* ---- ratios ------------------------------------------------------------------
* each output over the input leg, in the order isnk0 to isnk3, isrc0, isrc1
let ratio = isnk0_na / input_na
print ratio
let ratio = isnk1_na / input_na
print ratio
let ratio = isnk2_na / input_na
print ratio
let ratio = isnk3_na / input_na
print ratio
let ratio = isrc0_na / input_na
print ratio
let ratio = isrc1_na / input_na
print ratio
.endc
.end
