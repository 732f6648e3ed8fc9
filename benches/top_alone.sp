* spuribias whole IP alone, agreement of the six outputs
* =============================================================================
* top_alone.sp    agreement of the six outputs of the drawn IP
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

* ---- outputs at the end of the record ----------------------------------------
let current = vector(6)
let current[0] = i(v.xload.vsnk0)[length(time) - 1]
let current[1] = i(v.xload.vsnk1)[length(time) - 1]
let current[2] = i(v.xload.vsnk2)[length(time) - 1]
let current[3] = i(v.xload.vsnk3)[length(time) - 1]
let current[4] = i(v.xload.vsrc0)[length(time) - 1]
let current[5] = i(v.xload.vsrc1)[length(time) - 1]
let mean_na = mean(current) * 1e9
print mean_na

* ---- spread of the six, of their mean ----------------------------------------
* An IP whose outputs never started is given a spread of 100 % and fails.
let started = mean_na gt 50
let spread = started * 100 * (vecmax(current) - vecmin(current)) / mean(current) + (1 - started) * 100
print spread
.endc
.end
