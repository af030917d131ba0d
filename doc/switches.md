# Switches

Every switch of `scia` is a transmission gate (TG) at L = 0.15 µm. The input switches and the
feedback and reset switches S_fb have halves of 5 µm, and the shorting switch S3 halves of
2.5 µm, each half an `nfet_01v8` or a `pfet_01v8` in fingers of 2.5 µm, a size that both tables
sweep on its own. All of them work near mid-rail, where an NMOS of 5 µm is below its threshold
at `ss_hot` from 0.85 V up and reads 26 kΩ at 0.9 V, and a PMOS of 5 µm reads 16 kΩ at 0.9 V
at `tt` and 88 kΩ at `ff_cold`. Only a TG stays under every switch's bar over its range at all
three corners.

The figures come from `celvo switch` (`celvo/equations/switch.py`), whose on-resistance, kT/C,
turn-off step, feedthrough and dummy rule are compared with ngspice in `tests/test_switch.py`,
with each device as extracted. At commit c0d52cd the on-resistance agrees within 1.7 % and the
turn-off step of an NMOS of 2.5 µm within 1.5 % at `tt`, 0.3 % at `ff_cold` and 8.4 % at
`ss_hot` (Vin 0.65 V there). A switch below its threshold keeps its figures, with a negative
`overdrive_v`, and only a switch whose every half has its gate at or below its source is
refused. The NMOS of 2.5 µm at 0.9 V at `ss_hot`, 0.106 V under its threshold, reads 51.9 kΩ
against 49.5 kΩ from a DC run (+5.0 %) and a turn-off step of −1.199 mV against −1.109 mV from a
transient (+8.1 %) with 1 pF on each side.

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
| input | 5 µm (2 × 2.5 µm) | C1, 2 pF | 4.40 | 52.4 | +0.245 | -0.578 | -0.333 |
| S_fb | 5 µm (2 × 2.5 µm) | summing node, 2.2 pF | 4.40 | 50.0 | +0.223 | -0.525 | -0.302 |
| S_fb | 7.5 µm (3 × 2.5 µm) | summing node, 2.2 pF | 2.93 | 50.0 | +0.334 | -0.788 | -0.453 |
| S3 | 2.5 µm (1 × 2.5 µm) | each C1, 2 pF | 8.79 | 52.4 | +0.123 | -0.289 | -0.166 |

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
| NMOS | ss_hot | -0.545 | -1.090 | -1.635 | -2.179 | -4.354 |
| NMOS | ff_cold | -0.781 | -1.562 | -2.342 | -3.123 | -6.240 |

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
plots and prints every table above. It calls `switch(...)` at every point, with the clock swing
equal to VDD of the corner, and sweeps Vin in steps of 5 mV. Every figure here is from one run
with the tables built at commit c0d52cd, which took 21 s. The on-resistances are 1 to 8 % lower
than with the tables of commit 14b93e5, which swept the device with the schematic's nrd and nrs
(the NMOS at `ff_cold` moves most), and the steps are unchanged, because the channel charge and
the overlaps do not depend on those resistances.
