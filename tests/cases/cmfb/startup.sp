cmfb startup: charge sharing of the switched-capacitor CMFB with ideal capacitors and switches
* Cs from each output to VCMFB holds a common-mode error of verr at the start. Every 500 ns
* (2 MS/s) the refresh capacitors Cr are charged to vcm - vb in phase 1 and put across Cs in
* phase 2. The ota is an ideal common-mode amplifier of gain 1e4 that holds VCMFB at vb, so the
* charge on the VCMFB node is kept and the error after each refresh is Cs/(Cs + Cr) of the one
* before.
* Prints cm_error_mv_00 (before the first refresh) to cm_error_mv_12, one each period after
* phase 2 has opened, and decay_NN = cm_error_mv_NN / cm_error_mv_(NN-1).
.param cs = 0.2p
.param cr = 0.05p
.param vcm = 0.9
.param vb = 0.6
.param verr = 0.3
.param vd = 0.2
.param gain = 1e4
.param period = 500n
.param periods = 12

* ota common-mode path: raising VCMFB pulls both outputs down; the differential output is fixed
Bcm cm 0 v = {vcm} - {gain}*(v(vcmfb) - {vb})
Boutp outp 0 v = v(cm) + {vd}/2
Boutn outn 0 v = v(cm) - {vd}/2

* sense capacitors with the starting error
Csp outp vcmfb {cs} ic={vcm + verr + vd/2 - vb}
Csn outn vcmfb {cs} ic={vcm + verr - vd/2 - vb}

* refresh capacitors, plates a and b
Crp rpa rpb {cr} ic=0
Crn rna rnb {cr} ic=0
Vvcm vcmref 0 {vcm}
Vvb vbref 0 {vb}

* phase 1: Cr to vcm and vb
S1pa rpa vcmref ph1 0 sw
S1pb rpb vbref ph1 0 sw
S1na rna vcmref ph1 0 sw
S1nb rnb vbref ph1 0 sw
* phase 2: Cr across Cs
S2pa rpa outp ph2 0 sw
S2pb rpb vcmfb ph2 0 sw
S2na rna outn ph2 0 sw
S2nb rnb vcmfb ph2 0 sw
.model sw sw vt=0.5 vh=0 ron=100 roff=1e12

* non-overlapping clocks, 50 ns gaps
Vph1 ph1 0 pulse(0 1 20n 1n 1n 198n {period})
Vph2 ph2 0 pulse(0 1 270n 1n 1n 198n {period})

Berr cm_error 0 v = (v(outp) + v(outn))/2 - {vcm}
.csparam period = {period}
.csparam periods = {periods}
.csparam tstop = {(periods + 0.2)*period}

.control
* VCMFB is held by capacitors alone, so the run starts from their ic and skips the op
tran 0.1n $&tstop 0 1n uic
let k = 0
let t_sample = 10n
meas tran e_prev find v(cm_error) at=t_sample
let e_mv = e_prev * 1000
echo cm_error_mv_00 = $&e_mv
while k < periods
  let k = k + 1
  let t_sample = k * period - 10n
  meas tran e_now find v(cm_error) at=t_sample
  let e_mv = e_now * 1000
  let ratio = e_now / e_prev
  if k < 10
    echo cm_error_mv_0$&k = $&e_mv
    echo decay_0$&k = $&ratio
  else
    echo cm_error_mv_$&k = $&e_mv
    echo decay_$&k = $&ratio
  end
  let e_prev = e_now
end
.endc
.end
