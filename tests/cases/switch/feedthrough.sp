switch feedthrough: gate step of an nfet switch held off, input on a source, hold node floating
.param vdd = 1.8
.param vin_v = 0.9
.param w_um = 2.5
.param l_um = 0.15
.param ch_f = 2p
.param gate_start_v = 0.9
.param gate_stop_v = -0.9
.param t_edge = 1n
.param t_fall = 300p
.param t_stop = 3n
.csparam vin_v = {vin_v}
.csparam t_edge = {t_edge}
.csparam t_stop = {t_stop}

Vin a 0 {vin_v}
Vg g 0 pwl(0 {gate_start_v} {t_edge} {gate_start_v} {t_edge+t_fall} {gate_stop_v})

* each device as the extraction writes it, with no nrd or nrs
xsw a g b 0 sky130_fd_pr__nfet_01v8 L={l_um} W={w_um} nf=1 ad={0.29*w_um} as={0.29*w_um}
+ pd={2*(w_um+0.29)} ps={2*(w_um+0.29)} sa=0 sb=0 sd=0 mult=1
Cb b 0 {ch_f}
.ic v(b)={vin_v}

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
