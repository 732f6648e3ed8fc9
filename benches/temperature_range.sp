* spuribias output current from -40 to 125 C, beyond the specified range
* =============================================================================
* temperature_range.sp    output currents from -40 to 125 C at tt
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
set filetype=ascii

* ---- start-up at both ends ---------------------------------------------------
* The sweep starts from a DC operating point. These transients show the
* current that the circuit powers up into at -40 and at 125 C.
foreach celsius -40 125
  option temp=$celsius
  tran 0.2u 300u 0 1u
  meas tran isnk0_start avg i(v.xload.vsnk0) from=250u to=300u
  meas tran isrc0_start avg i(v.xload.vsrc0) from=250u to=300u
  let sink_na = isnk0_start * 1e9
  let source_na = isrc0_start * 1e9
  echo "start $celsius C: isnk0 $&sink_na nA, isrc0 $&source_na nA"
end

* ---- temperature sweep -------------------------------------------------------
option temp=27
dc temp -40 125 5
let isnk0_na = i(v.xload.vsnk0) * 1e9
let isrc0_na = i(v.xload.vsrc0) * 1e9
let supply_na = -i(vstim) * 1e9
print isnk0_na isrc0_na supply_na

* ---- figures at -40, 0, 70, 85 and 125 C -------------------------------------
let isnk0_m40c_na = isnk0_na[0]
print isnk0_m40c_na
let isnk0_0c_na = isnk0_na[8]
print isnk0_0c_na
let isnk0_70c_na = isnk0_na[22]
print isnk0_70c_na
let isnk0_85c_na = isnk0_na[25]
print isnk0_85c_na
let isnk0_125c_na = isnk0_na[33]
print isnk0_125c_na
let isrc0_m40c_na = isrc0_na[0]
print isrc0_m40c_na
let isrc0_125c_na = isrc0_na[33]
print isrc0_125c_na
.endc
.end
