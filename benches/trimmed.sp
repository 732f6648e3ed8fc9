* spuribias outputs at each trim code, lines held as the register holds them
* =============================================================================
* trimmed.sp    outputs at each of the eight trim codes
* =============================================================================

.include cells/spuribias.spice
.include benches/loads.spice

.param vdd=1.8

* ---- timing ------------------------------------------------------------------
* Power-up at the reset code 3, then codes 4, 5, 6, 7, 0, 1, 2, one every
* tgap from tfirst, so each code is held once. measure.trimmed reads the
* codes from the lines themselves and refuses a code whose output still moves.
* The slowest change, code 7 to 0, settles with the 9 pF filter on nb and a
* time constant of about 12 us at tt, so tgap holds each code for over twelve.
.param tramp=10u
.param tfirst=300u
.param tgap=160u
.param tedge=10n
.param t1={tfirst}
.param t2={tfirst+1*tgap}
.param t3={tfirst+2*tgap}
.param t4={tfirst+3*tgap}
.param t5={tfirst+4*tgap}
.param t6={tfirst+5*tgap}
.param t7={tfirst+6*tgap}

* ---- supply and devices ------------------------------------------------------
Vstim vstim 0 pwl(0 0 {tramp} {vdd})
Rfeed vstim VDD 1
Xdut  VDD 0 isnk0 isnk1 isnk2 isnk3 isrc0 isrc1 tn0 tn1 tn2 tn3 tn4 tn5 tn6 spuribias
Xload VDD 0 isnk0 isnk1 isnk2 isnk3 isrc0 isrc1 spuribias_loads

* ---- trim lines --------------------------------------------------------------
* Line k is low while the code exceeds k. A line high at reset rises with the
* supply ramp, as the register's output does while its own supply comes up.
Vtn0 tn0_src 0 pwl(0 0
+ {t5} 0 {t5+tedge} {vdd} {t6} {vdd} {t6+tedge} 0)
Vtn1 tn1_src 0 pwl(0 0
+ {t5} 0 {t5+tedge} {vdd} {t7} {vdd} {t7+tedge} 0)
Vtn2 tn2_src 0 pwl(0 0
+ {t5} 0 {t5+tedge} {vdd})
Vtn3 tn3_src 0 pwl(0 0 {tramp} {vdd}
+ {t1} {vdd} {t1+tedge} 0 {t5} 0 {t5+tedge} {vdd})
Vtn4 tn4_src 0 pwl(0 0 {tramp} {vdd}
+ {t2} {vdd} {t2+tedge} 0 {t5} 0 {t5+tedge} {vdd})
Vtn5 tn5_src 0 pwl(0 0 {tramp} {vdd}
+ {t3} {vdd} {t3+tedge} 0 {t5} 0 {t5+tedge} {vdd})
Vtn6 tn6_src 0 pwl(0 0 {tramp} {vdd}
+ {t4} {vdd} {t4+tedge} 0 {t5} 0 {t5+tedge} {vdd})

Rtn0 tn0_src tn0 1k
Rtn1 tn1_src tn1 1k
Rtn2 tn2_src tn2 1k
Rtn3 tn3_src tn3 1k
Rtn4 tn4_src tn4 1k
Rtn5 tn5_src tn5 1k
Rtn6 tn6_src tn6 1k

.control
set filetype=ascii
save v(VDD) v(tn0) v(tn1) v(tn2) v(tn3) v(tn4) v(tn5) v(tn6)
+ v.xload.vsnk0#branch v.xload.vsnk1#branch v.xload.vsnk2#branch v.xload.vsnk3#branch
+ v.xload.vsrc0#branch v.xload.vsrc1#branch

* to tfirst + 7 * tgap; ngspice would cap the step at a fiftieth of that
tran 0.1u 1420u 0 0.5u
let isnk0 = i(v.xload.vsnk0)
let isnk1 = i(v.xload.vsnk1)
let isnk2 = i(v.xload.vsnk2)
let isnk3 = i(v.xload.vsnk3)
let isrc0 = i(v.xload.vsrc0)
let isrc1 = i(v.xload.vsrc1)
write trimmed.raw vdd tn0 tn1 tn2 tn3 tn4 tn5 tn6 isnk0 isnk1 isnk2 isnk3 isrc0 isrc1
.endc
.end
