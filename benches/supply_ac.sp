* spuribias supply sensitivity of every output, 10 Hz to 10 MHz
* =============================================================================
* supply_ac.sp  supply sensitivity of every output, 10 Hz to 10 MHz
* =============================================================================

.include cells/spuribias.spice
.include benches/loads.spice

.param vdd=1.8
.param cadd=0
.csparam cadd={cadd}

* ---- supply and device -------------------------------------------------------
* 1 V of ac on the supply, so the output's ac current reads directly per volt
Vstim vstim 0 dc {vdd} ac 1 pwl(0 0 10u {vdd})
Rfeed vstim VDD 1
* trim lines held at the reset code 3, as the logic holds them after reset
Xdut  VDD 0 isnk0 isnk1 isnk2 isnk3 isrc0 isrc1 0 0 0 VDD VDD VDD VDD spuribias
Xload VDD 0 isnk0 isnk1 isnk2 isnk3 isrc0 isrc1 spuribias_loads

* capacitance added from pg to VSS, none unless the pg_hump record asks for
* it. A negative value takes capacitance away, which only the ac analysis can
* use, so the capacitor takes its value after the transient and the
* operating point.
Cpg xdut.pg 0 1e-18

.control
set filetype=ascii

* ---- start-up reference ------------------------------------------------------
* The ac analysis linearises about a DC operating point. This transient shows
* that the point found is the one the circuit powers up into.
tran 0.2u 300u 0 1u
let isnk0 = i(v.xload.vsnk0)
let isnk1 = i(v.xload.vsnk1)
let isnk2 = i(v.xload.vsnk2)
let isnk3 = i(v.xload.vsnk3)
let isrc0 = i(v.xload.vsrc0)
let isrc1 = i(v.xload.vsrc1)
write supply_check.raw isnk0 isnk1 isnk2 isnk3 isrc0 isrc1

* ---- operating point ---------------------------------------------------------
op
let isnk0 = i(v.xload.vsnk0)
let isnk1 = i(v.xload.vsnk1)
let isnk2 = i(v.xload.vsnk2)
let isnk3 = i(v.xload.vsnk3)
let isrc0 = i(v.xload.vsrc0)
let isrc1 = i(v.xload.vsrc1)
write supply_dc.raw isnk0 isnk1 isnk2 isnk3 isrc0 isrc1

* ---- supply ripple -----------------------------------------------------------
alter cpg = cadd
ac dec 10 10 10meg
let isnk0 = i(v.xload.vsnk0)
let isnk1 = i(v.xload.vsnk1)
let isnk2 = i(v.xload.vsnk2)
let isnk3 = i(v.xload.vsnk3)
let isrc0 = i(v.xload.vsrc0)
let isrc1 = i(v.xload.vsrc1)
write supply_ac.raw isnk0 isnk1 isnk2 isnk3 isrc0 isrc1
.endc
.end
