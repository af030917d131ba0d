# scia budget

This is the budget of the proving block `scia` with the sizes of `celvo size`
(`designs/scia/sizing.json`, see *scia sizing report* in `doc/scia-sizing.md` for how they were
found), predicted from the equations of `celvo/equations/` on the gm/ID tables. The block
amplifies by C1/C3 = 10 with C1 = 2 pF at 2 MS/s. In phase 1 the ota sits in unity gain and
stores its offset and noise on the summing nodes, and in phase 2 it settles the amplified step
within 240 ns while S3 joins the two C1 bottom plates. The design file is `designs/scia/design.toml`.

Every budget figure below is from

    python3 -m celvo budget designs/scia/design.toml

at commit 9635937, with the tables built by `make -j8 all` on that tree, unless a figure names
another run. The design file has the output common mode at 0.8 V, the input's at 0.9 V, and S3
of 5 µm in one finger.

The tables that set the network against the budget take both columns from `python3 -m pytest -q
-s tests/test_network_gain.py` at commit 9635937 after `make -j8 all`, which runs the decks
through `signoff sim signoff/network.toml` on the extracted cells at `tt`, `ss_hot` and
`ff_cold` and prints the budget's figure beside each.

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
`network_nodes` (below): 0.10 pF at the summing node, 0.12 pF at the output and 0.13 pF at C1's
bottom plate, a side.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| C1 at the corner (pF) | 2.000 | 2.290 | 1.732 |
| drawn part: C1/C3 of the array and S_fb's coupling (%) | −0.238 | −0.220 | −0.260 |
| static gain error, drawn part included (%) | −0.395 | −0.432 | −0.403 |
| gain error with an ideal S3 (%) | −0.397 | −0.456 | −0.403 |
| gain error at the end of phase 2 (%) | −0.399 | **−0.474** | −0.403 |
| S3's share of the gain error | 0.28 % | 3.90 % | 0.02 % |
| S3 Ron at 0.9 V (Ω) | 844 | 2051 | 385 |
| margin to ±1 % (percentage points) | 0.60 | 0.53 | 0.60 |

Against the network of the drawn cells:

| gain error (%) | tt | ss_hot | ff_cold |
|---|---|---|---|
| `network_gain`, 2 MS/s | −0.3975 | −0.4801 | −0.4092 |
| `celvo budget` `gain_error_pct` | −0.3985 (+0.2 %) | −0.4743 (−1.2 %) | −0.4035 (−1.4 %) |
| `network_gain_slow`, a clock four times slower | −0.3941 | −0.4387 | −0.4088 |
| `celvo budget` `gain_error_static_pct` | −0.3946 (+0.1 %) | −0.4321 (−1.5 %) | −0.4029 (−1.4 %) |

`tests/test_network_gain.py` holds both within 15 % at the three corners, and they agree within
1.5 %. The budget reads a little hopeful at `ss_hot` and `ff_cold`, by 0.006 to 0.007 points on
either clock. At `ss_hot` the network leaves 0.52 points to the specification's ±1 % before
the clock generator's edges and the layout of the whole block.

On the two-column ota of commit 83f1b2e the same decks read more gain error, and the budget,
whose figures did not change, reads hopeful by 9 % to 12 %:

| gain error (%) | tt | ss_hot | ff_cold |
|---|---|---|---|
| `network_gain`, 2 MS/s | −0.4388 | −0.5171 | −0.4566 |
| `celvo budget` `gain_error_pct` | −0.3985 (−9.2 %) | −0.4743 (−8.3 %) | −0.4035 (−11.6 %) |
| `network_gain_slow` | −0.4353 | −0.4751 | −0.4562 |
| `celvo budget` `gain_error_static_pct` | −0.3946 (−9.4 %) | −0.4321 (−9.1 %) | −0.4029 (−11.7 %) |

Run: `python3 -m pytest -q -s tests/test_network_gain.py` at commit 83f1b2e. The shift is the
same on both clocks, so it is static. A capacitor from an ota input to its own side's output
takes its value off that side's C3, one to the opposite output adds it, and the differential
gain follows the mean of the two sides (C3 is 200 fF). The one-column cell had 0.10 fF of the
first kind on one side (+0.026 % of gain), the new one 0.044 fF of the second kind over both
(−0.011 %). The difference of 0.037 points is close to the 0.036 to 0.047 points seen, but no
run has separated it from the rest of the redraw, and the budget models the ota's own coupling
neither way. At `ss_hot` the network leaves 0.48 points to the specification's ±1 %.

### S3 sized for settling

`celvo budget` prints `s3_w_for_settling_um`, the narrowest width of the tables' grid at which
S3's share of the gain error at the corner (`s3_share_pct`, 1 − the gain error with an ideal S3
over the gain error) is at most 5 %. The grid widths at S3's L = 0.35 µm are the finger widths
common to both halves (1.25, 2.5, 3 and 5 µm) times one to eight fingers, the fewest fingers
for a width. `celvo size` takes the width at `ss_hot` with the ota it sizes and writes it to
`sizing.json` (*scia sizing report*, section *Procedure*). On today's ota that is 5 µm in one
finger, where S3's share is 3.90 %, and the design file draws it. At `tt` and `ff_cold` 1.25 µm
would do. The 9 µm in three fingers of commit dcc8955 was sized on the ota of that commit.

| S3 halves at `ss_hot` | 2.5 µm | 3.75 µm | 5 µm (drawn) | 9 µm | 10 µm | 20 µm | ideal |
|---|---|---|---|---|---|---|---|
| gain error (%) | −0.507 | −0.487 | −0.474 | −0.465 | −0.464 | −0.460 | −0.456 |
| S3's share of the gain error | 10.0 % | 6.3 % | 3.9 % | 2.1 % | 1.8 % | 0.8 % | 0 |
| S3's noise in phase 2, referred to the input (µV) | 26.5 | 22.7 | 19.0 | 14.8 | 13.8 | 9.9 | 0 |

Run: `python3 -m celvo budget DESIGN --corner ss_hot` at commit 9635937, where DESIGN is a copy of
`designs/scia/design.toml` with `w_um` and `nf` of `[switches.sw_s3]` changed (3.75 µm is three
fingers of 1.25 µm, 9 µm three of 3 µm, 10 and 20 µm two and four of 5 µm).

A wider S3 buys little. From 5 to 20 µm the gain error improves by 0.015 points and the noise per
sample by 1.2 µV (112.3 to 111.2 µV), while the common-mode step that its channel charge puts on
the bottom plates when it opens grows from 1.7 to 6.5 mV, and the clock generator's phase-2
driver must drive four times the gate area. At 5 µm the step is 1.9, 1.7 and 2.5 mV at `tt`,
`ss_hot` and `ff_cold` (`s3_common_mode_step_mv`).

### The network of the block

Three committed decks run the block's network before its schematic exists, on the extracted
`ota`, `scia_caps`, `cmfb_caps` and switches (`signoff/network.toml`, run by
`tests/test_network_gain.py` and never part of `signoff run`):

- `network_gain` and `network_gain_slow`: the ota, `scia_caps`, two `sw_in`, two `sw_fb` with
  their dummies driven by the opposite phase, `sw_s3`, `cmfb_caps` as the CMFB's sense
  capacitors (its refresh capacitors held at Vcm), 1 pF on each output, the benches'
  common-mode loop and ideal non-overlapping clocks. After two periods at zero input a staircase
  of seven levels, vid = k/3 · 50 mV, climbs one level a period, and each output is read where
  phase 2 ends. `celvo measure gain` fits the levels. The clock period is 500 ns (2 MS/s, phase 2
  of 240 ns) and 2000 ns for the slow deck. The maximum time step is 0.1 ns, because 0.5 ns read
  the nonlinearity at `tt` 3.4 % low (*Gain nonlinearity*, section "Against the network of
  scia").
- `network_nodes`: an AC point at 1 MHz with the clocks held in phase 2 and every other node
  held by a source, which reads the capacitance of the output, the summing node and C1's bottom
  plate to a differential drive. VCMFB is a source at 0.643 V, where the held outputs take no
  current at `tt`.

`designs/scia/benches/network_gain.py` types out all of them, and the noise deck below, with the
two common modes of the design file. The output common mode Vcm (`vcm_v`, 0.8 V) is where the
CMFB's reference and the benches' loop hold the outputs, and where S_fb sets the summing nodes
in phase 1, so the ota's inputs sit there too. The input common mode (`vin_cm_v`, 0.9 V) is
that of the input sources, so C1's bottom plates are charged to it and S3 joins them there. The
budget takes S_fb and the ota at Vcm and the input switch, S3 and the bottom plates' junctions
at the input common mode, so both sides bias each cell alike.

| node, per side (fF) | tt | ss_hot | ff_cold |
|---|---|---|---|
| output, deck | 1566.8 | 1638.1 | 1503.1 |
| output, budget (load, sense capacitor, drawn, ota, C3) | 1569.5 (+0.2 %) | 1638.3 (+0.0 %) | 1507.2 (+0.3 %) |
| summing node, deck | 2406.8 | 2723.3 | 2114.7 |
| summing node, budget | 2408.9 (+0.1 %) | 2725.3 (+0.1 %) | 2118.2 (+0.2 %) |
| C1 bottom plate, deck | 2144.5 | 2435.9 | 1875.1 |
| C1 bottom plate, budget | 2143.5 (−0.0 %) | 2433.0 (−0.1 %) | 1876.6 (+0.1 %) |

The test holds each within 5 %. The design file's extra capacitances (120 fF at the output,
100 fF at the summing node and 130 fF at the bottom plate) are where the budget met this deck at
`tt` on the cells of `celvo size`, about 117, 98 and 131 fF, rounded to 10 fF. So every node now
agrees within 0.3 % at the three corners. `cmfb_caps` also couples OUTP to OUTN by 14 fF, which
the network carries and the budget does not. The drawn figures of the design file, C1/C3 of
`caps_scia` and S_fb's coupling of `switch_ron`, are held to fresh runs of those benches at `tt`
by the same test.

## Noise

The budget now takes phase 1 as a network with the switches in it (design review R6-1), and
the noise row moves from the thinnest to a comfortable one. At `ss_hot` it reads 112.3 µV
against the specification's 150 µV, a margin of 25.1 %, where the budget of commit dcc8955, with
ideal switches and the ota of that commit, read 144.4 µV (3.7 %).

| term, referred to the input (µV rms) | tt | ss_hot | ff_cold |
|---|---|---|---|
| ota in phase 1, through the network | 78.5 | 76.8 | 77.8 |
| S_fb in phase 1 | 37.4 | 36.3 | 38.5 |
| input switch in phase 1 | 38.0 | 48.2 | 30.4 |
| ota in phase 2 | 44.7 | 51.9 | 39.5 |
| S3 in phase 2 | 12.1 | 19.0 | 7.9 |
| ota 1/f after double correlated sampling | 5.4 | 5.9 | 5.2 |
| total | 105.7 | **112.3** | 100.5 |
| margin to 150 µV | 29.5 % | **25.1 %** | 33.0 % |
| total with ideal switches, ota of commit dcc8955 | 129.2 | 144.4 | 118.4 |

In phase 1 the ota follows with S_fb between its output and the summing node, and the input
switch holds C1's bottom plate at the input. When S_fb opens it leaves on each summing node the
charge Q = C1 (Vs − Vb) + C3 (Vs − Vo) + Cp·Vs, which phase 2 refers to the input as Q/C1. The
network has three states (output, summing node, bottom plate) and three white sources: the
ota's input noise, and the thermal noise currents 4kT/Ron of S_fb and of the input switch
(Ron from `celvo switch`, S_fb at the output common mode of 0.8 V and the input switch at the
input's 0.9 V, 3.4 and 2.2 kΩ at `ss_hot`). The kT/C of the two C1 is the switches' share, no
longer a term of its own. The switches' resistance narrows the band in which the follower's
noise reaches the charge, so the ota's share at `ss_hot` falls from 105.5 µV (the same budget
with both Ron taken to zero) to 76.8 µV. The switches' two shares, 60.3 µV together, stay under
the 69.3 µV that kT/C of C1 would be, because the ota holds the summing node only within its own
band. Phase 2 and S3 are as before (section "Gain error"), and the 1/f term is the ota's 1/f
density weighted by the power transfer of double correlated sampling (`doc/dcs.md`).

To reach 10 % margin at `ss_hot`, the noise factor γ·n_f of the ota may grow from 3.46 to 5.72
(`gamma_nf_for_margin`), and the phase-1 load needs no change (`phase1_out_load_for_margin_f`
is today's 1.41 pF). So the sizing needs neither the phase-1 load of option (a) nor the larger
gm1 of option (b) for noise (*scia sizing report*, section *The noise decision*), and the margin
goes to the gain rows.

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
bottom plate to the input common mode and each 1 pF.

`tests/cases/noise/ktc_standin.sp` runs the same measurement on resistors and capacitors and
reads sqrt(2kT/C1) = 64.37 µV and sqrt(2kT/C2)/10 = 12.87 µV, the hand figures, within 0.06 %
(`tests/test_measure_noise.py`). On the tree of commit 91909dc, starting at 100 Hz, ending at
1 THz and with 40 points a decade moved the `ss_hot` deck from 118.995 to 119.081 µV.

| µV rms at the input | tt | ss_hot | ff_cold |
|---|---|---|---|
| `network_noise`, phase 1 | 97.03 | 96.48 | 95.43 |
| budget, phase 1 (ota, S_fb, input switch) | 94.89 (−2.2 %) | 97.63 (+1.2 %) | 91.93 (−3.7 %) |
| `network_noise`, phase 2 | 46.19 | 54.18 | 40.46 |
| budget, phase 2 (ota, S3) | 46.31 (+0.3 %) | 55.25 (+2.0 %) | 40.28 (−0.5 %) |
| `network_noise`, 1/f | 5.24 | 5.80 | 5.02 |
| budget, 1/f | 5.36 (+2.2 %) | 5.90 (+1.8 %) | 5.18 (+3.1 %) |
| `network_noise`, total | 107.59 | 110.81 | 103.77 |
| budget, total | 105.72 (−1.7 %) | 112.33 (+1.4 %) | 100.50 (−3.2 %) |

`tests/test_network_gain.py` holds the total and each part within 10 % at the three corners
(the run named at the top of this page). The deck's 1/f comes from the extracted devices and
the budget's from the tables, and they agree within 3.1 %. Without 1/f the deck reads 107.46 /
110.66 / 103.65 µV. The review's run of commit 384fdbd read 107.1 / 117.5 / 100.2 µV on the
ota, switch sizes and Cp of that commit, and the deck of commit 91909dc 115.2 / 118.5 /
110.5 µV.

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
| gm1 (µS) | 821.5 | 679.1 | 940.9 |
| open-loop gain (dB) | 77.68 | 74.93 | 78.61 |
| gain at vod = 0.5 V (dB) | 77.22 | 73.16 | 78.37 |
| phase-2 load (pF) | 1.50 | 1.56 | 1.45 |
| GBW with that load (MHz) | 81.3 | 64.2 | 97.0 |
| folding-node pole (MHz) | 357.1 | 304.6 | 423.3 |
| phase margin at that load (°) | 71.6 | 73.1 | 71.2 |
| slew rate, differential (V/µs) | 41.3 | 39.8 | 43.0 |
| least saturation margin, balance and both swing edges (V) | 0.114 (MTAIL) | 0.101 (MTAIL) | 0.110 (M9) |
| feedback factor β | 0.0830 | 0.0840 | 0.0818 |
| slowest time constant of the phase-2 network (ns) | 23.6 | 30.7 | 19.7 |
| 0.1 % settling of a 0.5 V step (ns) | 164.0 | 213.5 | 136.9 |
| input switch Ron·(C1 + bottom plate) in phase 1 (ns) | 1.9 | 5.3 | 0.8 |
| supply current, IBIAS included (µA) | 207.5 | 207.7 | 208.2 |

The loop never slews in phase 2, because its time constant times the slew rate exceeds the
0.5 V step. At `ss_hot` the network settles to 0.1 % in 213.5 ns of the 240 ns phase, inside the
90 % that the sizing asks for. The gain error above counts what is left at the end of the phase
all the same.

The CMFB error falls by Cs/(Cs + Cr) = 0.8 a period, so 31 periods take a 0.9 V start to 1 mV,
which the power-up rows judge after 40.

## Nonlinearity

The budget's `nonlinearity_pct_fs` is the Appendix B model of the reference design on the
tables' ota: 0.0028 / 0.0147 / 0.0013 % FS at `tt` / `ss_hot` / `ff_cold`. The network decks
read 0.0038 / 0.0189 / 0.0030 % FS at 2 MS/s, so the budget is 22.5 to 56.1 % low at every
corner. *Gain nonlinearity* (sections "Estimate for scia" and "Against the network of scia")
gives both definitions, the estimate on the extracted ota's gain and the listed misses.

## The tail fault

The planted fault `tail_half_width` halves the ota's tail (9 of its 18 fingers). The budget
then predicts a gain error of −1.96 % at `ss_hot`, against −0.47 % with the full tail, so the
`gain_error` row should catch it with room. The simulated figure comes with the fault's entry,
when the gain bench exists.

## How the figures compare with ngspice

Each kind of figure of the ota is held to a committed bench on the ota's schematic by
`tests/test_budget.py` and `tests/test_ota_noise.py`, the netlist stripped of the symbols' nrd
and nrs as the tables sweep each device. The table is of the ota of commit c0d52cd (run:
`python3 -m pytest -s` on those two files at that commit, before the network model), and the
ota's equations have not changed since. On the sizes of `celvo size`, `tests/test_budget.py`
lists one miss, the follower's settling at `ss_hot`, which the equations read 22.8 % short
(20.6 against 26.8 ns, *ota*, section *Known limits*).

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
pair with a decay of 0.5. In the run of the table the equations read the ota's follower noise
4 to 8 % low.
