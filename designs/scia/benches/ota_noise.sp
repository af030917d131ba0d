ota_noise: integrated output noise of the ota as a unity-gain follower, 1.2 pF and 3.5 pF per side
* VINP = VOUTN + vs and VINN = VOUTP, so vid = vs - vod and vod follows vs.
* noise_12_uv and noise_35_uv are the rms differential output noise from 1 kHz to 20 GHz
* with cl on each output. ngspice's onoise_total is already in volts rms.
* The ota works at scia's VCM of 0.8 V (designs/scia/design.toml, [block] vcm_v), as in ota_ac.
.param vdd = 1.8
.param vcm = 0.8
.param ibias = 20u
.param cl = 1.2p

Vdd vdd 0 {vdd}
Vss vss 0 0
Ibias vdd ibias {ibias}
xdut vdd vss ibias inp inn outp outn vcmfb ota
Clp outp 0 {cl}
Cln outn 0 {cl}

* follower feedback
Vsrc inp outn dc 0 ac 1
Vsn outp inn 0

* common-mode loop of the bench, as in ota_ac
Bcme cme 0 v = (v(outp) + v(outn))/2 - {vcm}
Gcmi 0 cmi cme 0 1u
Ccmi cmi 0 1p
Bcm vcmfb 0 v = max(0, min({vdd}, v(cmi) + v(cme)))

.control
noise v(outp,outn) vsrc dec 20 1k 20G
let noise_12_uv = onoise_total * 1e6
echo noise_12_uv = $&noise_12_uv

* phase-1 load
alterparam cl = 3.5p
reset
noise v(outp,outn) vsrc dec 20 1k 20G
let noise_35_uv = onoise_total * 1e6
echo noise_35_uv = $&noise_35_uv
.endc
.end
