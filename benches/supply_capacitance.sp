* spuribias output-node capacitance against the 1 MHz supply sensitivity
* =============================================================================
* supply_capacitance.sp    output-node capacitance at 1 MHz, schematic
* =============================================================================

.include cells/spuribias.spice
.include benches/loads.spice

.param vdd=1.8

* ---- supply and device -------------------------------------------------------
Vstim vstim 0 dc {vdd} ac 1
Rfeed vstim VDD 1
* trim lines held at the reset code 3, as the logic holds them after reset
Xdut  VDD 0 isnk0 isnk1 isnk2 isnk3 isrc0 isrc1 0 0 0 VDD VDD VDD VDD spuribias
Xload VDD 0 isnk0 isnk1 isnk2 isnk3 isrc0 isrc1 spuribias_loads

* ---- trial capacitors --------------------------------------------------------
* ngspice drops a capacitor of 0 F, so each starts at 1e-21 F for alter to reach
Ctry_snk_vss isnk0 0   1e-21
Ctry_snk_vdd isnk0 VDD 1e-21
Ctry_src_vss isrc0 0   1e-21
Ctry_src_vdd isrc0 VDD 1e-21

.control
op
let isnk_dc_na = i(v.xload.vsnk0) * 1e9
let isrc_dc_na = i(v.xload.vsrc0) * 1e9
let nsc0_capbd_ff = @m.xdut.xoutputs.xnsc0.msky130_fd_pr__nfet_01v8[capbd] * 1e15
let nsc0_cgdo_ff = @m.xdut.xoutputs.xnsc0.msky130_fd_pr__nfet_01v8[cgdo] * 1e15
let psc0_capbd_ff = @m.xdut.xoutputs.xpsc0.msky130_fd_pr__pfet_01v8[capbd] * 1e15
let psc0_cgdo_ff = @m.xdut.xoutputs.xpsc0.msky130_fd_pr__pfet_01v8[cgdo] * 1e15
print isnk_dc_na isrc_dc_na nsc0_capbd_ff nsc0_cgdo_ff psc0_capbd_ff psc0_cgdo_ff

* ---- one change a step, undone by reset --------------------------------------
* Each step gives the 1 MHz current of isnk0 and isrc0 in %/V of its DC value.

* the circuit as it stands
ac lin 1 1meg 1meg
let baseline_sink = real(100 * abs(i(v.xload.vsnk0)) / op1.isnk_dc_na * 1e9)
let baseline_source = real(100 * abs(i(v.xload.vsrc0)) / op1.isrc_dc_na * 1e9)
print baseline_sink baseline_source
reset

* sink: load pin Cpin0, 2 fF to VSS, removed
alter c.xload.cpin0 = 0
ac lin 1 1meg 1meg
let sink_pin_sink = real(100 * abs(i(v.xload.vsnk0)) / op1.isnk_dc_na * 1e9)
let sink_pin_source = real(100 * abs(i(v.xload.vsrc0)) / op1.isrc_dc_na * 1e9)
print sink_pin_sink sink_pin_source
reset

* sink: NSC0 drain area and perimeter to 0
alter @m.xdut.xoutputs.xnsc0.msky130_fd_pr__nfet_01v8[ad] = 0
alter @m.xdut.xoutputs.xnsc0.msky130_fd_pr__nfet_01v8[pd] = 0
ac lin 1 1meg 1meg
let sink_junction_sink = real(100 * abs(i(v.xload.vsnk0)) / op1.isnk_dc_na * 1e9)
let sink_junction_source = real(100 * abs(i(v.xload.vsrc0)) / op1.isrc_dc_na * 1e9)
print sink_junction_sink sink_junction_source
reset

* sink: both above
alter c.xload.cpin0 = 0
alter @m.xdut.xoutputs.xnsc0.msky130_fd_pr__nfet_01v8[ad] = 0
alter @m.xdut.xoutputs.xnsc0.msky130_fd_pr__nfet_01v8[pd] = 0
ac lin 1 1meg 1meg
let sink_all_sink = real(100 * abs(i(v.xload.vsnk0)) / op1.isnk_dc_na * 1e9)
let sink_all_source = real(100 * abs(i(v.xload.vsrc0)) / op1.isrc_dc_na * 1e9)
print sink_all_sink sink_all_source
reset

* sink: 1.5 fF added to VSS
alter ctry_snk_vss = 1.5f
ac lin 1 1meg 1meg
let sink_vss_sink = real(100 * abs(i(v.xload.vsnk0)) / op1.isnk_dc_na * 1e9)
let sink_vss_source = real(100 * abs(i(v.xload.vsrc0)) / op1.isrc_dc_na * 1e9)
print sink_vss_sink sink_vss_source
reset

* sink: 10 fF added to VDD
alter ctry_snk_vdd = 10f
ac lin 1 1meg 1meg
let sink_vdd_sink = real(100 * abs(i(v.xload.vsnk0)) / op1.isnk_dc_na * 1e9)
let sink_vdd_source = real(100 * abs(i(v.xload.vsrc0)) / op1.isrc_dc_na * 1e9)
print sink_vdd_sink sink_vdd_source
reset

* source: load pin Cpin4, 2 fF to VSS, removed
alter c.xload.cpin4 = 0
ac lin 1 1meg 1meg
let source_pin_sink = real(100 * abs(i(v.xload.vsnk0)) / op1.isnk_dc_na * 1e9)
let source_pin_source = real(100 * abs(i(v.xload.vsrc0)) / op1.isrc_dc_na * 1e9)
print source_pin_sink source_pin_source
reset

* source: PSC0 drain area and perimeter to 0
alter @m.xdut.xoutputs.xpsc0.msky130_fd_pr__pfet_01v8[ad] = 0
alter @m.xdut.xoutputs.xpsc0.msky130_fd_pr__pfet_01v8[pd] = 0
ac lin 1 1meg 1meg
let source_junction_sink = real(100 * abs(i(v.xload.vsnk0)) / op1.isnk_dc_na * 1e9)
let source_junction_source = real(100 * abs(i(v.xload.vsrc0)) / op1.isrc_dc_na * 1e9)
print source_junction_sink source_junction_source
reset

* source: both above
alter c.xload.cpin4 = 0
alter @m.xdut.xoutputs.xpsc0.msky130_fd_pr__pfet_01v8[ad] = 0
alter @m.xdut.xoutputs.xpsc0.msky130_fd_pr__pfet_01v8[pd] = 0
ac lin 1 1meg 1meg
let source_all_sink = real(100 * abs(i(v.xload.vsnk0)) / op1.isnk_dc_na * 1e9)
let source_all_source = real(100 * abs(i(v.xload.vsrc0)) / op1.isrc_dc_na * 1e9)
print source_all_sink source_all_source
reset

* source: 1.5 fF added to VDD
alter ctry_src_vdd = 1.5f
ac lin 1 1meg 1meg
let source_vdd_sink = real(100 * abs(i(v.xload.vsnk0)) / op1.isnk_dc_na * 1e9)
let source_vdd_source = real(100 * abs(i(v.xload.vsrc0)) / op1.isrc_dc_na * 1e9)
print source_vdd_sink source_vdd_source
reset

* source: 10 fF added to VSS
alter ctry_src_vss = 10f
ac lin 1 1meg 1meg
let source_vss_sink = real(100 * abs(i(v.xload.vsnk0)) / op1.isnk_dc_na * 1e9)
let source_vss_source = real(100 * abs(i(v.xload.vsrc0)) / op1.isrc_dc_na * 1e9)
print source_vss_sink source_vss_source
reset
.endc
.end
