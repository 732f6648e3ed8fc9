* two outputs and a bias net, capacitors as Magic writes them
.subckt block VDD VSS out0 out1 bias
X0 out0 bias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5
Cw1 VDD out0 5.2e-16
Cw2 VSS out0 2.0e-16
Cw3 out0 out1 1.5e-16
Cw4 out0 bias 2.5e-16
Cw5 VSS out0 0.5f
C6 out1 VDD 7.5e-16
.ends block
