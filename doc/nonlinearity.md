# Gain nonlinearity

The switched-capacitor instrumentation amplifier of *High Precision Analog Circuits Using MOS
VLSI Technology* samples Vcm + Vdm on C1 and Vcm on C2. In the hold mode that charge is shared
among C1 to C4, the parasitics of nodes 1 to 3 and the channel of S3, while the op-amp drives Vo
from the difference of nodes 3 and 2. Section 4.3 writes the hold mode as three charge equations
in V1, V2 and Vo. They are nonlinear for two reasons. The junctions and the body effect of the
input switches hold a charge CPv0 (sqrt(Vk + V) - sqrt(Vk)) with Vk = Vbb + Vphi, and the op-amp
compresses as Vo = Vt tanh(Vi Av0/Vt) (section 4.3.2). Appendix B of the same work lists the
Fortran program that solves them, and `celvo/reference/nonlinearity.py` ports it.

The program takes Vcm = 0 and solves the hold mode at Vdm = 0.01 V and at 0.3 V, which with
C1/C3 = 10 is an output of 0.1 V and 3 V. The op-amp enters as its chord gain Av = Vo/Vi at the
output found so far. The three equations are then solved as a linear system by elimination, with
the square-root charges taken at the node voltages of the pass before. We report two figures.

| name | definition |
|---|---|
| `gain_error_pct` | 100 (Vo/Vdm - C1/C3)/(C1/C3) at Vdm = 0.01 V |
| `nonlinearity_pct_fs` | the same gain error at 0.3 V less that at 0.01 V |

The second is the listing's printed GE, which the dissertation calls the gain nonlinearity. It
equals the distance of the 3 V output from the line through the small-signal gain, in percent
of the ideal 3 V, hence the `_fs`.

## Running it

    python3 -m celvo analyse nonlinearity --av0 200 --vot 3.5

The command prints a header and one row of Av0, Vot and the nonlinearity in % for every point of
the listing's loops, which double Av0 from 200 to 12800 and step Vot from 3.5 V to 23 V by 0.5 V.
Two lines `gain_error_pct = ...` and `nonlinearity_pct_fs = ...` follow for the point of `--av0`
and `--vot` (200 and 3.5 V when not given). `--vot inf` makes the op-amp linear. A refusal is
one line on stderr with exit 2 and nothing on stdout.

| option | listing | default | meaning |
|---|---|---|---|
| `--c1`, `--c3` | C1, C3 | 10, 1 | sampling and feedback capacitors, in any one unit |
| `--e1` | E1 | 0.047 | C2 against C1, in % |
| `--e2` | E2 | -0.15 | C4 against C3, in % |
| `--e3` | E3 | E1 | CP20 and CP2v0 against CP10 and CP1v0, in % |
| `--e4` | E4 | 0.24 | CP40 and CP4v0 against CP30 and CP3v0, in % |
| `--cp1v0` | CP1v0 | 4.0 | square-root charge of node 1 per volt^1/2 |
| `--cp3v0` | CP3v0 | 0 | square-root charge of node 2 per volt^1/2 |
| `--cp10`, `--cp30` | CP10, CP30 | 0.1, 0.67 | fixed parasitics of nodes 1 and 2 |
| `--cps` | CPS | 0.03 | channel capacitance of S3 |
| `--gamma` | GAMMA | 0.373 | body-effect share of the S3 channel |
| `--vbb`, `--vphi` | Vbb, Vphi | 7.5 V, 0.55 V | substrate bias and built-in potential |
| `--vk` | Vk | Vbb + Vphi | junction potential with the node at 0 V |
| `--av0`, `--vot` | Av0, Vot | 200, 3.5 V | the point of the two named figures |

C1 and C3 must be positive and the parasitics at least zero. A mismatch below -100 % would make
its partner negative and is refused. E1 = -100 % leaves C2 = 0, which the listing's elimination
divides by, so it is refused as a zero pivot, while the converged solve below handles it.
Vot must lie above every output the program meets, which is 3 V for the default gain.

## What the port keeps

The port repeats the listing's steps, including a few that a reader would not expect.

| listing | port |
|---|---|
| Av is the chord gain at the previous pass's output, and loop 555 stops after two passes | kept |
| loop 500 runs exactly five passes | kept |
| V33 is set once before loop 500 and never updated, so the CP4v0 charge stays at the first guess of V3 | kept, and the listing's CP3v0 = 0 hides it |
| square-root charges count from their value at 0 V | kept, as section 4.3's sample mode leaves Qcp3v = 0 at 0 V |
| `WRITE(2,900) Vol,GE` reads as Vo1 under the l-for-1 rule | rows carry Vot, which the header `FORMAT 11` names |
| REAL arithmetic | double precision |

The transcription reads O for Q, l for 1 and a period for the comma of each DO statement, and
the port reads them back. Section 4.3 itself prints the sample-mode Qc2 as (Vcm + Vdm) C2 and
Qcp20 as Vcm C2. We take Vcm C2 and Vcm CP20 as section 4.2 and the listing do.

## Results with the listing's parameters

`python3 -m celvo analyse nonlinearity` gives the table below (a part of its 280 rows). The
gain error is that of `--vot 23`. It moves by less than 0.002 % over the Vot range.

| Av0 | gain error (%) | Vot 3.5 V | 4 V | 5 V | 7 V | 10 V | 15 V | 23 V |
|---|---|---|---|---|---|---|---|---|
| 200 | -5.5006 | -1.806191 | -1.214168 | -0.678777 | -0.312629 | -0.145780 | -0.063158 | -0.026539 |
| 400 | -2.8214 | -1.125500 | -0.720693 | -0.390642 | -0.176930 | -0.081940 | -0.035378 | -0.014833 |
| 800 | -1.4240 | -0.635243 | -0.394530 | -0.210067 | -0.094259 | -0.043484 | -0.018730 | -0.007835 |
| 1600 | -0.7102 | -0.338623 | -0.206679 | -0.108984 | -0.048653 | -0.022390 | -0.009623 | -0.004011 |
| 3200 | -0.3493 | -0.174976 | -0.105799 | -0.055500 | -0.024703 | -0.011345 | -0.004861 | -0.002013 |
| 6400 | -0.1679 | -0.088946 | -0.053514 | -0.027990 | -0.012430 | -0.005693 | -0.002426 | -0.000991 |
| 12800 | -0.0770 | -0.044828 | -0.026895 | -0.014038 | -0.006217 | -0.002835 | -0.001195 | -0.000474 |

The nonlinearity is negative everywhere, because the op-amp gives less gain at 3 V than at
0.1 V, and it falls with every doubling of Av0. The dissertation's plots of these runs (Fig. 4.9
to 4.15) are missing from our copy, so no figure of the dissertation was compared.

## Against a converged solve

`solve_converged(params, vdm_v, av0, vt_v, vcm_v)` solves the three equations of section 4.3
with the full tanh and the square-root charges at the solution's own node voltages. It uses
scipy's hybrid root finder from the linear circuit's solution and refuses a result whose
residual charge exceeds 1e-13 of C1 times 1 V. It returns V1, V2 and Vo, and
`converged_errors` gives the two figures the same way the port does. For sky130 a caller passes
`Params(c1=2, c3=0.2, ...)` in pF, each CPv0 as 2 Cj0 sqrt(phi), `vk_v=phi` in place of
Vbb + Vphi, and Av0, Vt, Vcm and the input pair of its own.

We count the port as converged where its nonlinearity lies within 1e-5 % of the converged one.
That is about the last place of GE in the listing's single precision.

| case | points | apart by more than 1e-5 % | cause | largest difference (%) |
|---|---|---|---|---|
| no parasitics, linear gain | 7 Av0, 2 mismatch sets | none, and both match the closed form within 1e-10 % | | |
| tanh only | 280 of the table | 45, up to Vot 14.5, 9, 6, 4.5 and 3.5 V for Av0 200 to 3200 | two passes of loop 555 | 0.042 (-1.7515 against -1.7933) |
| square-root charges only, CP3v0 = 0 | CP1v0 0.25 to 4, Av0 200 and 12800 | CP1v0 2 and 4 | five passes of loop 500 | 0.0032 (-0.0024 against 0.0007) |
| square-root charges only, CP3v0 = 0.25 | the same | all 10 | V33 held | 0.16 (0.1561 against 0.0008) |
| listing's parameters | 280 of the table | 271 | both | 0.047 at Av0 200 and Vot 3.5 V |

With the listing's parameters the five passes leave the gain error 0.0002 % high at every
point and the nonlinearity about 4e-5 % low where Av0 is large. At Av0 = 12800 and Vot = 23 V
that is 8 % of the printed -0.000474 %. The nine points that agree are where the two residues
happen to cancel. The tests in `tests/test_nonlinearity.py` name each point that is apart.

## Two definitions

The specification's `nonlinearity` row takes the reference design's definition, the gain error
at full scale less that at small signal. A transient bench reads it from a staircase of seven
levels x = k/3 of the full-scale input, k = −3 to 3 (`celvo measure gain`, the post script of
the network decks and, later, of the scia `gain` bench). A least-squares cubic
a + g·x + b·x² + c·x³ through the seven outputs gives the small-signal line a + g·x, and

| name | definition | gates |
|---|---|---|
| `nonlinearity_pct_fs` | the largest distance of a level from the small-signal line a + g·x, in % of the full-scale output of 0.5 V | the row |
| `nonlinearity_fit_pct_fs` | the largest distance of a level from the least-squares line through the seven levels, in % of 0.5 V | nothing, printed beside it |
| `gain_error_pct` | the slope of that least-squares line against C1/C3 = 10, in % | the `gain_error` row |

For a pure cubic y = 10x − c·x³ over x = −1 to 1 the first reads c and the second 2c/9, 4.5 times
less (design review R7-2). A chord through the two levels nearest zero would read the first
11 % low (R8-2), which is why the small-signal line comes from the cubic fit.
`tests/test_measure.py` holds both on that stand-in, with and without a 1 mV output offset. The
first definition is the one the Appendix B program computes.

## Estimate for scia

The estimate is the one `celvo budget` prints as `nonlinearity_pct_fs`
(`celvo.budget.nonlinearity_estimate`). It maps `scia` onto the circuit of section 4.3 with the
budget's own C1 at the corner (the MIM array follows the kit's capacitor corner: 2.29 pF at
`ss_hot`, 1.73 pF at `ff_cold`), C3 = C1/10, a full-scale differential output of 0.5 V
(Vdm = 0.05 V against 0.001 V for the small signal) and Vcm = 0 with every node voltage counted
from its quiescent point. Node 1, the shorted bottom plates, carries the square-root junctions
of two NMOS fingers on each side, the input switch's and S3's, both taken at S3's finger of 5 µm
and L = 0.35 µm, and the budget's bottom-plate capacitance as a fixed part. The summing node
carries one such junction for S_fb and the budget's Cp (the ota's input and the drawn wiring) as
its fixed part. The junction's square-root charge comes from the tables' drain junction at the
input common mode of 0.9 V (`vin_cm_v`), where the shorted bottom plates sit, with a built-in
potential fitted between 0.6 and 1.2 V, because the kit's junctions are not graded as a square
root. It takes the place of Vbb + Vphi, with Vk = phi + 0.9 V. The summing node sits at the
output common mode of 0.8 V (`vcm_v`), but the model has one Vk, so S_fb's junction is taken at
0.9 V as well. That costs nothing we can see, because the junctions give under 1e-5 % FS (below).
CPS is S3's NMOS channel with its body factor from the tables. The capacitors match to 0.1 %
(E1 = E2) and the junctions exactly (E3 = E4 = 0).

The ota enters as a tanh of Av0 and Vt, whose incremental gain is Av0 (1 − (Vo/Vt)²), fitted to
two set points: the gain at balance and at a differential output of 0.5 V. The budget takes both
from the tables. The second estimate takes them from the `ota_ac` bench on the extracted ota.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Vt from the tables (V) | 2.185 | 1.163 | 3.019 |
| estimate on the tables' ota (`celvo budget`, % FS) | 0.00281 | 0.01467 | 0.00132 |
| `ota_ac` gain at balance (dB) | 77.33 | 74.60 | 78.24 |
| `ota_ac` gain at 0.5 V (dB) | 76.86 | 72.84 | 77.72 |
| Vt from `ota_ac` (V) | 2.168 | 1.167 | 2.082 |
| C1 (fF) | 2000.0 | 2290.3 | 1732.5 |
| Cp, summing node (fF) | 208.6 | 205.7 | 212.2 |
| C1 bottom plate (fF) | 143.5 | 142.7 | 144.1 |
| gain error of the model (%) | −0.1447 | −0.2034 | −0.1295 |
| estimate on `ota_ac`'s ota (% FS) | 0.00298 | 0.01515 | 0.00296 |
| the same with a linear ota (% FS) | 0.0000042 | 0.0000060 | 0.0000034 |

Nearly all of the nonlinearity is the ota's gain falling toward the edge of the swing. With a
linear ota the junctions give under 1e-5 % FS, and S3 at one finger of 2.5 µm in place of 5 µm
moves the `ss_hot` estimate from 0.01515 to 0.01514 %. Vt is a differential voltage. At
`ss_hot` it falls to 1.17 V, where the ota loses 1.76 dB between balance and the swing edge
against 0.47 dB at `tt`. The tables read that compression within 0.02 dB of `ota_ac` at `tt`
and `ss_hot`, but 0.27 dB short at `ff_cold` (0.24 against 0.52 dB), so there the budget's own
estimate is under half of the other.

Run: `python3 doc/nonlinearity/scia_estimate.py` at commit 9635937 after `make -j8 all`, which
runs `signoff sim signoff/network.toml ota_ac` on the extracted ota (the sizes of
`designs/scia/sizing.json` from `celvo size`, see *scia sizing report* in `doc/scia-sizing.md`,
and `ota_ac` at an input common mode of 0.8 V). The node capacitances are those of the design
file's extras of 100 fF at the summing node and 130 fF at the bottom plate.

## Against the network of scia

The network decks `network_gain` (2 MS/s) and `network_gain_slow` (a four times slower clock,
the static part) run the drawn ota, `scia_caps`, the switches and the CMFB's sense capacitors in
the benches' wiring (*scia budget*, section "The network of the block"), with the outputs at
the output common mode of 0.8 V and the input at 0.9 V. Their figures are from `python3 -m
pytest -q -s tests/test_network_gain.py` at commit 83f1b2e, the two-column ota, after `make all`
(the sizes of `designs/scia/sizing.json`, `reltol` 1e-6, maximum step 0.1 ns), and the
estimates are those of the table above.

| % of 0.5 V | tt | ss_hot | ff_cold |
|---|---|---|---|
| `nonlinearity_pct_fs`, 2 MS/s | 0.00346 | 0.01888 | 0.00311 |
| `nonlinearity_pct_fs`, slow clock | 0.00327 | 0.01540 | 0.00310 |
| `nonlinearity_fit_pct_fs`, 2 MS/s | 0.00088 | 0.00452 | 0.00076 |
| estimate on `ota_ac`'s ota (% FS) | 0.00298 | 0.01515 | 0.00296 |
| the same, against 2 MS/s | −14.0 % | −19.8 % | −4.7 % |
| the same, against the slow clock | −8.9 % | −1.6 % | −4.6 % |
| estimate on the tables' ota (`celvo budget`, % FS) | 0.00281 | 0.01467 | 0.00132 |
| the same, against 2 MS/s | −18.7 % | −22.3 % | −57.4 % |

Both estimates are static models. At `ss_hot`, the corner that binds the row, the estimate on
the extracted ota lies 1.6 % under the slow clock, but at 2 MS/s the settling adds 0.0035 % FS
that grows with the level. It reads 19.8 % under the deck, just inside the test's bar of 20 %.
At `tt` it lies 14.0 % under the deck and at `ff_cold` 4.7 %. The budget's own estimate misses
at `ss_hot` for the same reason and at `ff_cold` through the tables' gain at the swing edge, and
holds at `tt` (18.7 % under). The two misses are listed in `tests/test_network_gain.py`. The
deck's 0.0189 % at `ss_hot` leaves 62 % of the specification's 0.05 %.

On the one-column ota (commit 9635937) the 2 MS/s deck read 0.00377, 0.01892 and 0.00302 % FS,
and both estimates missed at `tt` as well (−20.9 % and −25.3 %). The redraw changed the ota's
coupling from its inputs to its outputs (0.10 fF from VINP to VOUTP before, 0.04 fF from the
inputs to the opposite outputs now) and the wiring on its folding nodes (`doc/ota.md`, What the
extraction costs). Which of the two moved the `tt` figure was not separated.

The decks take a maximum step of 0.1 ns. On these sizes a step of 0.5 ns read the `tt` figure
3.4 % low, while 0.1 and 0.05 ns agree within 0.3 % (the run folders of the test, the `tran`
line changed and run by `ngspice -b run.sp` on one thread). The gain error moved by under
0.002 points at every corner.

On the ota of commit dcc8955, at `reltol` 1e-5 the deck read the `tt` figure 5 % low (0.00642 %
with a maximum step of 0.5 ns, 0.00674 and 0.00682 % with 0.2 and 0.05 ns), which put the `tt`
estimate inside the bar. At 1e-6 it read 0.00675 and 0.00676 % with 0.5 and 0.1 ns, in the same
8 s of one core a corner, and the decks keep 1e-6.
