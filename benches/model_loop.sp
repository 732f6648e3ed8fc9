* spuribias Verilog-A loop model under the standard loads
* =============================================================================
* model_loop.sp    output currents of the fitted model
* =============================================================================

* Run from the bench's run folder, which holds header.spice and the fitted
* model card model_card.spice.
.include header.spice
.include model_card.spice
.include benches/loads.spice

* ---- supply and model --------------------------------------------------------
Vstim VDD 0 dc {vdd}
Nmodel VDD 0 isnk0 isnk1 isnk2 isnk3 isrc0 isrc1 spuribias_fit
Xload  VDD 0 isnk0 isnk1 isnk2 isnk3 isrc0 isrc1 spuribias_loads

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
.endc
.end
