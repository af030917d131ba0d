network_nodes: capacitance of each node of scia's network in phase 2, per side, for a differential signal
* The network of network_gain with the clocks held in phase 2 (S3 on, the input switches and S_fb
* off). Every node pair is held by sources at vcm, and each pair in turn is driven by +-1 V at
* 1 MHz. The current of the driven source on the P side gives that node's whole capacitance to
* the held nodes, so C1, C3, the load and the sense capacitor are in it. The ota's outputs are
* held too, so its output conductance shows in g_out_us and not in the capacitance. VCMFB is a
* source at the value that balances the held outputs at tt (0.65 V); the others read a current
* into the output sources, which this bench does not judge.
.param vdd = 1.8
.param vcm = 0.9
.param ibias = 20u
.param cl = 1p
.param vcmfb = 0.65

Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vcm}
Ibias vdd ibias {ibias}
Vcmfb vcmfb 0 {vcmfb}
Vphi1 phi1 0 0
Vphi1b phi1b 0 {vdd}
Vphi2 phi2 0 {vdd}
Vphi2b phi2b 0 0

* inputs held, so the input switches' far side is at vcm
Vinp inp 0 {vcm}
Vinn inn 0 {vcm}

* the held nodes
Voutp outp 0 dc {vcm} ac 0
Voutn outn 0 dc {vcm} ac 0
Vsump sump 0 dc {vcm} ac 0
Vsumn sumn 0 dc {vcm} ac 0
Vbotp botp_s 0 dc {vcm} ac 0
Vbotn botn_s 0 dc {vcm} ac 0
* S3 joins the two bottom plates, so each is held through a source of its own
Rbotp botp_s botp 1m
Rbotn botn_s botn 1m

xota vdd vss ibias sumn sump outp outn vcmfb ota
xcaps sump sumn botp botn outp outn dum scia_caps
Vdum dum 0 0
xinp inp botp phi1 phi1b phi1b phi1 vdd vss sw_in
xinn inn botn phi1 phi1b phi1b phi1 vdd vss sw_in
xfbp outp sump phi1 phi1b phi1b phi1 vdd vss sw_fb
xfbn outn sumn phi1 phi1b phi1b phi1 vdd vss sw_fb
xs3 botp botn phi2 phi2b vdd vss sw_s3
xsense vcmfb vcm vcm outp outn vcm vcm dum cmfb_caps
Clp outp 0 {cl}
Cln outn 0 {cl}

.control
let w = 2*pi*1e6

* outputs
alter voutp acmag = 1
alter voutn acmag = -1
ac lin 1 1meg 1meg
let c_out_ff = -1e15*imag(i(voutp))/w
let g_out_us = -1e6*real(i(voutp))
echo c_out_ff = $&c_out_ff
echo g_out_us = $&g_out_us
alter voutp acmag = 0
alter voutn acmag = 0

* summing nodes
alter vsump acmag = 1
alter vsumn acmag = -1
ac lin 1 1meg 1meg
let c_sum_ff = -1e15*imag(i(vsump))/w
echo c_sum_ff = $&c_sum_ff
alter vsump acmag = 0
alter vsumn acmag = 0

* bottom plates
alter vbotp acmag = 1
alter vbotn acmag = -1
ac lin 1 1meg 1meg
let c_bottom_ff = -1e15*imag(i(vbotp))/w
echo c_bottom_ff = $&c_bottom_ff
.endc
.end
