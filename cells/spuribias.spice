* =============================================================================
* spuribias.spice    top level, wires the four blocks
* =============================================================================

.subckt spuribias VDD VSS isnk0 isnk1 isnk2 isnk3 isrc0 isrc1
+ tn0 tn1 tn2 tn3 tn4 tn5 tn6

Xcore    VDD VSS pg pc ng n3g spuribias_core
Xstartup VDD VSS pg n3g pc spuribias_startup
Xcascode VDD VSS pg pc nc spuribias_cascode
Xoutputs VDD VSS pg pc nc tn0 tn1 tn2 tn3 tn4 tn5 tn6
+        isnk0 isnk1 isnk2 isnk3 isrc0 isrc1 spuribias_outputs

.ends spuribias
