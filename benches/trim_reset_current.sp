* spuribias reset-code output against the loop current of the same circuit
* =============================================================================
* trim_reset_current.sp    reset-code output against P1, schematic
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

.control
tran 0.2u 300u 0 1u
let last = length(time) - 1
let early = length(time) - 51

* ---- loop, trim leg and outputs ----------------------------------------------
* At code 3 the leg carries fourteen of its eighteen units' share, 14/14 of
* P1. A device's current is read at the last time point only.
let p1 = abs(@m.xdut.xcore.xp1.msky130_fd_pr__pfet_01v8[id])
let xpl = abs(@m.xdut.xoutputs.xpl.msky130_fd_pr__pfet_01v8[id])
let isnk = i(v.xload.vsnk0)
let isrc = i(v.xload.vsrc0)
let p1_na = p1 * 1e9
let xpl_na = xpl * 1e9
let isnk0_na = isnk[last] * 1e9
let isrc0_na = isrc[last] * 1e9
let isnk0_change_pct = 100 * (isnk[last] / p1 - 1)
let isrc0_change_pct = 100 * (isrc[last] / p1 - 1)

* ---- settling over the last 50 points ----------------------------------------
let isnk0_moved_pct = 100 * abs(isnk[early] / isnk[last] - 1)
print p1_na xpl_na isnk0_na isrc0_na isnk0_change_pct isrc0_change_pct isnk0_moved_pct
.endc
.end
