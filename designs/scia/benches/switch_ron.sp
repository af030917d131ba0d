switch_ron: on-resistance over each switch's input range, and A to B with the switch open
* Each switch is on (CK high, CKB low) with 1 mV from A to B, swept over the input range that it
* sees in scia: 0.875 to 0.925 V for the input switch sw_in and for S3 (sw_s3), whose terminals
* sit at the inputs, and the output swing of 0.65 to 1.15 V for S_fb (sw_fb). Each prints the
* highest Ron of its sweep. A second copy of each is open, its dummy gates off too, with an AC
* volt on A and B held at 0.9 V by a source, whose current is the capacitance from A to B. Two
* more copies of the open S_fb hold A at either edge of the output swing, 0.65 and 1.15 V, and
* B at 0.9 V; the current that leaves B is what the summing node loses in phase 2.
.param vdd = 1.8
.param vin = 0.9
.param dv = 1m
.csparam dv = {dv}

Vdd vdd 0 {vdd}
Vss vss 0 0
Vhi hi 0 {vdd}
Vlo lo 0 0

* A B CK CKB CKD CKDB VDD VSS (sw_s3 has no dummy pins)
xin ain bin hi lo lo hi vdd vss sw_in
Vain ain 0 {vin}
Vdvin bin ain {dv}
xfb afb bfb hi lo lo hi vdd vss sw_fb
Vafb afb 0 {vin}
Vdvfb bfb afb {dv}
xs3 as3 bs3 hi lo vdd vss sw_s3
Vas3 as3 0 {vin}
Vdvs3 bs3 as3 {dv}

xin_off cain cbin lo hi lo hi vdd vss sw_in
Vcain cain 0 dc {vin} ac 1
Vcbin cbin 0 {vin}
xfb_off cafb cbfb lo hi lo hi vdd vss sw_fb
Vcafb cafb 0 dc {vin} ac 1
Vcbfb cbfb 0 {vin}
xs3_off cas3 cbs3 lo hi vdd vss sw_s3
Vcas3 cas3 0 dc {vin} ac 1
Vcbs3 cbs3 0 {vin}

xfb_low alow blow lo hi lo hi vdd vss sw_fb
Valow alow 0 0.65
Vblow blow 0 {vin}
xfb_high ahigh bhigh lo hi lo hi vdd vss sw_fb
Vahigh ahigh 0 1.15
Vbhigh bhigh 0 {vin}

.control
op
* a source's current flows into its + node, so the current that leaves B through the switch
let leak_fb_low_pa = -1e12*i(vblow)
let leak_fb_high_pa = -1e12*i(vbhigh)
echo leak_fb_low_pa = $&leak_fb_low_pa
echo leak_fb_high_pa = $&leak_fb_high_pa

dc Vain 0.875 0.925 0.005
let ron = dv/abs(i(vdvin))/1000
let ron_in_kohm = vecmax(ron)
echo ron_in_kohm = $&ron_in_kohm
dc Vafb 0.65 1.15 0.005
let ron = dv/abs(i(vdvfb))/1000
let ron_fb_kohm = vecmax(ron)
echo ron_fb_kohm = $&ron_fb_kohm
dc Vas3 0.875 0.925 0.005
let ron = dv/abs(i(vdvs3))/1000
let ron_s3_kohm = vecmax(ron)
echo ron_s3_kohm = $&ron_s3_kohm

* B's source takes the current of the capacitance from A; its sign is that of a capacitor to 0 V
ac lin 1 1meg 1meg
let w = 2*pi*frequency
let cab_in_ff = 1e15*imag(i(vcbin))/w
let cab_fb_ff = 1e15*imag(i(vcbfb))/w
let cab_s3_ff = 1e15*imag(i(vcbs3))/w
echo cab_in_ff = $&cab_in_ff
echo cab_fb_ff = $&cab_fb_ff
echo cab_s3_ff = $&cab_s3_ff
.endc
.end
