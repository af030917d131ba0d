switch on-resistance: pfet switch at vin_v, gate at 0, bulk at VDD, hold side stepped 5 mV either way
.param vdd = 1.8
.param vin_v = 0.9
.param w_um = 6
.param l_um = 0.15

Vdd vdd 0 {vdd}
Vin a 0 {vin_v}
Vstep b a 0
* each device as the extraction writes it, with no nrd or nrs
xsw a 0 b vdd sky130_fd_pr__pfet_01v8 L={l_um} W={w_um} nf=1 ad={0.29*w_um} as={0.29*w_um}
+ pd={2*(w_um+0.29)} ps={2*(w_um+0.29)} sa=0 sb=0 sd=0 mult=1

.control
dc vstep -5m 5m 10m
let ron_ohm = 10m / abs(i(vstep)[1] - i(vstep)[0])
echo ron_ohm = $&ron_ohm
.endc
.end
