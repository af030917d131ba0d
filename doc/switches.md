# Switches

Every switch of `scia` is a low-threshold transmission gate (TG), an `nfet_01v8_lvt` and a
`pfet_01v8_lvt` at L = 0.35 µm, the least length of the PMOS. The input switches have halves of
5 µm (2 × 2.5 µm), the feedback and reset switches S_fb halves of 2.5 µm (2 × 1.25 µm) and the
shorting switch S3 halves of 5 µm in one finger. All of them work near mid-rail, and there a
standard-threshold TG stops conducting when the supply is low and the die is cold. The compiled
cells and their extracted figures are in `doc/switch-cells.md`.

S3's on-resistance sits in series with C1 inside the loop of the amplify phase, so `celvo size`
sets its width together with the ota it sizes. It takes the narrowest width of the grid at which
S3 adds at most 5 % to the gain error at `ss_hot`, which with that ota is 5 µm, 3.90 % (see
*scia sizing report*, sections *Procedure* and *Predicted figures*). Commit dcc8955 widened S3
from one finger of 2.5 µm to halves of 9 µm in three fingers of 3 µm, and the sizing of commit
9635937 narrowed it to 5 µm in one finger. The study below was made before either, so the S3
rows of its tables are for halves of 2.5 µm.

## Cold corners at the low supply

Both halves of a TG at 0.9 V sit below their thresholds at −40 °C and 1.62 V in the slow and the
skewed processes, where the body effect raises each threshold by the 0.9 V or 0.72 V between
its source and its bulk. A standard TG at L = 0.15 µm then reads 46 to 260 kΩ, twenty times
every switch's bar, while the low-threshold TG stays under 4 kΩ at every crossing. The table
gives the highest Ron in kΩ over each switch's input range, for halves of 5 µm, at the crossings
of `signoff/crossings.toml`.

| corner | process | VDD (V) | T (°C) | standard TG, L = 0.15 µm, input and S3, 0.875 to 0.925 V | standard TG, L = 0.15 µm, S_fb, 0.65 to 1.15 V | low-threshold TG, L = 0.35 µm, input and S3, 0.875 to 0.925 V | low-threshold TG, L = 0.35 µm, S_fb, 0.65 to 1.15 V |
|---|---|---|---|---|---|---|---|
| tt | tt | 1.8 | 27 | 2.17 | 3.58 | 0.95 | 1.60 |
| ss_cold | ss | 1.62 | -40 | 259.64 | 259.64 | 3.84 | 3.84 |
| ff_hot_low | ff | 1.62 | 125 | 1.96 | 1.96 | 1.47 | 1.74 |
| ss_hot_passives_low | ss | 1.62 | 125 | 4.34 | 4.34 | 2.27 | 2.46 |
| ff_cold_passives_high | ff | 1.98 | -40 | 0.41 | 1.92 | 0.43 | 0.75 |
| sf_hot_low | sf | 1.62 | 125 | 3.18 | 3.19 | 1.78 | 2.24 |
| fs_hot_low | fs | 1.62 | 125 | 2.55 | 2.56 | 1.83 | 1.92 |
| sf_cold_low | sf | 1.62 | -40 | 113.19 | 148.98 | 2.97 | 3.36 |
| fs_cold_low | fs | 1.62 | -40 | 45.91 | 56.13 | 2.03 | 2.03 |

The crossings `ss_cold`, `sf_cold_low` and `fs_cold_low` lie inside the specification's ranges
but not among its three corners, so the study below, which reads the gm/ID tables at those three
corners, could not see the fault. The low-threshold TG pays for its conduction with a longer
gate, 2.3 times the gate area of a standard half of the same width, so its turn-off step is
larger: −1.13 mV against −0.83 mV for the input switch on 2 pF at `tt`. The dummies take it out
(`doc/switch-cells.md`).

The table is printed by `python3 doc/switches/cold.py`, run from the repository root at commit
a394c44. It runs ngspice on the kit's models directly, because the tables hold only the three
corners of the specification.

## Standard-threshold TGs at the specification's corners

The rest of this page is the study that chose TGs over single devices, made with
standard-threshold devices at L = 0.15 µm in fingers of 2.5 µm at the three corners of the
specification. Its conclusions about the types hold for the low-threshold devices too. Near
mid-rail an NMOS of 5 µm is below its threshold at `ss_hot` from 0.85 V up and reads 26 kΩ at
0.9 V, and a PMOS of 5 µm reads 16 kΩ at 0.9 V at `tt` and 88 kΩ at `ff_cold`. Only a TG stays
under every switch's bar over its range at all three corners.

The figures come from `celvo switch` (`celvo/equations/switch.py`), whose on-resistance, kT/C,
turn-off step, feedthrough and dummy rule are compared with ngspice in `tests/test_switch.py`,
with each device as extracted. The feedthrough takes the overlap capacitance alone (the model's
`cgdo` at VGS = 0), because the channel term already counts all of the channel's charge. At
commit a394c44 the on-resistance agrees within 1.7 % and the turn-off step of an NMOS of 2.5 µm
within 0.1 % at `tt`, `ff_cold` and `ss_hot` (Vin 0.65 V there). A switch below its threshold
keeps its figures, with a negative `overdrive_v`, and only a switch whose every half has its
gate at or below its source is refused. The NMOS of 2.5 µm at 0.9 V at `ss_hot`, 0.106 V under
its threshold, reads 51.9 kΩ against 49.5 kΩ from a DC run (+5.0 %) and a turn-off step of
−1.111 mV against −1.109 mV from a transient (+0.2 %) with 1 pF on each side.

## Sizing for the phase

Each switch must settle with τ = Ron·C of at most 24 ns, a tenth of the 240 ns of phase 2. The
input switch charges C1, so its Ron may reach 12 kΩ less the resistance of the source, which we
take as zero. For S_fb we assume that it charges the whole summing node, C1 and C3 in parallel
(2.2 pF), with the input and the OTA output holding their far plates and the OTA's input
capacitance left out. S3 sees the two C1 in series. Ron is the highest that `switch(...)` gives
over the Vin the switch sees, in steps of 5 mV. That is 0.9 V ± 25 mV for the input switch and
S3, whose terminals sit at the inputs, and the whole output swing of 0.65 to 1.15 V for S_fb,
which connects to an output.

| switch | capacitance driven | Ron bar (kΩ) | Vin (V) | under the bar at ss_hot | under the bar at all corners | TG halves | worst Ron tt / ss_hot / ff_cold (kΩ) | worst τ (ns) |
|---|---|---|---|---|---|---|---|---|
| input | C1 = 2 pF | 12.0 | 0.875 to 0.925 | PMOS, TG | TG | 5 µm (2 × 2.5 µm) | 2.18 at 0.925 V / 4.51 at 0.875 V / 0.41 at 0.925 V | 9.0 |
| S_fb | C1 + C3 = 2.2 pF | 10.9 | 0.65 to 1.15 | TG | TG | 5 µm (2 × 2.5 µm) | 3.70 at 1.01 V / 4.51 at 0.875 V / 1.97 at 1.15 V | 9.9 |
| S_fb | C1 + C3 = 2.2 pF | 10.9 | 0.65 to 1.15 | TG | TG | 7.5 µm (3 × 2.5 µm) | 2.47 at 1.01 V / 3.01 at 0.875 V / 1.31 at 1.15 V | 6.6 |
| S3 | C1 in series with C1 = 1 pF | 24.0 | 0.875 to 0.925 | PMOS, TG | TG | 2.5 µm (1 × 2.5 µm) | 4.36 at 0.925 V / 9.02 at 0.875 V / 0.82 at 0.925 V | 9.0 |

A type is listed when a single device of the TG's whole gate width (twice the half) stays
under the bar over the whole range. With halves of 5 µm the worst τ of S_fb is 10 ns, well inside the bar, so the 7.5 µm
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
| input | 5 µm (2 × 2.5 µm) | C1, 2 pF | 4.40 | 52.4 | +0.245 | -0.676 | -0.430 |
| S_fb | 5 µm (2 × 2.5 µm) | summing node, 2.2 pF | 4.40 | 50.0 | +0.223 | -0.614 | -0.391 |
| S_fb | 7.5 µm (3 × 2.5 µm) | summing node, 2.2 pF | 2.93 | 50.0 | +0.334 | -0.921 | -0.587 |
| S3 | 2.5 µm (1 × 2.5 µm) | each C1, 2 pF | 8.79 | 52.4 | +0.123 | -0.338 | -0.215 |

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
| TG | tt | -0.380 | -0.759 | -1.138 | -1.517 | -3.029 |
| TG | ss_hot | -0.196 | -0.391 | -0.587 | -0.782 | -1.560 |
| TG | ff_cold | -0.564 | -1.128 | -1.692 | -2.255 | -4.505 |
| NMOS | tt | -0.619 | -1.239 | -1.858 | -2.476 | -4.948 |
| NMOS | ss_hot | -0.505 | -1.010 | -1.514 | -2.019 | -4.034 |
| NMOS | ff_cold | -0.779 | -1.558 | -2.337 | -3.115 | -6.225 |

![Turn-off step against width](switches/step.png)

## On-resistance at equal area

To compare the types we give each 0.75 µm² of gate at L = 0.15 µm: an NMOS of 5 µm
(2 × 2.5 µm), a PMOS of 5 µm (2 × 2.5 µm) and a TG with halves of 2.5 µm. Below its threshold
a type still conducts, and its Ron climbs by a decade every 0.1 V or so. Values in kΩ.

| corner | switch | 0.65 V | 0.75 V | 0.85 V | 0.9 V | 0.95 V | 1.05 V | 1.15 V |
|---|---|---|---|---|---|---|---|---|
| tt | NMOS | 0.39 | 0.57 | 1.11 | 1.89 | 4.03 | 36.66 | 605.90 |
| tt | PMOS | 983.66 | 178.85 | 34.06 | 16.30 | 8.89 | 3.77 | 2.22 |
| tt | TG | 0.77 | 1.14 | 2.16 | 3.39 | 5.54 | 6.83 | 4.42 |
| ss_hot | NMOS | 1.07 | 2.47 | 10.12 | 25.96 | 74.31 | 746.94 | 8668.22 |
| ss_hot | PMOS | 66.20 | 19.57 | 7.61 | 5.29 | 3.93 | 2.52 | 1.84 |
| ss_hot | TG | 2.11 | 4.38 | 8.69 | 8.79 | 7.46 | 5.02 | 3.68 |
| ff_cold | NMOS | 0.19 | 0.23 | 0.30 | 0.37 | 0.48 | 1.13 | 7.25 |
| ff_cold | PMOS | 15565.70 | 1941.65 | 246.42 | 87.60 | 31.77 | 6.47 | 2.71 |
| ff_cold | TG | 0.37 | 0.45 | 0.60 | 0.73 | 0.94 | 1.92 | 3.94 |

![Ron against Vin at equal area](switches/ron.png)

## How they were made

`python3 doc/switches/study.py`, run from the repository root after `make tables`, writes both
plots and prints every table of the standard-threshold study. It calls `switch(...)` at every
point, with the clock swing equal to VDD of the corner, and sweeps Vin in steps of 5 mV. Every
figure of the study is from one run at commit a394c44. The on-resistances are those of the
tables of commit c0d52cd. The TG's steps at `ss_hot` are larger than at that commit (−0.196
against −0.151 mV for halves of 2.5 µm), because the PMOS half's feedthrough then took the
intrinsic capacitance of a device that still conducts at VGS = 0 for overlap, and so cancelled
more of the NMOS half's.
