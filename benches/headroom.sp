* spuribias headroom of the worst stacks, VDS less VDSsat of each device
* =============================================================================
* headroom.sp   VDS less VDSsat in the worst stacks
* =============================================================================

.include cells/spuribias.spice
.include benches/loads.spice

.param vdd=1.8

* ---- supply and device -------------------------------------------------------
Vstim vstim 0 dc {vdd} pwl(0 0 10u {vdd})
Rfeed vstim VDD 1
Xdut  VDD 0 isnk0 isnk1 isnk2 isnk3 isrc0 isrc1 spuribias
Xload VDD 0 isnk0 isnk1 isnk2 isnk3 isrc0 isrc1 spuribias_loads

.control
set filetype=ascii

* ---- start-up reference ------------------------------------------------------
* The margins below come from a DC operating point. This transient shows that
* the point found is the one the circuit powers up into.
tran 0.2u 300u 0 1u
let isnk0 = i(v.xload.vsnk0)
let isrc0 = i(v.xload.vsrc0)
write headroom_check.raw isnk0 isrc0

* ---- operating point ---------------------------------------------------------
save @m.xdut.xcore.xp3.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.xp3.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xcore.xpc3.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.xpc3.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xcore.xn3.xu1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xn3.xu1.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcore.xp1.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.xp1.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xcore.xpc1.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.xpc1.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xcore.xnc1a.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xnc1a.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcore.xnu1a.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xnu1a.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcore.xn1_1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xn1_1.msky130_fd_pr__nfet_01v8[vdsat] @m.xload.xls0.msky130_fd_pr__pfet_01v8[vds] @m.xload.xls0.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xoutputs.xnsc0.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xoutputs.xnsc0.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xoutputs.xns0a.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xoutputs.xns0a.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xoutputs.xprb.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xoutputs.xprb.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xoutputs.xprc.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xoutputs.xprc.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xoutputs.xnlc.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xoutputs.xnlc.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xoutputs.xnla.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xoutputs.xnla.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xoutputs.xps0b.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xoutputs.xps0b.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xoutputs.xpsc0.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xoutputs.xpsc0.msky130_fd_pr__pfet_01v8[vdsat]
save i(v.xload.vsnk0) i(v.xload.vsrc0)
op

* ---- margins -----------------------------------------------------------------
* PMOS values are negative in BSIM, so the margin is taken on magnitudes.
* Each series string is judged on its unit at the drain end.
let n3_branch_p3 = abs(@m.xdut.xcore.xp3.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xp3.msky130_fd_pr__pfet_01v8[vdsat])
let n3_branch_pc3 = abs(@m.xdut.xcore.xpc3.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xpc3.msky130_fd_pr__pfet_01v8[vdsat])
let n3_branch_n3_top = abs(@m.xdut.xcore.xn3.xu1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xn3.xu1.msky130_fd_pr__nfet_01v8[vdsat])
let n1_branch_p1 = abs(@m.xdut.xcore.xp1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xp1.msky130_fd_pr__pfet_01v8[vdsat])
let n1_branch_pc1 = abs(@m.xdut.xcore.xpc1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xpc1.msky130_fd_pr__pfet_01v8[vdsat])
let n1_branch_nc1 = abs(@m.xdut.xcore.xnc1a.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xnc1a.msky130_fd_pr__nfet_01v8[vdsat])
let n1_branch_nu1 = abs(@m.xdut.xcore.xnu1a.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xnu1a.msky130_fd_pr__nfet_01v8[vdsat])
let n1_branch_n1 = abs(@m.xdut.xcore.xn1_1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xn1_1.msky130_fd_pr__nfet_01v8[vdsat])
let sink_load = abs(@m.xload.xls0.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xload.xls0.msky130_fd_pr__pfet_01v8[vdsat])
let sink_nsc0 = abs(@m.xdut.xoutputs.xnsc0.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xoutputs.xnsc0.msky130_fd_pr__nfet_01v8[vdsat])
let sink_ns0 = abs(@m.xdut.xoutputs.xns0a.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xoutputs.xns0a.msky130_fd_pr__nfet_01v8[vdsat])
let pmos_ref_pr = abs(@m.xdut.xoutputs.xprb.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xoutputs.xprb.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let pmos_ref_prc = abs(@m.xdut.xoutputs.xprc.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xoutputs.xprc.msky130_fd_pr__pfet_01v8[vdsat])
let pmos_ref_nlc = abs(@m.xdut.xoutputs.xnlc.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xoutputs.xnlc.msky130_fd_pr__nfet_01v8[vdsat])
let pmos_ref_nl = abs(@m.xdut.xoutputs.xnla.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xoutputs.xnla.msky130_fd_pr__nfet_01v8[vdsat])
let source_ps0 = abs(@m.xdut.xoutputs.xps0b.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xoutputs.xps0b.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let source_psc0 = abs(@m.xdut.xoutputs.xpsc0.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xoutputs.xpsc0.msky130_fd_pr__pfet_01v8[vdsat])
let isnk0 = i(v.xload.vsnk0)
let isrc0 = i(v.xload.vsrc0)
write headroom.raw isnk0 isrc0 n3_branch_p3 n3_branch_pc3 n3_branch_n3_top n1_branch_p1 n1_branch_pc1 n1_branch_nc1 n1_branch_nu1 n1_branch_n1 sink_load sink_nsc0 sink_ns0 pmos_ref_pr pmos_ref_prc pmos_ref_nlc pmos_ref_nl source_ps0 source_psc0
.endc
.end
