* spuribias start-up current once the loop runs
* =============================================================================
* startup_idle.sp    current drawn by the start-up once the loop runs
* =============================================================================

.include cells/spuribias.spice
.include cells/spuribias_startup.spice
.include benches/loads.spice

.param vdd=1.8

* ---- supply and device -------------------------------------------------------
Vstim vstim 0 dc {vdd} pwl(0 0 10u {vdd})
Rfeed vstim VDD 1
* trim lines held at the reset code 3, as the logic holds them after reset
Xdut  VDD 0 isnk0 isnk1 isnk2 isnk3 isrc0 isrc1 0 0 0 VDD VDD VDD VDD spuribias
Xload VDD 0 isnk0 isnk1 isnk2 isnk3 isrc0 isrc1 spuribias_loads

* ---- copy of the start-up on the IP's own n3g, pc and pg ---------------------
* The start-up shares VDD and pg with the loop inside the IP, so its currents
* are read on a second start-up that sees the same supply, n3g, pc and pg
* through 0 V sources.
Epg     copy_pg  0 xdut.pg  0 1
En3g    copy_n3g 0 xdut.n3g 0 1
Epc     copy_pc  0 xdut.pc  0 1
Xcopy   su_vdd 0 su_pg copy_n3g copy_pc spuribias_startup
Vsu_vdd VDD     su_vdd 0
Vsu_pg  copy_pg su_pg  0

.control
save vsu_vdd#branch vsu_pg#branch v.xload.vsnk0#branch
tran 0.2u 300u 0 1u

* ---- last 50 us --------------------------------------------------------------
meas tran sink_end   avg i(v.xload.vsnk0) from=250u to=300u
meas tran supply_end avg i(vsu_vdd)       from=250u to=300u
meas tran pg_end     avg i(vsu_pg)        from=250u to=300u

* An injector that never kicks leaves the loop off and the start-up idle, so
* both figures are forced to 1 mA unless isnk0 has settled within 70 to 140 nA.
let running = (sink_end gt 70n) and (sink_end lt 140n)
let idle = running * abs(supply_end) * 1e9 + (1 - running) * 1e6
print idle
let idle = running * abs(pg_end) * 1e9 + (1 - running) * 1e6
print idle
.endc
.end
