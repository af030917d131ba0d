# ota sizing

The `ota` is the amplifier of `scia`, a fully differential folded cascode with an NMOS input pair
(*celvo architecture and plan*, section 2). Its common-mode feedback is outside the cell. VCMFB
drives the gates of the sinks M9/M10, so a higher VCMFB lowers the output common mode. The benches
close that loop with a controller of their own, and in `scia` the switched-capacitor cell `cmfb`
will. VINP drives M1, whose drain x1 feeds the cascode M5 and VOUTN, so VOUTP rises with VINP.
Pins and extracted performance are in the datasheet, `doc/ota.md`.

## Devices

Sizes from `designs/scia/sizing.json`, unchanged since commit 1a80419. W is the total over all
fingers, and IBIAS is 20 µA pushed into the pin.

| device | type | W (µm) | L (µm) | nf | role |
|---|---|---|---|---|---|
| M1, M2 | nfet_01v8_lvt | 40 | 1 | 8 | input pair |
| MTAIL | nfet_01v8 | 20 | 1 | 8 | tail, 4 × MB1 |
| M3, M4 | pfet_01v8 | 144 | 1 | 12 | folding-node sources, 3 × MB3 |
| M5, M6 | pfet_01v8 | 60 | 0.6 | 10 | PMOS cascodes, gate vbpc |
| M7, M8 | nfet_01v8 | 32 | 1 | 8 | NMOS cascodes, gate vbnc |
| M9, M10 | nfet_01v8 | 32 | 2 | 8 | sinks, gate VCMFB |
| MB1, MB2, MB4 | nfet_01v8 | 5 | 1 | 2 | input diode, 20 µA sinks for MB3 and MB5 |
| MB3, MB6 | pfet_01v8 | 48 | 1 | 4 | vbp diode, 20 µA copy into MB7 |
| MB5 | pfet_01v8 | 2.5 | 0.5 | 1 | vbpc diode |
| MB7 | nfet_01v8 | 1 | 1 | 1 | vbnc diode |

The mirror ratios are finger counts of one finger size (MTAIL 8 against MB1's 2, M3 12 against
MB3's 4), so the tail takes 80 µA, each of M3/M4 60 µA and each cascode branch the 20 µA that M3
gives beyond M1. MB5 and MB7 are single diodes whose gate-source voltages, set against those of
M5 and M7, place the folding nodes x1/x2 and the sink drains y1/y2.

## Requirements

| row | the specification's limit |
|---|---|
| `ota_gain_db` | ≥ 72 dB |
| `ota_gbw_mhz` | ≥ 57 MHz |
| `ota_pm_deg` | ≥ 60° |
| `ota_gain_edge_db` (stretch), outputs at 0.9 V ± 0.25 V | ≥ 72 dB |
| `ota_settle_ns` (stretch), unity-gain follower, 0.5 V differential step | ≤ 240 ns |

Every row has 1.2 pF on each output and 0.9 V of input common mode. The gain follows from a static
gain error 1/(A·β) ≤ 0.3 % at β ≈ 0.08, and the GBW from 0.1 % settling (6.9 τ) within the 240 ns
of phase 2, with τ = 1/(2π·β·GBW) (*celvo architecture and plan*, section 6).

## Derivation

### Input transconductance

GBW = Gm/(2π·C_L) for a single-stage OTA. With 1.2 pF of load and 0.15 pF allowed for the cell's
own output capacitance and wiring,

    gm1 ≥ 2π · 57 MHz · 1.35 pF = 0.48 mS

The signal current at the folding node divides between the cascode source and the node's own
conductance, so Gm ≈ gm1·(gm5 + gmb5)/(gm5 + gmb5 + gds1 + gds3) = 0.956·gm1 at every corner
(table `ota_op`). The non-dominant pole takes a few per cent more near GBW. We therefore aim at
gm1 ≈ 0.52 mS at `ss_hot`, the corner with the least gm per current, and the pair gives 0.559 mS
there.

### Inversion level and currents

The plan (section 6) puts a folded cascode near gm/ID = 15. A pair of `nfet_01v8_lvt`,
40 µm × 1 µm, sits at 14.7 /V at `ss_hot`, in moderate inversion, so

    ID1 = 0.52 mS / 14.7 /V ≈ 35 µA  →  40 µA per side, tail 80 µA

A higher gm/ID would buy little gm for a wider pair, whose gate capacitance counts against the
plan's Cp = 0.3 pF on each summing node. No committed deck measures that capacitance yet.

MTAIL and M3 run 5–6 % below nominal because they work at far lower drain-source voltage than
MB1 and MB3 (0.32 V against 0.76 V, 0.22 V against 1.10 V). The cell draws 193 µA at every corner.
The cascode branches are kept at 20 µA because a small current raises gm5/gds5 and gm7/gds7 and
with them the gain, while gm5 + gmb5 still keeps the folding-node pole near four times GBW.

The pair is low-threshold so that MTAIL keeps 0.153 V (`tt`) and 0.125 V (`ss_hot`) of
drain-source voltage above its saturation voltage. With a standard-threshold pair MTAIL sat at the edge
of saturation.

### Headroom at the swing edge

At `ss_hot` (VDD = 1.62 V) a high output at 1.15 V leaves 0.47 V for the PMOS source and cascode,
whose saturation voltages take 0.135 V and 0.109 V, so 0.23 V is spare. The low side has 0.41 V
spare, so the top is the tight side and M3 to M6 are made wide. The cascode bias sets the split,
shown here at `ss_hot` from table `ota_op` (edge columns from the `edge_` figures):

| | balance | VOUTP at 1.15 V | VOUTN at 0.65 V |
|---|---|---|---|
| VSD, margin of M3/M4 | 0.255 V, +0.120 V | M4 0.253 V, +0.117 V | |
| VSD, margin of M5/M6 | 0.464 V, +0.355 V | M6 0.217 V, +0.107 V | |
| VDS, margin of M7/M8 | 0.511 V, +0.405 V | | M7 0.263 V, +0.156 V |
| VDS, margin of M9/M10 | 0.389 V, +0.257 V | | M9 0.387 V, +0.255 V |

### Cascode bias

Since vbpc = VDD − VSG(MB5) and x1 = vbpc + VSG(M5), and likewise on the NMOS side,

    VSD3 = VSG(MB5) − VSG(M5)          VDS9 = VGS(MB7) − VGS(M7)

Table `ota_op` gives VSD3 = 1.180 − 0.928 = 0.252 V at `ss_hot` and 1.285 − 1.071 = 0.214 V at
`tt`, and VDS9 = 1.061 − 0.675 = 0.386 V and 1.009 − 0.697 = 0.312 V (the printed VSD3 and VDS9
are about 3 mV higher). MB5 is small and in strong inversion, M5 wide and in moderate inversion
with its source below its n-well, which raises its threshold (0.923 V against MB5's 0.815 V at
`ss_hot`). A wider MB5 hands voltage from M3 to M5. MB4 must stay saturated with its drain at vbpc
(+0.226 V at `ss_hot`). A 1/2 µm MB5 in the first sizing needed more VSG than MB4 could sustain, so
vbpc collapsed and MB4 went into triode. The difference is smallest at `ff_cold`
(1.346 − 1.165 = 0.181 V), where M3/M4 have their smallest margin.

### Gain

    Rup  = ((gm5 + gmb5)/gds5) · 1/(gds1 + gds3) + 1/gds5
    Rdn  = ((gm7 + gmb7)/gds7) · 1/gds9 + 1/gds7
    A    = gm1 · (Rup || Rdn)

Inputs from table `ota_op` at balance, compared with table `ota_ac`:

| figure | `tt` | `ss_hot` | `ff_cold` |
|---|---|---|---|
| gm1, gds1, gds3 (µS) | 663.0, 6.89, 10.52 | 559.1, 5.79, 8.83 | 758.5, 7.90, 14.08 |
| gm5 + gmb5, gds5 (µS) | 383.4, 2.02 | 314.9, 2.31 | 475.4, 2.07 |
| gm7 + gmb7, gds7, gds9 (µS) | 440.0, 2.53, 2.58 | 364.3, 2.37, 2.01 | 514.7, 2.89, 3.37 |
| Rup, Rdn, Rout (MΩ) | 11.4, 67.9, 9.8 | 9.8, 77.0, 8.7 | 10.9, 53.2, 9.1 |
| A = gm1·Rout | 76.2 dB | 73.7 dB | 76.8 dB |
| `ota_ac` gain_db | 75.90 dB | 73.36 dB | 76.36 dB |

Rup is five to eight times smaller than Rdn, so the gain rests on gds1 + gds3 and on M5's
intrinsic gain, which is why M5 is 0.6 µm long. Leaving gmb out of the cascode terms reads about
2 dB low.

At the swing edge the two sides differ. The common-mode loop cancels the common-mode part of the
output, so A_edge = gm1·2·(Rp || Rn), with Rp and Rn the output resistances of the VOUTP and VOUTN
sides. At `ss_hot` with VOUTP at 1.15 V, M6's gds rises from 2.31 µS to 5.20 µS, which gives
Rp = 4.1 MΩ, Rn = 9.6 MΩ and A_edge = 70.1 dB against 69.78 dB in table `ota_ac`.

### Non-dominant pole and phase margin

The folding node x1 has conductance G_x1 ≈ gm5 + gmb5 and capacitance C_x1, a pole at
p2 = G_x1/(2π·C_x1), and PM ≈ 90° − atan(GBW/p2). The sink drains y1/y2 carry no differential
signal. Table `ota_xnode` drives an AC current into x1 and out of x2 and reads G_x1 and C_x1 at
the unity-gain frequency:

| corner | G_x1 | C_x1 | p2 | GBW | atan(GBW/p2) | 90° − pm_deg |
|---|---|---|---|---|---|---|
| `tt` | 402 µS | 213 fF | 300 MHz | 79.07 MHz | 14.8° | 22.1° |
| `ss_hot` | 331 µS | 205 fF | 257 MHz | 66.49 MHz | 14.5° | 21.4° |
| `ff_cold` | 498 µS | 227 fF | 349 MHz | 90.71 MHz | 14.6° | 22.1° |

The pole at x1 gives two thirds of the excess phase. The rest comes from the transcapacitances of
M1 and M5 themselves, which no committed deck separates yet. A shorter M5 would move p2 out but
cost gain. In `scia` the loop crosses near β·GBW ≈ 5 MHz, far below p2, so the row at β = 1 is
the harder case.

### Noise

The drain noise of M1, M3 and M9 reaches the output and the cascodes add little, so the
input-referred thermal noise is the pair's times

    n_f = 1 + (gm3 + gm9)/gm1 = 1 + (784 + 323)/663 = 2.67 (tt),  1 + (646 + 261)/559 = 2.62 (ss_hot)

with gm from table `ota_op`. The plan (section 6) budgets γ·n_f ≈ 2, at most 2.5. With γ between
2/3 and 1 this cell gives 1.7–2.7, so the noise bench has to settle it. Flicker noise falls with
W·L (*High Precision Analog Circuits Using MOS VLSI Technology*, section 2.1.1), and correlated
double sampling in `scia` removes most of it.

## Operating point

Table `ota_op`, outputs at balance. gm/ID is gm_us/id_ua and the margin is |vds| − |vdsat|.

| device | id `tt` (µA) | gm/ID `tt` (/V) | margin `tt` (V) | id `ss_hot` (µA) | gm/ID `ss_hot` (/V) | margin `ss_hot` (V) |
|---|---|---|---|---|---|---|
| M1, M2 | 37.6 | 17.6 | +1.180 | 37.9 | 14.7 | +0.912 |
| MTAIL | 75.3 | 10.4 | +0.153 | 75.9 | 8.5 | +0.125 |
| M3, M4 | 57.0 | 13.8 | +0.104 | 57.3 | 11.3 | +0.120 |
| M5, M6 | 19.4 | 16.0 | +0.593 | 19.4 | 13.0 | +0.355 |
| M7, M8 | 19.4 | 19.0 | +0.503 | 19.4 | 15.7 | +0.405 |
| M9, M10 | 19.4 | 16.7 | +0.214 | 19.4 | 13.5 | +0.257 |
| MB1 | 20.0 | 10.5 | +0.597 | 20.0 | 8.7 | +0.541 |
| MB2 | 19.9 | 10.5 | +0.539 | 19.8 | 8.7 | +0.451 |
| MB3 | 19.9 | 13.8 | +0.984 | 19.8 | 11.3 | +0.822 |
| MB4 | 19.5 | 10.5 | +0.348 | 19.3 | 8.6 | +0.226 |
| MB5 | 19.5 | 5.6 | +0.970 | 19.3 | 4.8 | +0.817 |
| MB6 | 19.7 | 13.8 | +0.675 | 19.5 | 11.3 | +0.421 |
| MB7 | 19.7 | 4.5 | +0.667 | 19.5 | 3.4 | +0.630 |

Nodes at balance, `tt` / `ss_hot`: VCMFB 0.649 / 0.611 V, x1 1.583 / 1.365 V, y1 0.316 / 0.389 V,
vbp 0.703 / 0.662 V, vbpc 0.512 / 0.437 V, vbnc 1.012 / 1.064 V. Every device is saturated at
every corner, at balance and at the swing edge. The smallest margins are M3/M4 at `ff_cold`
(+0.087 V) and M6 at the `ss_hot` edge (+0.107 V).

## Corner results

Schematic figure (tables `ota_ac` and `ota_settle`) / extracted figure
(`signoff run signoff/scia.toml`):

| figure | `tt` | `ss_hot` | `ff_cold` |
|---|---|---|---|
| gain_db | 75.90 / 75.82 | 73.36 / 73.24 | 76.36 / 76.39 |
| gbw_mhz | 79.07 / 76.56 | 66.49 / 64.13 | 90.71 / 88.45 |
| pm_deg | 67.90 / 64.25 | 68.65 / 65.13 | 67.87 / 64.15 |
| gain_edge_db | 75.20 / 75.13 | 69.78 / 69.77 | 75.45 / 75.48 |
| settle_ns | 20.96 / 24.38 | 23.00 / 22.74 | 19.54 / 22.99 |

Extraction adds 482 fF of wiring and costs up to 0.12 dB of gain, 3.5 % of GBW and 3.7° of phase
margin. With the worst extracted GBW, phase-2 settling in `scia` has τ = 1/(2π·0.08·64.13 MHz) =
31 ns, so 6.9 τ = 214 ns of the 240 ns. The crossing corners are in the datasheet.

## Known limits

- **Gain at the swing edge.** `ota_gain_edge_db` misses 72 dB at `ss_hot` and at the hot
  low-supply crossings (69.6–69.9 dB). Table `ota_gain_sweep` shows the fall at `ss_hot`, 73.36,
  73.24, 72.83, 71.92 and 69.78 dB at a differential output of 0, 0.125, 0.25, 0.375 and 0.5 V.
  *High Precision Analog Circuits Using MOS VLSI Technology*, section 4.3.2, names this fall as a
  source of nonlinearity. Its cost to the `scia` nonlinearity row is not measured yet and waits
  for the port of that document's Appendix B program.
- **Phase margin after extraction.** The worst is 64.15° at `ff_cold`, about 4° over the limit,
  and the `ss_cold` crossing gives 62.35°. Any wiring added at x1/x2 comes off this margin first.
- **Layout.** The cell is one tall column (4673.6 µm², figure `ota.area_um2`) with every net on
  a metal-3 trunk along it. A two-column floor plan would shorten the trunks.
- **Not simulated.** Noise, offset over mismatch, CMRR and PSRR of the cell alone, slew inside
  `scia` and swing beyond ± 0.25 V per side have no bench yet.

## Traps

- **Model check.** For some sizes ngspice's BSIM4 check stops the run with
  "Fatal: Dsub = ... is negative", with binned and continuous models alike. `set ng_nomodcheck`
  in `.spiceinit` avoids it. The sizes of this cell pass the check either way.
- **`ngbehavior=hsa`.** The sign-off's `.spiceinit` sets it, and it changes this cell's currents
  and with them gain and phase margin, for reasons not known. Every exploration deck therefore
  runs under the sign-off's init, as `make explore` does through `signoff sim`.
- **Operating point off the set points.** Between vset = 0.125 V and 0.375 V the `ota_ac` circuit
  can land on a wrong operating point with the outputs near the rails. `ota_ac` therefore uses
  only vset = 0 and 0.5 V, and `ota_gain_sweep` puts a nodeset on the outputs and prints where
  each point landed (`vod_v_N`).

## How the figures were made

The tables `ota_op`, `ota_xnode`, `ota_gain_sweep`, `ota_ac` and `ota_settle` come from
`make explore`, which runs `signoff sim signoff/explore.toml BENCH --schematic` with the
sign-off's corner headers and `.spiceinit` and writes `build/explore/BENCH.md`. Extracted figures,
area and wiring come from `signoff run signoff/scia.toml`, crossing figures from `make crossings`.
Every run was made at commit 4084e84, whose sizes are those of commit 1a80419.
The corners are the specification's, `tt` (1.80 V, 27 °C), `ss_hot` (ss, 1.62 V, 125 °C, res/cap
high) and `ff_cold` (ff, 1.98 V, −40 °C, res/cap low). Figures beside an equation are arithmetic
on the named table.
