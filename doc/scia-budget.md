# scia budget

This is the budget of the proving block `scia` with today's `ota` sizes, predicted from the
equations of `celvo/equations/` on the gm/ID tables. The block amplifies by C1/C3 = 10 with
C1 = 2 pF at 2 MS/s. In phase 1 the ota sits in unity gain and stores its offset and noise on
the summing nodes, and in phase 2 it settles the amplified step within 240 ns. The design file
is `designs/scia/design.toml`.

Every figure below is from

    python3 -m celvo budget designs/scia/design.toml

at commit c0d52cd, with the tables built by `make tables` on that tree. Those tables sweep each
device as Magic extracts it, without the schematic's nrd and nrs, and no figure here moved by
more than 0.2 % of itself from the tables of commit fc68ae7, which carried them.

## Noise

The noise row is the one at risk. At `ss_hot` the block reads 155.8 µV against the
specification's 150 µV, a miss of 3.9 %.

| term, referred to the input (µV rms) | tt | ss_hot | ff_cold |
|---|---|---|---|
| kT/C of the two C1 in phase 1 | 64.4 | 74.1 | 56.7 |
| ota follower noise sampled in phase 1 | 103.3 | 123.0 | 88.6 |
| ota noise in phase 2 | 50.1 | 59.6 | 42.9 |
| ota 1/f after double correlated sampling | 10.0 | 10.6 | 9.6 |
| total | 132.0 | **155.8** | 114.0 |
| margin to 150 µV | 12.0 % | **−3.9 %** | 24.0 % |

The phase-1 term dominates. The ota's input noise is that of the pair times n_f = 1 +
(gm3 + gm9)/gm1 = 2.63 at `ss_hot`, and the tables' thermal densities put the product γ·n_f
at 3.80, because the kit's channel noise is about twice 4kT·gm at these lengths
(`doc/gmid.md`). The follower stores 2kT·γ·n_f/C_L1 on the summing nodes with a phase-1 load
C_L1 of 3.55 pF a side (C1, the summing node's parasitics of 0.32 pF, the CMFB sense
capacitor, the 1 pF output load and the ota's own output), and the charge redistribution of
phase 2 refers it to the input by (C1 + Cp)/C1 = 1.16.

To reach 10 % margin at `ss_hot` either change alone is enough:

| change | today | needed for 10 % margin |
|---|---|---|
| phase-1 load C_L1 per side | 3.55 pF | 5.92 pF |
| noise factor γ·n_f | 3.80 | 2.57 |

The sizing can lower n_f through the gm of M3/M4 and M9/M10 per gm1, which the headroom at
`ss_hot` allows for the sinks more than for the sources, or raise the phase-1 load, which costs
settling in phase 1. The `noise` row stays on the open list with the predicted 156 µV until the
block is sized again and its noise bench runs. The 1/f term is the ota's 1/f density weighted
by the power transfer of double correlated sampling (`doc/dcs.md`).

## Amplifier and settling

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| gm1 (µS) | 663.0 | 556.4 | 764.0 |
| open-loop gain (dB) | 76.39 | 73.71 | 76.87 |
| gain at vod = 0.5 V (dB) | 75.72 | 70.34 | 76.55 |
| GBW with the phase-2 load of 1.38 pF (MHz) | 71.35 | 59.69 | 82.19 |
| folding-node pole (MHz) | 320.3 | 278.4 | 366.4 |
| phase margin at that load (°) | 71.0 | 71.9 | 70.7 |
| slew rate, differential (V/µs) | 40.2 | 40.3 | 40.2 |
| least saturation margin (V, M3) | 0.104 | 0.119 | 0.088 |
| feedback factor β | 0.0792 | 0.0794 | 0.0790 |
| time constant of the loop (ns) | 28.7 | 34.2 | 24.9 |
| 0.1 % settling of a 0.5 V step (ns) | 197.9 | 235.9 | 172.3 |
| static gain error (%) | −0.19 | −0.26 | −0.18 |
| gain error at the end of phase 2 (%) | −0.21 | −0.35 | −0.19 |
| margin to ±1 % (percentage points) | 0.79 | 0.65 | 0.81 |
| supply current, IBIAS included (µA) | 193.1 | 193.1 | 193.5 |

The loop never slews in phase 2, because its time constant times the slew rate exceeds the
0.5 V step. The settling time at `ss_hot` uses 236 of the 240 ns, but the gain error counts
the residue that is left, and it stays well inside ±1 %.

The CMFB error falls by Cs/(Cs + Cr) = 0.8 a period, so 31 periods take a 0.9 V start to 1 mV,
which the power-up rows judge after 40.

## The tail fault

The planted fault `tail_half_width` halves the ota's tail (4 of its 8 fingers). The budget
then predicts a gain error of −2.22 % at `ss_hot`, against −0.35 % with the full tail, so the
`gain_error` row should catch it with room. The simulated figure comes with the fault's entry,
when the gain bench exists.

## How the figures compare with ngspice

Each kind of figure is held to a committed bench on the ota's schematic by
`tests/test_budget.py` and `tests/test_ota_noise.py`, the netlist stripped of the symbols' nrd
and nrs as the tables sweep each device (run: `python3 -m pytest -s` on those two files at
commit c0d52cd).

| figure | tt | ss_hot | ff_cold | bar |
|---|---|---|---|---|
| gm1 against `ota_op` | +0.02 % | −0.5 % | | 5 % |
| DC gain against `ota_ac` | +0.57 dB | +0.39 dB | | 2 dB |
| GBW against `ota_ac` | +3.7 % | +3.1 % | | 10 % |
| phase margin against `ota_ac` | +0.42° | +0.65° | | 5° |
| follower settling against `ota_settle` | +3.0 % | +4.7 % | | 20 % |
| follower noise, 3.5 pF, against `ota_noise` | −5.2 % | −4.2 % | −5.9 % | 20 % |
| follower noise, 1.2 pF, against `ota_noise` | −7.4 % | −6.2 % | −8.0 % | 20 % |

The CMFB decay of 0.8 a period matches an ideal-capacitor transient of the refresh to six
digits, and so does a second pair with a decay of 0.5. The equations read the noise 4 to 8 %
low, so the 156 µV at `ss_hot` is more likely an underestimate than an overestimate.
