# Capacitor arrays

`scia` takes its capacitors from two arrays that celvo's own compiler draws: `scia_caps` holds the
input capacitors C1P and C1N (2 pF each) and the feedback capacitors C3P and C3N (C1/10), and
`cmfb_caps` holds the CMFB's sense capacitors CSP and CSN (0.2 pF) and refresh capacitors CRP and
CRN (0.05 pF). Each array is a grid of identical square `sky130_fd_pr__cap_mim_m3_1` units. Every
capacitor is an even number of units placed in point-symmetric pairs about the array centre, so
its centroid sits exactly on the centre, and a full ring of dummy units surrounds the active
ones, so every active unit sees a unit on each side.

The arrays are described by the `[arrays.NAME]` tables of `designs/scia/design.toml` and built by

    python3 -m celvo compile caparray designs/scia/design.toml scia_caps
    python3 -m celvo compile caparray designs/scia/design.toml cmfb_caps

which `make` runs. Each writes `build/compiler/NAME.spice`, `NAME.gds` and `NAME.lef`, and the
unit's own `NAME_unit.spice` and `NAME_unit.gds`. The netlister (jinja2 templates in
`celvo/compiler/templates/`) and the tiler (klayout.db, in `celvo/compiler/caparray.py`) read the
same table and neither reads the other's output, so a unit drawn but not netlisted shows up in
LVS. Neither calls Magic's generators nor copies a kit cell.

## Floor plans

`scia_caps` has 4 active rows of 11 units and the dummy ring, 13 × 6 units in all. Each row
carries one summing node, so the P side sits in the two inner rows and the N side in the two
outer ones. The rows read, top row first:

    C1N C1N C1N C1N C1N C3N C1N C1N C1N C1N C1N
    C1P C1P C1P C1P C1P C3P C1P C1P C1P C1P C1P
    C1P C1P C1P C1P C1P C3P C1P C1P C1P C1P C1P
    C1N C1N C1N C1N C1N C3N C1N C1N C1N C1N C1N

![scia_caps](arrays/scia_caps.png)

`cmfb_caps` has 4 active rows of 5 units, 7 × 6 with the ring. Its rows carry both the control
node CM and one refresh node each:

    CSP CSN CRN CSP CSN
    CSN CSP CRP CSN CSP
    CSP CSN CRP CSP CSN
    CSN CSP CRN CSN CSP

![cmfb_caps](arrays/cmfb_caps.png)

Both pictures are rendered from the built GDS by
`klayout -zz -r doc/arrays/render.py -rd cells=scia_caps,cmfb_caps`. Capm is orange, met3 blue,
met4 green, met2 purple, met5 yellow.

The placement takes the smallest capacitors first, each pair at the free positions nearest the
centre within the rows that carry its top pin, and among equally near pairs the one with the
fewest units of the same capacitor beside it. In `scia_caps` this puts C3P and C3N in the centre
column. C3N is in the outer rows, 1.5 pitches from the centre where C3P is at 0.5, and
`tests/test_caparray.py` lists that as a miss of the rule "smallest capacitor nearest the
centre". Note what the arrangement does hold. Every unit of one side shares its rows with the
other units of that side, so in y C1 and C3 of a side see the same gradient of any order, and in
x both sides have C3 at x = 0 against C1 spread over the row. The two sides' ratios therefore
have the same sensitivity to a gradient. CRN of `cmfb_caps` is in the outer rows for the same
reason.

## Pins

| array | pin | metal | connects |
|---|---|---|---|
| `scia_caps` | SUMP, SUMN | met5 | top plates of C1P and C3P (C1N and C3N), the summing nodes |
| | BOTP, BOTN | met2 | bottom plates of C1P (C1N), the input side |
| | OUTP, OUTN | met2 | bottom plates of C3P (C3N), the ota outputs |
| | DUM | met3 | both plates of every ring dummy, tied to VSS in `scia` |
| `cmfb_caps` | CM | met5 | top plates of CSP and CSN, the ota's VCMFB |
| | RTP, RTN | met5 | top plates of CRP (CRN) |
| | OUTP, OUTN | met2 | bottom plates of CSP (CSN), the ota outputs |
| | RBP, RBN | met2 | bottom plates of CRP (CRN) |
| | DUM | met3 | both plates of every ring dummy |

All pins end on the south edge. The P-side pins of `scia_caps` (and CM) leave on the west, the
N-side pins (and RTP, RTN) on the east.

| array | units | width | height | area |
|---|---|---|---|---|
| `scia_caps` | 78 (44 active) | 121.36 µm | 54.37 µm | 6 598 µm² |
| `cmfb_caps` | 42 (20 active) | 46.93 µm | 33.19 µm | 1 558 µm² |

The sizes are those that `celvo compile caparray` prints at commit 450633a, and signoff's area
figures agree.

## The unit

The kit's model gives a MIM unit 2 fF/µm² over (w + 0.15 µm)², so the unit of `scia_caps` is
6.92 µm on a side, 99.97 fF at `tt`, and C1 is 20 units and C3 two. Two is the least even count,
so the smallest capacitor decides the unit. We compared it with a 50 fF unit (4.85 µm, C3 of 4
units), compiled from the same table and extracted at `tt`:

| unit | units in all | area | C1P extracted | ratio error P / N | top-plate parasitic P / N |
|---|---|---|---|---|---|
| 100 fF (6.92 µm) | 78 | 6 598 µm² | 2 032.6 fF | −0.090 / −0.100 % | 16.8 / 28.0 fF |
| 50 fF (4.85 µm) | 144 | 7 077 µm² | 2 045.9 fF | −0.127 / −0.129 % | 16.2 / 30.8 fF |

The larger unit wins on nearly every count. A unit carries a fixed overhead of tab, stub and
spacing, so the smaller one needs more area for the same capacitance. The wiring that every unit
shares adds 1.7 % to the model's value with the 100 fF unit and 2.3 % with the 50 fF one, and it
cancels in the ratio because every unit has the same. The ratio error comes from the few wires
that are not shared (below) and grows with the number of crossings. The top-plate parasitics are
within a few femtofarads of each other. The mismatch of the ratio is set by the area of C3
alone, so the unit does not change it. The comparison was run with `signoff sim` at `tt` on a
copy of the configuration that pointed at the 50 fF build of commit 450633a; that build is not
kept.

The CMFB array needs two units for Cr = 0.05 pF a side (review case R6-5), so its unit is 3.39 µm,
25.06 fF, and Cs is 8 units.

## Wiring

Every unit is the same cell: the capm square, its met3 bottom plate with a tab on the west side,
a via2 in the tab at 0.15 µm from capm (capm.8 asks 0.14 µm, and Magic checks it on its via2
contact, which is 0.04 µm larger than the cut, so 0.1 µm failed), a met2 stub beside the unit,
and a met4 strip 0.5 µm wide down the middle of capm over one column of via3. The top plate is
capm itself, so met4 only has to reach it. A met4 plate over the whole of capm, as Magic's own
generator draws it, made the extraction add capacitance from met4 to met3 through capm, which
capm screens in fact. The unit of commit 1a7e57b, extracted alone with Magic (`gds read`,
`extract all`, `ext2spice cthresh 0` in a batch script that is not kept), read 4.19 fF between
its plates with the whole plate and none with met4 and via3 taken away, and in the array the
plates added 4.5 fF between the two summing nodes. The strip leaves a tenth of that.

- Bottom plates. The met2 stub crosses the met1 lines that run under the row, one line for each
  bottom pin of the row, and a via1 joins it to its own line. The lines end on met2 buses under
  the ring columns. Under the units the lines are shielded from the top plates by the units' own
  met3.
- Top plates. A met4 stub runs from each top plate into the row gap above or below it, onto a met4
  track that ends with a via4 on a met5 bus outside the ring. In `scia_caps` each row turns
  towards the neighbouring row of the same summing node, so the two P rows share the centre gap
  and each N row uses its outer gap. No row gap holds a SUMP and a SUMN track.
- Dummies. The ring rows send their tracks and lines outwards to met3 straps beside the ring
  columns, 1.4 µm from capm (Magic's capm.11 asks 1.34 µm from unrelated met3). The dummies of
  the ring columns reach the straps sideways. Their wiring differs from the active units', but
  every active unit still sees the same neighbours.

A top-plate wire and an output-side wire only cross at right angles: the OUTP and OUTN buses cross
the summing-node tracks at the ring columns, and that coupling adds to C3 of the same side. It is
the −0.09 to −0.12 % ratio error below (C3P has 3.51 fF of wiring against 3.32 fF for two
units' share of C1P).

The first floor plan interleaved P and N units in every row, so a SUMP and a SUMN track ran side
by side in every row gap. Extracted at `tt` it had 57.5 fF between the summing nodes and a
top-plate parasitic of 94.8 fF (P) and 92.8 fF (N) with the other node grounded, or about 150 fF
as a differential signal sees it, more than the whole `cp_extra_f` of 0.12 pF. Widening the row
gap to 3.2 µm only brought the coupling to 41 fF, because the tracks also ran along plates of the
other side. Rows of one summing node brought it to 4.9 fF (commit b76e512) and the met4 strip to
0.37 fF (commit 450633a). Those runs were `signoff sim signoff/scia.toml caps_scia --corner tt`,
the first at commit 01037ea and the wider gap on a working tree that was not committed.

## Sign-off

Both arrays are cells of `signoff/scia.toml`, with the compiled SPICE as their schematic and the
compiled LEF as their abstract (`signoff/arrays.inc.toml`). `signoff run signoff/scia.toml` at
commit 450633a passed DRC in the kit's KLayout deck and in Magic's full rules, LVS, PEX and the
LEF check on both. LVS does not see a missing dummy, since netgen drops a unit with both plates on
one net. With the fault below planted in a copy at commit bb813bf, `signoff run
signoff/scia.toml --only lvs` passed. The symmetry check below sees it.

## Capacitance, ratio and parasitic

The benches `designs/scia/benches/caps_scia.sp` and `caps_cmfb.sp` hold every pin at 0 V through
its own source and drive one top-plate pin at a time with AC 1 V at 1 MHz. The current into a
grounded pin gives the capacitance between the two pins, and the current of the driven source
gives its whole capacitance. The top-plate parasitic is the driven pin's capacitance less its own
capacitors. For a summing node the figure counts the coupling to the other summing node twice,
because a differential signal moves that node the other way.

Extracted, `signoff run signoff/scia.toml` at commit 450633a:

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| C1P, C1N (fF) | 2 032.6, 2 031.9 | 2 322.9, 2 322.2 | 1 765.2, 1 764.5 |
| C3P, C3N (fF) | 203.45, 203.39 | 232.47, 232.42 | 176.70, 176.65 |
| C1P/C3P, C1N/C3N | 9.9910, 9.9900 | 9.9922, 9.9912 | 9.9897, 9.9884 |
| SUMP to SUMN (fF) | 0.37 | 0.37 | 0.37 |
| CSP, CSN (fF) | 206.83, 206.82 | 242.04, 242.04 | 175.32, 175.32 |
| CRP, CRN (fF) | 51.52, 51.46 | 60.32, 60.26 | 43.64, 43.58 |
| CRP/CSP, CRN/CSN | 0.24910, 0.24881 | 0.24923, 0.24898 | 0.24893, 0.24859 |
| RTP, RTN parasitic (fF) | 10.27, 10.36 | 10.27, 10.36 | 10.27, 10.36 |

The parasitics do not move with the corner because Magic extracts the wiring with one set of
coefficients. By hand, the model gives a unit of `scia_caps` 99.97 fF at `tt`, 114.48 fF at
`ss_hot` (2.23 fF/µm², dw = 0.245 µm) and 86.60 fF at `ff_cold` (1.78 fF/µm², dw = 0.055 µm),
so C1 is 1 999.4, 2 289.7 and 1 732.0 fF. The schematic run reads 1 999.4 fF at `tt`, and the
extracted values less their 33.2 fF of wiring agree with the other two within 0.1 fF.
`tests/test_array_benches.py` holds the bench on the schematic to the hand value within 0.5 %.

The project's own rows, extracted at the three corners (worst corner in bold where it differs):

| row | figure | bar | tt | ss_hot | ff_cold |
|---|---|---|---|---|---|
| `c1_c3_error_p` | C1P/C3P against 10 | ±0.3 % | −0.090 | −0.078 | **−0.103** |
| `c1_c3_error_n` | C1N/C3N against 10 | ±0.3 % | −0.100 | −0.088 | **−0.116** |
| `top_plate_parasitic_p` | SUMP, differential | ≤ 80 fF | 16.8 | 16.8 | 16.8 |
| `top_plate_parasitic_n` | SUMN, differential | ≤ 80 fF | 28.0 | 28.0 | 28.0 |
| `cr_cs_error_p` | CRP/CSP against 0.25 | ≥ −14 % | −0.36 | −0.31 | **−0.43** |
| `cr_cs_error_n` | CRN/CSN against 0.25 | ≥ −14 % | −0.48 | −0.41 | **−0.56** |
| `cm_parasitic` | CM | ≤ 60 fF | 17.7 | 17.7 | 17.7 |

The bars are derived where the rows are written, in `signoff/arrays.inc.toml`. In short, the
gain-error row allows ±1 % and the block budget (`doc/scia-budget.md`) spends −0.35 % of it at
`ss_hot`, so 0.65 % is left. The drawn ratio gets ±0.3 % of it and mismatch the rest. The budget's
`cp_extra_f` of 120 fF on each summing node is shared by S_fb with its dummy (about 10 fF when
open, from the tables at `ss_hot`), the wiring to the ota (30 fF allowed) and this array, which
leaves 80 fF. For the CMFB, 40 periods of power-up allow the decay per period to rise from 0.8 to
0.844, which Cr/Cs takes down to −14 % and the CM node's parasitic up to 60 fF.

The N side carries 11 fF more parasitic than the P side because its rows border the dummy ring,
where the P rows border the N rows. That makes the two feedback factors differ by about 0.4 %,
which moves each side's static gain error 1/(Aβ) by about a thousandth of a percent.

The extraction still adds 1.7 % to every capacitor over the model's value, which already holds the
edge of capm through dw. About 0.3 fF a unit of that is the met4 strip over capm (the 4.19 fF
above scaled by the strip's share of the area). The rest is the stubs, tab and tracks. It cancels
in every ratio and raises the capacitance that kT/C and settling see by that share.

## Mismatch of the ratio

In the combined library that the simulations load, each MIM instance varies with
σ = 0.47 % / √(area in µm²) (`sw_mm_cmim`). A unit of `scia_caps` has (6.92 + 0.15)² = 49.98 µm²,
so σ is 0.0665 % a unit, 0.0149 % for C1 of 20 units and 0.0470 % for C3 of two. By hand the
ratio C1/C3 has σ = √(0.0149² + 0.0470²) = 0.0493 %, or 0.0485 % on the extracted array, where
1.7 % of each capacitor is wiring that does not vary. 3σ is 0.146 %, whatever the unit, since
only the area of C3 counts (review case R5-4).

The rows `c1_c3_mismatch_p` and `_n` run the bench over 40 fixed-seed mismatch samples at `tt` on
the extracted array and hold mean ± 3σ within ±0.65 %. In `signoff run signoff/scia.toml` at
commit 450633a:

| side | mean | σ | mean − 3σ | mean + 3σ |
|---|---|---|---|---|
| P | −0.092 % | 0.0543 % | −0.254 % | +0.072 % |
| N | −0.095 % | 0.0444 % | −0.228 % | +0.038 % |

Forty samples know σ to about ±11 %, so both sides agree with the hand value. For the CMFB the
same arithmetic gives Cr/Cs a σ of 0.105 %, against a bar of −14 %.

The gain error of the whole block over 40 samples is the stretch row `gain_error_mismatch`,
which waits for the scia gain bench (`celvo:stretch:gain_error_mismatch` in `signoff/pending`).

## Symmetry check

`python3 -m celvo check array build/compiler/NAME.gds designs/scia/design.toml NAME` reads the GDS
with klayout.db and takes nothing from the tiler but the drawn shapes. It finds each unit from
capm, follows the metal from each plate to the pin labels of the top cell, and knows a unit's
capacitor by the pair of pins that its two plates reach (review case R6-3: the top plates of C1P
and C3P are both SUMP). A via3 joins met3 only outside capm, because the via3 on a unit's top
plate lies over that unit's own bottom plate. The grid and its ring are found from the units
themselves. The check fails when a count differs from the design file, a centroid is more than
0.01 µm off the centre, a ring position holds no dummy, or a unit's plates reach no capacitor of
the design. `make check-arrays` runs it on both arrays, and `make test` runs that target.

On the built arrays of commit 450633a both pass with every centroid offset exactly 0 (the check
adds the centres in half database units) and all 34 and 22 ring positions filled.

`tests/test_check_array.py` breaks copies of the built arrays: one C3P unit moved by 22 nm
(centroid 0.011 µm off, fails) and by 18 nm (passes), one C3P unit swapped with its C1P
neighbour (fails with C3P 4.41 µm off), C3P and C3N moved by unequal amounts in both orders (the
larger is printed), one C1P unit deleted, a ring dummy deleted at a corner and on two sides, a top
plate cut from its pin, pin texts moved into the unit cell, and a missing, junk, truncated or
capm-less GDS. Each fails with its reason.

The fault `ring_dummy_removed` is a patch to the tiler (`tests/faults/ring_dummy_removed.patch`)
that leaves out the ring dummy at column 0, row 2. Planted in a copy by `signoff run
signoff/scia.toml` at commit 450633a, `make check-arrays` failed with
`ring position column 0 row 2 (x = 3.460 um, y = 20.900 um) holds no dummy`, and the fault
counts as caught.

## Crossings

The benches were also run extracted at the crossings of the specification's ranges, by
`signoff run signoff/crossings.toml --only spec` at commit 450633a. The figures follow the
capacitor corner alone (cap high at `ss_cold`, `ff_cold_passives_high`, `sf_hot_low` and
`fs_hot_low`, cap low at `ff_hot_low` and `ss_hot_passives_low`), and every row holds at every
crossing: the worst ratio errors are −0.103 % (P) and −0.116 % (N), CRN/CSN reads −0.56 %, and
the mismatch rows read as at `tt`.
