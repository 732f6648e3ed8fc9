* spuribias output currents of the whole circuit for the model comparison
* =============================================================================
* model_circuit.sp    whole circuit after power-up, for the model
* =============================================================================

* Run from the bench's run folder, which holds header.spice and cells.spice.
.include header.spice
.include cells.spice
.include benches/loads.spice

.param code=3

* ---- supply and device -------------------------------------------------------
Vstim vstim 0 dc {vdd} pwl(0 0 10u {vdd})
Rfeed vstim VDD 1
Xdut  VDD 0 isnk0 isnk1 isnk2 isnk3 isrc0 isrc1 tn0 tn1 tn2 tn3 tn4 tn5 tn6 spuribias
Xload VDD 0 isnk0 isnk1 isnk2 isnk3 isrc0 isrc1 spuribias_loads

* ---- trim lines --------------------------------------------------------------
* held as the register holds them, tnk low while code > k, and following the
* supply ramp
Etn0 tn0 0 VDD 0 {code > 0 ? 0 : 1}
Etn1 tn1 0 VDD 0 {code > 1 ? 0 : 1}
Etn2 tn2 0 VDD 0 {code > 2 ? 0 : 1}
Etn3 tn3 0 VDD 0 {code > 3 ? 0 : 1}
Etn4 tn4 0 VDD 0 {code > 4 ? 0 : 1}
Etn5 tn5 0 VDD 0 {code > 5 ? 0 : 1}
Etn6 tn6 0 VDD 0 {code > 6 ? 0 : 1}

.control
set filetype=ascii
foreach code 3 0 7
  alterparam code=$code
  reset
  tran 0.2u 300u 0 1u
  let isnk0 = i(v.xload.vsnk0)
  let isnk1 = i(v.xload.vsnk1)
  let isnk2 = i(v.xload.vsnk2)
  let isnk3 = i(v.xload.vsnk3)
  let isrc0 = i(v.xload.vsrc0)
  let isrc1 = i(v.xload.vsrc1)
  write model_circuit_code{$code}.raw isnk0 isnk1 isnk2 isnk3 isrc0 isrc1
end
.endc
.end
