* =============================================================================
* spuribias_outputs.spice    cascoded NMOS sinks and PMOS sources
* =============================================================================

.subckt spuribias_outputs VDD VSS pg pc nc isnk0 isnk1 isnk2 isnk3 isrc0 isrc1

* ---- input leg from the core -------------------------------------------------
* core-mirror unit on pg, cascoded on pc
XPO     po     pg   VDD    VDD sky130_fd_pr__pfet_01v8 W=5 L=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPOC    nb     pc   po     VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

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

* ---- bias filters, 0.8 pF each -----------------------------------------------
* top plate on the bias net, bottom plate on the rail it is referred to
XCnb nb VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20
XCnc nc VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20
XCpb pb VDD sky130_fd_pr__cap_mim_m3_1 W=20 L=20
XCpc pc VDD sky130_fd_pr__cap_mim_m3_1 W=20 L=20

* ---- estimated wire loads ----------------------------------------------------
Cw_nb nb VSS 10f
Cw_pb pb VSS 5f
Cw_s0 isnk0 VSS 1f
Cw_s1 isnk1 VSS 1f
Cw_s2 isnk2 VSS 1f
Cw_s3 isnk3 VSS 1f
Cw_r0 isrc0 VSS 1f
Cw_r1 isrc1 VSS 1f

.ends spuribias_outputs
