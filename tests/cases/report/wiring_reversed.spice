* wiring_good.spice with its capacitors in the other order
.subckt cut VDD VSS x1 x2
X0 x1 g VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1
Cw4 VDD VSS 9e-15
Cw3 x2 VDD 3e-15
Cw2 x1 x2 1e-15
Cw1 x1 VSS 2.5e-15
Cw0 VDD x1 4e-15
.ends
