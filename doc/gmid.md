# gm/ID tables

celvo sizes every transistor from tables of single sky130 devices simulated in ngspice, one
table for each device type and corner. A table holds the small-signal figures of one finger at
every swept length and finger width over a dense bias grid, and a lookup scales them to the
device's total width and number of fingers. `make tables` (or `python3 -m celvo tables`) builds
them into `build/gmid/CORNER/DEVICE.npz` in 2 min 42 s on 2 cores (`doc/budget.md`). Like
everything under `build/`, they are never committed.

Each finger is swept as Magic's extraction writes it: the drain and source areas and
perimeters of the finger, and no `nrd` or `nrs`. Sign-off and every prediction are judged on
the extracted netlist, so that is the device the tables must describe. The kit's xschem
symbols add nrd = nrs = 0.29/W, which a schematic-level run therefore carries and the tables do
not (see below).

## Devices and grid

| device | lengths (µm) | finger widths (µm) | single sizes (L/W, µm) |
|---|---|---|---|
| `nfet_01v8` | 0.15, 0.18, 0.25, 0.3, 0.4, 0.5, 1, 2, 4 | 1, 3, 4 | 0.15/2.5 |
| `pfet_01v8` | 0.15, 0.165, 0.18, 0.19, 0.2, 0.22, 0.25, 0.3, 0.4, 0.5, 0.55, 0.6, 1, 2, 4 | 3, 4, 5, 7, 12 | 0.15/2.5 |
| `nfet_01v8_lvt` | 0.35, 0.5, 0.6, 1, 2 | 3, 5, 7 | 0.35/1.25, 0.35/2.5 |
| `pfet_01v8_lvt` | 0.35, 0.5, 1 | 3, 5 | 0.35/1.25, 0.35/2.5 |

Every length is swept with every width of its row. The single sizes are swept on their own and
serve lookups at exactly that size, such as the fingers of the switches (2.5 µm for the
standard study, 1.25 and 2.5 µm for the low-threshold switches that the compiler draws). Every device of
`designs/scia/sizing.json` is added as a single size (today 1/2.5 µm for `nfet_01v8` and 0.5/2.5
µm for `pfet_01v8`), so the ota's own devices are read without any blending.

The lengths hold the model's bin edges (0.15, 0.18, 0.25, 0.5, 1, 2 and 4 µm) and the widths
its edges at 1, 3, 5 and 7 µm. The kit's models are continuous across their bins, but the
figures bend at every edge, and `pfet_01v8` rises by 4 % in current within 0.05 µm above
L = 0.5 µm before it falls again, so a blend must never reach across an edge. The other points
come from the study in "Between grid points".

The corners are `tt` (27 °C), `ss_hot` (ss models, 125 °C) and `ff_cold` (ff models, −40 °C).
Each table is swept over VGS from 0 to 1.98 V in steps of 0.02 V, VDS in steps of 0.045 V to
0.45 V and of 0.09 V from there to 1.98 V, and VSB from 0 to 1.35 V in steps of 0.15 V, so that
switches near mid-rail and PMOS bulks at VDD stay on the grid. For the PMOS these are VSG, VSD
and VBS, all positive.

The grid is in finger widths because the kit's ngspice init sets `ngbehavior=hsa`, under which a
device of nf fingers is simulated as nf devices of width W/nf, and the models change with that
width. A lookup therefore works per finger. It multiplies the per-finger figures by nf,
except the drain junction capacitance, which counts once for each drain diffusion, (nf + 1)/2
rounded down.

## Schematic against extracted instance

With the kit's nrd = nrs = 0.29/W a device draws less current than the same device as
extracted. The drain and source resistance that they add is independent of the width in
relative terms, so the table holds for any W. `python3 doc/gmid/schematic_vs_extracted.py
--corner tt --corner ss_hot --corner ff_cold` prints it. Triode is VGS = 1.2 V and VDS = 50 mV,
saturation VDS = 0.9 V and VGS about 0.2 V over the threshold (0.8 V for `nfet_01v8`, 1.2 V for
`pfet_01v8`, 0.6 V for `nfet_01v8_lvt`), VSB = 0. The differences are the schematic instance
against the extracted one.

| device | L (µm) | region | id tt | id ss_hot | id ff_cold | gm tt | gm ss_hot | gm ff_cold |
|---|---|---|---|---|---|---|---|---|
| `nfet_01v8` | 0.15 | triode | −8.85 % | −6.25 % | −12.20 % | −8.71 % | −6.13 % | −12.06 % |
| `nfet_01v8` | 0.15 | saturation | −1.47 % | −1.22 % | −2.00 % | −1.04 % | −0.84 % | −1.40 % |
| `nfet_01v8` | 0.5 | triode | −3.65 % | −2.45 % | −5.23 % | −3.61 % | −2.42 % | −5.18 % |
| `nfet_01v8` | 0.5 | saturation | −0.73 % | −0.60 % | −0.89 % | −0.42 % | −0.34 % | −0.53 % |
| `nfet_01v8` | 1 | triode | −2.01 % | −1.39 % | −2.84 % | −1.98 % | −1.37 % | −2.80 % |
| `nfet_01v8` | 1 | saturation | −0.46 % | −0.38 % | −0.57 % | −0.25 % | −0.19 % | −0.32 % |
| `pfet_01v8` | 0.15 | triode | −6.07 % | −6.29 % | −5.86 % | −5.88 % | −6.15 % | −5.57 % |
| `pfet_01v8` | 0.15 | saturation | −4.83 % | −4.50 % | −5.22 % | −2.10 % | −2.04 % | −2.09 % |
| `pfet_01v8` | 0.5 | triode | −1.40 % | −1.79 % | −1.00 % | −1.36 % | −1.75 % | −0.97 % |
| `pfet_01v8` | 0.5 | saturation | −0.98 % | −1.17 % | −0.77 % | −0.52 % | −0.58 % | −0.45 % |
| `pfet_01v8` | 1 | triode | −0.65 % | −0.86 % | −0.43 % | −0.63 % | −0.84 % | −0.42 % |
| `pfet_01v8` | 1 | saturation | −0.44 % | −0.55 % | −0.32 % | −0.24 % | −0.29 % | −0.20 % |
| `nfet_01v8_lvt` | 0.35 | triode | −5.76 % | −3.96 % | −7.99 % | −5.70 % | −3.92 % | −7.92 % |
| `nfet_01v8_lvt` | 0.35 | saturation | −0.48 % | −0.45 % | −0.51 % | −0.36 % | −0.33 % | −0.39 % |
| `nfet_01v8_lvt` | 0.5 | triode | −4.33 % | −2.95 % | −6.08 % | −4.29 % | −2.92 % | −6.02 % |
| `nfet_01v8_lvt` | 0.5 | saturation | −0.39 % | −0.37 % | −0.41 % | −0.28 % | −0.25 % | −0.30 % |
| `nfet_01v8_lvt` | 1 | triode | −2.44 % | −1.62 % | −3.50 % | −2.42 % | −1.61 % | −3.48 % |
| `nfet_01v8_lvt` | 1 | saturation | −0.27 % | −0.25 % | −0.29 % | −0.17 % | −0.14 % | −0.19 % |

So a schematic-level run understates the conductance of a short switch by 6 to 12 % and the
current of a short saturated PMOS by about 5 %. At L = 1 µm, where the ota's devices sit, the
two agree within 0.6 % in saturation. Benches that compare the equations with ngspice on the
`ota` schematic strip nrd and nrs from the netlist first (`tests/conftest.py`), so that both
sides describe the extracted device.

## Between grid points

A lookup at a size that was not swept blends the four grid devices around it: the two lengths
and the two finger widths that bracket it. Each figure is read per micron of finger width,
blended linearly in 1/W and in log L, the current and gm in logarithm. The threshold is
blended linearly in 1/L, and each grid device is read at the same overdrive VGS − VTH as the
point rather than at the same VGS, since neighbouring short lengths differ by up to 0.12 V in
threshold. Outside the range of lengths and widths of its type a lookup is refused.

`python3 doc/gmid/interpolation.py --corner CORNER` measures the error. It builds study tables
that are dense in length (at the least base width) and dense in finger width (at four lengths),
blends every study size that the grid leaves out from the grid's own points, and compares it
with its own sweep at every fourth VDS and every third VGS of the bias grid, every VSB, and only
where the drain and gate stay within 1.98 V of the bulk. Strong inversion means VGS − VTH of at
least 0.1 V, saturation VDS at least 0.1 V over vdsat, and triode VDS at least 0.1 V under it.
The table gives the worst error over all study sizes of each type, with the size where it
occurs.

| corner | device | id saturation | id triode | gm saturation | gm triode | id moderate | id weak |
|---|---|---|---|---|---|---|---|
| tt | `nfet_01v8` | 2.83 % (0.7/1) | 1.07 % (1.5/1) | 1.70 % (0.35/1) | 1.73 % (3/1) | 5.34 % (0.7/1) | 7.45 % (0.21/1) |
| tt | `pfet_01v8` | 2.71 % (0.16/3) | 1.58 % (1/6) | 3.32 % (1/6) | 1.27 % (0.16/3) | 3.75 % (0.16/3) | 4.54 % (1.25/3) |
| tt | `nfet_01v8_lvt` | 2.37 % (1.5/5) | 0.66 % (0.45/5) | 1.69 % (1.5/5) | 0.92 % (0.8/5) | 3.52 % (1.25/5) | 5.47 % (1.25/5) |
| ss_hot | `nfet_01v8` | 6.16 % (0.235/1) | 2.33 % (0.235/1) | 4.04 % (0.8/1) | 2.26 % (0.17/1) | 8.67 % (0.235/1) | 21.69 % (0.17/1) |
| ss_hot | `pfet_01v8` | 2.96 % (0.45/3) | 1.60 % (1.5/3) | 3.31 % (1/6) | 1.39 % (1.5/3) | 4.62 % (0.45/3) | 8.14 % (0.45/3) |
| ss_hot | `nfet_01v8_lvt` | 2.72 % (1.5/5) | 0.82 % (1.75/5) | 3.67 % (1.75/5) | 1.06 % (0.8/5) | 3.47 % (1.5/5) | 4.80 % (1.5/5) |
| ff_cold | `nfet_01v8` | 7.15 % (0.15/3.5) | 5.74 % (0.15/3.5) | 6.52 % (0.15/3.5) | 12.51 % (0.15/3.5) | 10.08 % (0.235/1) | 25.21 % (0.17/1) |
| ff_cold | `pfet_01v8` | 16.97 % (0.17/3) | 1.70 % (1/6) | 9.01 % (0.17/3) | 1.35 % (0.16/3) | 31.43 % (0.17/3) | 34.83 % (0.17/3) |
| ff_cold | `nfet_01v8_lvt` | 2.06 % (1.25/5) | 0.85 % (1.5/5) | 1.93 % (1.75/5) | 1.16 % (0.35/4) | 3.31 % (1.5/5) | 5.84 % (1.25/5) |

Run: `python3 doc/gmid/interpolation.py --corner tt` (and `ss_hot`, `ff_cold`) at commit
c0d52cd. Each cell is the worst error with the study size (L/W, µm) where it occurs.

At `tt` the blend stays within 3 % in strong inversion, but for gm of `pfet_01v8` between the
widths 5 and 7 µm at L = 1 µm (3.3 %). At `ss_hot` and `ff_cold` it does not. The threshold of
short devices moves steeply with the length there: `pfet_01v8` at `ff_cold` goes from 0.74 V
at L = 0.15 µm to 0.86 V at 0.165 µm. A blend of the threshold that is a few mV off then puts
the current 6 to 17 % off at 0.1 V over the threshold, worst for `pfet_01v8` between 0.165 and
0.18 µm and for `nfet_01v8` between 0.22 and 0.25 µm, between 0.5 and 1 µm at `ss_hot` and
between the widths 3 and 4 µm at L = 0.15 µm at `ff_cold`. The error falls with the overdrive.
Near and below threshold it grows to tens of percent. Sizing at sizes that are not swept
should therefore keep devices well into strong inversion, or add the size to the grid, which
the build time allows for about ten more sizes of each corner.

`tests/test_gmid_checks.py` holds the blend to direct ngspice runs of the extracted instance at
eight sizes between grid points, two or three of each type, in saturation (about 0.2 V over
the threshold) and in triode, at the three corners, within 3 % in id and gm. At `tt` the worst
is −1.65 % in id of `nfet_01v8` at 0.35/1 µm in saturation, and the rest lie within 0.8 %. The
three worst points of the study are kept there as expected failures against direct runs, which
read the same errors as the study: +16.97 %, +7.15 % and +6.16 %.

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

The noise comes from `.noise` runs at 1 Hz and 1 kHz on a coarser grid (VGS at 0, 0.2 to 1.2 V
in steps of 0.1 V, 1.4, 1.6, 1.8 and 1.98 V, VDS at 0, 0.18, 0.45, 0.9, 1.44 and 1.98 V, VSB at
0, 0.45, 0.9 and 1.35 V). The thermal part is the total at 1 Hz less the device's flicker share,
and ef comes from the flicker share at the two frequencies. A lookup divides the two densities
by 4kT·gm and by gm² on that grid, interpolates these smooth ratios linearly, and multiplies
them by the gm at the bias asked for. At VGS = VDS = 0 ngspice gives no noise for a few grid
devices, and a lookup whose noise would reach such a point is refused.

## Looking up

A lookup interpolates cubically between bias points. Given gm/ID instead of VGS, it solves for
the VGS on the strong-inversion side of the gm/ID peak.

    $ python3 -m celvo lookup nfet_01v8 tt --l 1 --w 1 --gm-id 10 --vds 0.9 --vsb 0
    id_a = 4.05523e-06
    gm_s = 4.05523e-05
    gds_s = 3.58806e-07
    gmbs_s = 9.25529e-06
    vth_v = 0.615298
    vdsat_v = 0.173782
    cgg_f = 5.72067e-15
    cgs_f = 4.94191e-15
    cgd_f = 2.48268e-16
    cdb_f = 9.05809e-16
    gm_id = 10
    ft_hz = 1.12821e+09
    sid_a2_hz = 1.45062e-24
    sfl_1hz_a2_hz = 5.82946e-19
    sfl_ef = 0.84
    vgs_v = 0.771845

Every refusal is one line on stderr and exit status 2. A lookup is refused when the length or
finger width lies outside the grid of its type, when VGS, VDS or VSB lies outside the bias
grid, when gm/ID is above the peak or below the lowest value on the grid, when the device or
corner is unknown, and when the table is missing or garbled. For example, `--l 0.14` in the
command above prints

    celvo: L 0.14 um is outside the grid of nfet_01v8 (0.15 to 4 um)

## Figures worth knowing at tt

Each row is `python3 -m celvo lookup DEVICE tt --l L --w W --gm-id GM_ID --vds 0.9 --vsb 0`,
with the tables built by `make tables` at commit c0d52cd. γ is `sid_a2_hz`/(4kT·gm). The
last two rows are blended between grid points.

| device | L (µm) | W (µm) | gm/ID (1/V) | VGS (V) | ID/W (µA/µm) | gm/gds | fT (GHz) | γ |
|---|---|---|---|---|---|---|---|---|
| `nfet_01v8` | 1 | 1 | 10 | 0.772 | 4.06 | 113 | 1.13 | 2.16 |
| `nfet_01v8` | 1 | 1 | 15 | 0.676 | 1.24 | 128 | 0.552 | 2.00 |
| `nfet_01v8` | 0.15 | 1 | 10 | 0.857 | 22.4 | 18 | 28.8 | 1.28 |
| `nfet_01v8_lvt` | 1 | 5 | 15 | 0.567 | 1.6 | 93 | 0.7 | 1.66 |
| `pfet_01v8` | 1 | 12 | 10 | 1.184 | 1.16 | 313 | 0.349 | 0.99 |
| `pfet_01v8` | 1 | 12 | 15 | 1.069 | 0.277 | 446 | 0.142 | 0.83 |
| `nfet_01v8` | 0.7 | 3.5 | 10 | 0.784 | 6.33 | 115 | 2.23 | 2.04 |
| `pfet_01v8` | 0.35 | 4 | 10 | 1.099 | 3.07 | 60 | 2.39 | 1.01 |

## Excerpt check

`python3 -m celvo excerpt` prints id, gm, gds, vth, cgg, capbd, cgso and cgdo at ten fixed grid
points, and both noise densities and the flicker slope at three, for the shortest, middle and
longest length at the least base finger width of every device and corner. The copy in
`tests/cases/gmid_excerpt.csv` is compared with every build by pytest, which fails when any
value differs by more than 1 part in 10⁴. A changed model moves them far more, while two builds
of the same model agree to rounding. The tables are stored in single precision, which is
good to 1 part in 10⁷.

## Plots

`python3 doc/gmid/plots.py` draws the three figures below from the `tt` tables, with the tables
built by `make tables` at commit c0d52cd. Each shows one finger at the least base finger
width (1 µm for `nfet_01v8`, 3 µm for the others), VDS = 0.9 V and VSB = 0, at the grid points
of VGS where ID/W is at least 1 nA/µm. fT includes the overlaps, as in a lookup.

![nfet_01v8](gmid/nfet_01v8.png)

![pfet_01v8](gmid/pfet_01v8.png)

![nfet_01v8_lvt](gmid/nfet_01v8_lvt.png)

The left panel gives the current density that a chosen gm/ID takes at each length. The middle
panel gives the intrinsic gain gm/gds that the length buys at that gm/ID, and the right panel
the transit frequency that is left. Note that `pfet_01v8` is less regular. Its gm/ID stays near
17/V over more than a decade of current at L = 0.5 and 2 µm. At L = 0.15 µm gm/ID falls to 14/V,
rises to 15/V and then falls again, so a gm/ID in between has three roots and a lookup takes
the one at the highest VSG, on the strong-inversion side. There gm/gds stays near 8.
