# CI time budget

CI must finish within 60 minutes on a 2-core machine. We hold each transient corner run of a
`scia` bench to 20 s of one core and each offset sample to 15 s, which leaves room for the layout
checks, the mismatch samples and the faults. This page records what the runs take so far.

## One extracted transient

The first transient on an extracted netlist is `ota_settle`: the `ota` as a unity-gain follower,
a 0.5 V differential step, 1.2 pF per side and a 400 ns window. Its run folder is made by

    signoff sim signoff/scia.toml ota_settle --corner tt [--at tmax=0.02n]

and the run is then timed alone on one core, three times, in that folder:

    /usr/bin/time -f "%e s" taskset -c 7 ngspice -b run.sp

| maximum step `tmax` | wall time of one run | `settle_ns` |
|---|---|---|
| 0.1 ns (the bench's default) | 2.94, 2.91, 2.89 s | 24.377 |
| 0.02 ns | 10.83, 11.11, 11.10 s | 24.372 |

Run at commit 4084e84 on an 8-core AMD EPYC machine, the other cores idle. The finer step moves
the settling time by 0.005 ns (0.02 %), so the bench keeps 0.1 ns.

The whole `signoff run signoff/scia.toml` of the `ota` (both DRC decks, LVS, extraction and two
benches at three corners side by side) took 4.6 s of wall time on the same machine. `.ci/run`
prints the minutes of each of its stages.

## The gm/ID tables

`make` builds the nine tables (three device types at three corners) on every landing, so the
build must fit 3 minutes on 2 cores. Each table is one ngspice deck of DC sweeps and one of
`.noise` runs, and the decks run side by side in a pool of workers.

| command | cores | sizes a corner | wall time |
|---|---|---|---|
| `taskset -c 0,1 python3 -m celvo tables --workers 2` at commit c0d52cd | 2 | 122 | 2 min 42 s |
| `build_all(workers=2)` under `taskset -c 6,7` at commit 14b93e5 | 2 | 48 | 2 min 13 s |

The grid of commit c0d52cd holds the model's bin edges and the points that the blend between
grid sizes needs (`doc/gmid.md`), 122 sizes a corner (29 of `nfet_01v8`, 78 of `pfet_01v8`,
15 of `nfet_01v8_lvt`) against 48 before. Three changes pay for them. VDS runs in 90 mV steps
above 0.45 V (28 points, not 45), the noise grid holds 16 values of VGS (not 21), and the
tables are written in single precision without compression, since zlib took 5 of the 31 s of
one table. One size costs about 0.65 s of one core in the DC deck and 0.29 s in the noise
deck a corner. The build leaves 18 s of the 3 minutes, enough for about ten more sizes a
corner. The run was made with the other six cores of the machine idle.

## The whole CI run on 2 cores

`.ci/run` on a clean clone of commit bdf676c, pinned to two cores with `taskset -c 0,1`, an
empty HOME and `CI=true`, took 7 minutes and passed. The run of commit 2685efa before it, with
the first wiring of the arrays, took the same.

| stage | bdf676c | 2685efa |
|---|---|---|
| install | 1 s | 1 s |
| make (tables, netlist, layout, compiled arrays) | 2 min 44 s | 2 min 57 s |
| pytest | 4 min 20 s (595 passed, 66 expected failures) | 4 min 13 s (593, 66) |
| `signoff run signoff/scia.toml` | 31 s | 28 s |

The compiled arrays add little. Both compile in 2.5 s and `make check-arrays` takes 2.0 s on the
same two cores (at commit 2685efa), and their tests take 9 s of the pytest stage. The signoff
stage grew from 12 s to about 30 s with the arrays' DRC, LVS and extraction, their two benches at
three corners and 40 mismatch samples each (0.15 s of ngspice a run), and the fault
`ring_dummy_removed`, which rebuilds both arrays in a copy of the project and runs the check (15
to 16 s).

The runs before, on commits 11579da and 1e0e002, took the same 7 minutes with 12 s of signoff.

## The compiled switches

The three switch cells add their DRC, LVS and extraction and two benches at three corners. One
corner run of `switch_step` (every switch, 26 transients of 30 ns in one deck at `reltol=1e-6`)
takes 5.0 to 8.0 s of one core, and one of `switch_ron` (three DC sweeps and an AC point) 0.6 s.
Both were timed three times in the folder that `signoff sim signoff/scia.toml BENCH` made, with
`taskset -c 7 ngspice -b run.sp`, at commit 0db03e4 while the machine ran other work (load
about 1.5). `tests/test_switch_step.py` runs `switch_step` once more through `signoff sim`.

The low-threshold switches brought `pfet_01v8_lvt` into the tables and four single sizes, 132
sizes a corner against 122. On this machine, with `taskset -c 0,1 python3 -m celvo tables
--workers 2`, the build took 194.7 s at commit fb305db and 200.3 s at commit 0db03e4. Both are
over the 3 minutes that the plan gives the tables. The machine that measured 2 min 42 s above
was faster, and the new sizes cost 6 s of the build here.

## The whole CI run with the switches

`.ci/run` on a clean clone of commit 0db03e4, pinned to two cores with `taskset -c 0,1`, an empty
HOME and `CI=true`, passed in 12 minutes, and on commit 6269880 in 10 minutes. During the first
run the session's own simulations ran on the other cores of the machine; the second ran alone.

| stage | 0db03e4 | 6269880 |
|---|---|---|
| install | 1 s | 1 s |
| make (tables, netlist, layout, compiled arrays and switches) | 4 min 10 s | 4 min 3 s |
| pytest | 6 min 56 s (706 passed, 68 expected failures) | 5 min 53 s (706, 68) |
| `signoff run signoff/scia.toml` | 49 s | 49 s |
| total | 12 min | 10 min |

## The network decks

`tests/test_network_gain.py` runs the three network decks of `signoff/network.toml` at three
corners through `signoff sim`, with `ota_ac`, `caps_scia` and `switch_ron` beside them. Each
corner run of `network_gain` (4.5 µs, nine periods at 2 MS/s) and of `network_gain_slow`
(18 µs) was copied out of the folder that `signoff sim` made, with the `.spiceinit` that
`signoff` writes (the kit's `ngbehavior=hsa`), and timed alone on one core with
`taskset -c 1 ngspice -b run.sp` at commit dcc8955, the other runs of the machine on other
cores.

| deck, corner | `reltol` | maximum step | wall time | `gain_error_pct` | `nonlinearity_pct_fs` |
|---|---|---|---|---|---|
| `network_gain`, tt | 1e-5 | 0.5 ns | 7.9 s | −0.45446 | 0.00642 |
| `network_gain`, tt | 1e-5 | 0.1 ns | 28.5 s | −0.45437 | 0.00674 |
| `network_gain`, tt | 1e-5 | 0.05 ns | 46.9 s | −0.45435 | 0.00682 |
| `network_gain`, tt | 1e-6 | 0.5 ns | 8.6 s | −0.45437 | 0.00675 |
| `network_gain`, tt | 1e-6 | 0.1 ns | 26.6 s | −0.45437 | 0.00676 |
| `network_gain`, ss_hot | 1e-5 | 0.5 ns | 7.7 s | −0.64022 | 0.04117 |
| `network_gain`, ss_hot | 1e-5 | 0.1 ns | 27.4 s | −0.64029 | 0.04120 |
| `network_gain_slow`, tt | 1e-5 | 0.5 ns | 24.4 s | −0.42651 | 0.00613 |
| `network_gain_slow`, tt | 1e-6 | 0.5 ns | 21.9 s | −0.42645 | 0.00588 |

The 1e-6 runs at 0.5 ns and the 0.05 ns run at `tt` were made with up to three other ngspice
runs on other cores. At `reltol` 1e-5 the small nonlinearity of `tt` moved by 6 % with the
step, because the levels are read to a few µV. At 1e-6 it moves by 0.2 % and costs no more
time, so the decks kept 0.5 ns at 1e-6 (commit 4e68ca2). The gain error moves by less than
0.0001 points either way. On the sizes of `celvo size` the `tt` figure read 0.00364 % FS at
0.5 ns against 0.00377 and 0.00376 at 0.1 and 0.05 ns, 3.4 % low, so since commit 9635937 the
decks take 0.1 ns, about three times the time of one core (the 26.6 s against 8.6 s above). The
whole `tests/test_network_gain.py` then took 273 s of wall time at commit 9635937, with `make
crossings` and other tests running on the machine's other cores. Run the same way without `signoff`'s `.spiceinit`, the `ss_hot` deck
read −0.6430 % against −0.6402 %, so a deck is only comparable when run as `signoff` runs it.

The whole test took 56 s of wall time on 6 cores (`taskset -c 0-5`) at commit 4e68ca2. The CI
stage times below carry it in the pytest stage.

`python3 -m celvo size designs/scia/design.toml` takes 68 s of wall time (about 80 s of CPU)
at commit 9635937: the procedure about 15 s, the budget at three corners 8 s, and the report's
studies the rest, two of which size the block again. `tests/test_size.py` runs it once whole,
three times at one corner without the studies, and took 118 s of wall time on an otherwise idle
machine (154 s before the refusal cases left the studies out).

`network_noise` (two AC points, four `.noise` runs of 160 points) took 0.74 s of one core at
`ss_hot`, timed the same way at commit 91909dc. The closed form of phase 1 is derived outside CI
(`python3 -m celvo.equations.derive_sampled_noise`, 87 s of one core with its fixed hash seed,
where one run with a random seed took over six minutes). CI only checks that
the written module is the generator's output and holds it to `quad`, which takes about 2 s.

## The whole CI run with the network decks

`.ci/run` on a clean clone of commit 8395c50, pinned to two cores with `taskset -c 0,1`, an empty
HOME and `CI=true`, passed in 9 minutes while the machine's other cores were idle.

| stage | 8395c50 |
|---|---|
| install | 0 s |
| make (tables, netlist, layout, compiled arrays and switches) | 3 min 15 s |
| test: `make check-arrays`, pytest (759 passed, 71 expected failures, 5 min 50 s), `signoff run signoff/scia.toml`, the pending list | 6 min 31 s |
| total | 9 min |

The network test is in the pytest stage. Against the 60 minutes the run leaves 51 minutes for
the scia benches to come.

With the noise deck, its measure and the closed-form tests, `.ci/run` on a clean clone of commit
70d7c16, pinned the same way, passed in 9 minutes: install 2 s, make 3 min 20 s, test 6 min 2 s
(pytest 812 passed, 71 expected failures, 5 min 22 s). The plan's total (section 6 of the
architecture, about 48 minutes on 2 cores with everything built) gives pytest with the network
decks 8 minutes of wall time, and it takes 5 min 22 s.

## The whole CI run with the sizing

`.ci/run` on a clean clone of commit 336a667, pinned to two cores with `taskset -c 0,1`, an empty
HOME and `CI=true`, passed in 18 minutes while the machine's other cores were idle.

| stage | 336a667 |
|---|---|
| install | 2 s |
| make (tables, netlist, layout, compiled arrays and switches) | 3 min 11 s |
| test: `make check-arrays`, pytest (852 passed, 73 expected failures, 14 min 25 s), `signoff run signoff/scia.toml` (43 s), the pending list | 15 min 11 s |
| total | 18 min |

The pytest stage grew by 9 minutes. The network decks at a maximum step of 0.1 ns take about
three times their old time, `tests/test_size.py` runs `celvo size` five times, and the larger
extracted `ota` slows every bench that holds it. The plan gives pytest 8 minutes of wall time,
so the stage is 6.4 minutes over, and with the plan's other stages (about 48 minutes in all)
the whole run would come to about 54 minutes with everything built. `pytest --durations` on two
cores (`taskset -c 0,1`, commit 1ffa4eb) puts 396 s in the network decks' fixture and 143 s in
`tests/test_size.py`. The refusal cases now leave the report's studies out, which saves about
40 s. The slow network deck keeps 0.1 ns, since its nonlinearity is the static figure that the
Appendix B comparison leans on, and at 0.5 ns it read 6 % lower at `tt`.

The run of commit 841f3ea, the issue's last code, passed the same way in 19 minutes: install 1 s,
make 3 min 21 s, pytest 15 min 30 s (853 passed, 73 expected failures), the test stage 16 min
19 s. A second `.ci/run` of commit 5b72373 ran at the same time on two other cores
(`taskset -c 0,1` and `2,3`) and took 19 minutes too, so both shared the machine's memory and
read about a minute slower than the run of commit 336a667 alone.

## The budget without root-finding

The ota's operating point used to solve each VGS by brentq over scalar look-ups of the current,
480 solves and 7,508 look-ups a corner. It now reduces the table of the device once to the current
at every gate bias of the grid (over VDS and VGS for a diode), takes the bracket of the highest
crossing from those values and the root by regula falsi on the same cubic, to 1e-12 V. A device
that falls between grid points is read on the blended curve of its four neighbours. The figures
are those of the old path. `celvo budget` prints every figure of commit aadae03 within 5e-6 at
the three corners (`tests/cases/budget/figures_aadae03.txt`, held within 1e-4 by
`tests/test_budget.py`), and `celvo size` writes the same `sizing.json` and report.

`make bench` (`bench/speed.py`) times both paths in one process with the tables loaded, the old
one patched in for the second run of each pair. At commit 0a985c0, on one core
(`taskset -c 6`) of the 8-core AMD EPYC machine with other runs on other cores:

| run | inverted tables | root-finding path | ratio |
|---|---|---|---|
| `celvo budget`, `tt` | 71.9 ms | 202.3 ms | 2.8 |
| `celvo budget`, `ss_hot` | 174.9 ms | 439.9 ms | 2.5 |
| `celvo budget`, `ff_cold` | 71.4 ms | 219.3 ms | 3.1 |
| `celvo size`, with the report's studies | 10.7 s | 36.9 s | 3.4 |

The two paths differ by at most 4.8e-6 in any figure and give the same sizing. At `ss_hot` the
budget also sizes the fault `tail_half_width`, a second operating point. The aim of 50 ms a
corner is not reached. The root-finding path in the benchmark already runs on today's look-ups
(cached blends, one read of the grid for every quantity of a device, one operating point for
each output voltage, the bias chain solved once), so the whole commands gain more than the
ratios say. On the same core, `python3 -m celvo budget designs/scia/design.toml --corner C` took
3.76, 6.39 and 3.90 s at commit aadae03 and takes 1.90, 1.56 and 1.61 s at commit 0a985c0, of
which about 1.3 s is Python's imports and the tables' loading. `python3 -m celvo size
designs/scia/design.toml` took 209 s and takes 10.7 s.

## pytest in workers

pytest runs one worker a core (`-n`, `nproc` by default) with each test module whole in one
worker (`--dist loadscope`), so a module's fixtures run once. The modules that run long
transients, `tests/test_network_gain.py` and `tests/test_switch_step.py`, start first
(`tests/conftest.py`, with `--no-loadscope-reorder`). The network fixture runs one `signoff sim`
for each bench and corner, one ngspice thread each, in its own folder
`build/signoff/network.BENCH.CORNER`, three at a time so that the three corners of the slow deck
start together.

The slow deck dominates. Its `tt` run is 183,270 time points at the 0.1 ns maximum step over
18 µs and took 264 s of one otherwise idle core, 1.44 ms a point, 183 s of it in device load
(ngspice's `rusage`, the deck of commit 534b277 copied out of its `signoff sim` folder). The
three corners take about 13 minutes of one core.

`.ci/run` on clean clones pinned to two cores with an empty HOME and `CI=true`. The first column
ran alone, the other two side by side on cores 0,1 and 2,3, so that commit aadae03, whose pytest
runs in one process, was timed on the machine as it is today.

| stage | 534b277, alone | 5893363 | aadae03 |
|---|---|---|---|
| install | 1 s | 1 s | 1 s |
| make | 4 min 52 s | 4 min 51 s | 4 min 51 s |
| pytest | 18 min 25 s (870 passed, 73 expected failures) | 21 min 7 s (899, 73) | 33 min 28 s (853, 73) |
| `signoff run signoff/scia.toml` | 1 min 0 s | 1 min 7 s | 1 min 0 s |
| total | 24 min | 27 min | 39 min |

The workers take pytest from 33 to 21 minutes on the same machine at the same time. The machine
is slower than in the runs of the section before: `make` took 3 min 11 s at commit 336a667 and
4 min 51 s here, and commit aadae03, whose pytest took 13 min 14 s then, took 33 min 28 s beside
another run.

With the plan's other stages (architecture section 6: `make` with every cell ≤ 8, DRC, LVS and
extraction ≤ 8, the scia benches, power-up, samples and faults ≈ 23 minutes of wall time) and
pytest at 18 min 25 s, the total is about 58 of 60 minutes. Those estimates were made on the
faster machine. The slow network deck is the lever left. Its 13 core-minutes are more than a
third of pytest's, and it runs three corners where one would hold the static comparison's
sense, or it could let ngspice choose its step between the clock edges as the scia benches
must.


## The two-column ota

The redraw adds six runs to the network fixture (`ota_settle` and `ota_noise` at three corners,
each a `signoff sim` of one ngspice thread), two `ota_xnode` runs in `tests/test_ota_layout.py`,
the Magic runs of the new refusal tests in `tests/test_build_inputs.py`, and
`tests/test_mismatch.py`. `.ci/run` on clean clones pinned to cores 0,1 with an empty HOME and
`CI=true`. During the `make` stage and the first third of the pytest of the first run, a second
pytest ran on cores 2 to 7 of the same machine. The second run had the machine to itself.

| stage | 7d447fe, beside a second pytest | 16c694c, alone |
|---|---|---|
| install | 1 s | 2 s |
| make | 5 min 58 s | 4 min 39 s |
| pytest | 20 min 46 s (953 passed, 72 expected failures) | 18 min 26 s (953, 72) |
| `signoff run signoff/scia.toml` | 51 s | 1 min 3 s |
| total | 27 min | 24 min |

Commit 16c694c changes only a placement loop and documents against 7d447fe. Alone, pytest takes
what it took at commit b8f4ef9 (19 min 1 s, total 24 min). That suggests the new runs fit in the
time the second worker has while the first one runs the slow network deck, and that the other
run's load made the first column's extra minutes. Neither was timed apart. With the plan's other stages the total stays about 58 of 60
minutes, as in the section before.

## What this means for the scia benches

The 18-device `ota` costs at most about 0.5 ms of one core per time step (at least 20,000 steps
in 11 s at 0.02 ns). The `scia` transients run
several microseconds on a larger netlist, so a forced step of 0.02 ns would alone break the 20 s
bar. Their benches must let ngspice choose its steps between clock edges and set the largest
maximum step that keeps their figures within a small part of their limits, shown with two step
sizes as above. Each `scia` bench is timed the same way when it first runs extracted.
