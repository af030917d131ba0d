switch kT/C: integrated noise on the hold capacitor of an nfet switch held on
.param vdd = 1.8
.param vin_v = 0.9
.param w_um = 2.5
.param l_um = 0.15
.param ch_f = 2p

Vdd vdd 0 {vdd}
Vin a 0 dc {vin_v} ac 1
* each device as the extraction writes it, with no nrd or nrs
xsw a vdd b 0 sky130_fd_pr__nfet_01v8 L={l_um} W={w_um} nf=1 ad={0.29*w_um} as={0.29*w_um}
+ pd={2*(w_um+0.29)} ps={2*(w_um+0.29)} sa=0 sb=0 sd=0 mult=1
Cb b 0 {ch_f}

.control
noise v(b) vin dec 20 1 100G
* the integrated plot holds the rms total
setplot noise2
let ktc_uv = onoise_total * 1e6
echo ktc_uv = $&ktc_uv
.endc
.end
