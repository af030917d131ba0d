* an extracted netlist without wiring capacitors
.subckt cut VDD x1
X0 x1 VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1
.ends
