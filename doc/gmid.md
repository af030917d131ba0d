# gm/ID tables

celvo sizes every transistor from tables of single sky130 devices simulated in ngspice, one
table for each device type and corner. A table holds the small-signal figures of one finger at
every grid length and finger width over a dense bias grid, and a lookup scales them to the
device's total width and number of fingers. `make tables` (or `python3 -m celvo tables`) builds
them into `build/gmid/CORNER/DEVICE.npz` in about 43 s on 8 cores and 133 s on 2. Like everything under
`build/`, they are never committed.

## Devices and grid

| device | lengths (µm) | finger widths (µm) |
|---|---|---|
| `nfet_01v8` | 0.15, 0.25, 0.5, 0.6, 1, 2, 4 | 1, 2.5, 4 |
| `pfet_01v8` | 0.15, 0.25, 0.5, 0.6, 1, 2, 4 | 2.5, 6, 12 |
| `nfet_01v8_lvt` | 0.35, 0.5, 0.6, 1, 2, 4 | 5 |

Every length and finger width used in `designs/scia/sizing.json` is added to this grid. The
corners are `tt` (27 °C), `ss_hot` (ss models, 125 °C) and `ff_cold` (ff models, −40 °C). Each
table is swept over VGS from 0 to 1.98 V in steps of 0.02 V, VDS from 0 to 1.98 V in steps of
0.045 V, and VSB from 0 to 1.35 V in steps of 0.15 V, so that switches near mid-rail and PMOS bulks at
VDD stay on the grid. For the PMOS these are VSG, VSD and VBS,
all positive.

The grid is in finger widths because the kit's ngspice init sets `ngbehavior=hsa`, under which a
device of nf fingers is simulated as nf devices of width W/nf, and the models change with that
width. A lookup therefore needs W/nf on the grid. It multiplies the per-finger figures by nf,
except the drain junction capacitance, which counts once for each drain diffusion, (nf + 1)/2
rounded down.

## Quantities

| name | unit | meaning |
|---|---|---|
| `id_a` | A | drain current (magnitude for the PMOS) |
| `gm_s`, `gds_s`, `gmbs_s` | S | transconductance, output conductance, body transconductance |
| `vth_v`, `vdsat_v` | V | threshold and saturation voltage (magnitudes for the PMOS) |
| `cgg_f` | F | ∂Qg/∂Vg with the overlaps |
| `cgs_f`, `cgd_f` | F | −∂Qg/∂Vs and −∂Qg/∂Vd, each with its overlap |
| `cdb_f` | F | −∂Qd/∂Vb times nf, plus the drain junction once per drain diffusion |
| `gm_id` | 1/V | gm/ID |
| `ft_hz` | Hz | gm/(2π·cgg) |
| `sid_a2_hz` | A²/Hz | thermal drain current noise |
| `sfl_1hz_a2_hz` | A²/Hz | flicker drain current noise at 1 Hz |
| `sfl_ef` | | slope ef of the flicker noise, which falls as 1/f^ef |
| `vgs_v` | V | the gate bias, given or solved from gm/ID |

ngspice reports BSIM4's intrinsic gate capacitances, which leave the overlaps out. The tables
therefore also hold the overlap capacitances cgso, cgdo and cgbo, and the lookup adds them. In
saturation the intrinsic part of cgd is almost nothing, so `cgd_f` is nearly the overlap alone
(0.248 fF in the example below, of which 0.246 fF is overlap).

The tables also hold the model's drain and source charges. Their sum is the mobile charge of the
channel, which a switch releases when it opens, and `celvo switch` reads it from there
(`doc/switches.md`).

The noise comes from `.noise` runs at 1 Hz and 1 kHz on a coarser grid (VGS in steps of
0.099 V, VDS at 0, 0.18, 0.45, 0.9, 1.44 and 1.98 V, VSB at 0, 0.45, 0.9 and 1.35 V). The thermal part
is the total at 1 Hz less the device's flicker share, and ef comes from the flicker share at the
two frequencies. A lookup divides the two densities by 4kT·gm and by gm² on that grid,
interpolates these smooth ratios linearly, and multiplies them by the gm at the bias asked for.

## Looking up

A lookup takes a grid length and finger width and interpolates cubically between bias points.
Given gm/ID instead of VGS, it solves for the VGS on the strong-inversion side of the gm/ID peak.

    $ python3 -m celvo lookup nfet_01v8 tt --l 1 --w 1 --gm-id 10 --vds 0.9 --vsb 0
    id_a = 4.05518e-06
    gm_s = 4.05518e-05
    gds_s = 3.58951e-07
    gmbs_s = 9.25344e-06
    vth_v = 0.615375
    vdsat_v = 0.173786
    cgg_f = 5.72064e-15
    cgs_f = 4.94198e-15
    cgd_f = 2.48273e-16
    cdb_f = 9.05764e-16
    gm_id = 10
    ft_hz = 1.1282e+09
    sid_a2_hz = 1.44154e-24
    sfl_1hz_a2_hz = 5.78721e-19
    sfl_ef = 0.84
    vgs_v = 0.772247

Every refusal is one line on stderr and exit status 2. A lookup is refused when the length or
finger width is not on the grid, when VGS, VDS or VSB lies outside the grid, when gm/ID is above
the peak or below the lowest value on the grid, when the device or corner is unknown, and when
the table is missing or garbled. For example, `--l 0.3` in the command above prints

    celvo: L 0.3 um is not a grid length of nfet_01v8 (0.15, 0.25, 0.5, 0.6, 1, 2, 4)

## Figures worth knowing at tt

Each row is `python3 -m celvo lookup DEVICE tt --l L --w W --gm-id GM_ID --vds 0.9 --vsb 0`,
with the tables built by `make tables` on the tree of commit 97ef16e. γ is `sid_a2_hz`/(4kT·gm).

| device | L (µm) | W (µm) | gm/ID (1/V) | VGS (V) | ID/W (µA/µm) | gm/gds | fT (GHz) | γ |
|---|---|---|---|---|---|---|---|---|
| `nfet_01v8` | 1 | 1 | 10 | 0.772 | 4.06 | 113 | 1.13 | 2.14 |
| `nfet_01v8` | 1 | 1 | 15 | 0.676 | 1.24 | 128 | 0.552 | 1.99 |
| `nfet_01v8` | 0.15 | 1 | 10 | 0.859 | 22.4 | 18 | 28.8 | 1.23 |
| `nfet_01v8_lvt` | 1 | 5 | 15 | 0.568 | 1.6 | 93 | 0.7 | 1.66 |
| `pfet_01v8` | 1 | 12 | 10 | 1.185 | 1.16 | 313 | 0.349 | 0.99 |
| `pfet_01v8` | 1 | 12 | 15 | 1.069 | 0.277 | 446 | 0.142 | 0.83 |

## Excerpt check

`python3 -m celvo excerpt` prints id, gm, gds, vth, cgg, capbd, cgso and cgdo at ten fixed grid
points, and both noise densities and the flicker slope at three, for the shortest, middle and longest length at the smallest
finger width of every device and corner. The copy in `tests/cases/gmid_excerpt.csv` is
compared with every build by pytest, which fails when any value differs by more than 1 part in
10⁴. A changed model moves them far more, while two builds of the same model agree to rounding.

## Plots

`python3 doc/gmid/plots.py` draws the three figures below from the `tt` tables, with the tables
built by `make tables` on the tree of commit 97ef16e. Each shows one finger at the smallest grid
finger width, VDS = 0.9 V and VSB = 0, at the grid points of VGS where ID/W is at least
1 nA/µm. fT includes the overlaps, as in a lookup.

![nfet_01v8](gmid/nfet_01v8.png)

![pfet_01v8](gmid/pfet_01v8.png)

![nfet_01v8_lvt](gmid/nfet_01v8_lvt.png)

The left panel gives the current density that a chosen gm/ID takes at each length. The middle
panel gives the intrinsic gain gm/gds that the length buys at that gm/ID, and the right panel
the transit frequency that is left. Note that `pfet_01v8` is less regular. Its gm/ID stays near
17/V over more than a decade of current at L = 0.5 and 2 µm. At L = 0.15 µm gm/ID falls to 14/V,
rises to 15/V and then falls again, so a gm/ID in between has three roots and a lookup takes
the one at the highest VSG, on the strong-inversion side. There gm/gds stays near 8.
