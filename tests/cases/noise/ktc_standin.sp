ktc_standin: a stand-in of the phase-held noise bench of resistors and capacitors, for celvo measure noise
* Phase 1: on each side a 1 kOhm input resistor charges C1, whose other plate is held at 0 V
* through a 0 V source, and a copy of that source's current charges 1 pF, so v(qp) - v(qn) is the
* differential charge over 1 pF, as in network_noise. Each bottom plate carries kT/C1, so the
* input-referred noise of phase 1 is sqrt(2 k T / C1): 64.37 uV at 27 C with C1 = 2 pF.
* Phase 2: each output is 10 kOhm on C2 = 0.5 pF, sqrt(2 k T / C2) = 128.7 uV differential, so
* 12.87 uV at the input over the gain of 10. Resistors have no 1/f, so the total is 65.65 uV.
.param c1 = 2p
.param c2 = 0.5p

Vid vid 0 dc 0 ac 1
Einp inp 0 vid 0 0.5
Einn inn 0 vid 0 -0.5
Rinp inp botp 1k
Rinn inn botn 1k
C1p botp sp {c1}
C1n botn sn {c1}
Vsp sp 0 0
Vsn sn 0 0
Fqp 0 qp Vsp 1
Fqn 0 qn Vsn 1
Cqp qp 0 1p
Cqn qn 0 1p
Rqp qp 0 1G noisy=0
Rqn qn 0 1G noisy=0

Routp outp 0 10k
Routn outn 0 10k
C2p outp 0 {c2}
C2n outn 0 {c2}

.control
ac lin 1 100k 100k
let c1_ff = 1000*mag(v(qp) - v(qn))
echo c1_ff = $&c1_ff
noise v(qp,qn) vid dec 20 1k 100G 1
print all > noise_phase1.txt
noise v(qp,qn) vid dec 20 10k 100k 1
print all > noise_flicker_low.txt
noise v(qp,qn) vid dec 20 100k 1meg 1
print all > noise_flicker_high.txt
echo flicker_low_hz = 10000
noise v(outp,outn) vid dec 20 1k 100G 1
print all > noise_phase2.txt
echo gain_ideal = 10
echo rate_hz = 2e6
.endc
.end
