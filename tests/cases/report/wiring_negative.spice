* a wiring capacitor of negative value
.subckt cut VDD x1
Cw0 VDD x1 -4e-15
.ends
