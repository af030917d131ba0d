# celvo

celvo sizes switched-capacitor amplifiers and samplers on SkyWater sky130 from gm/ID tables and
closed-form equations, draws its own capacitor arrays and switches, and proves itself on one
block. That block, `scia`, is a fully differential switched-capacitor instrumentation amplifier
after the reference design of *High Precision Analog Circuits Using MOS VLSI Technology*
(Chapter 4), laid out whole and signed off after extraction.

So far the cell `ota` stands: a fully differential folded cascode with its CMFB control on a pin,
drawn as an xschem schematic and a Magic layout built from `designs/scia/sizing.json`, and signed
off after extraction at the specification's three corners. Its datasheet is `doc/ota.md`.
`python3 -m celvo size designs/scia/design.toml` (or `make size`) sizes it, and the widths of the
switches, by the gm/ID method from the design file's targets, and writes `sizing.json` and the
sizing report `doc/scia-sizing.md` with every predicted figure and margin at the three corners. The
gm/ID tables that celvo sizes from sweep each device as Magic extracts it, are built by `make`
and read by `python3 -m celvo lookup` at any length and finger width within their grid
(`doc/gmid.md`), and `python3 -m celvo switch` gives a switch's on-resistance, kT/C and
turn-off step from them (`doc/switches.md`). `python3 -m celvo budget designs/scia/design.toml`
predicts the block's figures at each corner (`doc/scia-budget.md`). The budget is held to runs
of the block's own network before its schematic exists: the drawn ota, arrays and
switches in the benches' wiring (`signoff/network.toml`, never part of `signoff run`), whose
staircase `python3 -m celvo measure gain` reads into a gain error and a nonlinearity, and whose
phase-held `.noise` runs `python3 -m celvo measure noise` reads into the noise per sample. The
budget's phase-1 noise is a closed form that sympy derives
(`python3 -m celvo.equations.derive_sampled_noise`, about 90 s, which writes
`celvo/equations/sampled_noise.py`).
`python3 -m celvo analyse nonlinearity` runs the gain-nonlinearity program of the reference
design (`doc/nonlinearity.md`), and `python3 -m celvo analyse dcs` the power transfer of double
correlated sampling (`doc/dcs.md`). celvo's own compiler draws the capacitor arrays
(`python3 -m celvo compile caparray designs/scia/design.toml NAME`), common-centroid MIM arrays
with a ring of dummies, and `python3 -m celvo check array` reads each one back from its GDS
(`doc/arrays.md`). It also draws the switches
(`python3 -m celvo compile switch designs/scia/design.toml NAME`), low-threshold transmission
gates of several fingers with their half-size dummies, signed off with benches of their
on-resistance and turn-off step (`doc/switch-cells.md`). Every part still missing is a row of `signoff/pending`.

## Set up and run

The machine needs sky130A under `$PDK_ROOT` and xschem, Magic, Netgen, ngspice 45 and `signoff`
on PATH.

    make          # gm/ID tables (ngspice), netlists (xschem), layouts (Magic), compiled cells
    make test     # make, the array check, pytest, `signoff run signoff/scia.toml`, signoff/pending

`make` installs numpy, scipy, sympy, matplotlib, pytest, pytest-xdist, jinja2 and klayout with
pip when this python3 lacks them, and `.ci/run` calls `make test` after the same install.
pytest runs one worker a core (`JOBS`, by default what `nproc` says). A missing tool or kit file
stops `make` with a message that names it.

Four more targets are for design work and never run in CI. `make size` runs `celvo size` after
a change of the design file; `make` then rebuilds the tables and the views that follow
`sizing.json`, and `tests/test_size.py` holds the committed `sizing.json` and report to a fresh
run. `make bench` times `celvo budget` a corner and `celvo size` against the root-finding path they
left (`doc/budget.md`). `make explore` runs the ota's
schematic-level decks at the three corners and writes their tables to `build/explore/`.
`make crossings` runs the benches of the ota, the arrays and the switches, extracted, at the
crossings of the specification's ranges (`signoff/crossings.toml`). `make check-arrays`, which `make test` also runs, is the symmetry
check of every compiled array.

## Sign-off

`signoff` is the project's sign-off command (`signoff help`). It judges what `make` built: DRC in
the kit's KLayout deck and in Magic's full rules, LVS with Magic and Netgen, extraction, and the
benches on the extracted netlists at every corner of the specification. The last line of
`signoff run` is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed is on the pending list `signoff/pending`, which CI prints.

The specification is `signoff/scia.limits.toml`, a locked copy whose limits never change.
`signoff/scia.toml` includes it together with `signoff/ota.inc.toml`, the ota's cell, benches and
own rows, `signoff/arrays.inc.toml`, the same for the two capacitor arrays, and
`signoff/switches.inc.toml`, the same for the three switches.

## Repository

| folder | contents |
|---|---|
| `designs/scia/` | `design.toml` (the design file), `sizing.json` (written by `celvo size`), the ota sizing page, `xschem/`, `mag/` (Magic Tcl), `benches/`, `explore/` |
| `signoff/` | sign-off configurations, the locked specification, `pending` |
| `celvo/` | the tool (Python 3.11) |
| `tests/` | pytest, with the inputs the project writes in `tests/cases/` |
| `doc/` | datasheets, the CI budget, the design review table |
| `build/` | everything made, never committed |
