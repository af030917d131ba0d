# ota

The `ota` is the amplifier of the proving block `scia`: a fully differential folded cascode on
sky130 at 1.8 V. An NMOS input pair (`nfet_01v8_lvt`) folds into PMOS current sources with PMOS
cascodes above and NMOS cascodes and sinks below. One bias pin sets every current. The common-mode
feedback is outside the cell. VCMFB drives the gates of the NMOS sinks, so a higher VCMFB lowers
the output common mode. In `scia` the switched-capacitor cell `cmfb` will drive it, and the
benches here close that loop with a controller of their own.

The cell works at the output common mode of `scia`, VCM = 0.8 V (`designs/scia/design.toml`,
`[block] vcm_v`). In phase 1 S_fb closes each output onto its summing node while the CMFB holds
the outputs at VCM, so the inputs sit at VCM too. The block's input common mode of 0.9 V is on the
bottom plates of C1 and never reaches the ota. Every bench of the cell therefore runs at 0.8 V.

The sizes come from `python3 -m celvo size designs/scia/design.toml` (`celvo/size.py`), which
writes `designs/scia/sizing.json` and the report `doc/scia-sizing.md` with the procedure, the
predicted figures and the choice of VCM. The schematic is `designs/scia/xschem/ota.sch`, the
layout script `designs/scia/mag/ota.tcl` (Magic's own device generators, sizes read from
`sizing.json`, the floor plan under Layout below), and the benches are `designs/scia/benches/ota_ac.sp`, `ota_settle.sp` and
`ota_noise.sp`.

## Pins

| pin | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.62 V to 1.98 V over the corners, 0 V |
| IBIAS | input | 20 µA pushed into the pin, which sits at 0.67–0.71 V |
| VINP, VINN | input | differential input, common mode 0.8 V (VOUTP rises with VINP) |
| VOUTP, VOUTN | output | differential output, ±0.25 V per side around 0.8 V |
| VCMFB | input | common-mode control, 0.61–0.67 V at the working point |

## Devices

Sizes are those of `designs/scia/sizing.json`, with W the total over all fingers.

| device | type | W (µm) | L (µm) | nf | role |
|---|---|---|---|---|---|
| M1, M2 | nfet_01v8_lvt | 40 | 0.5 | 8 | input pair |
| MTAIL | nfet_01v8 | 54 | 1 | 18 | tail, gate on IBIAS |
| M3, M4 | pfet_01v8 | 140 | 1 | 20 | folding-node sources, gate vbp |
| M5, M6 | pfet_01v8 | 70 | 0.6 | 10 | PMOS cascodes, gate vbpc |
| M7, M8 | nfet_01v8 | 60 | 2 | 15 | NMOS cascodes, gate vbnc |
| M9, M10 | nfet_01v8 | 64 | 4 | 16 | sinks, gate VCMFB |
| MB1, MB2, MB4 | nfet_01v8 | 12 | 1 | 4 | input diode, 20 µA sinks for MB3 and MB5 |
| MB3, MB6 | pfet_01v8 | 42 | 1 | 6 | vbp diode, 20 µA copy into MB7 |
| MB5 | pfet_01v8 | 24 | 4 | 2 | vbpc diode |
| MB7 | nfet_01v8 | 3 | 2 | 3 | vbnc diode |

The mirrors copy IBIAS by finger count at one finger width. MTAIL has 18 fingers of 3 µm against
MB1's 4, which gives a 90 µA tail, and M3 has 20 fingers of 7 µm against MB3's 6, which gives
66.7 µA. Each cascode branch carries what M3 gives beyond M1, 21.7 µA. MB5 and MB7 are the
cascode diodes that split each stack's spare voltage at its swing edge (`doc/scia-sizing.md`).

## Performance

Every bench closes the DC and common-mode loops outside the cell, holds the inputs and outputs at
0.8 V and loads each output with 1.2 pF (the noise row with 3.5 pF). The figures below are from
the extracted layout (Magic, parasitics "c"). The bars and their reasons are in
`signoff/ota.inc.toml`.

| figure | row | limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|---|
| open-loop DC gain | `ota_gain_db` | ≥ 72 dB | 77.33 | 74.60 | 78.24 |
| unity-gain frequency | `ota_gbw_mhz` | ≥ 57 MHz | 93.67 | 77.07 | 108.3 |
| phase margin | `ota_pm_deg` | ≥ 60° | 64.83 | 65.89 | 65.19 |
| DC gain at vod = 0.5 V | `ota_gain_edge_db` (stretch) | ≥ 72 dB | 76.86 | 72.84 | 77.72 |
| 0.1 % settling as a follower, 0.5 V step | `ota_settle_ns` (stretch) | ≤ 240 ns | 19.78 | 27.53 | 18.94 |
| follower noise, 3.5 pF a side, 1 kHz to 20 GHz | `ota_noise_uv` (stretch) | ≤ 100 µV | 92.55 | **109.6** | 79.62 |
| input offset over 40 mismatch samples, mean ± 3σ | none | | −5.41 to +5.17 mV | | |

Run: `signoff run signoff/scia.toml` at commit 83f1b2e, which ends SIGNOFF OPEN with only the
block's own rows open. The offset line is from `signoff sim signoff/explore.toml ota_offset
--corner tt --samples 40` at the same commit (see Offset below). The corners are the
specification's: `tt` (1.80 V, 27 °C), `ss_hot` (1.62 V, 125 °C, res and cap high) and
`ff_cold` (1.98 V, −40 °C, res and cap low).

Every binding row holds at the three corners. The closest to its bar is the phase margin at
`tt`, 4.83° over. The gain at the swing edge meets its stretch bar with 0.84 dB to spare at
`ss_hot`. That is the common mode's doing. With the outputs at 0.8 V ± 0.25 V the PMOS stack
of the high output keeps its spare at `ss_hot`, and the same extracted cell with the benches at
0.9 V read 68.12 dB there (one-column layout, sizes of commit 9635937).

The noise row misses its stretch bar by 10 % at `ss_hot`. That bar is the phase-1 share of the
block's 150 µV that the budget of commit 3d7648f left to the follower. The budget of the current
sizes puts the block's noise per sample at 112.3 µV at `ss_hot` (`doc/scia-sizing.md`).

## Schematic and extracted

Schematic figure / extracted figure, from the same benches at the same corners:

| figure | `tt` | `ss_hot` | `ff_cold` |
|---|---|---|---|
| gain_db | 77.33 / 77.33 | 74.62 / 74.60 | 78.21 / 78.24 |
| gbw_mhz | 96.47 / 93.67 | 79.53 / 77.07 | 110.9 / 108.3 |
| pm_deg | 67.11 / 64.83 | 68.08 / 65.89 | 67.55 / 65.19 |
| gain_edge_db | 76.85 / 76.86 | 72.86 / 72.84 | 77.69 / 77.72 |
| settle_ns | 17.66 / 19.78 | 26.78 / 27.53 | 16.43 / 18.94 |
| noise_35_uv | 93.32 / 92.55 | 110.31 / 109.56 | 80.40 / 79.62 |

The schematic's `gain_edge_db` at `tt` is `gain_db_4` of table `ota_gain_sweep` (vod 0.4999 V),
because `ota_ac` itself lands on a wrong operating point there (see Traps). Schematic figures
are those of commit 9635937 (`make explore`); the schematic has not changed since.

Extraction adds 630.5 fF of wiring and costs 2.3 % to 3.1 % of GBW and 2.2° to 2.4° of phase
margin. The gain moves by at most 0.03 dB, settling takes 0.8 to 2.5 ns longer and the noise
falls by under 0.8 µV. The folding nodes x1/x2 carry the non-dominant pole, so wiring added
there comes off the phase margin first. On the schematic, table `ota_xnode` reads their
conductance and capacitance at the unity-gain frequency and places the non-dominant pole at
334.7, 283.1 and 400.4 MHz (`tt`, `ss_hot`, `ff_cold`), which takes 16.1°, 15.7° and 15.5° of
phase. On the extracted cell it reads 270.2, 228.2 and 323.9 MHz.

## What the extraction costs

The cell was first drawn as one column of rows with every net on a metal-3 trunk beside it, and
is now drawn as two mirrored columns (Layout below). The table compares the two at `ss_hot`, with
the same sizes, schematic and benches.

| figure | schematic | one column, extracted | two columns, extracted |
|---|---|---|---|
| `ota_gain_db` (dB) | 74.62 | 74.60 | 74.60 |
| `ota_gbw_mhz` (MHz) | 79.53 | 76.24 | 77.07 |
| `ota_pm_deg` (°) | 68.08 | 64.39 | 65.89 |
| `ota_gain_edge_db` (dB) | 72.86 | 72.84 | 72.84 |
| `ota_settle_ns` (ns) | 26.78 | 28.39 | 27.53 |
| `ota_noise_uv` (µV) | 110.31 | 109.98 | 109.56 |
| wiring on x1 / x2 (fF) | | 68.32 / 63.32 | 49.23 / 49.47 |
| of it, x1 to x2 (fF) | | 8.73 | 0.33 |
| wiring on y1 / y2 (fF) | | 43.50 / 39.87 | 39.09 / 39.02 |
| x1 at the unity-gain frequency, `ota_xnode` (fF) | 213.29 | 288.76 | 263.94 |
| non-dominant pole, `ota_xnode` (MHz) | 283.1 | 209.1 | 228.2 |
| inputs to outputs, VINP–VOUTN + VINN–VOUTP / VINP–VOUTP + VINN–VOUTN (fF) | | 0 / 0.10 | 0.044 / 0 |
| wiring, all nets (fF) | | 632.6 | 630.5 |

Runs: `signoff sim signoff/scia.toml BENCH --corner ss_hot` and `signoff sim
signoff/explore.toml ota_xnode` on the one-column layout of commit b8f4ef9, and `signoff run
signoff/scia.toml` with the same `ota_xnode` run at commit 83f1b2e. The wiring lines are
`python3 -m celvo.report wiring NETLIST x1,x2,y1,y2` on the extracted netlist that each run
leaves in `build/signoff/.../netlists/ota.spice`.

The new floor plan takes 19 fF off x1 and 14 fF off x2, and keeps the two sides within 0.5 %.
The one-column plan coupled x1 to x2 by 8.7 fF, which the differential mode sees twice, and the
new one by 0.3 fF. The pole moves from 209 to 228 MHz and the phase margin gains 1.5°. The 49 fF
that are left are almost all inside the devices, where the metal-1 strips of the drains of M3
and M5 run beside their sources and gates (16.3 fF to VDD, 10.4 fF to VOUTN, 9.2 fF to vbp on
x1), and the other 13 fF are spread over eleven nets. `tests/test_ota_layout.py` holds the wiring
sum on x1,
with the x1-x2 capacitor counted twice, to the capacitance that `ota_xnode` adds on the
extracted cell within 10 %, and the two sides of each node within 5 % of each other.

The first draft of the two columns (commit 6ba2d6d) had the NMOS cascodes below the tail, so the
output trunks crossed the pair, and the inputs' trunks ran up beside empty bus positions. It
coupled VINP to VOUTN by 0.63 fF. A capacitor from an input to the opposite output adds to C3
(2 fF is 1 % of gain), and with it the network's gain error at `tt` read −0.533 % against
−0.398 % on the one-column cell (`tests/test_network_gain.py`). With the cascodes above the pair
and the inputs between trunks that run the whole height, what couples the inputs to the
outputs is 0.04 fF.

## Against celvo's equations

The equations of `celvo/equations/ota.py` on the gm/ID tables, against the benches on the
extracted cell. The bands are those that `tests/test_budget.py` and `tests/test_ota_noise.py`
hold on the schematic.

| figure | band | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| gain (dB), equations / extracted | ±2 dB | 77.68 / 77.33 | 74.93 / 74.60 | 78.61 / 78.24 |
| GBW (MHz) | ±10 % | 100.99 / 93.67 (+7.8 %) | 82.90 / 77.07 (+7.6 %) | 116.29 / 108.32 (+7.4 %) |
| phase margin (°) | ±5° | 67.24 / 64.83 | 68.36 / 65.89 | 67.53 / 65.19 |
| follower settling (ns) | ±20 % | 18.51 / 19.78 (−6.4 %) | 20.79 / 27.53 (**−24.5 %**) | 17.02 / 18.94 (−10.1 %) |
| follower noise, 3.5 pF (µV) | ±20 % | 85.18 / 92.55 (−8.0 %) | 101.49 / 109.56 (−7.4 %) | 73.28 / 79.62 (−8.0 %) |
| follower noise, 1.2 pF (µV) | ±20 % | 143.58 / 168.99 (−15.0 %) | 170.86 / 198.25 (−13.8 %) | 123.66 / 145.77 (−15.2 %) |

Run: `python3 -m pytest -q -s tests/test_network_gain.py` at commit 83f1b2e, whose network
fixture runs `ota_ac`, `ota_settle` and `ota_noise` through `signoff sim signoff/network.toml`
on the extracted cell. Every figure holds its band but the settling at `ss_hot`, which misses
as it does on the schematic (Known limits) and is a listed miss of the test. The equations
leave out the wiring, so GBW and phase margin read 7 % to 8 % and 2.3° to 2.5° high against the
extracted cell, against 4 % to 5 % and within 0.3° against the schematic figures of
Schematic and extracted. gm1 is compared on the schematic only (`tests/test_budget.py`, within
5 %), because a deck can name a device's operating point only on the schematic netlist, and the
extracted pair's devices are the schematic's at the same sizes.

## Offset

The input offset comes from the deck `designs/scia/explore/ota_offset.sp`, the circuit of
`ota_ac` with its DC loop holding the differential output at zero and the kit's device mismatch
on. At the operating point the loop leaves the inputs at the offset times A/(1 + A), so the
figure reads 0.014 % low. signoff runs it once for each fixed seed.

| figure | extracted | schematic |
|---|---|---|
| mean (mV) | −0.121 | −0.283 |
| σ, n − 1 (mV) | 1.763 | 1.852 |
| mean ± 3σ (mV) | −5.410 to +5.169 | −5.838 to +5.272 |
| σ against the Pelgrom estimate | 0.94 | 0.99 |

Runs: `signoff sim signoff/explore.toml ota_offset --corner tt --samples 40 -j 2 --out
build/signoff/explore.offset`, with `--schematic` for the second column, then `python3 -m
celvo.mismatch FOLDER`. The extracted column is of commit 83f1b2e, the schematic one of commit
6ba2d6d (the schematic has not changed since). Seeds 1 to 40 at `tt`.

The estimate counts threshold mismatch alone, which is the only mismatch the kit's models apply to
these devices. Each pair's σ(ΔVT) is √2·AVT/√(W·L), with AVT the kit's `vth0_slope` (5.456 mV·µm
for `nfet_01v8_lvt`, 5.856 for `pfet_01v8`, 3.356 for `nfet_01v8`). The sources and sinks feed
their error into the folding nodes and are referred to the input by gm3/gm1 = 1.04 and
gm9/gm1 = 0.43 from the tables:

| term | σ at the input (mV) |
|---|---|
| M1/M2 | 1.725 |
| M3/M4 | 0.727 |
| M9/M10 | 0.128 |
| total | 1.877 |

With 40 samples σ is known to about ±11 %, so both runs agree with the estimate. The same seeds
on the layout of commit 6ba2d6d read σ = 1.555 mV (0.83 of the estimate), because each seed's
draw follows the order of the devices in the extracted netlist, which the redraw changed. In
`scia` the ota's offset is stored on C1 in phase 1 and does not reach the block's offset row
directly. `tests/test_mismatch.py` holds the reduction to a hand calculation and the estimate's
pair term to √2·5.456/√20 mV.

## At the crossings

`make crossings` runs the extracted cell at the nine crossings of the specification's ranges
(`signoff/crossings.toml`), where process, temperature, supply and the passives are each taken
where they hurt together. The bars are those of the table above.

| row | bar | tt | ss_cold | ff_hot_low | ss_hot_passives_low | ff_cold_passives_high | sf_hot_low | fs_hot_low | sf_cold_low | fs_cold_low |
|---|---|---|---|---|---|---|---|---|---|---|
| `ota_gain_db` (dB) | ≥ 72 | 77.33 | 77.39 | 74.31 | 74.60 | 78.24 | 74.49 | 74.42 | 77.27 | 77.33 |
| `ota_gbw_mhz` (MHz) | ≥ 57 | 93.67 | 103.0 | 79.65 | 77.07 | 108.3 | 78.93 | 77.68 | 105.4 | 104.1 |
| `ota_pm_deg` (°) | ≥ 60 | 64.83 | 63.34 | 65.99 | 65.89 | 65.19 | 64.86 | 66.99 | 61.70 | 64.72 |
| `ota_gain_edge_db` (dB), stretch | ≥ 72 | 76.86 | 76.75 | 72.56 | 72.84 | 77.72 | 72.84 | 72.55 | 76.66 | 76.66 |
| `ota_settle_ns` (ns), stretch | ≤ 240 | 19.78 | 21.30 | 26.34 | 27.53 | 18.94 | 27.34 | 26.53 | 21.99 | 20.29 |
| `ota_noise_uv` (µV), stretch | ≤ 100 | 92.55 | 79.07 | **108.6** | **109.6** | 79.62 | **108.4** | **109.8** | 78.01 | 79.48 |

Run: `make crossings` at commit 83f1b2e (`signoff run signoff/crossings.toml --only spec`, the
table from `build/crossings.md`).

Every row that is not a stretch holds at every crossing. The thinnest is still the phase margin
at `sf_cold_low` (process `sf`, 1.62 V, −40 °C, res and cap high), now 61.70° against 60.23° on
the one-column layout (commit 9635937). That is 3.13° below the least of the three corners,
64.83° at `tt`. The least gain is 74.31 dB at `ff_hot_low` and the least GBW 77.07 MHz at
`ss_hot_passives_low`. Of the stretch rows, the gain at the swing edge holds with 0.55 dB to
spare at `fs_hot_low` and the settling everywhere, but `ota_noise_uv` misses at the four hot
crossings, by up to 9.8 %.

## Layout

![ota layout](ota/ota.png)

| figure | value |
|---|---|
| area | 5791.6 µm² (LEF size 53.05 µm × 109.40 µm, aspect 2.1 : 1) |
| extracted wiring capacitance, all nets | 630.5 fF |
| DRC (KLayout deck and Magic's full rules), LVS (Magic and Netgen), extraction | pass |

Run: `signoff run signoff/scia.toml` at commit 83f1b2e (figures `ota.area_um2` and
`ota.wiring_fF`); the picture is `klayout -zz -r doc/ota/render.py -rd gds=build/gds/ota.gds
-rd png=doc/ota/ota.png`. The one-column layout of the same sizes took 8228.6 µm²
(49.7 µm × 165.6 µm), and that of the sizes before `celvo size` 4673.6 µm² (25.7 µm × 181.9 µm,
7 : 1) with 482 fF of wiring (commit 4084e84). The new plan is 30 % smaller than the first and
24 % larger than the second.

The devices of the M1 side (x1, y1, VOUTN) stand in the left column and those of the M2 side in
the right one, mirrored about a bus of sixteen metal-3 trunks on the centre line. Every device
terminal runs on a metal-2 bar to its trunk. The trunks of the two sides are mirrored too
(x1 and x2 outermost, then the outputs and y1/y2), and the shared nets stand in the middle.
The inputs sit between VDD, vbp and VSS, which run the cell's whole height. From the top:

| rows | left column | centre | right column |
|---|---|---|---|
| PMOS | M3 (two rows), M5 | | M4 (two rows), M6 |
| NMOS | M7 (two rows) | | M8 (two rows) |
| NMOS | | input pair M1/M2, MTAIL | |
| NMOS | M9 (four rows), MB1, MB4 | | M10 (four rows), MB2, MB7 |
| PMOS | MB5 | | MB3, MB6 |

The input pair is one generated device of 18 fingers in the middle: a dummy, eight units of
two fingers around their drain strip in the order A B B A B A A B (A is M1, B is M2), and a
second dummy. Both devices have their centroid on the centre line, and the mirror of every M1
finger about it is an M2 finger, as the rest of the cell is mirrored. Each dummy has its gate
tied on metal 1 to its outer strip, so gate, drain and source are on the tail and Netgen leaves
it out of the comparison. Four metal-2 bars cross the pair: the drains of M1, the tail, the
drains of M2 and the body. M1's gates are joined on their top contacts and M2's on their bottom
ones. The NMOS cascodes sit above the pair and the tail device right below it, so no output
trunk crosses the pair, and the bias chain is at the lower end of the cell.

Each device is generated in its own guard ring of its type (p-tap around the NMOS, n-tap in the
well around the PMOS). Rows of one column share the horizontal sides of their rings, so each
group of rows of one type forms one contiguous ring structure. VDD runs on a metal-1 rail along
the top edge and VSS along the bottom edge, each joined to its trunk. The inputs, the outputs and
VCMFB are pinned on metal 3 at the top edge, toward the capacitor array and the CMFB cell, and
IBIAS at the bottom edge beside the bias chain.

The layout follows `sizing.json`. A device listed in k rows has its fingers spread over them,
and the script stops with a message when the pair's nf is not a multiple of eight (no A B B A
units on each half), when M1 and M2 differ, when a device has fewer fingers than rows, when the
pair's fingers are too short for its four bars, or when two bars of different nets would touch
(`tests/test_build_inputs.py`).

## Supply current and operating point

The cell draws 207.5 µA from VDD at `tt`, 207.8 µA at `ss_hot` and 208.1 µA at `ff_cold`, the
20 µA of IBIAS included. The tail carries 83.3 µA, each PMOS source 64.1 µA and each cascode
branch 22.4 µA at `tt`. MTAIL and M3 run below their nominal copies because they work at far
lower drain-source voltage than their diodes MB1 and MB3.

Outputs at balance, gm/ID as gm over id, margin as |vds| − |vdsat|:

| device | id `tt` (µA) | gm/ID `tt` (/V) | margin `tt` (V) | id `ss_hot` (µA) | gm/ID `ss_hot` (/V) | margin `ss_hot` (V) |
|---|---|---|---|---|---|---|
| M1, M2 | 41.6 | 19.7 | +1.240 | 42.1 | 16.2 | +0.973 |
| MTAIL | 83.3 | 14.5 | +0.114 | 84.2 | 12.0 | +0.101 |
| M3, M4 | 64.1 | 13.3 | +0.140 | 64.4 | 10.9 | +0.156 |
| M5, M6 | 22.4 | 16.1 | +0.651 | 22.3 | 13.1 | +0.413 |
| M7, M8 | 22.4 | 18.9 | +0.475 | 22.3 | 15.2 | +0.400 |
| M9, M10 | 22.4 | 15.7 | +0.130 | 22.3 | 12.9 | +0.147 |
| MB1 | 20.0 | 14.6 | +0.575 | 20.0 | 12.2 | +0.518 |
| MB4 | 19.4 | 14.6 | +0.343 | 19.3 | 12.2 | +0.232 |
| MB5 | 19.4 | 6.3 | +1.075 | 19.3 | 5.4 | +0.930 |
| MB7 | 19.9 | 5.5 | +0.615 | 19.8 | 4.3 | +0.561 |

The smallest margin at balance is MTAIL's +0.101 V at `ss_hot`, the least headroom that the sizing
report predicts. With the outputs at the swing edge the least margins are MTAIL's +0.101 V at
`ss_hot` and M9's +0.111 V at `ff_cold`. These are schematic operating points (`make explore`,
table `ota_op`, commit 9635937), not extracted runs. The edge columns at `tt` are off the set point
(see Traps).

## Known limits

- **Phase margin after extraction.** The least of the three corners is 64.83° at `tt`, and at
  the crossings 61.70° at `sf_cold_low`, 1.70° over the bar. Extraction still takes 2.2° to
  2.4° from the schematic's, most of it from the metal-1 strips inside M3 and M5 on the folding
  nodes, which only other device geometry (fewer, wider fingers or strips on li alone) would
  lower.
- **Noise.** `ota_noise_uv` misses its stretch bar at `ss_hot` (109.6 µV against 100 µV) and
  at the four hot crossings (108.4 to 109.8 µV).
- **Settling equations.** As `tests/test_budget.py` evaluates it, celvo's follower settling
  gives 20.64 ns at `ss_hot` against 26.75 ns from `ota_settle` on the schematic, outside the
  20 % that the test allows (`python3 -m pytest tests/test_budget.py`, commit 9635937). At `tt`
  the two agree (18.40 against 17.65 ns). On the extracted cell the test of
  `tests/test_network_gain.py` reads 20.79 against 27.53 ns at `ss_hot` (−24.5 %, commit
  83f1b2e), a listed miss as well. Why the bench settles more slowly at 0.8 V than at 0.9 V has
  not been analysed.
- **Layout.** Only the input pair is in common centroid. M3/M4 and M9/M10 are mirrored about the
  centre line, which cancels no gradient across it. The space beside the pair and the tail rows
  and around the bias chain is empty, because a bar of a column device at the height of a centred
  device would cross its bars.
- **Not simulated.** CMRR and PSRR of the cell alone, slew inside `scia`
  and swing beyond ± 0.25 V per side have no bench yet.

## Traps

- **Model check.** For some sizes ngspice's BSIM4 check stops the run with
  "Fatal: Dsub = ... is negative", with binned and continuous models alike. `set ng_nomodcheck`
  in `.spiceinit` avoids it. The sizes of this cell pass the check either way.
- **`ngbehavior=hsa`.** The sign-off's `.spiceinit` sets it, and it changes this cell's currents
  and with them gain and phase margin, for reasons not known. Every exploration deck therefore
  runs under the sign-off's init, as `make explore` does through `signoff sim`.
- **Operating point off the set points.** The `ota_ac` circuit can land on a wrong operating
  point with the outputs near the rails. On the previous sizes this happened between vset =
  0.125 V and 0.375 V, so `ota_ac` uses only vset = 0 and 0.5 V. On these sizes at 0.8 V it also
  happens on the schematic at `tt` with vset = 0.5 V. There ngspice's gmin and source stepping
  fail and the transient fallback ends off the set point, so `ota_ac` prints a `gain_edge_db` of
  −28.17 dB and the `edge_` columns of `ota_op` show devices out of saturation. The extracted
  netlist converges without the fallback at all three corners. `ota_gain_sweep` puts a nodeset
  on the outputs and prints where each point landed (`vod_v_N`), so its `gain_db_4` stands in
  for the edge gain. A log line "Transient op started" marks a run to distrust.

## How the figures were made

The tables `ota_op`, `ota_xnode`, `ota_gain_sweep`, `ota_ac` and `ota_settle` come from
`make explore`, which runs `signoff sim signoff/explore.toml BENCH --schematic` with the
sign-off's corner headers and `.spiceinit` and writes `build/explore/BENCH.md`. The schematic's
noise comes from `signoff sim signoff/explore.toml ota_noise --schematic`. These schematic runs
were made at commit 9635937, and the schematic and sizes have not changed since. Extracted
figures, area and wiring come from `signoff run signoff/scia.toml`, and the crossings from
`make crossings`, both at commit 83f1b2e. The one-column
figures of What the extraction costs are from commit b8f4ef9.
