# scia budget

This is the budget of the proving block `scia` with today's `ota` sizes, predicted from the
equations of `celvo/equations/` on the gm/ID tables. The block amplifies by C1/C3 = 10 with
C1 = 2 pF at 2 MS/s. In phase 1 the ota sits in unity gain and stores its offset and noise on
the summing nodes, and in phase 2 it settles the amplified step within 240 ns while S3 joins the
two C1 bottom plates. The design file is `designs/scia/design.toml`.

Every budget figure below is from

    python3 -m celvo budget designs/scia/design.toml

at commit 91909dc, with the tables built by `make` on that tree. Commit 91909dc changed only the
noise figures, and every other figure is that of commit dcc8955. The figures of the network
gain decks are from `python3 -m pytest -s tests/test_network_gain.py` at commit 4e68ca2, which
runs them through `signoff sim signoff/network.toml` on the extracted cells (commit 4e68ca2
changed only the decks' `reltol` and the test's list of misses), and those of the noise deck
from the same command at commit 91909dc.

Three things changed the budget at commit dcc8955. The MIM capacitors follow the kit's capacitor
corner, the amplify phase is a network with S3 and the drawn arrays in it, and S3 is sized for
that settling. The capacitor corner moves C1 by +14.5 % at `ss_hot` and −13.4 % at `ff_cold`
(a unit of 6.92 µm reads 114.48 and 86.60 fF against 99.97 fF, from the kit's
`sw_cap_mim_ca` and `dw` of each corner), which the budget left out before.

## Gain error

The gain error is the row that the network showed too hopeful (design review R7-1). The budget
now takes phase 2 as a network of four states: the output, the summing node, C1's bottom plate
and the ota's folding pole. S3 sits as Ron/2 a side between C1's bottom plate and the virtual
ground of the differential signal, in series with C1 inside the loop. S_fb's capacitance from A
to B when open (0.287 fF) adds to C3, and the drawn C1/C3 of `scia_caps` (−0.095 % at `tt`)
is a static factor of its own. The folding pole stands for the loop's excess phase, at
GBW / tan(90° − phase margin). The node capacitances besides the devices' own come from
`network_nodes` (below): 0.07 pF at the summing node, 0.10 pF at the output and 0.10 pF at C1's
bottom plate, a side.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| C1 at the corner (pF) | 2.000 | 2.290 | 1.732 |
| drawn part: C1/C3 of the array and S_fb's coupling (%) | −0.238 | −0.220 | −0.260 |
| static gain error, drawn part included (%) | −0.425 | −0.470 | −0.440 |
| gain error with an ideal S3 (%) | −0.449 | −0.581 | −0.446 |
| gain error at the end of phase 2 (%) | −0.452 | **−0.610** | −0.446 |
| S3's share of the gain error | 0.7 % | 4.65 % | 0.09 % |
| S3 Ron at 0.9 V (Ω) | 493 | 1194 | 226 |
| margin to ±1 % (percentage points) | 0.55 | 0.39 | 0.55 |

Against the network of the drawn cells:

| gain error (%) | tt | ss_hot | ff_cold |
|---|---|---|---|
| `network_gain`, 2 MS/s | −0.4544 | −0.6402 | −0.4515 |
| `celvo budget` `gain_error_pct` | −0.4518 (−0.6 %) | −0.6096 (−4.8 %) | −0.4463 (−1.2 %) |
| `network_gain_slow`, a clock four times slower | −0.4264 | −0.4933 | −0.4455 |
| `celvo budget` `gain_error_static_pct` | −0.4247 (−0.4 %) | −0.4696 (−4.8 %) | −0.4403 (−1.2 %) |

`tests/test_network_gain.py` holds both within 15 % at the three corners. The budget still reads
a little hopeful at `ss_hot`, by 0.031 points at 2 MS/s and 0.024 points on the slow clock, so
most of what it misses is static. At `ss_hot` the block has 0.36 points left to the specification's ±1 %
before the clock generator's edges and the layout of the whole block.

### S3 sized for settling

`celvo budget` prints `s3_w_for_settling_um`, the narrowest width of the tables' grid at which S3
adds at most 5 % to the gain error that an ideal S3 would leave at the corner. The grid widths at
S3's L = 0.35 µm are the finger widths common to both halves (1.25, 2.5, 3 and 5 µm) times one to
eight fingers, the fewest fingers for a width. At `ss_hot` that is 9 µm (three fingers of 3 µm),
and the design file draws it. At `tt` 2.5 µm would do and at `ff_cold` 1.25 µm.

| S3 halves at `ss_hot` | 2.5 µm | 5 µm | 9 µm (drawn) | 10 µm | 20 µm | ideal |
|---|---|---|---|---|---|---|
| gain error (%) | −0.710 | −0.633 | −0.610 | −0.605 | −0.593 | −0.581 |
| S3's noise in phase 2, referred to the input (µV) | 24.3 | 17.3 | 13.5 | 12.5 | 9.0 | 0 |

The wider S3 costs little elsewhere. Its thermal noise in phase 2 falls with its Ron, its
channel charge puts a common-mode step of 3.2 to 4.7 mV on the bottom plates when it opens,
and its gate area is 3.6 times that at 2.5 µm, which the clock generator's phase-2 driver must
drive. The network with S3 at 2.5 µm (the tree of commit dcc8955 with S3 set back, `reltol`
1e-5) read −0.466 / −0.756 / −0.453 % at 2 MS/s.

### The network of the block

Three committed decks run the block's network before its schematic exists, on the extracted
`ota`, `scia_caps`, `cmfb_caps` and switches (`signoff/network.toml`, run by
`tests/test_network_gain.py` and never part of `signoff run`):

- `network_gain` and `network_gain_slow`, typed out by `designs/scia/benches/network_gain.py`:
  the ota, `scia_caps`, two `sw_in`, two `sw_fb` with their dummies driven by the opposite phase,
  `sw_s3`, `cmfb_caps` as the CMFB's sense capacitors (its refresh capacitors held at Vcm), 1 pF
  on each output, the benches' common-mode loop and ideal non-overlapping clocks. After two
  periods at zero input a staircase of seven levels, vid = k/3 · 50 mV, climbs one level a
  period, and each output is read where phase 2 ends. `celvo measure gain` fits the levels. The
  clock period is 500 ns (2 MS/s, phase 2 of 240 ns) and 2000 ns for the slow deck.
- `network_nodes`: an AC point at 1 MHz with the clocks held in phase 2 and every other node
  held by a source, which reads the capacitance of the output, the summing node and C1's bottom
  plate to a differential drive.

| node, per side (fF) | tt | ss_hot | ff_cold |
|---|---|---|---|
| output, deck | 1539.3 | 1608.1 | 1477.4 |
| output, budget (load, sense capacitor, drawn, ota, C3) | 1531.9 (−0.5 %) | 1599.0 (−0.6 %) | 1471.2 (−0.4 %) |
| summing node, deck | 2506.9 | 2820.2 | 2218.7 |
| summing node, budget | 2475.1 (−1.3 %) | 2788.3 (−1.1 %) | 2188.1 (−1.4 %) |
| C1 bottom plate, deck | 2153.3 | 2440.9 | 1880.4 |
| C1 bottom plate, budget | 2124.3 (−1.3 %) | 2413.1 (−1.1 %) | 1857.8 (−1.2 %) |

The test holds each within 5 %. `cmfb_caps` also couples OUTP to OUTN by 14 fF, which the
network carries and the budget does not. The drawn figures of the design file, C1/C3 of
`caps_scia` and S_fb's coupling of `switch_ron`, are held to fresh runs of those benches at
`tt` by the same test.

## Noise

The budget now takes phase 1 as a network with the switches in it (design review R6-1), and
the noise row moves from the thinnest to a comfortable one. At `ss_hot` it reads 118.9 µV
against the specification's 150 µV, a margin of 20.8 %, where the budget with ideal switches
read 144.4 µV (3.7 %).

| term, referred to the input (µV rms) | tt | ss_hot | ff_cold |
|---|---|---|---|
| ota in phase 1, through the network | 86.7 | 85.5 | 84.8 |
| S_fb in phase 1 | 38.7 | 37.6 | 39.5 |
| input switch in phase 1 | 34.9 | 45.2 | 28.0 |
| ota in phase 2 | 47.9 | 55.5 | 42.2 |
| S3 in phase 2 | 8.4 | 13.5 | 5.5 |
| ota 1/f after double correlated sampling | 9.8 | 10.2 | 9.6 |
| total | 112.7 | **118.9** | 107.0 |
| margin to 150 µV | 24.9 % | **20.8 %** | 28.7 % |
| the same with ideal switches (commit dcc8955) | 129.2 | 144.4 | 118.4 |

In phase 1 the ota follows with S_fb between its output and the summing node, and the input
switch holds C1's bottom plate at the input. When S_fb opens it leaves on each summing node the
charge Q = C1 (Vs − Vb) + C3 (Vs − Vo) + Cp·Vs, which phase 2 refers to the input as Q/C1. The
network has three states (output, summing node, bottom plate) and three white sources: the
ota's input noise, and the thermal noise currents 4kT/Ron of S_fb and of the input switch
(Ron from `celvo switch` at 0.9 V, 4.6 and 2.2 kΩ at `ss_hot`). The kT/C of the two C1 is
the switches' share, no longer a term of its own. The switches' resistance narrows the band in
which the follower's noise reaches the charge, so the ota's share falls from 112.7 to 85.5 µV
at `ss_hot`, and the switches' two shares, 58.8 µV together, stay under the 69.3 µV that kT/C
of C1 would be, because the ota holds the summing node only within its own band. Phase 2 and
S3 are as before (section "Gain error"), and the 1/f term is the ota's 1/f density weighted by
the power transfer of double correlated sampling (`doc/dcs.md`).

To reach 10 % margin at `ss_hot`, the noise factor γ·n_f of the ota may grow from 3.80 to 5.30
(`gamma_nf_for_margin`), and the phase-1 load needs no change (`phase1_out_load_for_margin_f`
is today's 1.37 pF). So the sizing no longer needs the phase-1 load of option (a) or the
larger gm1 of option (b) for noise, and the margin goes to the gain rows.

### The phase-held network

`network_noise`, typed out by `designs/scia/benches/network_gain.py noise`, holds the network of
`network_gain` (the extracted ota, `scia_caps`, the switches as transistors with their dummies,
`cmfb_caps` as the sense capacitors, 1 pF loads, the benches' common-mode loop) with the clocks
in phase 1 and then in phase 2, and runs `.noise` from 1 kHz to 100 GHz in each. In phase 1,
S_fb's B side reaches the summing node through a 0 V source, and a copy of its current charges
1 pF, so the differential voltage on that 1 pF is Q over 1 pF. An AC point at 100 kHz reads Q
per volt of differential input, which is C1 (2.03 pF at `tt`), and the noise of Q over C1 is
phase 1's. In phase 2 the output noise over the gain of 10 is phase 2's. Each `.noise` writes
its integrated noise device by device to a file, and `celvo measure noise` takes every device's
1/f share out of both phases, fits the 1/f density of phase 1 over 10 kHz to 1 MHz (two
decades) and adds it once through the transfer of double correlated sampling at 2 MS/s. Nodes
without a DC path in a held phase get 1 GΩ without noise: each output to its summing node, each
bottom plate to Vcm and each 1 pF.

`tests/cases/noise/ktc_standin.sp` runs the same measurement on resistors and capacitors and
reads sqrt(2kT/C1) = 64.37 µV and sqrt(2kT/C2)/10 = 12.87 µV, the hand figures, within 0.06 %
(`tests/test_measure_noise.py`). Starting at 100 Hz, ending at 1 THz and with 40 points a
decade, the `ss_hot` deck moved from 118.995 to 119.081 µV.

| µV rms at the input | tt | ss_hot | ff_cold |
|---|---|---|---|
| `network_noise`, phase 1 | 104.26 | 103.87 | 101.71 |
| budget, phase 1 (ota, S_fb, input switch) | 101.17 (−3.0 %) | 103.75 (−0.1 %) | 97.67 (−4.0 %) |
| `network_noise`, phase 2 | 49.10 | 57.13 | 43.20 |
| budget, phase 2 (ota, S3) | 48.63 (−1.0 %) | 57.10 (−0.0 %) | 42.57 (−1.5 %) |
| `network_noise`, 1/f | 9.86 | 10.40 | 9.65 |
| budget, 1/f | 9.75 (−1.1 %) | 10.21 (−1.9 %) | 9.56 (−1.0 %) |
| `network_noise`, total | 115.66 | 119.00 | 110.92 |
| budget, total | 112.67 (−2.6 %) | 118.87 (−0.1 %) | 106.98 (−3.6 %) |

`tests/test_network_gain.py` holds the total and each part within 10 % at the three corners
(run: `python3 -m pytest -s tests/test_network_gain.py` at commit 91909dc). The deck's 1/f
comes from the extracted devices and the budget's from the tables, and they agree within 2 %.
The review's run of commit 384fdbd read 107.1 / 117.5 / 100.2 µV without 1/f on the ota,
switch sizes and Cp of that commit. Today's deck reads 115.2 / 118.5 / 110.5 µV without it.

### The closed form of phase 1

`python3 -m celvo.equations.derive_sampled_noise` derives the three shares of phase 1 with sympy
and writes them as `celvo/equations/sampled_noise.py`, which the budget evaluates, and as the
block below. One side of the network is M·dx/dt = −G·x + B·w with x = (Vo, Vs, Vb) and w the
three sources. For one source of column b, P solves M·P·Gᵀ + G·P·Mᵀ = b·bᵀ, the Lyapunov
equation A·P + P·Aᵀ + B·Bᵀ = 0 with A = −M⁻¹G multiplied through by M, as a linear system in the
six entries of P. Then F = c·P·cᵀ/2 with Q/C1 = c·x is the variance per unit of one-sided
density. At the review of the changed plan sympy's `integrate` returned 0 on such an integral,
and the linear system does not. The derivation takes about 90 s of one core with Python's hash
seed fixed, and with a random seed one run took over six minutes. `tests/test_sampled_noise.py`
holds each form to scipy's `quad` of the network's |H|² within 1e-6 at three sets of values, the
input switch's share to kT/(C1 + Cb) behind a held summing node, and the ota's share with ideal
switches to the follower's S·g_m/(4·C) referred by ((C1 + Cp)/C1)², and checks that the page and
the module are the generator's output.

<!-- begin: written by python3 -m celvo.equations.derive_sampled_noise -->

```
# variance of Q/C_1 per V^2/Hz of the ota's input noise e
F_ota = (g_m*(C_1**3*C_3*R_fb*R_in*g_m + C_1**3*C_3*R_fb + C_1**3*C_L*R_fb + C_1**3*C_L*R_in +
    C_1**3*C_b*R_in + C_1**3*C_p*R_in + C_1**2*C_3*C_L*R_fb + C_1**2*C_3*C_b*R_fb*R_in*g_m +
    2*C_1**2*C_3*C_p*R_fb*R_in*g_m + 3*C_1**2*C_3*C_p*R_fb + C_1**2*C_L*C_b*R_in +
    3*C_1**2*C_L*C_p*R_fb + 2*C_1**2*C_L*C_p*R_in + C_1**2*C_b**2*R_in**2*g_m +
    2*C_1**2*C_b*C_p*R_in**2*g_m + 3*C_1**2*C_b*C_p*R_in + C_1**2*C_p**2*R_in**2*g_m +
    2*C_1**2*C_p**2*R_in + 2*C_1*C_3*C_L*C_p*R_fb + 2*C_1*C_3*C_b*C_p*R_fb*R_in*g_m +
    C_1*C_3*C_p**2*R_fb*R_in*g_m + 3*C_1*C_3*C_p**2*R_fb + 2*C_1*C_L*C_b*C_p*R_in +
    3*C_1*C_L*C_p**2*R_fb + C_1*C_L*C_p**2*R_in + 2*C_1*C_b**2*C_p*R_in**2*g_m +
    2*C_1*C_b*C_p**2*R_in**2*g_m + 3*C_1*C_b*C_p**2*R_in + C_1*C_p**3*R_in +
    C_3*C_L*C_p**2*R_fb + C_3*C_b*C_p**2*R_fb*R_in*g_m + C_3*C_p**3*R_fb + C_L*C_b*C_p**2*R_in
    + C_L*C_p**3*R_fb + C_b**2*C_p**2*R_in**2*g_m + C_b*C_p**3*R_in)) / (4*C_1**2*D)

# variance of Q/C_1 per A^2/Hz of S_fb's noise current i_fb
F_sw_fb = (R_fb*(C_1**2*C_3**2*R_fb*R_in**2*g_m**2 + 2*C_1**2*C_3**2*R_fb*R_in*g_m +
    C_1**2*C_3**2*R_fb + 2*C_1**2*C_3*C_L*R_fb*R_in*g_m + 2*C_1**2*C_3*C_L*R_fb +
    C_1**2*C_3*C_L*R_in**2*g_m + C_1**2*C_3*C_L*R_in + C_1**2*C_3*C_b*R_in**2*g_m +
    C_1**2*C_3*C_b*R_in + C_1**2*C_3*C_p*R_in**2*g_m + C_1**2*C_3*C_p*R_in + C_1**2*C_L**2*R_fb
    + C_1**2*C_L*C_b*R_in**2*g_m + C_1**2*C_L*C_b*R_in + C_1**2*C_L*C_p*R_in**2*g_m +
    C_1**2*C_L*C_p*R_in + C_1*C_3**3*R_fb**2*R_in*g_m**2 + C_1*C_3**3*R_fb**2*g_m +
    C_1*C_3**2*C_L*R_fb**2*g_m + 2*C_1*C_3**2*C_L*R_fb*R_in*g_m + 2*C_1*C_3**2*C_L*R_fb +
    2*C_1*C_3**2*C_b*R_fb*R_in**2*g_m**2 + 2*C_1*C_3**2*C_b*R_fb*R_in*g_m +
    2*C_1*C_3**2*C_p*R_fb*R_in*g_m + 2*C_1*C_3**2*C_p*R_fb + 2*C_1*C_3*C_L**2*R_fb +
    C_1*C_3*C_L**2*R_in + C_1*C_3*C_L*C_b*R_fb*R_in*g_m + 2*C_1*C_3*C_L*C_b*R_in**2*g_m +
    2*C_1*C_3*C_L*C_b*R_in + C_1*C_3*C_L*C_p*R_fb*R_in*g_m + 4*C_1*C_3*C_L*C_p*R_fb +
    2*C_1*C_3*C_L*C_p*R_in + C_1*C_3*C_b**2*R_in**2*g_m + 2*C_1*C_3*C_b*C_p*R_in**2*g_m +
    2*C_1*C_3*C_b*C_p*R_in + C_1*C_3*C_p**2*R_in + C_1*C_L**2*C_b*R_in + 2*C_1*C_L**2*C_p*R_fb
    + C_1*C_L**2*C_p*R_in + C_1*C_L*C_b**2*R_in**2*g_m + 2*C_1*C_L*C_b*C_p*R_in**2*g_m +
    2*C_1*C_L*C_b*C_p*R_in + C_1*C_L*C_p**2*R_in + C_3**3*C_L*R_fb**2*g_m +
    C_3**3*C_b*R_fb**2*R_in*g_m**2 + C_3**3*C_p*R_fb**2*g_m + C_3**2*C_L**2*R_fb +
    2*C_3**2*C_L*C_b*R_fb*R_in*g_m + C_3**2*C_L*C_p*R_fb**2*g_m + 2*C_3**2*C_L*C_p*R_fb +
    C_3**2*C_b**2*R_fb*R_in**2*g_m**2 + 2*C_3**2*C_b*C_p*R_fb*R_in*g_m + C_3**2*C_p**2*R_fb +
    C_3*C_L**2*C_b*R_in + 2*C_3*C_L**2*C_p*R_fb + C_3*C_L*C_b**2*R_in**2*g_m +
    C_3*C_L*C_b*C_p*R_fb*R_in*g_m + 2*C_3*C_L*C_b*C_p*R_in + 2*C_3*C_L*C_p**2*R_fb +
    C_3*C_b**2*C_p*R_in**2*g_m + C_3*C_b*C_p**2*R_in + C_L**2*C_b*C_p*R_in + C_L**2*C_p**2*R_fb
    + C_L*C_b**2*C_p*R_in**2*g_m + C_L*C_b*C_p**2*R_in)) / (4*C_1**2*D)

# variance of Q/C_1 per A^2/Hz of the input switch's noise current i_in
F_sw_in = (C_1**2*R_in**2*(C_1*C_3*R_fb*R_in*g_m**2 + C_1*C_3*R_fb*g_m + C_1*C_L*R_fb*g_m +
    C_1*C_L*R_in*g_m + C_1*C_b*R_in*g_m + C_1*C_p*R_in*g_m + C_3*C_L*R_fb*g_m +
    C_3*C_b*R_fb*R_in*g_m**2 + C_3*C_p*R_fb*g_m + C_L**2 + C_L*C_b*R_in*g_m + C_L*C_p*R_fb*g_m
    + C_b*C_p*R_in*g_m)) / (4*C_1**2*D)

# the common denominator
D = C_1**2*C_3*R_fb + C_1**2*C_L*R_fb + C_1**2*C_L*R_in + C_1**2*C_b*R_in + C_1**2*C_p*R_in +
    2*C_1*C_3*C_L*R_fb + 2*C_1*C_3*C_p*R_fb + C_1*C_L**2*R_fb + C_1*C_L**2*R_in +
    2*C_1*C_L*C_b*R_in + 2*C_1*C_L*C_p*R_fb + 2*C_1*C_L*C_p*R_in + 2*C_1*C_b*C_p*R_in +
    C_1*C_p**2*R_in + C_3*C_L**2*R_fb + 2*C_3*C_L*C_p*R_fb + C_3*C_p**2*R_fb + C_L**2*C_b*R_in
    + C_L**2*C_p*R_fb + 2*C_L*C_b*C_p*R_in + C_L*C_p**2*R_fb + C_b*C_p**2*R_in +
    g_m**2*(C_1**2*C_3*R_fb*R_in**2 + C_1*C_3**2*R_fb**2*R_in + 2*C_1*C_3*C_b*R_fb*R_in**2 +
    C_3**2*C_b*R_fb**2*R_in + C_3*C_b**2*R_fb*R_in**2) + g_m*(2*C_1**2*C_3*R_fb*R_in +
    C_1**2*C_L*R_fb*R_in + C_1**2*C_L*R_in**2 + C_1**2*C_b*R_in**2 + C_1**2*C_p*R_in**2 +
    C_1*C_3**2*R_fb**2 + C_1*C_3*C_L*R_fb**2 + 2*C_1*C_3*C_L*R_fb*R_in +
    2*C_1*C_3*C_b*R_fb*R_in + 2*C_1*C_3*C_p*R_fb*R_in + 2*C_1*C_L*C_b*R_in**2 +
    C_1*C_b**2*R_in**2 + 2*C_1*C_b*C_p*R_in**2 + C_3**2*C_L*R_fb**2 + C_3**2*C_p*R_fb**2 +
    2*C_3*C_L*C_b*R_fb*R_in + C_3*C_L*C_p*R_fb**2 + 2*C_3*C_b*C_p*R_fb*R_in +
    C_L*C_b**2*R_in**2 + C_b**2*C_p*R_in**2)

# limits that sympy takes of the forms
# the ota with ideal switches (R_in, then R_fb to 0)
g_m*(C_1 + C_p)**2/(4*C_1**2*(C_1 + C_L + C_p))
# 4kT/R_in of the input switch, g_m to infinity, then R_fb to 0
T*k_B/(C_1 + C_b)
```

<!-- end: written by python3 -m celvo.equations.derive_sampled_noise -->

## Amplifier and settling

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| gm1 (µS) | 663.0 | 556.4 | 764.0 |
| open-loop gain (dB) | 76.39 | 73.71 | 76.87 |
| gain at vod = 0.5 V (dB) | 75.72 | 70.34 | 76.55 |
| phase-2 load (pF) | 1.48 | 1.55 | 1.43 |
| GBW with that load (MHz) | 66.7 | 53.6 | 79.7 |
| folding-node pole (MHz) | 320.3 | 278.4 | 366.4 |
| phase margin at that load (°) | 72.3 | 73.7 | 71.3 |
| slew rate, differential (V/µs) | 37.6 | 36.2 | 39.0 |
| least saturation margin (V, M3) | 0.104 | 0.119 | 0.088 |
| feedback factor β | 0.0808 | 0.0821 | 0.0792 |
| slowest time constant of the phase-2 network (ns) | 29.1 | 36.3 | 24.6 |
| 0.1 % settling of a 0.5 V step (ns) | 202.0 | 252.1 | 170.8 |
| input switch Ron·(C1 + bottom plate) in phase 1 (ns) | 1.9 | 5.2 | 0.8 |
| supply current, IBIAS included (µA) | 193.1 | 193.1 | 193.5 |

The loop never slews in phase 2, because its time constant times the slew rate exceeds the
0.5 V step. At `ss_hot` the network needs 252 ns to settle to 0.1 % and phase 2 has 240 ns, so
the residue is part of the gain error above, which counts what is left at the end of the phase.

The CMFB error falls by Cs/(Cs + Cr) = 0.8 a period, so 31 periods take a 0.9 V start to 1 mV,
which the power-up rows judge after 40.

## Nonlinearity

The budget's `nonlinearity_pct_fs` is the Appendix B model of the reference design on the
tables' ota: 0.0048 / 0.0333 / 0.0022 % FS at `tt` / `ss_hot` / `ff_cold`. The network decks
read 0.0067 / 0.0412 / 0.0069 % FS at 2 MS/s. *Gain nonlinearity* (sections "Estimate for
scia" and "Against the network of scia") gives both definitions, the estimate on the extracted
ota's gain and the three listed misses.

## The tail fault

The planted fault `tail_half_width` halves the ota's tail (4 of its 8 fingers). The budget
then predicts a gain error of −2.96 % at `ss_hot`, against −0.61 % with the full tail, so the
`gain_error` row should catch it with room. The simulated figure comes with the fault's entry,
when the gain bench exists.

## How the figures compare with ngspice

Each kind of figure of the ota is held to a committed bench on the ota's schematic by
`tests/test_budget.py` and `tests/test_ota_noise.py`, the netlist stripped of the symbols' nrd
and nrs as the tables sweep each device (run: `python3 -m pytest -s` on those two files at
commit c0d52cd, before the network model. The ota's equations have not changed since).

| figure | tt | ss_hot | ff_cold | bar |
|---|---|---|---|---|
| gm1 against `ota_op` | +0.02 % | −0.5 % | | 5 % |
| DC gain against `ota_ac` | +0.57 dB | +0.39 dB | | 2 dB |
| GBW against `ota_ac` | +3.7 % | +3.1 % | | 10 % |
| phase margin against `ota_ac` | +0.42° | +0.65° | | 5° |
| follower settling against `ota_settle` | +3.0 % | +4.7 % | | 20 % |
| follower noise, 3.5 pF, against `ota_noise` | −5.2 % | −4.2 % | −5.9 % | 20 % |
| follower noise, 1.2 pF, against `ota_noise` | −7.4 % | −6.2 % | −8.0 % | 20 % |

The gain error, its static part and the node capacitances are held to the network decks above.
The four-state model's settling is held to its closed form for a single pole and its noise
integral to scipy's `quad` within 0.1 % by `tests/test_amplify_phase.py`. The CMFB decay of 0.8
a period matches an ideal-capacitor transient of the refresh to six digits, and so does a second
pair with a decay of 0.5. The equations read the ota's follower noise 4 to 8 % low.
