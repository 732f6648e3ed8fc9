* spuribias Verilog-A loop model under the standard loads
* =============================================================================
* model_loop.sp    output currents of the fitted model
* =============================================================================

* Run from the bench's run folder, which holds header.spice and the fitted
* model card model_card.spice.
.include header.spice
.include model_card.spice
.include benches/loads.spice

* ---- supply ------------------------------------------------------------------
Vstim VDD 0 dc {vdd}

* ---- model at the reset code and at both ends of the trim --------------------
Nmodel  VDD 0 isnk0 isnk1 isnk2 isnk3 isrc0 isrc1 spuribias_fit code=3
Xload   VDD 0 isnk0 isnk1 isnk2 isnk3 isrc0 isrc1 spuribias_loads
Nmodel0 VDD 0 asnk0 asnk1 asnk2 asnk3 asrc0 asrc1 spuribias_fit code=0
Xload0  VDD 0 asnk0 asnk1 asnk2 asnk3 asrc0 asrc1 spuribias_loads
Nmodel7 VDD 0 bsnk0 bsnk1 bsnk2 bsnk3 bsrc0 bsrc1 spuribias_fit code=7
Xload7  VDD 0 bsnk0 bsnk1 bsnk2 bsnk3 bsrc0 bsrc1 spuribias_loads

.control
set filetype=ascii
op
let isnk0 = i(v.xload.vsnk0)
let isnk1 = i(v.xload.vsnk1)
let isnk2 = i(v.xload.vsnk2)
let isnk3 = i(v.xload.vsnk3)
let isrc0 = i(v.xload.vsrc0)
let isrc1 = i(v.xload.vsrc1)
write model_loop.raw isnk0 isnk1 isnk2 isnk3 isrc0 isrc1
let isnk0 = i(v.xload0.vsnk0)
let isnk1 = i(v.xload0.vsnk1)
let isnk2 = i(v.xload0.vsnk2)
let isnk3 = i(v.xload0.vsnk3)
let isrc0 = i(v.xload0.vsrc0)
let isrc1 = i(v.xload0.vsrc1)
write model_loop_code0.raw isnk0 isnk1 isnk2 isnk3 isrc0 isrc1
let isnk0 = i(v.xload7.vsnk0)
let isnk1 = i(v.xload7.vsnk1)
let isnk2 = i(v.xload7.vsnk2)
let isnk3 = i(v.xload7.vsnk3)
let isrc0 = i(v.xload7.vsrc0)
let isrc1 = i(v.xload7.vsrc1)
write model_loop_code7.raw isnk0 isnk1 isnk2 isnk3 isrc0 isrc1
.endc
.end
