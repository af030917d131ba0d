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
`sizing.json`), and the benches are `designs/scia/benches/ota_ac.sp`, `ota_settle.sp` and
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
| unity-gain frequency | `ota_gbw_mhz` | ≥ 57 MHz | 92.67 | 76.24 | 107.21 |
| phase margin | `ota_pm_deg` | ≥ 60° | 63.34 | 64.39 | 63.80 |
| DC gain at vod = 0.5 V | `ota_gain_edge_db` (stretch) | ≥ 72 dB | 76.86 | 72.84 | 77.72 |
| 0.1 % settling as a follower, 0.5 V step | `ota_settle_ns` (stretch) | ≤ 240 ns | 20.61 | 28.39 | 19.53 |
| follower noise, 3.5 pF a side, 1 kHz to 20 GHz | `ota_noise_uv` (stretch) | ≤ 100 µV | 92.92 | **109.98** | 79.92 |

Run: `signoff run signoff/scia.toml` at commit 9635937, which ends SIGNOFF OPEN with only the
block's own rows open. With 1.2 pF a side the noise bench reads 170.8, 200.3 and 147.2 µV. The
corners are the specification's: `tt` (1.80 V, 27 °C), `ss_hot` (1.62 V, 125 °C, res and cap
high) and `ff_cold` (1.98 V, −40 °C, res and cap low).

Every binding row holds at the three corners. The closest to its bar is the phase margin at
`tt`, 3.34° over. The gain at the swing edge now meets its stretch bar, with 0.84 dB to spare
at `ss_hot`. That is the common mode's doing. With the outputs at 0.8 V ± 0.25 V the PMOS stack
of the high output keeps its spare at `ss_hot`, and the same extracted cell with the benches at
0.9 V read 68.12 dB there (`signoff run signoff/scia.toml`, `ss_hot`, benches at `vcm = 0.9`,
sizes of commit 9635937). The move to 0.8 V also slowed the follower's settling at `ss_hot`
from 22.91 ns to 28.39 ns in that pair of runs, which is still far inside its bar.

The noise row misses its stretch bar by 10 % at `ss_hot`. That bar is the phase-1 share of the
block's 150 µV that the budget of commit 3d7648f left to the follower. The budget of the current
sizes puts the block's noise per sample at 112.3 µV at `ss_hot` (`doc/scia-sizing.md`).

## Schematic and extracted

Schematic figure / extracted figure, from the same benches at the same corners:

| figure | `tt` | `ss_hot` | `ff_cold` |
|---|---|---|---|
| gain_db | 77.33 / 77.33 | 74.62 / 74.60 | 78.21 / 78.24 |
| gbw_mhz | 96.47 / 92.67 | 79.53 / 76.24 | 110.9 / 107.21 |
| pm_deg | 67.11 / 63.34 | 68.08 / 64.39 | 67.55 / 63.80 |
| gain_edge_db | 76.85 / 76.86 | 72.86 / 72.84 | 77.69 / 77.72 |
| settle_ns | 17.66 / 20.61 | 26.78 / 28.39 | 16.43 / 19.53 |
| noise_35_uv | 93.32 / 92.92 | 110.31 / 109.98 | 80.40 / 79.92 |

The schematic's `gain_edge_db` at `tt` is `gain_db_4` of table `ota_gain_sweep` (vod 0.4999 V),
because `ota_ac` itself lands on a wrong operating point there (see Traps).

Extraction adds 632.6 fF of wiring and costs 3.3 % to 4.1 % of GBW and 3.7° to 3.8° of phase
margin. The gain moves by at most 0.03 dB, settling takes 1.6 to 3.1 ns longer and the noise
falls by under 0.5 µV. The folding nodes x1/x2 carry the non-dominant pole, so wiring added
there comes off the phase margin first. On the schematic, table `ota_xnode` reads their conductance and capacitance at the unity-gain frequency
and places the non-dominant pole at 334.7, 283.1 and 400.4 MHz (`tt`, `ss_hot`, `ff_cold`),
which takes 16.1°, 15.7° and 15.5° of phase.

## At the crossings

`make crossings` runs the extracted cell at the nine crossings of the specification's ranges
(`signoff/crossings.toml`), where process, temperature, supply and the passives are each taken
where they hurt together. The bars are those of the table above.

| row | bar | tt | ss_cold | ff_hot_low | ss_hot_passives_low | ff_cold_passives_high | sf_hot_low | fs_hot_low | sf_cold_low | fs_cold_low |
|---|---|---|---|---|---|---|---|---|---|---|
| `ota_gain_db` (dB) | ≥ 72 | 77.33 | 77.39 | 74.31 | 74.60 | 78.24 | 74.49 | 74.42 | 77.27 | 77.33 |
| `ota_gbw_mhz` (MHz) | ≥ 57 | 92.67 | 101.9 | 78.78 | 76.24 | 107.2 | 78.04 | 76.88 | 104.2 | 103.1 |
| `ota_pm_deg` (°) | ≥ 60 | 63.34 | 61.93 | 64.42 | 64.39 | 63.80 | 63.30 | 65.48 | 60.23 | 63.30 |
| `ota_gain_edge_db` (dB), stretch | ≥ 72 | 76.86 | 76.75 | 72.56 | 72.84 | 77.72 | 72.84 | 72.55 | 76.66 | 76.66 |
| `ota_settle_ns` (ns), stretch | ≤ 240 | 20.61 | 21.83 | 27.52 | 28.39 | 19.53 | 28.43 | 27.46 | 22.49 | 20.92 |
| `ota_noise_uv` (µV), stretch | ≤ 100 | 92.92 | 79.38 | **109.1** | **110.0** | 79.92 | **108.9** | **110.2** | 78.33 | 79.79 |

Run: `make crossings` at commit 9635937 (`signoff run signoff/crossings.toml --only spec`, the
table from `build/crossings.md`).

Every row that is not a stretch holds at every crossing. The thinnest is the phase margin,
60.23° at `sf_cold_low` (process `sf`, 1.62 V, −40 °C, res and cap high), only 0.23° over the
specification's 60°. That is 3.11° below the least of the three corners, 63.34° at `tt`. The
compact redraw of the cell must win margin back there (see Known limits). The least gain is
74.31 dB at `ff_hot_low` and the least GBW 76.24 MHz at `ss_hot_passives_low`. Of the stretch
rows, the gain at the swing edge holds with 0.55 dB to spare at `fs_hot_low` and the settling
everywhere, but `ota_noise_uv` misses at the four hot crossings, by up to 10.2 %.

## Layout

| figure | value |
|---|---|
| area | 8228.6 µm² (49.7 µm × 165.6 µm) |
| extracted wiring capacitance, all nets | 632.6 fF |
| DRC (KLayout deck and Magic's full rules), LVS (Magic and Netgen), extraction | pass |

Run: `signoff run signoff/scia.toml` at commit 9635937 (figures `ota.area_um2` and
`ota.wiring_fF`). The previous sizes took 4673.6 µm² (25.7 µm × 181.9 µm) with 482 fF of wiring
(the same command at commit 4084e84), so the cell is 76 % larger.

The devices stand in one column, PMOS above NMOS, each a generated device with its guard ring,
and abutting rows share their ring strips. The matched pairs M1/M2, M3/M4 and M9/M10 are split in
halves and stacked A B B A down the column, which centres them in y only. Every net runs on a
metal-3 trunk to the left of the column, and each port is labelled on its trunk in the top cell.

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

- **Phase margin after extraction.** The least of the three corners is 63.34° at `tt`, and at
  the crossings 60.23° at `sf_cold_low`, 0.23° over the bar. Extraction takes 3.7° to 3.8° from
  the schematic's, and wiring on the folding nodes x1/x2 costs phase first. The compact redraw
  with shorter trunks on x1/x2, the next change to the cell, must win that margin back. On the
  previous sizes the crossings gave a least gain of 72.49 dB at `ff_hot_low` and a least phase
  margin of 62.35° at `ss_cold` and 61.29° at `sf_cold_low` (commits 4084e84 and 6ffce87).
- **Noise.** `ota_noise_uv` misses its stretch bar at `ss_hot` (109.98 µV against 100 µV) and
  at the four hot crossings (108.9 to 110.2 µV).
- **Settling equations.** As `tests/test_budget.py` evaluates it, celvo's follower settling
  gives 20.64 ns at `ss_hot` against 26.75 ns from `ota_settle` on the schematic, outside the
  20 % that the test allows (`python3 -m pytest tests/test_budget.py`, commit 9635937). At `tt`
  the two agree (18.40 against 17.65 ns). Why the bench settles more slowly at 0.8 V than at
  0.9 V has not been analysed.
- **Layout.** The cell is one column with every net on a metal-3 trunk along it, so the trunks
  on x1/x2 are long.
- **Not simulated.** Offset over mismatch, CMRR and PSRR of the cell alone, slew inside `scia`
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
noise comes from `signoff sim signoff/explore.toml ota_noise --schematic`. Extracted figures,
area and wiring come from `signoff run signoff/scia.toml`, and the crossings from
`make crossings`. Every run was made at commit 9635937 with the sizes of `doc/scia-sizing.md`,
at the three corners above or, for `make crossings`, at the nine crossings.
