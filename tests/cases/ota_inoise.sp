ota_inoise: input-referred noise density of the ota at 100 Hz and 10 kHz
* The circuit of designs/scia/benches/ota_ac.sp. Its slow DC path is open at these frequencies,
* so the density referred to vac is that of the ota's differential input.
.param vdd = 1.8
.param vcm = 0.9
.param ibias = 20u
.param cl = 1.2p
.param vset = 0

Vdd vdd 0 {vdd}
Vss vss 0 0
Ibias vdd ibias {ibias}
xdut vdd vss ibias inp inn outp outn vcmfb ota
Clp outp 0 {cl}
Cln outn 0 {cl}

* differential input: AC 1 V split over the two inputs, DC from the slow feedback path
Bfb fbx 0 v = {vset} - (v(outp) - v(outn))
Rfb fbx fb 1e9
Cfb fb 0 1
Bip inp 0 v = {vcm} + 0.5*(v(vac) + v(fb))
Bin inn 0 v = {vcm} - 0.5*(v(vac) + v(fb))
Vac vac 0 dc 0 ac 1

* common-mode loop of the bench: proportional-integral control of VCMFB from the output
* common-mode error (gain 1 V/V, integrator time constant 1 us; the integrator holds the DC error at zero)
Bcme cme 0 v = (v(outp) + v(outn))/2 - {vcm}
Gcmi 0 cmi cme 0 1u
Ccmi cmi 0 1p
Bcm vcmfb 0 v = max(0, min({vdd}, v(cmi) + v(cme)))

.control
noise v(outp, outn) vac dec 10 10 100k
setplot previous
* ten points a decade from 10 Hz: index 10 is 100 Hz, index 30 is 10 kHz
let s = inoise_spectrum^2
let f100_hz = frequency[10]
let f10k_hz = frequency[30]
let in100_v2 = s[10]
let in10k_v2 = s[30]
echo f100_hz = $&f100_hz
echo f10k_hz = $&f10k_hz
echo in100_v2 = $&in100_v2
echo in10k_v2 = $&in10k_v2
.endc
.end
