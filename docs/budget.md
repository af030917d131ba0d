# CI time budget (design review DR1)

The plan's budget (celvo architecture and plan, section 6) gives CI 60 minutes on a 2-core
machine and each corner run of a transient bench at most 20 s of one core. This page records
what was measured. Each figure names the command and the commit of the design it ran on.

## The first extracted transient: `ota_settle` on `ota` at `tt`

Bench `designs/scia/benches/ota_settle.sp`: the extracted `ota` (Magic, parasitics "c") as a
unity-gain follower, 0.5 V differential step, 1.2 pF per side, 400 ns window.

Commands (the design of commit 1a80419 with the bench as it is now, on a machine with 8 cores of
an AMD EPYC; each ngspice run pinned to one core):

    signoff sim signoff/scia.toml ota_settle --corner tt
    cd build/signoff/scia.sim.ota_settle/spec/ota_settle/tt
    /usr/bin/time -f "%e s wall %U s user" taskset -c 0 ngspice -b run.sp      # three times

| transient maximum step | wall time of one run (3 runs) | settle_ns printed |
|---|---|---|
| 0.1 ns (the bench as committed) | 4.7, 3.2, 3.4 s | 24.377 |
| 0.02 ns (the bench's first version) | 14.9, 14.0, 11.9 s | 24.372 |
| 0.5 ns (tried once, not used) | 2.1 s | 24.473 |

Loading the models and solving the operating point alone (the same deck with `op` in place of
the transient) took 0.8–0.9 s of that. The 0.1 ns step changes the printed settling time by
0.005 ns (0.02 %) against 0.02 ns, so the bench uses 0.1 ns.

The whole `signoff run signoff/scia.toml` on this design (DRC on both decks, LVS, PEX, `ota_ac`
and `ota_settle` at three corners side by side) took 13–14 s of wall time on the 8-core machine
(three runs while sizing). `.ci/run` prints the minutes of each stage of its own run.

## What this means for the scia benches

- An 18-device cell takes about 0.6–1 ms of one core per time step here (at least 20,000 steps
  in 12–15 s at 0.02 ns; at least 4,000 steps in 3–5 s at 0.1 ns, less the 0.8 s of start). The scia transients run several µs (7
  levels, one per 500 ns period, after start-up cycles) on a larger netlist, so a forced step of
  0.02 ns over such a window would alone pass the 20 s bar. The scia benches must let ngspice
  choose its steps between clock edges and set the smallest maximum step that keeps their
  figures within a small part of their limits, shown as above with two step sizes.
- The figure to hold per scia run stays the plan's (≤ 20 s of one core per corner run, ≤ 15 s
  per offset sample); it is measured again when the first scia bench runs extracted.
