* spuribias trim leg units against P1 for the model fit at 0, 27 and 70 C
* =============================================================================
* model_leg.sp    trim leg units against P1 for the model
* =============================================================================

* Run from the bench's run folder, which holds header.spice.
.include header.spice
.include benches/units.spice

* ---- supplies ----------------------------------------------------------------
* P1 and XPL on supplies of their own, so each source reads one leg
Vp1  vdd_p1  0 {vdd}
Vxpl vdd_xpl 0 {vdd}
Vdd  vdd     0 {vdd}

* ---- gate, cascode bias and reference diode ----------------------------------
Vsg vdd pg 0.7
Xcascode pg pc nc vdd 0 model_cascode_bias
Xnb      nb nc 0 model_nb_diode

* ---- legs --------------------------------------------------------------------
* P1 carries the loop current into pg through PC1. Vda and Vds read the
* always-on and the switched-in units of XPL, both into the reference diode.
Xp1  pg pc vdd_p1 model_p1_leg
Xxpl da ds pg pc vdd_xpl 0 model_xpl_leg
Vda  da nb 0
Vds  ds nb 0

.control
set filetype=ascii
foreach celsius 0 27 70
  option temp=$celsius
  dc Vsg 0.3 1.2 0.005
  let p1_id = -i(Vp1)
  let fixed_id = i(Vda)
  let switched_id = i(Vds)
  let vsg = v(vdd) - v(pg)
  write model_leg_{$celsius}.raw vsg p1_id fixed_id switched_id
end
.endc
.end
