# celvo

celvo sizes switched-capacitor amplifiers and samplers on SkyWater sky130 from gm/ID tables and
closed-form equations, draws its own capacitor arrays and switches, and proves itself on one block:
`scia`, a fully differential switched-capacitor instrumentation amplifier after the reference
design of *High Precision Analog Circuits Using MOS VLSI Technology* (Chapter 4), laid out whole and
signed off after extraction.

What stands so far: the cell `ota` (fully differential folded cascode, NMOS input pair, CMFB
control on its own pin), as an xschem schematic, a Magic layout drawn from `designs/scia/sizing.json`,
and benches run by `signoff` after extraction at three corners. Its datasheet is `docs/ota.md`.
The rest of the plan is listed, row by row, in `signoff/pending`.

## Set up and run

On a machine of this project's kind (sky130A under `$PDK_ROOT`; xschem, Magic, Netgen, ngspice 45
and `signoff` on PATH):

    make          # builds every netlist (xschem) and layout (Magic) from source into build/
    make test     # make, then pytest, then `signoff run signoff/scia.toml` whole, then signoff/pending
                  # (installs pytest with pip first if this python3 lacks it)

`.ci/run` installs what the project uses (pip, with an empty HOME) and calls `make test`.
A missing tool or kit file stops `make` with a message that names it.

## Tools the project needs

- `signoff`, the project's sign-off command (`signoff help`). It judges what `make` built: DRC in
  the kit's KLayout deck and Magic's full rules, LVS (Magic and Netgen), extraction, and the
  benches on the extracted netlists at every corner of the specification. The last line of
  `signoff run` is the verdict. **Only `SIGNOFF PASS` is signed off.** `SIGNOFF OPEN` means that
  all that failed is on the pending list `signoff/pending`, which CI prints.
- xschem (schematics, netlisted in batch with the kit's xschemrc), Magic (layout, with the kit's
  magicrc and its device generators), Netgen, ngspice 45 with the kit's combined model library.

## Layout of the repository

    designs/scia/            sizing.json, ota-sizing.md, xschem/, mag/ (Magic Tcl), benches/
    signoff/                 scia.toml, scia.limits.toml (the locked specification), pending
    celvo/                   the tool (Python 3.11)
    tests/                   pytest; tests/cases/ inputs the project writes (tests/faults/, the
                             planted test bugs, arrives with the first fault)
    docs/                    datasheets, the budget, the design review table
    build/                   everything made (not committed)

The specification is `signoff/scia.limits.toml`, a locked copy; its limits are the
specification's and never change.
