caps_cmfb: capacitances of the cmfb_caps array from its pin currents at 1 MHz

vcm cm 0 dc 0 ac 1
vrtp rtp 0 dc 0 ac 0
vrtn rtn 0 dc 0 ac 0
voutp outp 0 dc 0 ac 0
voutn outn 0 dc 0 ac 0
vrbp rbp 0 dc 0 ac 0
vrbn rbn 0 dc 0 ac 0
vdum dum 0 dc 0 ac 0
xdut cm rtp rtn outp outn rbp rbn dum cmfb_caps

.control
* Sense capacitors, CM driven
ac lin 1 1meg 1meg
let w = 2*pi*frequency
* A pin at 0 V takes the current of its capacitor to the driven pin; the driven source's own
* current has the opposite sign.
let csp_ff = 1e15*imag(i(voutp))/w
let csn_ff = 1e15*imag(i(voutn))/w
let c_cm_ff = -1e15*imag(i(vcm))/w
let cp_cm_ff = c_cm_ff - csp_ff - csn_ff
echo csp_ff = $&csp_ff
echo csn_ff = $&csn_ff
echo cp_cm_ff = $&cp_cm_ff
* each run opens a new plot, so the refresh runs read Cs from this one
set sense_plot = $curplot

* P refresh capacitor, RTP driven
alter vcm acmag = 0
alter vrtp acmag = 1
ac lin 1 1meg 1meg
let ratio_design = 0.25
let w = 2*pi*frequency
let crp_ff = 1e15*imag(i(vrbp))/w
let c_rtp_ff = -1e15*imag(i(vrtp))/w
let cp_rtp_ff = c_rtp_ff - crp_ff
let ratio_p = crp_ff/{$sense_plot}.csp_ff
let ratio_error_p_pct = 100*(ratio_p/ratio_design - 1)
echo crp_ff = $&crp_ff
echo ratio_p = $&ratio_p
echo ratio_error_p_pct = $&ratio_error_p_pct
echo cp_rtp_ff = $&cp_rtp_ff

* N refresh capacitor, RTN driven
alter vrtp acmag = 0
alter vrtn acmag = 1
ac lin 1 1meg 1meg
let ratio_design = 0.25
let w = 2*pi*frequency
let crn_ff = 1e15*imag(i(vrbn))/w
let c_rtn_ff = -1e15*imag(i(vrtn))/w
let cp_rtn_ff = c_rtn_ff - crn_ff
let ratio_n = crn_ff/{$sense_plot}.csn_ff
let ratio_error_n_pct = 100*(ratio_n/ratio_design - 1)
echo crn_ff = $&crn_ff
echo ratio_n = $&ratio_n
echo ratio_error_n_pct = $&ratio_error_n_pct
echo cp_rtn_ff = $&cp_rtn_ff
.endc
.end
