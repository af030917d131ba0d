# ota — datasheet

Fully differential folded-cascode operational transconductance amplifier of the proving block
`scia`, on sky130 at 1.8 V. NMOS input pair (`nfet_01v8_lvt`), PMOS current sources and cascodes,
NMOS cascodes and sinks, a bias branch fed from one current pin. The common-mode feedback is
outside the cell: VCMFB drives the gates of the NMOS sinks (M9, M10), so a higher VCMFB lowers the
output common mode. The switched-capacitor CMFB is a later cell (`cmfb`).

Views: schematic `designs/scia/xschem/ota.sch` (symbol `ota.sym`), layout script
`designs/scia/mag/ota.tcl` (Magic, devices from Magic's own generators, sizes from
`designs/scia/sizing.json`), benches `designs/scia/benches/ota_ac.sp` and `ota_settle.sp`.
Derivation of the sizes: `designs/scia/ota-sizing.md`.

## Pins

| pin | direction | what |
|---|---|---|
| VDD, VSS | supply | 1.8 V nominal (1.62 V to 1.98 V over the corners), 0 V |
| IBIAS | input | bias current, 20 µA pushed into the pin (the pin sits at one NMOS VGS, ≈ 0.76 V) |
| VINP, VINN | input | differential input, common mode 0.9 V; VOUTP rises with VINP |
| VOUTP, VOUTN | output | differential output, common mode set by the CMFB loop to 0.9 V |
| VCMFB | input | common-mode control (gates of M9, M10), ≈ 0.61–0.67 V at the working point |

## Performance after extraction

Run: `signoff run signoff/scia.toml` on commit 6badbe8 (design as of commit 1a80419), layout
extracted by Magic with parasitics "c", each bench with the CMFB loop closed in the bench,
1.2 pF on each output, IBIAS = 20 µA. Corners of the specification: `tt` (1.8 V, 27 °C), `ss_hot`
(ss, 1.62 V, 125 °C, res and cap high), `ff_cold` (ff, 1.98 V, −40 °C, res and cap low).

| figure | row | limit | tt | ss_hot | ff_cold | state |
|---|---|---|---|---|---|---|
| open-loop differential DC gain | `ota_gain_db` | ≥ 72 dB | 75.82 | 73.24 | 76.39 | met |
| unity-gain frequency (GBW) | `ota_gbw_mhz` | ≥ 57 MHz | 76.56 | 64.13 | 88.45 | met |
| phase margin | `ota_pm_deg` | ≥ 60° | 64.25 | 65.13 | 64.15 | met |
| DC gain with outputs at 0.9 V ± 0.25 V | `ota_gain_edge_db` (stretch) | ≥ 72 dB | 75.13 | 69.77 | 75.48 | missed at ss_hot |
| 0.1 % settling, unity-gain follower, 0.5 V differential step | `ota_settle_ns` (stretch) | ≤ 240 ns | 24.38 | 22.74 | 22.99 | met |

The gain at the swing edge falls below 72 dB at `ss_hot`: there the cascode M6 of the high
output keeps only about 0.1 V of drain-source voltage above its saturation voltage (0.107 V in
the schematic operating point at `ss_hot`, bench `ota_ac` held at 0.5 V differential), and its
output conductance rises from 2.3 µS to 5.2 µS (designs/scia/ota-sizing.md). It is a stretch
row; what it costs the scia nonlinearity row is not analysed yet (`scia:spec:nonlinearity` is
pending).

## Layout

| figure | value | run |
|---|---|---|
| area | 4673.6 µm² (25.7 µm × 181.9 µm) | `signoff run`, figure `ota.area_um2`, commit 6badbe8 |
| extracted wiring capacitance, all nets | 482 fF | `signoff run`, figure `ota.wiring_fF`, commit 6badbe8 |
| DRC (KLayout deck and Magic full rules), LVS (Magic + Netgen), PEX | pass | the same run |

One column of device rows, PMOS above NMOS, each row a generated device with its guard ring;
abutting rows share their ring strips. The matched pairs are split in two halves and stacked
A B B A down the column (common centroid in y only): M1/M2, M3/M4, M9/M10. Every net runs on a
metal-3 trunk to the left of the column; each port is labelled on its trunk in the top cell.

## Supply current

193 µA from VDD at every corner, the 20 µA of IBIAS included (schematic operating point with
the bench of `ota_ac`, the kit's continuous models at the three corners; not an extracted run).
By the mirror ratios: tail 80 µA, each PMOS source 60 µA, each cascode branch 20 µA, bias
branches 3 × 20 µA; at the `tt` operating point the tail carries 75.3 µA, each source 57.0 µA and
each cascode branch 19.4 µA (designs/scia/ota-sizing.md, operating-point table).

## Not covered yet

Noise, offset over mismatch, CMRR and PSRR of the cell alone, slew rate and large-signal
settling inside `scia`, and the output swing beyond ± 0.25 V per side were not simulated. The
layout is a single tall column (aspect about 7:1); a two-column floor plan would shorten the
trunks.
