* spuribias capacitance and level of each node that charges at power-up
* =============================================================================
* node_charge.sp    small-signal capacitance and DC level of the bias nodes
* =============================================================================

.include cells/spuribias.spice
.include benches/loads.spice

.param vdd=1.8

* ---- supply and device -------------------------------------------------------
Vstim vstim 0 dc {vdd} pwl(0 0 10u {vdd})
Rfeed vstim VDD 1
* trim lines held at the reset code 3, as the logic holds them after reset
Xdut  VDD 0 isnk0 isnk1 isnk2 isnk3 isrc0 isrc1 0 0 0 VDD VDD VDD VDD spuribias
Xload VDD 0 isnk0 isnk1 isnk2 isnk3 isrc0 isrc1 spuribias_loads

* ---- probes ------------------------------------------------------------------
* One 1 A ac current into a node at a time. At 1 MHz each node's admittance is
* its capacitance, so C = Im(1/Z) / (2 pi f).
Ipg  0 xdut.pg            dc 0 ac 0
Incg 0 xdut.xcore.ncg     dc 0 ac 0
Incu 0 xdut.xcore.ncu     dc 0 ac 0
Inc  0 xdut.nc            dc 0 ac 0
Ipc  0 xdut.pc            dc 0 ac 0
Inb  0 xdut.xoutputs.nb   dc 0 ac 0
Ipb  0 xdut.xoutputs.pb   dc 0 ac 0

.control
set filetype=ascii

* ---- operating point after power-up -----------------------------------------
* The ac analyses linearise about a DC point, which must be the state the
* circuit powers up into: isnk0 within 2 % of its value after the transient.
tran 0.2u 300u 0 1u
meas tran isnk0_start avg i(v.xload.vsnk0) from=250u to=300u
set start = "$&isnk0_start"

* ---- charge time after the 10 us ramp, us -----------------------------------
* first time each node comes within 5 % of its swing from its power-up level
* to its final one: 0 V for the NMOS gates, VDD for the PMOS gates
meas tran supply avg v(VDD) from=250u to=300u
meas tran final_pg avg v(xdut.pg) from=250u to=300u
let target_pg = final_pg + 0.05 * (supply - final_pg)
set target = "$&target_pg"
meas tran reach_pg when v(xdut.pg)=$target fall=1
let charge_pg_us = reach_pg * 1e6
print charge_pg_us
meas tran final_ncg avg v(xdut.xcore.ncg) from=250u to=300u
let target_ncg = 0.95 * final_ncg
set target = "$&target_ncg"
meas tran reach_ncg when v(xdut.xcore.ncg)=$target rise=1
let charge_ncg_us = reach_ncg * 1e6
print charge_ncg_us
meas tran final_ncu avg v(xdut.xcore.ncu) from=250u to=300u
let target_ncu = 0.95 * final_ncu
set target = "$&target_ncu"
meas tran reach_ncu when v(xdut.xcore.ncu)=$target rise=1
let charge_ncu_us = reach_ncu * 1e6
print charge_ncu_us
meas tran final_nc avg v(xdut.nc) from=250u to=300u
let target_nc = 0.95 * final_nc
set target = "$&target_nc"
meas tran reach_nc when v(xdut.nc)=$target rise=1
let charge_nc_us = reach_nc * 1e6
print charge_nc_us
meas tran final_pc avg v(xdut.pc) from=250u to=300u
let target_pc = final_pc + 0.05 * (supply - final_pc)
set target = "$&target_pc"
meas tran reach_pc when v(xdut.pc)=$target fall=1
let charge_pc_us = reach_pc * 1e6
print charge_pc_us
meas tran final_nb avg v(xdut.xoutputs.nb) from=250u to=300u
let target_nb = 0.95 * final_nb
set target = "$&target_nb"
meas tran reach_nb when v(xdut.xoutputs.nb)=$target rise=1
let charge_nb_us = reach_nb * 1e6
print charge_nb_us
meas tran final_pb avg v(xdut.xoutputs.pb) from=250u to=300u
let target_pb = final_pb + 0.05 * (supply - final_pb)
set target = "$&target_pb"
meas tran reach_pb when v(xdut.xoutputs.pb)=$target fall=1
let charge_pb_us = reach_pb * 1e6
print charge_pb_us
op
let isnk0_op = i(v.xload.vsnk0)
let matched = abs(isnk0_op / $start - 1) lt 0.02
print matched

* ---- levels, V ---------------------------------------------------------------
let level_pg = v(xdut.pg)
let level_ncg = v(xdut.xcore.ncg)
let level_ncu = v(xdut.xcore.ncu)
let level_nc = v(xdut.nc)
let level_pc = v(xdut.pc)
let level_nb = v(xdut.xoutputs.nb)
let level_pb = v(xdut.xoutputs.pb)
print level_pg level_ncg level_ncu level_nc level_pc level_nb level_pb

* ---- junctions on pg, fF --------------------------------------------------------
* the drains of NU1 and of the start-up's injector, the devices that tie pg
* to VSS; the wiring's share comes from the extraction
let junction_nu1_ff = (@m.xdut.xcore.xnu1a.msky130_fd_pr__nfet_01v8[capbd] + @m.xdut.xcore.xnu1b.msky130_fd_pr__nfet_01v8[capbd] + @m.xdut.xcore.xnu1c.msky130_fd_pr__nfet_01v8[capbd]) * 1e15
let junction_mia_ff = @m.xdut.xstartup.xmia.msky130_fd_pr__nfet_01v8[capbd] * 1e15
print junction_nu1_ff junction_mia_ff

* ---- capacitance, pF ---------------------------------------------------------
alter @ipg[acmag] = 1
ac lin 1 1meg 1meg
let cap_pg_pf = imag(1 / v(xdut.pg)) / (2 * 3.14159265e6) * 1e12
print cap_pg_pf
alter @ipg[acmag] = 0
alter @incg[acmag] = 1
ac lin 1 1meg 1meg
let cap_ncg_pf = imag(1 / v(xdut.xcore.ncg)) / (2 * 3.14159265e6) * 1e12
print cap_ncg_pf
alter @incg[acmag] = 0
alter @incu[acmag] = 1
ac lin 1 1meg 1meg
let cap_ncu_pf = imag(1 / v(xdut.xcore.ncu)) / (2 * 3.14159265e6) * 1e12
print cap_ncu_pf
alter @incu[acmag] = 0
alter @inc[acmag] = 1
ac lin 1 1meg 1meg
let cap_nc_pf = imag(1 / v(xdut.nc)) / (2 * 3.14159265e6) * 1e12
print cap_nc_pf
alter @inc[acmag] = 0
alter @ipc[acmag] = 1
ac lin 1 1meg 1meg
let cap_pc_pf = imag(1 / v(xdut.pc)) / (2 * 3.14159265e6) * 1e12
print cap_pc_pf
alter @ipc[acmag] = 0
alter @inb[acmag] = 1
ac lin 1 1meg 1meg
let cap_nb_pf = imag(1 / v(xdut.xoutputs.nb)) / (2 * 3.14159265e6) * 1e12
print cap_nb_pf
alter @inb[acmag] = 0
alter @ipb[acmag] = 1
ac lin 1 1meg 1meg
let cap_pb_pf = imag(1 / v(xdut.xoutputs.pb)) / (2 * 3.14159265e6) * 1e12
print cap_pb_pf
alter @ipb[acmag] = 0
.endc
.end
