ota_ac: open-loop differential AC response of the ota, CMFB loop closed in the bench
* Prints gain_db (differential DC gain), gbw_mhz (unity-gain frequency of the differential
* gain) and pm_deg (phase margin there), with 1.2 pF on each output and 0.8 V input common mode;
* then gain_edge_db, the DC gain with the outputs held at the edge of their swing (0.8 V +-0.25 V,
* differential 0.5 V, printed as vod_edge_v).
* The ota works at scia's VCM of 0.8 V (designs/scia/design.toml, [block] vcm_v). S_fb closes
* each output onto its summing node and the CMFB holds the outputs at VCM, so the inputs sit
* there too.
* Bench-side elements (not part of the cell):
*  - a DC feedback path, outputs to inputs through a low-pass at 0.16 nHz, that holds the
*    differential output at vset (0, then 0.5 V); at the AC points (1 Hz and up) it is open;
*  - the common-mode loop: a proportional-integral controller from the output common mode
*    to VCMFB, so the outputs sit at vcm.
* The phase margin is taken against the phase at the lowest frequency, so it reads the same
* whichever output pair sense the cell has.
.param vdd = 1.8
.param vcm = 0.8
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

* a start for the operating point at the set output: at vcm 0.8 V and vset 0.5 V the schematic
* at tt otherwise failed gmin and source stepping and landed, through the transient fallback, on
* a point with devices out of saturation (gain_edge_db -28 dB)
.nodeset v(outp)={vcm+vset/2} v(outn)={vcm-vset/2}

.control
ac dec 40 1 10G
let vod = v(outp) - v(outn)
let gdb = db(vod)
let phd = cph(vod) * 180 / pi
meas ac gain_db find gdb at=1
meas ac ugf_hz when gdb=0 fall=1
meas ac ph0_deg find phd at=1
meas ac phu_deg find phd at=ugf_hz
let gbw_mhz = ugf_hz / 1e6
let pm_deg = 180 - (ph0_deg - phu_deg)
echo gain_db = $&gain_db
echo gbw_mhz = $&gbw_mhz
echo pm_deg = $&pm_deg
* the same at the edge of the output swing: 0.25 V per side (differential output 0.5 V)
alterparam vset = 0.5
reset
ac dec 40 1 10G
let vod = v(outp) - v(outn)
let gdb = db(vod)
meas ac gain_edge_db find gdb at=1
echo gain_edge_db = $&gain_edge_db
op
let vod_edge_v = v(outp) - v(outn)
echo vod_edge_v = $&vod_edge_v
.endc
.end
