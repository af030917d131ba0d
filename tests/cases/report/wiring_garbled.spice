* a wiring capacitor with a fourth node
.subckt cut VDD x1
Cw0 VDD x1 4e-15
Cw1 VDD x1 extra 4e-15
.ends
