ota_settle: 0.1 % settling of the ota as a unity-gain follower, 0.25 V step per side
* The outputs feed the inputs back crosswise through two step sources in series:
*   VINP = VOUTN + vs/2,  VINN = VOUTP - vs/2,  so vid = vs - vod and vod follows vs.
* vs steps from 0 to vstep (0.5 V, so each output moves 0.25 V) at t0; 1.2 pF on each output.
* settle_ns is the time from t0 to the last time the error |vod - vfinal| falls back to the edge
* of the band of +-0.1 % of the step, after which vod stays inside the band; vfinal is vod 1 ns
* before the end of the window (printed as vfinal_v). A cell still moving at the end of the
* window reads a settle_ns near the window length (380 ns), above the 240 ns bar.
* Bench-side common-mode loop: a proportional-integral controller from the output common mode to
* VCMFB, as in ota_ac.
* The ota works at scia's VCM of 0.8 V (designs/scia/design.toml, [block] vcm_v), as in ota_ac.
.param vdd = 1.8
.param vcm = 0.8
.param ibias = 20u
.param cl = 1.2p
.param vstep = 0.5
.param t0 = 20n
.param tr = 0.1n
.param tstop = 400n
.param tmax = 0.1n
* the same values for the control block below
.csparam vstep = {vstep}
.csparam t0 = {t0}
.csparam tstop = {tstop}
.csparam tmax = {tmax}

Vdd vdd 0 {vdd}
Vss vss 0 0
Ibias vdd ibias {ibias}
xdut vdd vss ibias inp inn outp outn vcmfb ota
Clp outp 0 {cl}
Cln outn 0 {cl}

Vsp inp outn pwl(0 0 {t0} 0 {t0+tr} {vstep/2})
Vsn outp inn pwl(0 0 {t0} 0 {t0+tr} {vstep/2})

* common-mode loop of the bench: proportional-integral control of VCMFB from the output
* common-mode error (gain 1 V/V, integrator time constant 1 us; the integrator holds the DC error at zero)
Bcme cme 0 v = (v(outp) + v(outn))/2 - {vcm}
Gcmi 0 cmi cme 0 1u
Ccmi cmi 0 1p
Bcm vcmfb 0 v = max(0, min({vdd}, v(cmi) + v(cme)))

.control
tran 0.02n $&tstop 0 $&tmax
let vod = v(outp) - v(outn)
let t_end = tstop - 1n
meas tran vfinal_v find vod at=t_end
let band_v = 1e-3 * vstep
let err = abs(vod - vfinal_v)
meas tran t_exit when err=band_v fall=last
let settle_ns = (t_exit - t0) * 1e9
echo vfinal_v = $&vfinal_v
echo settle_ns = $&settle_ns
.endc
.end
