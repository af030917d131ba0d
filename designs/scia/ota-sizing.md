# ota — sizing derivation and operating point

How the sizes in `designs/scia/sizing.json` follow from the budget of the proving block `scia`,
what the cell's operating point is, and how it measures. The sizes are those of commit 1a80419;
this page changes none of them. Datasheet of the cell: `docs/ota.md`.

Every figure carries one of three labels:

- **[S]** schematic run: the netlist of `sizing.json` (the device lines `netlist.sh` writes from
  `ota.sch`; the same operating point to the printed digits), the kit's continuous models
  included one by one as below, ngspice 45, one thread. Corners as in the specification:
  `tt` (tt, 1.80 V, 27 °C, res/cap nominal), `ss_hot` (ss, 1.62 V, 125 °C, res/cap high),
  `ff_cold` (ff, 1.98 V, −40 °C, res/cap low). Runs made for this page, on the design of
  commit 1a80419, by an exploration runner kept outside the repository.
- **[X]** extracted: `signoff run signoff/scia.toml`, layout extracted by Magic with parasitics
  "c"; sizes and layout of commit 1a80419, benches as in commit 6badbe8 (the run the datasheet
  quotes).
- **[D]** derived here: arithmetic on [S] figures with the equation given beside it.

Deck of an [S] run: the bench's own lines after its title, the `ota` subcircuit, `.temp` of the
corner, `.option reltol=1e-4`, and in place of `.lib ... sky130.lib.spice <corner>` the same files
that section includes (`continuous/parameters_fet_<p>`, `parameters_res_<rc>`,
`parameters_cap_<rc>`, `continuous/models_{global,fet,bjt,diodes,resistors,capacitors}`,
`corners/<p>.spice`, `corners/<p>/specialized_cells.spice`, `rescap/res_<rc>__cap_<rc>*.spice`),
with only the resistor and capacitor choice following the corner. Its `.spiceinit` is the one
`signoff run` writes into its run folders: `set num_threads=1`, `set ng_nomodcheck`,
`set norefvalue`, `set numdgt=10`, `set ngbehavior=hsa` (section 8 says why this matters).

## 1. Purpose and topology

`ota` is the amplifier of `scia`: a fully differential folded cascode with an NMOS input pair,
after the choice in celvo architecture and plan, section 2. Its common-mode feedback is outside
the cell: the pin VCMFB drives the gates of the NMOS sinks M9/M10 (a higher VCMFB lowers the
output common mode). The benches close that loop with a controller of their own; in `scia` the
switched-capacitor cell `cmfb` will.

Pins, in the order of `ota.sym`: VDD, VSS, IBIAS (20 µA pushed in), VINP, VINN, VOUTP, VOUTN,
VCMFB. VINP drives M1, whose drain x1 feeds the cascode M5 and VOUTN, so VOUTP rises with VINP.

| device | between (drain gate source) | job |
|---|---|---|
| M1, M2 | x1/x2, VINP/VINN, tail | input pair (`nfet_01v8_lvt`) |
| MTAIL | tail, IBIAS, VSS | tail source, 4 × MB1 |
| M3, M4 | x1/x2, vbp, VDD | PMOS sources of the folding nodes, 3 × MB3 |
| M5, M6 | VOUTN/VOUTP, vbpc, x1/x2 | PMOS cascodes |
| M7, M8 | VOUTN/VOUTP, vbnc, y1/y2 | NMOS cascodes |
| M9, M10 | y1/y2, VCMFB, VSS | NMOS sinks; common-mode control input |
| MB1 | IBIAS, IBIAS, VSS | diode of the input current; reference of MTAIL, MB2, MB4 |
| MB2 | vbp, IBIAS, VSS | 20 µA into MB3 |
| MB3 | vbp, vbp, VDD | PMOS diode: vbp for M3, M4, MB6 |
| MB4 | vbpc, IBIAS, VSS | 20 µA out of MB5 |
| MB5 | vbpc, vbpc, VDD | PMOS diode: vbpc, the cascode gate voltage of M5, M6 |
| MB6 | vbnc, vbp, VDD | 20 µA (= MB3) into MB7 |
| MB7 | vbnc, vbnc, VSS | NMOS diode: vbnc, the cascode gate voltage of M7, M8 |

Bias branch: IBIAS sets MB1; MB2, MB4 copy it 1:1 (same device), MTAIL 4:1 (8 fingers against 2
of the same 2.5 µm × 1 µm). MB3 turns MB2's current into vbp; M3/M4 copy it 3:1 (12 fingers against
4 of 12 µm × 1 µm), MB6 1:1. MB5 and MB7 are single diodes whose gate-source voltages, against
those of M5 and M7, place the folding nodes x1/x2 and the sink drains y1/y2 (section 3.5).

## 2. Requirements

| what | bar | source |
|---|---|---|
| `ota_gain_db`, open-loop differential DC gain | ≥ 72 dB at every corner | static gain error 1/(A·β) ≤ 0.3 % at β = C3/(C1 + C3 + Cp) ≈ 0.2/(2 + 0.2 + 0.3) = 0.08: A ≥ 4 170 (celvo architecture and plan, section 6) |
| `ota_gbw_mhz`, unity-gain frequency | ≥ 57 MHz | 0.1 % settling (6.9 τ) within the 240 ns of phase 2 at 2 MS/s: τ ≤ 35 ns = 1/(2π·β·GBW) (same section) |
| `ota_pm_deg`, phase margin | ≥ 60° | the project's row (`signoff/scia.toml`) |
| `ota_settle_ns` (stretch) | ≤ 240 ns | unity-gain follower, 0.25 V step per side, 1.2 pF per side; gates nothing |
| `ota_gain_edge_db` (stretch) | ≥ 72 dB | the gain with the outputs at 0.9 V ± 0.25 V; added in commit 6badbe8 |
| output swing | ± 0.25 V per side around 0.9 V (± 0.5 V differential) at every corner | specification conditions (plan, section 1) |
| supply | well under 1.5 mA for the whole block | plan, sections 1 and 6 |

All rows use 1.2 pF on each output (the plan's effective phase-2 load) and an input common mode
of 0.9 V. Two notes on the arithmetic: 72 dB is A = 3 981, a static error of 0.31 % rather than
0.30 % (the gain-error row is ± 1 %, so this does not matter); and the unity-gain rule of *High
Precision Analog Circuits Using MOS VLSI Technology*, section 4.4.1 (0.1 % settling needs
2π·Fu·t > 7), applied to the loop bandwidth β·GBW gives GBW ≥ 7/(2π·0.08·240 ns) = 58.0 MHz,
against 57.2 MHz with the plan's 6.9 τ.

## 3. Derivation

### 3.1 Input transconductance

For a single-stage OTA loaded by C_L the unity-gain frequency is GBW = Gm/(2π·C_L) (standard
small-signal result: the output node is the only high-impedance node, so
A(jω) = Gm·Rout/(1 + jω·Rout·C_L) and |A| = 1 at ω ≈ Gm/C_L). With 1.2 pF of load and an allowance
of 0.15 pF for the cell's own output capacitance and layout wiring:

    gm1 ≥ 2π · 57 MHz · 1.35 pF = 0.48 mS                    [D]

Two losses sit between gm1 and the Gm that reaches the output, both standard results derived
here: at the folding node the signal current divides between the cascode's source, conductance
gm5 + gmb5, and the node's own conductance gds1 + gds3, so Gm ≈ gm1·(gm5 + gmb5)/(gm5 + gmb5 +
gds1 + gds3) ≈ 0.96·gm1; and the non-dominant pole lowers |A| near GBW by a few per cent. The target
is therefore gm1 ≈ 0.52 mS at `ss_hot`, the corner with the least gm per current.

Measured [S], in the `ota_ac` bench at balance: gm1 = 0.663 mS (`tt`), 0.559 mS (`ss_hot`),
0.758 mS (`ff_cold`); Gm at 1 MHz (differential output times the measured output admittance) is
0.633, 0.533 and 0.723 mS, 0.955 of gm1 as expected. The own output capacitance, measured by
pushing a 1 A AC current into one output and pulling it from the other with the input AC source
off, is 38 fF (`tt`), 42 fF (`ss_hot`) and 34 fF (`ff_cold`), well inside the 0.15 pF allowance.

### 3.2 Inversion level and currents

The plan's estimate (section 6) puts a folded cascode at gm/ID ≈ 15 near 0.15 mA. An input pair
of `nfet_01v8_lvt`, L = 1 µm, 40 µm wide (8 fingers), sits at gm/ID = 14.7 /V at `ss_hot` and
17.6 /V at `tt` [S], in moderate inversion. Then

    ID1 = gm1 / (gm/ID) = 0.52 mS / 14.7 /V ≈ 35 µA  →  40 µA per side, tail 80 µA    [D]

Higher gm/ID would buy little more gm for a wider pair, whose gate capacitance (cgg1 =
0.18–0.19 pF per side [S]) is already most of the plan's Cp = 0.3 pF on each summing node.

Currents, nominal from the mirror ratios and measured [S] at `tt`:

| branch | ratio | nominal | measured `tt` / `ss_hot` |
|---|---|---|---|
| IBIAS → MB1 | — | 20 µA | 20.0 / 20.0 µA |
| MTAIL | MTAIL:MB1 = 8:2 fingers | 80 µA | 75.3 / 75.9 µA |
| M3, M4 each | M3:MB3 = 12:4 fingers | 60 µA | 57.0 / 57.3 µA |
| cascode branch (M5, M7, M9) | M3 − M1 | 20 µA | 19.4 / 19.3 µA |
| MB2, MB4, MB6 | 1:1 | 20 µA each | 19.5–19.9 µA |
| from VDD, IBIAS included | | 200 µA | 193.1 / 193.2 µA (`ff_cold` 193.4 µA) |

The copies fall 5–6 % short because MTAIL works at 0.32 V of drain-source voltage against MB1's
0.76 V, and M3 at 0.22 V against MB3's 1.10 V (channel-length modulation). The cascode branch
carries what M3 gives beyond M1, 20 µA: less current there raises gm5/gds5 and gm7/gds7 and with
them the gain (section 3.6), while gm5 + gmb5 still puts the folding-node pole near four times
GBW (section 3.7); going from 49 µA (s2) to 20 µA was part of the gain found in step o
(section 6). 0.19 mA is far under the 1.5 mA budget.

The pair is `nfet_01v8_lvt` so that the tail keeps its drain voltage: at 0.9 V input common mode
the pair's VGS (0.583 V at `tt`, 0.564 V at `ss_hot`) leaves the tail node at 0.317 V / 0.336 V,
0.15 / 0.13 V above MTAIL's saturation voltage [S]. The first sizing with an `nfet_01v8` pair
(s2, section 6) left the tail at 0.175 V / 0.199 V with MTAIL at +0.012 / −0.013 V from saturation.

### 3.3 Headroom at the swing edges

The outputs swing ± 0.25 V per side around 0.9 V. At `ss_hot` (VDD = 1.62 V) the high output at
1.15 V leaves

    VSD3 + VSD5 ≤ 1.62 − 1.15 = 0.47 V                                      [D]

for the source and the PMOS cascode, against saturation voltages of 0.135 V (M3) and 0.110 V (M5)
[S]: 0.225 V to share. The low output at 0.65 V leaves VDS7 + VDS9 ≤ 0.65 V, against 0.107 V (M7)
and 0.131 V (M9): 0.41 V to share. The top is the tight side: M3 is made wide (144 µm, gm/ID
11.3 /V at 57 µA) so that its saturation voltage stays near 0.13 V, and M5 wide (60 µm for
19 µA, gm/ID 13 /V) for the same reason. How the 0.225 V is split is set by the cascode bias.

### 3.4 The split at `ss_hot`, as measured [S]

| | balance (outputs 0.9 V) | edge, high side (VOUTP 1.15 V) | edge, low side (VOUTN 0.65 V) |
|---|---|---|---|
| VSD of M3/M4, margin over vdsat | 0.255 V, +0.120 V | M4: 0.253 V, +0.117 V | — |
| VSD of M5/M6, margin | 0.464 V, +0.355 V | M6: 0.217 V, +0.107 V | — |
| VDS of M7/M8, margin | 0.511 V, +0.405 V | — | M7: 0.263 V, +0.156 V |
| VDS of M9/M10, margin | 0.389 V, +0.257 V | — | M9: 0.386 V, +0.255 V |

At `ff_cold` (1.98 V) the top has room, but M3's margin is the smallest of all corners at
balance, +0.088 V (VSD3 0.184 V), because VSG(MB5) − VSG(M5) is smallest there
(1.346 − 1.165 V, section 3.5).

### 3.5 Cascode bias: MB5 and MB7

Kirchhoff's voltage law around MB5, M5 and M3 (derived here): vbpc = VDD − VSG(MB5) and
x1 = vbpc + VSG(M5), so

    VSD3 = VSG(MB5) − VSG(M5)          and likewise          VDS9 = VGS(MB7) − VGS(M7)

MB5 is a small diode (2.5/0.5 µm) at 20 µA, in strong inversion (gm/ID 4.8 /V at `ss_hot`); M5 is
wide (60/0.6 µm) at the same current, in moderate inversion (gm/ID 13 /V), and its source sits 0.255 V below its
n-well, which raises its threshold (0.923 V against MB5's 0.815 V). At `ss_hot`:
VSD3 = 1.180 − 0.928 = 0.252 V; at `tt`: 1.285 − 1.071 = 0.214 V [S]. A wider MB5 lowers
VSG(MB5), lowers VSD3 and gives the difference to M5. MB7 (1/1 µm, gm/ID 3.4 /V at `ss_hot`)
against M7 (32/1 µm): VDS9 = 1.061 − 0.675 = 0.386 V at `ss_hot`, 1.009 − 0.696 = 0.313 V at `tt`.
MB4, the sink that feeds MB5, must stay saturated with its drain at vbpc: +0.226 V of margin at
`ss_hot` [S]. In s2 MB5 was 1/2 µm: its VSG needed more than MB4 could give, vbpc fell to
0.05 V, MB4 went into triode (−0.16 V) and carried 7 µA instead of 20 µA.

### 3.6 Gain

Standard small-signal result, derived here: the output resistance of one side is the PMOS
cascode's looking up in parallel with the NMOS cascode's looking down,

    Rout = Rup || Rdn
    Rup  = ((gm5 + gmb5)/gds5) · 1/(gds1 + gds3) + 1/gds5      (M5 over ro1 || ro3)
    Rdn  = ((gm7 + gmb7)/gds7) · 1/gds9 + 1/gds7               (M7 over ro9)
    A    = gm1 · Rout      (differential in to differential out, the two sides alike)

From the [S] operating point in the `ota_ac` bench, outputs at balance:

| figure | `tt` | `ss_hot` |
|---|---|---|
| gm1; gds1 | 663.0 µS; 6.89 µS | 559.1 µS; 5.79 µS |
| gds3 | 10.52 µS | 8.83 µS |
| gm5 + gmb5; gds5; (gm5 + gmb5)/gds5 | 383.4 µS; 2.01 µS; 191 | 314.9 µS; 2.31 µS; 136 |
| gm7 + gmb7; gds7; (gm7 + gmb7)/gds7 | 440.0 µS; 2.53 µS; 174 | 364.3 µS; 2.37 µS; 154 |
| gds9 | 2.58 µS | 2.01 µS |
| Rup; Rdn; Rout | 11.4 MΩ; 67.9 MΩ; 9.8 MΩ | 9.8 MΩ; 77.0 MΩ; 8.7 MΩ |
| A = gm1·Rout [D] | 76.2 dB | 73.7 dB |
| `ota_ac` gain_db [S] | 75.90 dB | 73.36 dB |

Rup is six to eight times smaller than Rdn, so the gain rests on the top: on gds1 + gds3 (M1 and M3
at L = 1 µm) and on M5's intrinsic gain, which is why the last sizing step lengthened M5 to
0.6 µm. Leaving gmb out of the cascode terms reads about 2 dB low (71.4 dB at `ss_hot`).

At the swing edge the two sides differ. With the common-mode loop holding the output common
mode, a differential input current i per side gives vod = i·4·Rp·Rn/(Rp + Rn) (derived here:
the loop cancels the common-mode part (Rp − Rn)·i/2 by a common current through M9/M10), so
A_edge = gm1·2·(Rp || Rn), the harmonic mean of the two sides. At `ss_hot` with VOUTP = 1.15 V,
M6 at +0.107 V of margin has gds 5.20 µS (2.31 µS at balance): Rp = 4.1 MΩ, Rn = 9.6 MΩ,
A_edge = 70.1 dB [D] against gain_edge_db = 69.78 dB [S].

### 3.7 Non-dominant pole and phase margin

Standard small-signal result, derived here: the folding node x1 has conductance
G_x1 ≈ gm5 + gmb5 and capacitance C_x1 (M5 gate-source and source-bulk, M3 and M1 drain), a pole
at p2 = G_x1/(2π·C_x1), and PM ≈ 90° − atan(GBW/p2). The sink drains y1/y2 carry no differential
signal (VCMFB is common to both sides), so their pole is not in the differential path.
G_x1 and C_x1 were measured [S] by pushing a 1 A AC current into x1 and pulling it from x2 and
taking Y = 1/Z of each half at the unity-gain frequency:

| corner | G_x1 | C_x1 | p2 | GBW | atan(GBW/p2) | phase lag of Gm at GBW | `ota_ac` pm_deg |
|---|---|---|---|---|---|---|---|
| `tt` | 402 µS | 213 fF | 300 MHz | 79.07 MHz | 14.8° | 21.9° | 67.90° |
| `ss_hot` | 331 µS | 205 fF | 257 MHz | 66.49 MHz | 14.5° | 20.9° | 68.65° |
| `ff_cold` | 498 µS | 227 fF | 349 MHz | 90.71 MHz | 14.6° | 22.0° | 67.87° |

The pole at x1 gives two thirds of the excess phase. About 7° more comes from the devices
themselves: the model's drain charge follows the gate of M1 and the source of M5 through
transcapacitances (cdg1 = 61 fF, cds5 = 61 fF at `tt` [S]), a delay of
atan(ω·cdg1/gm1) = 2.6° and atan(ω·cds5/(gm5 + gmb5)) = 4.5° at 79 MHz [D]; 14.8 + 2.6 + 4.5 =
21.9°, the lag measured. Shorter M5 would move p2 out but cost gain (section 6, step P); the
schematic keeps 7.9° over the 60° bar. In `scia` the loop crosses at β·GBW ≈ 5 MHz, far below p2,
so the row at β = 1 is the harder case.

### 3.8 Noise and summing node (not simulated yet)

The noise row is the tightest binding row (plan, section 6). Standard result, derived here: the
drain noise currents of M1, M3 and M9 of each side all reach the output, the cascodes' little, so
the input-referred thermal noise is that of the pair times n_f = 1 + (gm3 + gm9)/gm1 =
1 + (784 + 323)/663 = 2.67 at `tt` and 1 + (646 + 261)/559 = 2.62 at `ss_hot` [D]. The plan
budgets γ·n_f ≈ 2 (2.5 at most); with γ between 2/3 and 1 this cell gives 1.7–2.7, so the noise
bench, not this estimate, must settle it. 1/f noise falls as k/(Cox·W·L·f) (*High Precision Analog
Circuits Using MOS VLSI Technology*, section 2.1.1): the pair has W·L = 40 µm² per device, M3 144 µm²,
M9 64 µm²; double correlated sampling in `scia` removes most of it (same document, Chapter 2).
Each summing node sees cgg1 = 184 fF (`tt`), 179 fF (`ss_hot`), 191 fF (`ff_cold`) [S], which leaves
about 0.11 pF of the plan's Cp = 0.3 pF for switches and wiring.

## 4. Final devices and operating point

Sizes from `designs/scia/sizing.json` (W total over all fingers; IBIAS 20 µA):

| device | type | W (µm) | L (µm) | nf | role |
|---|---|---|---|---|---|
| M1, M2 | nfet_01v8_lvt | 40 | 1 | 8 | input pair |
| MTAIL | nfet_01v8 | 20 | 1 | 8 | tail, 4 × MB1 |
| M3, M4 | pfet_01v8 | 144 | 1 | 12 | sources, 3 × MB3 |
| M5, M6 | pfet_01v8 | 60 | 0.6 | 10 | PMOS cascodes |
| M7, M8 | nfet_01v8 | 32 | 1 | 8 | NMOS cascodes |
| M9, M10 | nfet_01v8 | 32 | 2 | 8 | sinks, CMFB input |
| MB1, MB2, MB4 | nfet_01v8 | 5 | 1 | 2 | input diode; 20 µA copies |
| MB3, MB6 | pfet_01v8 | 48 | 1 | 4 | vbp diode; 20 µA copy |
| MB5 | pfet_01v8 | 2.5 | 0.5 | 1 | vbpc diode |
| MB7 | nfet_01v8 | 1 | 1 | 1 | vbnc diode |

Operating point [S]: deck `op_lvt.sp` of the exploration runner (the `ota_ac` bench with `op` at
vset = 0 and 0.5 V, printing id, gm, gds, vds, vdsat, vgs, vth of each device), schematic netlist,
run for this page with `python3 run.py designs/scia/sizing.json op_lvt.sp TAG`. Outputs at
balance; margin = |vds| − |vdsat| as the model prints them.

| device | id `tt` (µA) | gm/ID `tt` (/V) | margin `tt` (V) | id `ss_hot` (µA) | gm/ID `ss_hot` (/V) | margin `ss_hot` (V) |
|---|---|---|---|---|---|---|
| M1, M2 | 37.6 | 17.6 | +1.180 | 37.9 | 14.7 | +0.912 |
| MTAIL | 75.3 | 10.4 | +0.153 | 75.9 | 8.5 | +0.125 |
| M3, M4 | 57.0 | 13.8 | +0.104 | 57.3 | 11.3 | +0.120 |
| M5, M6 | 19.4 | 16.0 | +0.593 | 19.3 | 13.0 | +0.355 |
| M7, M8 | 19.4 | 18.9 | +0.503 | 19.3 | 15.7 | +0.405 |
| M9, M10 | 19.4 | 16.7 | +0.213 | 19.3 | 13.5 | +0.257 |
| MB1 | 20.0 | 10.5 | +0.597 | 20.0 | 8.7 | +0.541 |
| MB2 | 19.9 | 10.5 | +0.539 | 19.8 | 8.7 | +0.451 |
| MB3 | 19.9 | 13.8 | +0.984 | 19.8 | 11.3 | +0.822 |
| MB4 | 19.5 | 10.5 | +0.348 | 19.3 | 8.6 | +0.226 |
| MB5 | 19.5 | 5.6 | +0.969 | 19.3 | 4.8 | +0.817 |
| MB6 | 19.7 | 13.8 | +0.675 | 19.5 | 11.3 | +0.421 |
| MB7 | 19.7 | 4.5 | +0.667 | 19.5 | 3.4 | +0.630 |

Nodes at balance, `tt` / `ss_hot`: VCMFB 0.649 / 0.611 V, x1 1.583 / 1.365 V, y1 0.316 / 0.389 V,
tail 0.317 / 0.336 V, vbp 0.703 / 0.662 V, vbpc 0.512 / 0.437 V, vbnc 1.012 / 1.064 V. Every device
is saturated at every corner, at balance and at the swing edge; the smallest margins are M3/M4 at
`ff_cold` (+0.087 V) and M6 at the `ss_hot` edge (+0.107 V).

## 5. Corner results

Schematic [S], benches `ota_ac.sp` and `ota_settle.sp` as committed, 1.2 pF per side:

| figure | `tt` | `ss_hot` | `ff_cold` | bar |
|---|---|---|---|---|
| gain_db | 75.90 | 73.36 | 76.36 | ≥ 72 dB |
| gbw_mhz | 79.07 | 66.49 | 90.71 | ≥ 57 MHz |
| pm_deg | 67.90 | 68.65 | 67.87 | ≥ 60° |
| gain_edge_db (vod 0.500 V) | 75.20 | 69.78 | 75.45 | ≥ 72 dB (stretch) |
| settle_ns | 20.96 | 23.00 | 19.54 | ≤ 240 ns (stretch) |

Extracted [X]:

| figure | `tt` | `ss_hot` | `ff_cold` | worst | state |
|---|---|---|---|---|---|
| ota_gain_db | 75.82 | 73.24 | 76.39 | 73.24 dB at `ss_hot` | met |
| ota_gbw_mhz | 76.56 | 64.13 | 88.45 | 64.13 MHz at `ss_hot` | met |
| ota_pm_deg | 64.25 | 65.13 | 64.15 | 64.15° at `ff_cold` | met |
| ota_gain_edge_db | 75.13 | 69.77 | 75.48 | 69.77 dB at `ss_hot` | missed (stretch) |
| ota_settle_ns | 24.38 | 22.74 | 22.99 | 24.38 ns at `tt` | met (stretch) |
| ota.area_um2 | | | | 4673.6 µm² | |

Extraction (482 fF of wiring over all nets) costs up to 0.12 dB of gain, 2.5–3.5 % of GBW and
3.5–3.7° of phase margin. With the worst extracted GBW the single-pole estimate of phase-2 settling in `scia` is
τ = 1/(2π·0.08·64.13 MHz) = 31 ns, 6.9 τ = 214 ns of the 240 ns [D].

## 6. Design history

Each step re-run for this page [S] with the same runner and benches; figures at `ss_hot`.

| step | change | gain_db | gbw_mhz | pm_deg | gain_edge_db | what it showed |
|---|---|---|---|---|---|---|
| s2 | first sizing: `nfet_01v8` pair 20/0.5 µm; tail and sources at 5:1 (≈ 100 µA each); cascode branch 49 µA; MB5 1/2 µm | 58.26 (`tt` 68.42) | 74.29 | 84.45 | 37.86 | MB5 far too weak: vbpc 0.05 V, MB4 in triode (−0.162 V); MTAIL at −0.013 V |
| o | `nfet_01v8_lvt` pair 40/1 µm; MTAIL 4:1 (80 µA); M3 108/1 µm at 3:1 (60 µA), so the cascode branch is 20 µA; M7 32/1, M9 32/2 µm; MB5 2/0.5 µm | 72.62 | 67.98 | 73.39 | 66.47 | balance met; high edge short of headroom |
| w | MB5 2.5/0.5 µm; M3 144/1 µm (MB3, MB6 48/1 µm) | 72.36 | 67.39 | 72.10 | 68.63 | more room for M5/M6 (margin +0.343 V at balance) |
| P | M5, M6 60/0.6 µm, 10 fingers (were 48/0.5, 8) | 73.36 | 66.49 | 68.65 | 69.78 | final sizes; worst pm_deg 67.87° at `ff_cold` |

The s2 gain read 70.0 dB (`tt`) and 60.2 dB (`ss_hot`) when first run, with `.lib ...
sky130.lib.spice <corner>` and no `ngbehavior` setting; the same sizes read 68.42 / 58.26 dB with
the sign-off's `.spiceinit` (section 8).

## 7. Known limits

- **Gain at the swing edge.** At `ss_hot` the gain with the outputs at 0.9 V ± 0.25 V is 69.78 dB
  [S] and 69.77 dB [X], below 72 dB: M6, the cascode of the high output, keeps +0.107 V over its
  saturation voltage and its gds rises from 2.3 to 5.2 µS (section 3.6). *High Precision Analog
  Circuits Using MOS VLSI Technology*, section 4.3.2, names the open-loop gain falling near the
  swing limit as a source of the amplifier's nonlinearity. What it costs the `scia` row
  `nonlinearity` (0.05 % of 0.5 V = 250 µV) is not analysed at `scia` level. A first-order
  estimate [S + D]: the gain measured at nine differential outputs from −0.5 to +0.5 V at `ss_hot`
  (73.36, 73.24, 72.83, 71.92, 69.78 dB at 0, 0.125, 0.25, 0.375, 0.5 V, symmetric) gives an OTA
  input vin(v) = ∫ dv/A(v) and a closed-loop output error vin/β at β = 0.08; its deviation from a
  straight line is 53 µV (least-squares line) or 73 µV (line through the end points), 9–12 µV at
  `tt` and `ff_cold`. This leaves out incomplete settling, the switches, the capacitors and the
  extracted `scia`; the gain bench decides.
- **Phase margin after extraction.** 64.15° at `ff_cold` [X]: about 4° over the bar, against
  7.9° in the schematic. How the 3.5–3.7° lost to wiring divides between the folding nodes x1/x2
  and the outputs was not split out; any wiring added at x1/x2 comes off this margin first.
- **Layout.** One tall column, about 25.7 µm × 182 µm (4673.6 µm² [X]; the LEF box is
  25.725 µm × 182.12 µm), every net on a metal-3 trunk along it. A two-column floor plan would
  shorten the trunks.
- **Not simulated:** noise (section 3.8), offset over mismatch, CMRR and PSRR of the cell alone,
  slew inside `scia`, swing beyond ± 0.25 V per side.

## 8. Traps met while sizing

- **Model check.** For some sizes ngspice's BSIM4 parameter check stops the run with
  "Fatal: Dsub = -0.197221 is negative" (seen for `nfet_01v8` W = 4 µm, nf = 2, L = 1 µm at `tt`).
  It is not a matter of binned against continuous models: the corner sections of
  `combined/sky130.lib.spice` include the same `continuous/` files as the [S] decks, and both forms
  stop there alike; both run with `set ng_nomodcheck` in `.spiceinit`, as `signoff run` sets it.
  The sizes of this cell pass the check either way.
- **`ngbehavior`.** `set ngbehavior=hsa` (in the sign-off's `.spiceinit`) changes the results of
  this cell: without it the tail carries 80.2 µA instead of 75.3 µA at `tt`, and `ota_ac` reads
  76.43 / 74.41 dB of gain and 65.09° / 63.83° of phase margin at `tt` / `ss_hot` instead of
  75.90 / 73.36 dB and 67.90° / 68.65°. The cause was not found (removing `sa sb sd` or `nrd nrs`
  from the device lines changes nothing). Exploration decks must use the sign-off's `.spiceinit`.
- **Bench convergence off the two set points.** Driving `ota_ac` to vset = ±0.125 … ±0.375 V at
  `tt`, the operating point sometimes fails (gmin and source stepping fail, the AC gain reads
  about 0.02); running `op` first and then `ac` gave consistent gains. The committed bench uses
  only vset = 0 and 0.5 V, which converge at every corner.
