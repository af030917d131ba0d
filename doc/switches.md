# Switches

Every switch of `scia` is a transmission gate (TG) at L = 0.15 µm. The input switches and the
feedback and reset switches S_fb have halves of 5 µm, and the shorting switch S3 halves of
2.5 µm, each half an `nfet_01v8` or a `pfet_01v8` in fingers of 2.5 µm, the one finger width
that both tables hold. All of them work near mid-rail, where an NMOS of 5 µm is off at `ss_hot`
from 0.85 V up and a PMOS of 5 µm is still off at 0.9 V at `tt` and `ff_cold`. Only a TG
conducts over every switch's range at all three corners.

The figures come from `celvo switch` (`celvo/equations/switch.py`), whose on-resistance,
kT/C, turn-off step, feedthrough and dummy rule are compared with ngspice in
`tests/test_switch.py`. The turn-off step of an NMOS of 2.5 µm agrees within 1.5 % at `tt`,
0.3 % at `ff_cold` and 8.4 % at `ss_hot` (Vin 0.65 V there).

## Sizing for the phase

Each switch must settle with τ = Ron·C of at most 24 ns, a tenth of the 240 ns of phase 2. The
input switch charges C1, so its Ron may reach 12 kΩ less the resistance of the source, which we
take as zero. For S_fb we assume that it charges the whole summing node, C1 and C3 in parallel
(2.2 pF), with the input and the OTA output holding their far plates and the OTA's input
capacitance left out. S3 sees the two C1 in series. Ron is the highest that `switch(...)` gives
over the Vin the switch sees, in steps of 5 mV. That is 0.9 V ± 25 mV for the input switch and
S3, whose terminals sit at the inputs, and the whole output swing of 0.65 to 1.15 V for S_fb,
which connects to an output.

| switch | capacitance driven | Ron bar (kΩ) | Vin (V) | on at ss_hot | on at all corners | TG halves | worst Ron tt / ss_hot / ff_cold (kΩ) | worst τ (ns) |
|---|---|---|---|---|---|---|---|---|
| input | C1 = 2 pF | 12.0 | 0.875 to 0.925 | PMOS, TG | TG | 5 µm (2 × 2.5 µm) | 2.20 at 0.925 V / 4.56 at 0.88 V / 0.44 at 0.925 V | 9.1 |
| S_fb | C1 + C3 = 2.2 pF | 10.9 | 0.65 to 1.15 | TG | TG | 5 µm (2 × 2.5 µm) | 3.76 at 1.015 V / 4.56 at 0.88 V / 2.02 at 1.15 V | 10.0 |
| S_fb | C1 + C3 = 2.2 pF | 10.9 | 0.65 to 1.15 | TG | TG | 7.5 µm (3 × 2.5 µm) | 2.51 at 1.015 V / 3.04 at 0.88 V / 1.35 at 1.15 V | 6.7 |
| S3 | C1 in series with C1 = 1 pF | 24.0 | 0.875 to 0.925 | PMOS, TG | TG | 2.5 µm (1 × 2.5 µm) | 4.40 at 0.925 V / 9.13 at 0.88 V / 0.88 at 0.925 V | 9.1 |

A type is listed as on when it stays on over the whole range at some finger width of its
table. With halves of 5 µm the worst τ of S_fb is 10 ns, well inside the bar, so the 7.5 µm
row is not needed and only adds charge. Below its threshold a half still conducts and holds
channel charge, and the equations take both from the tables, so a TG's Ron moves smoothly where
one half fades out.

## Turn-off step

The step is injection plus feedthrough, on the node where the charge lands, at Vin = 0.9 V and
`ss_hot`. There the PMOS half of a TG carries most of the channel, so the injection is positive
and cancels part of the negative feedthrough of the NMOS overlap, which has the larger swing
on its side.

| switch | TG halves | hold node | Ron (kΩ) | kT/C (µV) | injection (mV) | feedthrough (mV) | step (mV) |
|---|---|---|---|---|---|---|---|
| input | 5 µm (2 × 2.5 µm) | C1, 2 pF | 4.46 | 52.4 | +0.245 | -0.578 | -0.333 |
| S_fb | 5 µm (2 × 2.5 µm) | summing node, 2.2 pF | 4.46 | 50.0 | +0.223 | -0.525 | -0.302 |
| S_fb | 7.5 µm (3 × 2.5 µm) | summing node, 2.2 pF | 2.98 | 50.0 | +0.334 | -0.788 | -0.453 |
| S3 | 2.5 µm (1 × 2.5 µm) | each C1, 2 pF | 8.93 | 52.4 | +0.123 | -0.289 | -0.166 |

The input switches open after S_fb, so their charge does not reach the summing node to first
order. S3 leaves half its charge on each C1 bottom plate, which is a common-mode step. The step
of S_fb lands on the summing node, and the two sides' steps are equal to first order, so only
their mismatch is differential. kT/C depends on the capacitance and the temperature, not on the
switch.

At `tt` and `ff_cold` the NMOS half carries most of the channel at 0.9 V, so injection and
feedthrough are both negative and the step is larger. The step grows in proportion to the
width. The table gives the step in mV on 2.2 pF against W (the width of each half for a TG),
and the plot splits it into injection (dashed) and feedthrough (dotted).

| switch | corner | 2.5 µm | 5 µm | 7.5 µm | 10 µm | 20 µm |
|---|---|---|---|---|---|---|
| TG | tt | -0.381 | -0.763 | -1.143 | -1.524 | -3.044 |
| TG | ss_hot | -0.151 | -0.302 | -0.453 | -0.604 | -1.204 |
| TG | ff_cold | -0.566 | -1.131 | -1.696 | -2.261 | -4.517 |
| NMOS | tt | -0.628 | -1.256 | -1.884 | -2.512 | -5.019 |
| NMOS | ss_hot | off | off | off | off | off |
| NMOS | ff_cold | -0.781 | -1.562 | -2.342 | -3.123 | -6.240 |

![Turn-off step against width](switches/step.png)

## On-resistance at equal area

To compare the types we give each 0.75 µm² of gate at L = 0.15 µm: an NMOS of 5 µm
(2 × 2.5 µm), a PMOS of 5 µm (2 × 2.5 µm) and a TG with halves of 2.5 µm. Where `switch(...)`
refuses because the switch never turns on, the table says off and the plot leaves a gap.
Values in kΩ.

| corner | switch | 0.65 V | 0.75 V | 0.85 V | 0.9 V | 0.95 V | 1.05 V | 1.15 V |
|---|---|---|---|---|---|---|---|---|
| tt | NMOS | 0.41 | 0.60 | 1.14 | 1.92 | off | off | off |
| tt | PMOS | off | off | off | off | 8.99 | 3.86 | 2.31 |
| tt | TG | 0.83 | 1.19 | 2.21 | 3.44 | 5.58 | 6.99 | 4.61 |
| ss_hot | NMOS | 1.10 | 2.50 | off | off | off | off | off |
| ss_hot | PMOS | off | off | 7.71 | 5.39 | 4.03 | 2.62 | 1.94 |
| ss_hot | TG | 2.17 | 4.43 | 8.76 | 8.93 | 7.64 | 5.21 | 3.87 |
| ff_cold | NMOS | 0.21 | 0.25 | 0.33 | 0.40 | 0.50 | 1.15 | off |
| ff_cold | PMOS | off | off | off | off | off | 6.56 | 2.80 |
| ff_cold | TG | 0.43 | 0.51 | 0.66 | 0.79 | 0.99 | 1.96 | 4.05 |

![Ron against Vin at equal area](switches/ron.png)

## How they were made

`python3 doc/switches/study.py`, run from the repository root after `make tables`, writes both
plots and prints every table above. It calls `switch(...)` at every point, with the clock swing
equal to VDD of the corner, and sweeps Vin in steps of 5 mV. Every figure here is from one run
on the tree of commit 14b93e5, which took 3 min 55 s.
