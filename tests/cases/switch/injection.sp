switch turn-off step: nfet opening between two equal capacitors, both charged to vin_v
.param vdd = 1.8
.param vin_v = 0.9
.param w_um = 2.5
.param l_um = 0.15
.param ch_f = 2p
.param t_edge = 1n
.param t_fall = 300p
.param t_stop = 3n
.csparam vin_v = {vin_v}
.csparam t_edge = {t_edge}
.csparam t_stop = {t_stop}

* gate falls from VDD to 0 at t_edge
Vg g 0 pwl(0 {vdd} {t_edge} {vdd} {t_edge+t_fall} 0)

* each device as the extraction writes it, with no nrd or nrs
xsw a g b 0 sky130_fd_pr__nfet_01v8 L={l_um} W={w_um} nf=1 ad={0.29*w_um} as={0.29*w_um}
+ pd={2*(w_um+0.29)} ps={2*(w_um+0.29)} sa=0 sb=0 sd=0 mult=1
Ca a 0 {ch_f}
Cb b 0 {ch_f}
.ic v(a)={vin_v} v(b)={vin_v}

* the step is some 1e-3 of vin_v, so the tolerances sit well under a microvolt
.options reltol=1e-6 abstol=1e-15 vntol=1e-9 chgtol=1e-20

.control
tran 1p $&t_stop 0 2p
* meas keeps 7 digits, so it reads the hold node against vin_v
let hold_v = v(b) - vin_v
meas tran before_v find hold_v at=t_edge
let t_end = t_stop
meas tran after_v find hold_v at=t_end
let step_v = after_v - before_v
echo step_v = $&step_v
.endc
.end
