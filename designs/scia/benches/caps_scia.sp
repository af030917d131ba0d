caps_scia: capacitances of the scia_caps array from its pin currents at 1 MHz

vsump sump 0 dc 0 ac 1
vsumn sumn 0 dc 0 ac 0
vbotp botp 0 dc 0 ac 0
vbotn botn 0 dc 0 ac 0
voutp outp 0 dc 0 ac 0
voutn outn 0 dc 0 ac 0
vdum dum 0 dc 0 ac 0
xdut sump sumn botp botn outp outn dum scia_caps

.control
* P side, SUMP driven
ac lin 1 1meg 1meg
let gain = 10
let w = 2*pi*frequency
* A pin at 0 V takes the current of its capacitor to SUMP; the driven source's own current has the
* opposite sign.
let c1p_ff = 1e15*imag(i(vbotp))/w
let c3p_ff = 1e15*imag(i(voutp))/w
let c_sump_sumn_ff = 1e15*imag(i(vsumn))/w
let c_sump_ff = -1e15*imag(i(vsump))/w
let cp_top_p_ff = c_sump_ff - c1p_ff - c3p_ff
let ratio_p = c1p_ff/c3p_ff
let ratio_error_p_pct = 100*(ratio_p/gain - 1)
echo c1p_ff = $&c1p_ff
echo c3p_ff = $&c3p_ff
echo ratio_p = $&ratio_p
echo ratio_error_p_pct = $&ratio_error_p_pct
echo cp_top_p_ff = $&cp_top_p_ff
echo c_sump_sumn_ff = $&c_sump_sumn_ff
* a differential signal moves the other summing node the opposite way, so their coupling counts twice
let cp_top_diff_p_ff = cp_top_p_ff + c_sump_sumn_ff
echo cp_top_diff_p_ff = $&cp_top_diff_p_ff

* N side, SUMN driven
alter vsump acmag = 0
alter vsumn acmag = 1
ac lin 1 1meg 1meg
let gain = 10
let w = 2*pi*frequency
let c1n_ff = 1e15*imag(i(vbotn))/w
let c3n_ff = 1e15*imag(i(voutn))/w
let c_sumn_ff = -1e15*imag(i(vsumn))/w
let c_sumn_sump_ff = 1e15*imag(i(vsump))/w
let cp_top_n_ff = c_sumn_ff - c1n_ff - c3n_ff
let ratio_n = c1n_ff/c3n_ff
let ratio_error_n_pct = 100*(ratio_n/gain - 1)
echo c1n_ff = $&c1n_ff
echo c3n_ff = $&c3n_ff
echo ratio_n = $&ratio_n
echo ratio_error_n_pct = $&ratio_error_n_pct
echo cp_top_n_ff = $&cp_top_n_ff
let cp_top_diff_n_ff = cp_top_n_ff + c_sumn_sump_ff
echo cp_top_diff_n_ff = $&cp_top_diff_n_ff
.endc
.end
