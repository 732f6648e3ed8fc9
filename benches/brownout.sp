* spuribias restart after a supply outage or dip
* =============================================================================
* brownout.sp    outputs after an outage or dip and a 1 ms or 10 us ramp back
* =============================================================================

.include cells/spuribias.spice
.include benches/loads.spice

.param vdd=1.8
.param vlow=0
.param toff=20u
.param tback=1m
.param tfall=10u
.param tfast=0.5u

* ---- supply and device -------------------------------------------------------
* Up, down to vlow over tfall at 300 us, held toff, then back up over tback.
* The loop's nodes keep part of their charge through a 2 ms outage, a short
* outage leaves more, and a dip keeps the start-up's latch powered.
Vstim vstim 0 dc {vdd} pwl(0 0 10u {vdd} 300u {vdd} {300u+tfall} {vlow}
+                          {300u+tfall+toff} {vlow} {300u+tfall+toff+tback} {vdd})
Rfeed vstim VDD 1
* trim lines held at the reset code 3, as the logic holds them after reset
Xdut  VDD 0 isnk0 isnk1 isnk2 isnk3 isrc0 isrc1 0 0 0 VDD VDD VDD VDD spuribias
Xload VDD 0 isnk0 isnk1 isnk2 isnk3 isrc0 isrc1 spuribias_loads

* end of each run, 500 us after the supply is back
.csparam tstop_slow={300u+tfall+toff+1m+500u}
.csparam tstop_fast={300u+tfall+toff+10u+500u}

* The latch settles a race during the 10 us ramp back, so the step of that
* run is a parameter, which make brownout also sets to 0.1 us.
.csparam tstep_fast={tfast}

.control
set filetype=ascii

* ---- 1 ms ramp back ----------------------------------------------------------
tran 1u $&tstop_slow 0 1u
let vstim = v(vstim)
let isnk0 = i(v.xload.vsnk0)
let isnk1 = i(v.xload.vsnk1)
let isnk2 = i(v.xload.vsnk2)
let isnk3 = i(v.xload.vsnk3)
let isrc0 = i(v.xload.vsrc0)
let isrc1 = i(v.xload.vsrc1)
let pg = v(xdut.pg)
write brownout_slow.raw vstim isnk0 isnk1 isnk2 isnk3 isrc0 isrc1 pg

* ---- 10 us ramp back ---------------------------------------------------------
alterparam tback=10u
reset
tran 0.5u $&tstop_fast 0 $&tstep_fast
let vstim = v(vstim)
let isnk0 = i(v.xload.vsnk0)
let isnk1 = i(v.xload.vsnk1)
let isnk2 = i(v.xload.vsnk2)
let isnk3 = i(v.xload.vsnk3)
let isrc0 = i(v.xload.vsrc0)
let isrc1 = i(v.xload.vsrc1)
let pg = v(xdut.pg)
write brownout_fast.raw vstim isnk0 isnk1 isnk2 isnk3 isrc0 isrc1 pg
.endc
.end
