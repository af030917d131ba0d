ota_offset: input-referred differential offset of the ota under device mismatch
* Prints offset_mv, the differential input (VINP - VINN) that puts the differential output at
* zero, and vod_uv, what is left of the output difference there.
* The circuit around the ota is the one of designs/scia/benches/ota_ac.sp, with its DC loop at
* vset 0. At the operating point Cfb is open, so the loop alone sets the inputs, and the output
* difference settles at minus the input one. The offset then reads 1/A low (0.014 % at tt). We
* keep the unit loop gain because a gain of 1e4 in front of it left 9 of 40 extracted samples
* without an operating point.
* The deck turns mismatch on, so signoff runs it only with samples, each under its own seed. With
* MC_MM_SWITCH at 0 the offset reads zero (under 1e-7 mV, schematic and extracted).
.param MC_MM_SWITCH = 1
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

* DC feedback on the inputs
Bfb fbx 0 v = {vset} - (v(outp) - v(outn))
Rfb fbx fb 1e9
Cfb fb 0 1
Bip inp 0 v = {vcm} + 0.5*v(fb)
Bin inn 0 v = {vcm} - 0.5*v(fb)

* common-mode loop
Bcme cme 0 v = (v(outp) + v(outn))/2 - {vcm}
Gcmi 0 cmi cme 0 1u
Ccmi cmi 0 1p
Bcm vcmfb 0 v = max(0, min({vdd}, v(cmi) + v(cme)))

* a start at balance: without it 2 of 40 extracted samples failed gmin and source stepping and the
* transient fallback
.nodeset v(outp)={vcm} v(outn)={vcm}

.control
op
let offset_mv = (v(inp) - v(inn)) * 1000
let vod_uv = (v(outp) - v(outn)) * 1e6
echo offset_mv = $&offset_mv
echo vod_uv = $&vod_uv
.endc
.end
