ota_gain_sweep: open-loop DC gain of the ota across the output swing
* The circuit around the ota is the one of designs/scia/benches/ota_ac.sp. The slow feedback
* path holds the differential output at vset, from 0 to 0.5 V in five steps. The outputs get a
* nodeset at their intended values, because between 0.125 V and 0.375 V the operating point can
* otherwise land on a wrong solution with the outputs near the rails (vod_v_N shows where it
* landed). Prints gain_db_N and vod_v_N for N = 0 to 4.
* The ota works at scia's VCM of 0.8 V (designs/scia/design.toml, [block] vcm_v), as in ota_ac.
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
.nodeset v(outp)={vcm+vset/2} v(outn)={vcm-vset/2}

Bfb fbx 0 v = {vset} - (v(outp) - v(outn))
Rfb fbx fb 1e9
Cfb fb 0 1
Bip inp 0 v = {vcm} + 0.5*(v(vac) + v(fb))
Bin inn 0 v = {vcm} - 0.5*(v(vac) + v(fb))
Vac vac 0 dc 0 ac 1

Bcme cme 0 v = (v(outp) + v(outn))/2 - {vcm}
Gcmi 0 cmi cme 0 1u
Ccmi cmi 0 1p
Bcm vcmfb 0 v = max(0, min({vdd}, v(cmi) + v(cme)))

.control
op
let vod_v_0 = v(outp) - v(outn)
echo vod_v_0 = $&vod_v_0
ac lin 1 1 1
let gain_db_0 = db(v(outp) - v(outn))
echo gain_db_0 = $&gain_db_0
alterparam vset = 0.125
reset
op
let vod_v_1 = v(outp) - v(outn)
echo vod_v_1 = $&vod_v_1
ac lin 1 1 1
let gain_db_1 = db(v(outp) - v(outn))
echo gain_db_1 = $&gain_db_1
alterparam vset = 0.25
reset
op
let vod_v_2 = v(outp) - v(outn)
echo vod_v_2 = $&vod_v_2
ac lin 1 1 1
let gain_db_2 = db(v(outp) - v(outn))
echo gain_db_2 = $&gain_db_2
alterparam vset = 0.375
reset
op
let vod_v_3 = v(outp) - v(outn)
echo vod_v_3 = $&vod_v_3
ac lin 1 1 1
let gain_db_3 = db(v(outp) - v(outn))
echo gain_db_3 = $&gain_db_3
alterparam vset = 0.5
reset
op
let vod_v_4 = v(outp) - v(outn)
echo vod_v_4 = $&vod_v_4
ac lin 1 1 1
let gain_db_4 = db(v(outp) - v(outn))
echo gain_db_4 = $&gain_db_4
.endc
.end
