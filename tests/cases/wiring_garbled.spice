* a capacitor with no value
.subckt block VDD VSS out0
Cw1 VDD out0
.ends block
