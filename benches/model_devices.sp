* spuribias device sweeps for the model fit at 0, 27 and 70 C
* =============================================================================
* model_devices.sp    N3, N4 and pair sweeps for the model fit
* =============================================================================

* Run from the bench's run folder, which holds header.spice.
.include header.spice
.include benches/units.spice

* ---- N3 diode string ---------------------------------------------------------
Vg3 g3 0 0.9
XN3 g3 0 law_n3_string

* ---- N4 triode string --------------------------------------------------------
Vg4 g4 0 0.9
Vd4 d4 0 0.036
XN4 d4 g4 0 law_n4_string

* ---- weak-inversion pair -----------------------------------------------------
* Both units see the same VDS as in the loop, and a CCCS makes N1 carry
* N2's current, as the P1/P2 mirror does.
Vng ng 0 0.3
Vd2 d2 0 0.14
XN2 d2 ng 0 0 law_n2_units
Ed1 d1e 0 vs 0 1
Vd1 d1 d1e 0.14
XN1 d1 ng vs 0 law_n1_units
F1  vs 0 Vd2 -1

.control
set filetype=ascii
foreach celsius 0 27 70
  option temp=$celsius

  * ---- N3 ------------------------------------------------------------------
  dc Vg3 0.4 1.4 0.005
  let vg = v(g3)
  let id = -i(Vg3)
  write model_n3_{$celsius}.raw vg id

  * ---- N4 ------------------------------------------------------------------
  dc Vg4 0.4 1.4 0.005 Vd4 0.02 0.055 0.0025
  let vg = v(g4)
  let vd = v(d4)
  let id = -i(Vd4)
  write model_n4_{$celsius}.raw vg vd id

  * ---- pair ----------------------------------------------------------------
  dc Vng 0.1 0.55 0.0025
  let id = -i(Vd2)
  let vs = v(vs)
  write model_pair_{$celsius}.raw id vs
end
.endc
.end
