# ota

The `ota` is the amplifier of the proving block `scia`: a fully differential folded cascode on
sky130 at 1.8 V. An NMOS input pair (`nfet_01v8_lvt`) folds into PMOS current sources with PMOS
cascodes above and NMOS cascodes and sinks below. One bias pin sets every current. The common-mode
feedback is outside the cell. VCMFB drives the gates of the NMOS sinks, so a higher VCMFB lowers
the output common mode. In `scia` the switched-capacitor cell `cmfb` will drive it, and the
benches here close that loop with a controller of their own.

The schematic is `designs/scia/xschem/ota.sch`, the layout script `designs/scia/mag/ota.tcl`
(Magic's own device generators, sizes read from `designs/scia/sizing.json`), and the benches
`designs/scia/benches/ota_ac.sp` and `ota_settle.sp`. The sizing page
`designs/scia/ota-sizing.md` derives the sizes and gives the operating point.

## Pins

| pin | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.62 V to 1.98 V over the corners, 0 V |
| IBIAS | input | 20 µA pushed into the pin, which sits at 0.75–0.77 V |
| VINP, VINN | input | differential input, common mode 0.9 V (VOUTP rises with VINP) |
| VOUTP, VOUTN | output | differential output, ±0.25 V per side around 0.9 V |
| VCMFB | input | common-mode control, 0.61–0.67 V at the working point |

## Performance

Every bench closes the DC and common-mode loops outside the cell and loads each output with
1.2 pF. The figures below are from the extracted layout (Magic, parasitics "c").

| figure | row | limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|---|
| open-loop DC gain | `ota_gain_db` | ≥ 72 dB | 75.82 | 73.24 | 76.39 |
| unity-gain frequency | `ota_gbw_mhz` | ≥ 57 MHz | 76.56 | 64.13 | 88.45 |
| phase margin | `ota_pm_deg` | ≥ 60° | 64.25 | 65.13 | 64.15 |
| DC gain at vod = 0.5 V | `ota_gain_edge_db` (stretch) | ≥ 72 dB | 75.13 | **69.77** | 75.48 |
| 0.1 % settling as a follower, 0.5 V step | `ota_settle_ns` (stretch) | ≤ 240 ns | 24.38 | 22.74 | 22.99 |
| follower noise, 3.5 pF a side, 1 kHz to 20 GHz | `ota_noise_uv` (stretch) | ≤ 100 µV | 93.82 | **110.95** | 80.64 |

Run: `signoff run signoff/scia.toml` at commit 4084e84, and for the noise row at commit 1f115da,
which added its bench (`designs/scia/benches/ota_noise.sp`). With 1.2 pF a side the same bench reads
161.6, 190.5 and 138.9 µV. The corners are the specification's:
`tt` (1.80 V, 27 °C), `ss_hot` (1.62 V, 125 °C, res and cap high) and `ff_cold` (1.98 V, −40 °C,
res and cap low).

The rows come from the block's budget. A gain of 72 dB keeps the static gain error 1/(A·β) near
0.3 % at the feedback factor β ≈ 0.08 of `scia`, and 57 MHz settles phase 2 to 0.1 % in 240 ns.
The gain at the swing edge misses its stretch bar at `ss_hot`. There the cascode M6 of the high
output keeps about 0.1 V over its saturation voltage and its output conductance doubles. What
that costs the `scia` nonlinearity row is not analysed yet.

## Crossings

The benches were also run extracted at the crossings of the specification's ranges, where
process, temperature, supply and passives each sit where they hurt together.

| figure | limit | tt | ss_cold | ff_hot_low | ss_hot_passives_low | ff_cold_passives_high | sf_hot_low | fs_hot_low |
|---|---|---|---|---|---|---|---|---|
| `ota_gain_db` (dB) | ≥ 72 | 75.82 | 76.00 | **72.49** | 73.24 | 76.39 | 73.15 | 72.58 |
| `ota_gbw_mhz` (MHz) | ≥ 57 | 76.56 | 85.47 | 65.62 | **64.13** | 88.45 | 65.33 | 64.38 |
| `ota_pm_deg` (°) | ≥ 60 | 64.25 | **62.35** | 65.17 | 65.13 | 64.15 | 64.38 | 65.90 |
| `ota_gain_edge_db` (dB, stretch) | ≥ 72 | 75.13 | 74.81 | 69.66 | 69.77 | 75.48 | 69.88 | **69.58** |
| `ota_settle_ns` (ns, stretch) | ≤ 240 | 24.38 | 25.68 | 22.46 | 22.74 | 22.99 | **26.29** | 22.57 |
| `ota_noise_uv` (µV, stretch) | ≤ 100 | 93.82 | 79.88 | 110.1 | 111.0 | 80.64 | 110.1 | **111.0** |

| corner | process | temperature | VDD | res/cap |
|---|---|---|---|---|
| ss_cold | ss | −40 °C | 1.62 V | high |
| ff_hot_low | ff | 125 °C | 1.62 V | low |
| ss_hot_passives_low | ss | 125 °C | 1.62 V | low |
| ff_cold_passives_high | ff | −40 °C | 1.98 V | high |
| sf_hot_low, fs_hot_low | sf, fs | 125 °C | 1.62 V | high |

Run: `make crossings` at commit 4084e84 (`signoff run signoff/crossings.toml --only spec`, table
by `python3 -m celvo.report values`), and for the noise row at commit 1f115da. The worst value of each row is in bold.

Every binding row of the cell holds at every crossing. The margins are thin in two places. The
phase margin is 2.35° over its bar at `ss_cold` and the gain 0.49 dB over its bar at
`ff_hot_low`, where the hot, low supply squeezes the cascodes. The stretch row at the swing edge
misses at every hot low-supply corner, as it does at `ss_hot`, and so does the noise row, which
follows the temperature. The cell has no resistor or
capacitor of its own, so the passives corners move nothing.

Two cold crossings at the low supply, `sf_cold_low` and `fs_cold_low` (−40 °C, 1.62 V), joined
`signoff/crossings.toml` with the switches, which conduct least there. `make crossings` at
commit 6ffce87 gives the ota there:

| figure | limit | sf_cold_low | fs_cold_low |
|---|---|---|---|
| `ota_gain_db` (dB) | ≥ 72 | 75.83 | 75.17 |
| `ota_gbw_mhz` (MHz) | ≥ 57 | 86.84 | 85.76 |
| `ota_pm_deg` (°) | ≥ 60 | **61.29** | 63.18 |
| `ota_gain_edge_db` (dB, stretch) | ≥ 72 | 74.71 | 74.06 |
| `ota_settle_ns` (ns, stretch) | ≤ 240 | 26.23 | 24.96 |
| `ota_noise_uv` (µV, stretch) | ≤ 100 | 79.08 | 80.04 |

The phase margin at `sf_cold_low`, 1.29° over its bar, is now the thinnest margin of the cell.

## Layout

| figure | value |
|---|---|
| area | 4673.6 µm² (25.7 µm × 181.9 µm) |
| extracted wiring capacitance, all nets | 482 fF |
| DRC (KLayout deck and Magic's full rules), LVS (Magic and Netgen), extraction | pass |

Run: `signoff run signoff/scia.toml` at commit 4084e84 (figures `ota.area_um2` and
`ota.wiring_fF`).

The devices stand in one column, PMOS above NMOS, each a generated device with its guard ring,
and abutting rows share their ring strips. The matched pairs M1/M2, M3/M4 and M9/M10 are split in
halves and stacked A B B A down the column, which centres them in y only. Every net runs on a
metal-3 trunk to the left of the column, and each port is labelled on its trunk in the top cell.

## Supply current

The cell draws 193.1 µA from VDD at `tt`, 193.2 µA at `ss_hot` and 193.4 µA at `ff_cold`, the
20 µA of IBIAS included. The tail carries 75 µA, each PMOS source 57 µA and each cascode branch
19.4 µA. These are schematic operating points (`make explore`, table `ota_op`, commit 4084e84),
not extracted runs.

The noise row's bar is the share of the block's 150 µV that the budget leaves the phase-1
term at `ss_hot` (`doc/scia-budget.md`). The cell misses it by 11 %, so the block's noise row
is predicted to miss too until the ota is sized again.

## Not characterised yet

Offset over mismatch, CMRR and PSRR of the cell alone, slew rate inside `scia` and the
swing beyond ±0.25 V per side have not been simulated. The single tall column (aspect about 7:1)
puts long trunks on the folding nodes, where the phase margin is lost first.
