* spuribias power-up of a trimmed part through the trim register
* =============================================================================
* startup_trimmed.sp    power-up at codes 0 and 7, code loaded after the ramp
* =============================================================================

.include cells/spuribias.spice
.include benches/loads.spice

.param vdd=1.8
.param code=7
.param bit0={code - 2 * floor(code / 2)}
.param bit1={floor(code / 2) - 2 * floor(code / 4)}
.param bit2={floor(code / 4)}

* ---- timing ------------------------------------------------------------------
* rst_n is held low until VDD reaches 1.62 V, and the code is loaded tcode
* later: 40 us, the latest load time that the datasheet gives, or, for a code
* change, 260 us, once the outputs have settled at the reset code.
.param tramp=10u
.param t162={tramp*1.62/vdd}
.param tcode=40u
.param tpulse=1u
.param tedge=0.1u
.param tload={t162+tcode}

* ---- supply and device -------------------------------------------------------
Vstim vstim 0 dc {vdd} pwl(0 0 {tramp} {vdd})
Rfeed vstim VDD 1
Xdut  VDD 0 isnk0 isnk1 isnk2 isnk3 isrc0 isrc1 tn0 tn1 tn2 tn3 tn4 tn5 tn6 spuribias
Xload VDD 0 isnk0 isnk1 isnk2 isnk3 isrc0 isrc1 spuribias_loads

* ---- register inputs ---------------------------------------------------------
* Each input is a 0 to 1 V waveform scaled by VDD, so no input sits above the
* ramping supply, as a driver on that supply would not.
Vrst_u  rst_u  0 pwl(0 0 {t162} 0 {t162+tedge} 1)
Vload_u load_u 0 pwl(0 0 {tload} 0 {tload+tedge} 1 {tload+tpulse} 1 {tload+tpulse+tedge} 0)

Brst   rst_b   0 V = v(rst_u) * v(VDD)
Bload  load_b  0 V = v(load_u) * v(VDD)
Bcode0 code0_b 0 V = bit0 * v(VDD)
Bcode1 code1_b 0 V = bit1 * v(VDD)
Bcode2 code2_b 0 V = bit2 * v(VDD)

Rrst   rst_b   rst_n 1k
Rload  load_b  load  1k
Rcode0 code0_b code0 1k
Rcode1 code1_b code1 1k
Rcode2 code2_b code2 1k

* ---- trim logic --------------------------------------------------------------
* The first node of each vector is its most significant bit: the input is
* {rst_n, load, code[2:0]} and the output trim_n[6:0]. The output bridge drives
* 0 to 1 V, which the line drivers scale by VDD.
aadc [rst_n load code2 code1 code0] [d_rst_n d_load d_code2 d_code1 d_code0] to_logic
atrim [d_rst_n d_load d_code2 d_code1 d_code0] [d_tn6 d_tn5 d_tn4 d_tn3 d_tn2 d_tn1 d_tn0] null trim
adac [d_tn6 d_tn5 d_tn4 d_tn3 d_tn2 d_tn1 d_tn0] [tn6_u tn5_u tn4_u tn3_u tn2_u tn1_u tn0_u] to_unit

.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2}
.model trim     d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/spuribias_trim_cosim.vvp"]
.model to_unit  dac_bridge out_low=0 out_high=1 t_rise=10n t_fall=10n

* ---- trim lines --------------------------------------------------------------
Btn0 tn0_b 0 V = v(tn0_u) * v(VDD)
Btn1 tn1_b 0 V = v(tn1_u) * v(VDD)
Btn2 tn2_b 0 V = v(tn2_u) * v(VDD)
Btn3 tn3_b 0 V = v(tn3_u) * v(VDD)
Btn4 tn4_b 0 V = v(tn4_u) * v(VDD)
Btn5 tn5_b 0 V = v(tn5_u) * v(VDD)
Btn6 tn6_b 0 V = v(tn6_u) * v(VDD)

Rtn0 tn0_b tn0 1k
Rtn1 tn1_b tn1 1k
Rtn2 tn2_b tn2 1k
Rtn3 tn3_b tn3 1k
Rtn4 tn4_b tn4 1k
Rtn5 tn5_b tn5 1k
Rtn6 tn6_b tn6 1k

* to 400 us after the ramp, one ramp a run: a d_cosim instance runs once
.tran 0.1u {tramp+400u} 0 0.5u

.control
set filetype=ascii
save v(vstim) v(VDD) v(rst_n) v(load) v(tn0) v(tn1) v(tn2) v(tn3) v(tn4) v(tn5) v(tn6)
+ v.xload.vsnk0#branch v.xload.vsnk1#branch v.xload.vsnk2#branch v.xload.vsnk3#branch
+ v.xload.vsrc0#branch v.xload.vsrc1#branch
run
let isnk0 = i(v.xload.vsnk0)
let isnk1 = i(v.xload.vsnk1)
let isnk2 = i(v.xload.vsnk2)
let isnk3 = i(v.xload.vsnk3)
let isrc0 = i(v.xload.vsrc0)
let isrc1 = i(v.xload.vsrc1)
write startup_trimmed.raw vstim vdd rst_n load tn0 tn1 tn2 tn3 tn4 tn5 tn6
+ isnk0 isnk1 isnk2 isnk3 isrc0 isrc1
.endc
.end
