* a wiring capacitor whose value is not a number
.subckt cut VDD x1
Cw0 VDD x1 4f
.ends
