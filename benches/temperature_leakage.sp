* spuribias leakage paths into the loop from -40 to 125 C
* =============================================================================
* temperature_leakage.sp    junction and off-device currents against the loop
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
save i(v.xload.vsnk0)
+ @m.xdut.xcore.xp1.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xstartup.xmia.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xcore.xn1_1.msky130_fd_pr__nfet_01v8[ibd]
+ @m.xdut.xcore.xn1_1.msky130_fd_pr__nfet_01v8[ibs]
+ @m.xdut.xcore.xn2_1.msky130_fd_pr__nfet_01v8[ibd]
+ @m.xdut.xcore.xnu1a.msky130_fd_pr__nfet_01v8[ibd]
option temp=27
tran 0.2u 300u 0 1u

* ---- temperature sweep, nA ---------------------------------------------------
* Each junction current is of one device, so the pair's sum is 16 or 4 times.
dc temp -40 125 15
let loop_na = abs(@m.xdut.xcore.xp1.msky130_fd_pr__pfet_01v8[id]) * 1e9
let injector_na = @m.xdut.xstartup.xmia.msky130_fd_pr__nfet_01v8[id] * 1e9
let n1_drain_na = -16e9 * @m.xdut.xcore.xn1_1.msky130_fd_pr__nfet_01v8[ibd]
let n1_source_na = -16e9 * @m.xdut.xcore.xn1_1.msky130_fd_pr__nfet_01v8[ibs]
let n2_drain_na = -4e9 * @m.xdut.xcore.xn2_1.msky130_fd_pr__nfet_01v8[ibd]
let pg_drain_na = -3e9 * @m.xdut.xcore.xnu1a.msky130_fd_pr__nfet_01v8[ibd]
print loop_na injector_na n1_drain_na n1_source_na n2_drain_na pg_drain_na

* ---- figures at 125 C --------------------------------------------------------
let loop_125c_na = loop_na[11]
print loop_125c_na
let n1_drain_125c_na = n1_drain_na[11]
print n1_drain_125c_na
let n2_drain_125c_na = n2_drain_na[11]
print n2_drain_125c_na
let injector_125c_na = injector_na[11]
print injector_125c_na
.endc
.end
