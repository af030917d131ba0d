dcs_trnoise: double correlated sampling of a trnoise source, ideal elements
* y_var_v2 is the variance of the band-limited difference y over `periods` sampling periods,
* after `skip` periods for the filters to settle. The same fifth-order Butterworth ladder
* band-limits the source before the first sample-and-hold and y after the subtractor.
.param ts = 500n
.param nt = 31.25n
.param na = 0.1
.param namp = 0.02
.param fc = 500k
.param r0 = 1k
.param periods = 12000
.param skip = 40
.param ch = 100p
.param gon = 1
.param wc = {6.2831853*fc}

* source, white and 1/f
Vn n 0 dc 0 trnoise({na} {nt} 1 {namp})

* source band limit
Rs1 n a1 {r0}
Ca1 a1 0 {0.618034/(wc*r0)}
La2 a1 a3 {1.618034*r0/wc}
Ca3 a3 0 {2/(wc*r0)}
La4 a3 a5 {1.618034*r0/wc}
Ca5 a5 0 {0.618034/(wc*r0)}
Rl1 a5 0 {r0}
Es s 0 a5 0 2

* sample-and-hold, every ts
* The first hold closes at ts/4 + 11.5 ns, halfway down its clock edge, and the second opens
* exactly half a period later, so the delayed hold starts ts/2 after the sample.
Vck1 ck1 0 pulse(0 1 {ts/4} 1n 1n 10n {ts})
Bh1 s h1 i = {gon}*v(ck1)*(v(s) - v(h1))
Ch1 h1 0 {ch}
Rh1 h1 0 1e12
Eb1 b1 0 h1 0 1

* second sample-and-hold, half a period later
Vck2 ck2 0 pulse(0 1 {ts/4 + ts/2 + 11n} 1n 1n 10n {ts})
Bh2 b1 h2 i = {gon}*v(ck2)*(v(b1) - v(h2))
Ch2 h2 0 {ch}
Rh2 h2 0 1e12
Eb2 b2 0 h2 0 1

* subtractor
By y 0 v = v(s) - v(b2)

* output band limit
Rs2 y c1 {r0}
Cc1 c1 0 {0.618034/(wc*r0)}
Lc2 c1 c3 {1.618034*r0/wc}
Cc3 c3 0 {2/(wc*r0)}
Lc4 c3 c5 {1.618034*r0/wc}
Cc5 c5 0 {0.618034/(wc*r0)}
Rl2 c5 0 {r0}
Eo yf 0 c5 0 2

.csparam tstep = {nt}
.csparam tfrom = {skip*ts}
.csparam tstop = {(skip + periods)*ts}

.control
* trnoise of ngspice 45 does not follow rndseed, so two runs differ (see doc/dcs.md)
set rndseed = 11
tran $&tstep $&tstop
meas tran y_mean_v avg v(yf) from=$&tfrom to=$&tstop
meas tran y_rms_v rms v(yf) from=$&tfrom to=$&tstop
let y_var_v2 = y_rms_v^2 - y_mean_v^2
echo y_mean_v = $&y_mean_v
echo y_var_v2 = $&y_var_v2
.endc
.end
