# Switch cells

celvo's compiler draws every switch of `scia` from its layers: `sw_in`, the input switch,
`sw_fb`, the feedback and reset switch S_fb, and `sw_s3`, the shorting switch S3. Each is a
transmission gate of low-threshold devices (`nfet_01v8_lvt` and `pfet_01v8_lvt`) at L = 0.35 µm,
because a standard-threshold gate stops conducting at mid-rail when the die is cold and the
supply low (`doc/switches.md`). The NMOS half sits at the bottom in a p-tap ring, the PMOS half
above it, mirrored, in an n-tap ring inside its nwell. The fingers of a half share one strip of
diffusion that starts with the capacitor-side terminal B, and the half-size dummy continues the
strip on the right, both its sides on B.

The cells are described by the `[switches.NAME]` tables of `designs/scia/design.toml` and built by

    python3 -m celvo compile switch designs/scia/design.toml sw_in

which `make` runs for every switch. It writes `build/compiler/NAME.spice`, `NAME.gds` and
`NAME.lef` and prints the cell's figures. The tiler (klayout.db) and the netlister (the jinja2
template `celvo/compiler/templates/switch.spice.j2`) both read the table and neither reads the
other's output. Neither calls Magic's generators nor copies a kit cell. Every finger width and
length that the compiler draws must be a point of the gm/ID tables' grid, or it refuses the
table. `designs/scia/xschem/compiled_symbols.py` types out the xschem symbol of each cell.

| cell | halves | fingers | finger | L | dummy | width × height | area |
|---|---|---|---|---|---|---|---|
| `sw_in` | 5 µm | 2 | 2.5 µm | 0.35 µm | 2.5 µm (1 finger) | 3.99 × 9.79 µm | 39.1 µm² |
| `sw_fb` | 2.5 µm | 2 | 1.25 µm | 0.35 µm | 1.25 µm (1 finger) | 3.99 × 7.29 µm | 29.1 µm² |
| `sw_s3` | 5 µm | 1 | 5 µm | 0.35 µm | none | 2.71 × 14.79 µm | 40.1 µm² |

S3 joins the two C1 bottom plates, so its charge lands on both alike as a common-mode step and it
carries no dummy. Its on-resistance sits in series with C1 inside the loop of phase 2, so
`celvo size` sets its width together with the ota it sizes (`s3_w_for_settling_um`, see *scia
sizing report*, sections *Procedure* and *Predicted figures*). At `ss_hot` the part of the gain
error that S3's resistance adds may be at most 5 % of the whole, and with the ota of that sizing
5 µm is the narrowest width of the grid that holds it (3.75 µm reads 6.3 %, *scia budget*,
section "S3 sized for settling"). There `celvo budget designs/scia/design.toml --corner ss_hot`
reads 3.90 % (`s3_share_pct`) at commit 9635937. Commit dcc8955 widened S3 from one finger of
2.5 µm to three of 3 µm, and the sizing of commit 9635937 narrowed it to one finger of 5 µm. The
row of `sw_s3` above is what `python3 -m celvo compile switch designs/scia/design.toml sw_s3`
prints at commit 9635937. S_fb has short fingers because the capacitance from its A to its B
adds to C3 in phase 2 (see below).

| sw_in | sw_fb | sw_s3 |
|---|---|---|
| ![sw_in](switch-cells/sw_in.png) | ![sw_fb](switch-cells/sw_fb.png) | ![sw_s3](switch-cells/sw_s3.png) |

The pictures are drawn by `klayout -zz -r doc/switch-cells/render.py -rd cells=sw_in,sw_fb,sw_s3`
from the GDS of commit 6ffce87. That of `sw_s3` was drawn again with `-rd cells=sw_s3` from the
GDS of commit 9635937.

## Ports

| port | layer | what it is |
|---|---|---|
| A | met2, a bus across the middle, out at the left | the driven side: the input (sw_in), the ota output (sw_fb), one C1 bottom plate (sw_s3) |
| B | met2, a riser at the right joining a bus under each half | the capacitor side: a C1 bottom plate (sw_in), a summing node (sw_fb), the other C1 bottom plate (sw_s3) |
| CK, CKB | met1, on the gate strap of each half | the switch's clock and its complement, high and low to close it |
| CKD, CKDB | met1, on the dummy's own gate strap | the dummy's clocks, driven in `scia` from the opposite phase (not on `sw_s3`) |
| VSS, VDD | met1, on the outer side of each tap ring | the NMOS body and the PMOS body |

A leaves each half on met1 towards the middle and B on met2 away from it, and each strip carries
met1 only at its own end, so the two terminals' wires never run side by side beyond the
diffusion. What is left is li beside li along each finger, about 0.05 fF per µm of finger on
each side of an A strip (0.525 fF for `sw_in`'s fingers of 2.5 µm against 0.286 fF for
`sw_fb`'s of 1.25 µm).

## Extracted figures

Each figure comes from `signoff run signoff/scia.toml` at commit 9635937, on the netlists that
Magic extracts from the compiled cells, at the three corners of the specification. The bench
`switch_step` opens each switch onto 2 pF at Vin = 0.9 V with edges of 0.2 ns, the edge that the
clock generator is to give these gates. `switch_ron` sweeps each switch's Ron over the input
range it sees in `scia` and reads A to B with the switch open. The predictions are
`celvo switch` at the same width, Vin, corner and 2 pF, as `tests/test_switch_step.py` prints
them at the same commit.

Note that both benches hold S_fb about 0.9 V (`switch_step` at Vin = 0.9 V like every switch,
`switch_ron` over 0.65 to 1.15 V with B at 0.9 V), while S_fb works at the ota's output common
mode of 0.8 V (`[block] vcm_v`), so the figures of `sw_fb` are taken 0.1 V above its operating
point.

On-resistance, in kΩ. The bar keeps τ = Ron·C at a tenth of phase 2, 24 ns.

| cell | range | bar | tt | ss_hot | ff_cold | at 0.9 V, tt / ss_hot / ff_cold | celvo at 0.9 V |
|---|---|---|---|---|---|---|---|
| `sw_in` | 0.875 to 0.925 V | 12 | 0.951 | 2.287 | 0.424 | 0.887 / 2.151 / 0.406 | 0.895 / 2.164 / 0.409 |
| `sw_fb` | 0.65 to 1.15 V | 10.9 | 3.281 | 5.111 | 1.540 | 1.856 / 4.541 / 0.836 | 1.871 / 4.569 / 0.838 |
| `sw_s3` | 0.875 to 0.925 V | 24 | 0.896 | 2.166 | 0.398 | 0.837 / 2.039 / 0.378 | 0.844 / 2.051 / 0.385 |

Turn-off step on B, in mV, each half alone with the other half's gate held off and the dummies
off, then the whole gate with the dummies off and driven. The error is celvo's against the
extracted step.

| cell | corner | NMOS half | celvo | error | PMOS half | celvo | error | gate | celvo | gate, dummies driven |
|---|---|---|---|---|---|---|---|---|---|---|
| `sw_in` | tt | −2.412 | −2.241 | −7.1 % | +1.287 | +1.097 | −14.7 % | −1.125 | −1.143 | −0.0008 |
| `sw_in` | ss_hot | −1.938 | −1.784 | −7.9 % | +1.590 | +1.426 | −10.3 % | −0.346 | −0.358 | −0.0021 |
| `sw_in` | ff_cold | −3.044 | −2.854 | −6.2 % | +1.205 | +0.995 | −17.5 % | −1.838 | −1.859 | −0.0024 |
| `sw_fb` | tt | −1.223 | −1.088 | −11.1 % | +0.697 | +0.554 | −20.4 % | −0.526 | −0.533 | −0.0002 |
| `sw_fb` | ss_hot | −0.984 | −0.862 | −12.4 % | +0.825 | +0.699 | −15.3 % | −0.159 | −0.164 | −0.0010 |
| `sw_fb` | ff_cold | −1.541 | −1.392 | −9.7 % | +0.680 | +0.522 | −23.1 % | −0.862 | −0.869 | −0.0007 |
| `sw_s3` | tt | −2.401 | −2.272 | −5.4 % | +1.125 | +0.981 | −12.8 % | −1.276 | −1.291 | |
| `sw_s3` | ss_hot | −1.916 | −1.801 | −6.0 % | +1.418 | +1.292 | −8.9 % | −0.497 | −0.509 | |
| `sw_s3` | ff_cold | −3.042 | −2.899 | −4.7 % | +1.047 | +0.888 | −15.2 % | −1.995 | −2.011 | |

The prediction is judged on each half, because the gate's step is a near-cancellation of four
terms (design review R6-2). Every NMOS half lies within 13 % and every PMOS half within 20 %, but
for the PMOS half of `sw_fb` at `tt` and `ff_cold`, −20.4 and −23.1 %, which are listed misses
of the test. celvo reads every PMOS half low, because the tables give `pfet_01v8_lvt` an overlap
of only 0.02 fF/µm, and more so on the 1.25 µm fingers of `sw_fb`. The gate's net step agrees
within 3.4 % at every corner, which is closer than its terms, so part of the halves' errors
cancel. On-resistance agrees within 1.8 %, and within 0.9 % but for `sw_s3` at `ff_cold`
(+1.8 %). The single finger of 5 µm of `sw_s3` adds no miss. Its NMOS half reads −4.7 to −6.0 %
and its PMOS half −8.9 to −15.2 %.

## The dummy

The dummy takes away 99.37 to 99.96 % of the gate's step at every corner, on both cells that carry
one (`dummy_removes_in_pct`, `dummy_removes_fb_pct`). With 2 pF on either side the channel's
charge splits evenly, and W/2 at the same length, both sides on B, takes back exactly the half
that lands on B and the overlap of the switch's B side. With A on a source instead, as the input
and the ota output hold it in `scia`, the step moves by under 0.003 mV and the residual stays
within 0.0023 mV. With edges of 2 ns the residual grows to 0.0092 mV at `ss_hot` on `sw_in`. A
slower edge lets part of the charge flow to the source, which the W/2 rule does not see, so the
rule holds best with fast edges. The row `sw_in_residual_step` holds the residual within ±0.1 mV, a
twentieth of the offset row, and reads −0.0024 mV at its worst (`ff_cold`, commit 9635937).

## A to B

The capacitance from A to B of the open `sw_fb` is in parallel with C3 in phase 2, so 2 fF of it
is 1 % of gain. The drawn C1/C3 of `scia_caps` reads −0.116 % at its worst corner against its
±0.3 % bar, which leaves 0.37 fF for what joins an output to a summing node, and the row
`sw_fb_coupling` holds S_fb to that. It reads 0.286 fF at every corner. At 5 µm halves in
fingers of 2.5 µm, as `sw_in` is drawn, it would read 0.525 fF, which is why S_fb takes 1.25 µm
fingers. With standard devices at L = 0.15 µm and met1 on two mcons at each strip's end, the
5 µm S_fb of commit eeabe28 read 0.78 fF. `sw_in` reads 0.525 fF and `sw_s3`, with its one
finger of 5 µm, 0.624 fF at `tt` and 0.619 fF at `ss_hot` (`switch_ron` at commit 9635937).
Neither touches a summing node.

## Leakage

`switch_ron` also holds the open `sw_fb` with A at either edge of the output swing and its B at
0.9 V, and reads the current that leaves B, which the summing node loses in phase 2. It is the
junctions of B's diffusion to the two bodies, and A barely moves it.

| A | tt | ss_hot | ff_cold |
|---|---|---|---|
| 0.65 V | 0.0067 pA | 72.48 pA | −0.72 pA |
| 1.15 V | 0.0067 pA | 72.34 pA | −0.72 pA |

At `ss_hot` the 72 pA take 17 fC from the summing node in 240 ns, which moves the output by
87 µV, alike on both sides. The part that follows the signal, 0.14 pA, moves it by 0.2 µV.
Run: `signoff sim signoff/scia.toml switch_ron` at commit f4088bf, on the extracted cell.

## At the crossings

`make crossings` (`signoff run signoff/crossings.toml --only spec`) at commit 9635937 runs the
switch rows on the extracted cells at the crossings of the specification's ranges, the cold
low-supply ones among them. Every row holds at every crossing.

| row | bar | tt | ss_cold | ff_hot_low | ss_hot_passives_low | ff_cold_passives_high | sf_hot_low | fs_hot_low | sf_cold_low | fs_cold_low |
|---|---|---|---|---|---|---|---|---|---|---|
| `sw_in_ron` (kΩ) | ≤ 12 | 0.951 | 3.904 | 1.462 | 2.287 | 0.424 | 1.773 | 1.829 | 2.969 | 2.029 |
| `sw_fb_ron` (kΩ) | ≤ 10.9 | 3.281 | 8.245 | 3.397 | 5.111 | 1.540 | 4.514 | 3.867 | 6.960 | 4.240 |
| `sw_s3_ron` (kΩ) | ≤ 24 | 0.896 | 3.667 | 1.401 | 2.166 | 0.398 | 1.712 | 1.720 | 2.787 | 1.871 |
| `sw_in_residual_step` (mV) | ±0.1 | −0.0008 | −0.0003 | −0.0027 | −0.0021 | −0.0024 | −0.0022 | −0.0026 | −0.0004 | −0.0005 |
| `sw_fb_coupling` (fF) | ≤ 0.37 | 0.286 | 0.286 | 0.288 | 0.287 | 0.286 | 0.287 | 0.282 | 0.286 | 0.286 |

`sw_fb` is the thinnest, 8.2 kΩ at `ss_cold` against 10.9 kΩ and 0.288 fF at `ff_hot_low`
against 0.37 fF. The 5 µm S3 reads at most 3.7 kΩ (`ss_cold`), 15 % of its bar. With the
standard-threshold gates of commit eeabe28 the same run read 275 kΩ for the input switch at
`ss_cold`.
