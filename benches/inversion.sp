* spuribias overdrive of the PMOS output mirror devices
* =============================================================================
* inversion.sp  overdrive of the PMOS output mirror units
* =============================================================================

.include cells/spuribias.spice
.include benches/loads.spice

.param vdd=1.8

* ---- supply and device -------------------------------------------------------
Vstim vstim 0 dc {vdd} pwl(0 0 10u {vdd})
Rfeed vstim VDD 1
* trim lines held at the reset code 3, as the logic holds them after reset
Xdut  VDD 0 isnk0 isnk1 isnk2 isnk3 isrc0 dut_isrc1 0 0 0 VDD VDD VDD VDD spuribias
Xload VDD 0 isnk0 isnk1 isnk2 isnk3 isrc0 isrc1 spuribias_loads
Vsrc1 dut_isrc1 isrc1 0

* ---- copy of the PMOS reference string ---------------------------------------
* The extracted IP has renumbered devices, so the drain-end unit is read on a
* copy of the string that carries isrc1 and has its cascode gate on pc.
Epc  pc_copy 0 xdut.pc 0 1
Fref pb_copy 0 Vsrc1 1
XPRa pr_mid pb_copy VDD    VDD sky130_fd_pr__pfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPRb yr     pb_copy pr_mid VDD sky130_fd_pr__pfet_01v8_lvt W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPRC pb_copy pc_copy yr    VDD sky130_fd_pr__pfet_01v8 W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

.control
save @m.xprb.msky130_fd_pr__pfet_01v8_lvt[vgs] @m.xprb.msky130_fd_pr__pfet_01v8_lvt[vth]
save i(vsrc1)
op

* ---- overdrive of the drain-end unit -----------------------------------------
* A string whose outputs never started reads no current, so it fails the row.
let started = i(vsrc1) gt 50e-9
let overdrive = started * (abs(@m.xprb.msky130_fd_pr__pfet_01v8_lvt[vgs]) - abs(@m.xprb.msky130_fd_pr__pfet_01v8_lvt[vth]))
print overdrive
.endc
.end
