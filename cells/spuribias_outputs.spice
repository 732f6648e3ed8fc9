* =============================================================================
* spuribias_outputs.spice    cascoded NMOS sinks and PMOS sources
* =============================================================================

* The trim lines tn0..tn6 switch the seven trim units, each on with its line
* low. They come straight from the logic's registered outputs.
.subckt spuribias_outputs VDD VSS pg pc nc tn0 tn1 tn2 tn3 tn4 tn5 tn6
+ isnk0 isnk1 isnk2 isnk3 isrc0 isrc1

* ---- trimmed input leg from the core -----------------------------------------
* 18/14 of P1's W/L in P1's own bin, split by eighteen equal cascode units:
* eleven always into nb, seven steered into nb or dumped to VSS by tn0..tn6
XPL     po     pg   VDD    VDD sky130_fd_pr__pfet_01v8 W=5 L=15.56 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* always-on units, 11/14 of the leg's share
XPC0    nb     pc   po     VDD sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPC1    nb     pc   po     VDD sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPC2    nb     pc   po     VDD sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPC3    nb     pc   po     VDD sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPC4    nb     pc   po     VDD sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPC5    nb     pc   po     VDD sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPC6    nb     pc   po     VDD sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPC7    nb     pc   po     VDD sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPC8    nb     pc   po     VDD sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPC9    nb     pc   po     VDD sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPC10   nb     pc   po     VDD sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* switched units, 1/14 each, unit k into nb while tnk is low
XT0     nb     pc   po     tn0   VDD VSS spuribias_outputs_step
XT1     nb     pc   po     tn1   VDD VSS spuribias_outputs_step
XT2     nb     pc   po     tn2   VDD VSS spuribias_outputs_step
XT3     nb     pc   po     tn3   VDD VSS spuribias_outputs_step
XT4     nb     pc   po     tn4   VDD VSS spuribias_outputs_step
XT5     nb     pc   po     tn5   VDD VSS spuribias_outputs_step
XT6     nb     pc   po     tn6   VDD VSS spuribias_outputs_step

* ---- NMOS reference diode on nb ----------------------------------------------
* strong inversion, 0.2 V overdrive: two W = 1, L = 20 units in series
XNRa    xr     nb   NRm    VSS sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNRb    NRm    nb   VSS    VSS sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNRC    nb     nc   xr     VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- NMOS leg into the PMOS reference ----------------------------------------
* cascoded on nc, so its drain no longer follows the supply
XNLa    xl     nb   NLm    VSS sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNLb    NLm    nb   VSS    VSS sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNLC    pb     nc   xl     VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- PMOS reference diode on pb ----------------------------------------------
* pfet_01v8_lvt like the sources, two W = 1.5, L = 20 units in series, so the
* drain-end unit keeps 0.2 V of overdrive at ss, 0 C
XPRa    PRm    pb   VDD    VDD sky130_fd_pr__pfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPRb    yr     pb   PRm    VDD sky130_fd_pr__pfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPRC    pb     pc   yr     VDD sky130_fd_pr__pfet_01v8 W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ---- sinks -------------------------------------------------------------------
* mirror units as the reference, cascodes short and wide to keep the drain
* small and leave room under the 1.1 V load diode at ss, 0 C
XNS0a   xs0    nb   NS0m   VSS sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNS0b   NS0m   nb   VSS    VSS sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNSC0   isnk0  nc   xs0    VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNS1a   xs1    nb   NS1m   VSS sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNS1b   NS1m   nb   VSS    VSS sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNSC1   isnk1  nc   xs1    VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNS2a   xs2    nb   NS2m   VSS sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNS2b   NS2m   nb   VSS    VSS sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNSC2   isnk2  nc   xs2    VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNS3a   xs3    nb   NS3m   VSS sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNS3b   NS3m   nb   VSS    VSS sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNSC3   isnk3  nc   xs3    VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- sources -----------------------------------------------------------------
* units as the reference diode, cascodes W = 8 um for headroom at ss, 0 C
XPS0a   PS0m   pb   VDD    VDD sky130_fd_pr__pfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPS0b   ys0    pb   PS0m   VDD sky130_fd_pr__pfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPSC0   isrc0  pc   ys0    VDD sky130_fd_pr__pfet_01v8 W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPS1a   PS1m   pb   VDD    VDD sky130_fd_pr__pfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPS1b   ys1    pb   PS1m   VDD sky130_fd_pr__pfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPSC1   isrc1  pc   ys1    VDD sky130_fd_pr__pfet_01v8 W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ---- bias filters ------------------------------------------------------------
* top plate on the bias net, bottom plate on the rail it is referred to
* nb takes 3.6 pF in two units: against the diode's 1 uS its pole falls to
* about 45 kHz, which holds the loop's supply hump under the 1 MHz figure
XCnb1 nb VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCnb2 nb VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30

* pb 0.8 pF on its loop-current leg; nc and pc 0.2 pF, because their legs run
* at a quarter of the loop current and must charge them at power-up
XCnc nc VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCpb pb VDD sky130_fd_pr__cap_mim_m3_1 W=20 L=20
XCpc pc VDD sky130_fd_pr__cap_mim_m3_1 W=10 L=10

.ends spuribias_outputs

* =============================================================================
* Switched trim unit, 1/14 of the untrimmed leg
* =============================================================================

.subckt spuribias_outputs_step d c s sw vdd vss
XU  x  c  s   vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* steering pair on one line, so no inverter is needed: low sends the unit's
* current into nb, high dumps it. L = 1 um keeps the off device to leakage.
XSP d  sw x   vdd sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSN x  sw vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends spuribias_outputs_step
