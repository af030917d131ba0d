* Inputs of tests/test_benches.py: behavioural stand-ins for the ota cell (controlled sources,
* R and C only), each with the figures the bench decks must print for it. The test wraps one of
* them as `.subckt ota` and adds it to the committed bench deck.
* Shared structure:
*  - IBIAS: 30 kOhm to VSS, a DC path for the bench's 20 uA bias current (0.6 V, no effect);
*  - differential path: E1 = A0*vid, vid = v(VINP) - v(VINN), then one or two RC poles behind
*    unity buffers (1 kOhm; C = 1/(2*pi*1k*f)), so n1 or n2 carries A(s)*vid;
*  - outputs: ideal voltage sources VOUTP = cm + vod/2, VOUTN = cm - vod/2, so the bench's
*    1.2 pF loads do not change the response;
*  - common mode: cm = 0.9 + 1*(0.9 - v(VCMFB)) (VCMFB up -> output common mode down), which the
*    bench's proportional-integral loop settles at the bench's vcm: cm = 0.8 V, v(VCMFB) = 1.0 V.
* Figures (formulas and exact numbers in tests/test_benches.py; the small-signal gain seen by the
* ota_ac deck is T = A/(1 + A*H), H = 1/(1 + j*2*pi*f*1e9 s) its slow DC feedback path):
*  ota_two_pole: A0 = 5000 (73.98 dB), f1 = 16 kHz (A0*f1 = 80 MHz), f2 = 160 MHz.
*    |A(j*fu)| = 1 solved exactly: fu = 72.81 MHz (not the 80 MHz asymptote);
*    pm = 180 - atan(fu/f1) - atan(fu/f2) + atan(1 Hz/f1) = 65.54 deg;
*    vod_edge_v = 0.5*A0/(1 + A0) = 0.49990 V, gain_edge_db = gain_db.
*  ota_two_pole_swapped: as ota_two_pole with VOUTP falling with VINP: phase 180 deg at 1 Hz;
*    gain_db, gbw_mhz and pm_deg as ota_two_pole. (The DC feedback path of ota_ac is then
*    positive feedback, but its loop gain is below 1e-6 at 1 Hz, and the operating point of this
*    linear model still exists: vod_edge_v = 0.5*A0/(A0 - 1) = 0.50010 V.)
*  ota_gain_edge: as ota_two_pole, with vod = Vs*tanh(v(n2)/Vs), Vs = 0.5*sqrt(2) V, so the slope
*    dvod/dv(n2) = 1 - (vod/Vs)^2 is 1 at vod = 0 and 1/2 at vod = 0.5 V. At vset = 0.5 the DC
*    loop gives vod = Vs*tanh(A0*(0.5 - vod)/Vs) = 0.499875 V, slope 0.50025:
*    gain_edge_db = 73.98 + 20*log10(0.50025) = 67.963 dB (6.016 dB below gain_db).
*  ota_low_gain: A0 = 0.5 (-6.02 dB), poles as ota_two_pole. The gain never reaches 0 dB, so
*    ota_ac must not print a gbw_mhz or pm_deg number. vod_edge_v = 0.5*0.5/1.5 = 0.16667 V.
*  ota_one_pole: A0 = 1000, one pole: C = 6.006 nF on 1 kOhm, p = 1/(R*C) = 1.665e5 rad/s
*    (26.5 kHz, A0*f = 26.5 MHz). In ota_settle (vid = vs - vod): vod = vs*A/(1 + A), first order
*    with tau_cl = R*C/(1 + A0) = 6.000 ns and final value 0.5*A0/(1 + A0) = 0.49950 V.
*    Input a 0.1 ns ramp (tr): for t >= tr after t0 the error is
*    e(t) = vfinal*(tau/tr)*(exp(tr/tau) - 1)*exp(-t/tau), so
*    settle_ns = tau*ln(vfinal*(tau/tr)*(exp(tr/tau) - 1)/0.5 mV) = 41.49 ns.
*  ota_ringing: A0 = 5000, f1 = 16 kHz, f2 = 32 MHz: in ota_ac fu = 45.81 MHz, pm = 34.96 deg.
*    In ota_settle the closed loop is second order: wn^2 = p1*p2*(1 + A0), 2*zeta*wn = p1 + p2:
*    fn = 50.60 MHz, zeta = 0.3164, overshoot exp(-pi*zeta/sqrt(1 - zeta^2)) = 35.1 %. The
*    envelope vfinal*exp(-zeta*wn*t)/sqrt(1 - zeta^2) meets the 0.5 mV band at 69.2 ns; the
*    error itself (0.1 ns ramp input, closed form) crosses the band edge 13 times: first entry
*    6.3 ns, last crossing (the settling time) 66.11 ns.

.subckt ota_two_pole VDD VSS IBIAS VINP VINN VOUTP VOUTN VCMFB
Rb IBIAS VSS 30k
E1 a1 0 VINP VINN 5000
R1 a1 n1 1k
C1 n1 0 9.947184e-9
E2 a2 0 n1 0 1
R2 a2 n2 1k
C2 n2 0 9.947184e-13
Vcm0 c0 0 1.8
Ecm cm c0 VCMFB 0 -1
Ep VOUTP cm n2 0 0.5
En VOUTN cm n2 0 -0.5
.ends

.subckt ota_two_pole_swapped VDD VSS IBIAS VINP VINN VOUTP VOUTN VCMFB
Rb IBIAS VSS 30k
E1 a1 0 VINP VINN 5000
R1 a1 n1 1k
C1 n1 0 9.947184e-9
E2 a2 0 n1 0 1
R2 a2 n2 1k
C2 n2 0 9.947184e-13
Vcm0 c0 0 1.8
Ecm cm c0 VCMFB 0 -1
Ep VOUTP cm n2 0 -0.5
En VOUTN cm n2 0 0.5
.ends

.subckt ota_gain_edge VDD VSS IBIAS VINP VINN VOUTP VOUTN VCMFB
Rb IBIAS VSS 30k
E1 a1 0 VINP VINN 5000
R1 a1 n1 1k
C1 n1 0 9.947184e-9
E2 a2 0 n1 0 1
R2 a2 n2 1k
C2 n2 0 9.947184e-13
Bd d 0 v = 0.70710678*tanh(v(n2)/0.70710678)
Vcm0 c0 0 1.8
Ecm cm c0 VCMFB 0 -1
Ep VOUTP cm d 0 0.5
En VOUTN cm d 0 -0.5
.ends

.subckt ota_low_gain VDD VSS IBIAS VINP VINN VOUTP VOUTN VCMFB
Rb IBIAS VSS 30k
E1 a1 0 VINP VINN 0.5
R1 a1 n1 1k
C1 n1 0 9.947184e-9
E2 a2 0 n1 0 1
R2 a2 n2 1k
C2 n2 0 9.947184e-13
Vcm0 c0 0 1.8
Ecm cm c0 VCMFB 0 -1
Ep VOUTP cm n2 0 0.5
En VOUTN cm n2 0 -0.5
.ends

.subckt ota_one_pole VDD VSS IBIAS VINP VINN VOUTP VOUTN VCMFB
Rb IBIAS VSS 30k
E1 a1 0 VINP VINN 1000
R1 a1 n1 1k
C1 n1 0 6.006e-9
Vcm0 c0 0 1.8
Ecm cm c0 VCMFB 0 -1
Ep VOUTP cm n1 0 0.5
En VOUTN cm n1 0 -0.5
.ends

.subckt ota_ringing VDD VSS IBIAS VINP VINN VOUTP VOUTN VCMFB
Rb IBIAS VSS 30k
E1 a1 0 VINP VINN 5000
R1 a1 n1 1k
C1 n1 0 9.947184e-9
E2 a2 0 n1 0 1
R2 a2 n2 1k
C2 n2 0 4.973592e-12
Vcm0 c0 0 1.8
Ecm cm c0 VCMFB 0 -1
Ep VOUTP cm n2 0 0.5
En VOUTN cm n2 0 -0.5
.ends
