ota_xnode: folding-node admittance of the ota at its unity-gain frequency
* The circuit around the ota is the one of designs/scia/benches/ota_ac.sp. The first AC run finds
* the unity-gain frequency and the phase margin as that bench does. The second one turns the input
* off and drives 1 A into the folding node x1 and out of x2. Half the differential voltage is
* the impedance of one side, so g_x1_us and c_x1_ff are the conductance and capacitance that set
* the non-dominant pole p2_mhz.
* The ota works at scia's VCM of 0.8 V (designs/scia/design.toml, [block] vcm_v), as in ota_ac.
.param vdd = 1.8
.param vcm = 0.8
.param ibias = 20u
.param cl = 1.2p
.param vset = 0
.param acin = 1
.param acx = 0

Vdd vdd 0 {vdd}
Vss vss 0 0
Ibias vdd ibias {ibias}
xdut vdd vss ibias inp inn outp outn vcmfb ota
Clp outp 0 {cl}
Cln outn 0 {cl}

Bfb fbx 0 v = {vset} - (v(outp) - v(outn))
Rfb fbx fb 1e9
Cfb fb 0 1
Bip inp 0 v = {vcm} + 0.5*(v(vac) + v(fb))
Bin inn 0 v = {vcm} - 0.5*(v(vac) + v(fb))
Vac vac 0 dc 0 ac {acin}
Ix xdut.x2 xdut.x1 dc 0 ac {acx}

Bcme cme 0 v = (v(outp) + v(outn))/2 - {vcm}
Gcmi 0 cmi cme 0 1u
Ccmi cmi 0 1p
Bcm vcmfb 0 v = max(0, min({vdd}, v(cmi) + v(cme)))

.control
ac dec 40 1 10G
let vod = v(outp) - v(outn)
let gdb = db(vod)
let phd = cph(vod) * 180 / pi
meas ac ugf_hz when gdb=0 fall=1
meas ac ph0_deg find phd at=1
meas ac phu_deg find phd at=ugf_hz
let gbw_mhz = ugf_hz / 1e6
let pm_deg = 180 - (ph0_deg - phu_deg)
echo gbw_mhz = $&gbw_mhz
echo pm_deg = $&pm_deg
set ugf = $&ugf_hz
set gbw = $&gbw_mhz
alterparam acin = 0
alterparam acx = 1
reset
ac dec 40 1 10G
let yx = 2 / (v(xdut.x1) - v(xdut.x2))
let gx = real(yx)
let cx = imag(yx) / (2 * pi * frequency)
meas ac g_x1_s find gx at=$ugf
meas ac c_x1_f find cx at=$ugf
let g_x1_us = g_x1_s * 1e6
let c_x1_ff = c_x1_f * 1e15
let p2_mhz = g_x1_s / (2 * pi * c_x1_f) / 1e6
let atan_deg = atan($gbw / p2_mhz) * 180 / pi
echo g_x1_us = $&g_x1_us
echo c_x1_ff = $&c_x1_ff
echo p2_mhz = $&p2_mhz
echo atan_deg = $&atan_deg
.endc
.end
