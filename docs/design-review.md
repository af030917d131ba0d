# Design review table

One row per finding of the design review of the plan (DR1–DR9, before the first issue) and per
case of the second review of the plan (R2-1, R2-2). Each row names what shows the fix (a test, a
run or a row of `signoff/scia.toml`) and its state now. A row whose part is not built yet says so;
its rule is written into the configuration or the plan of that part, and its case is on
`signoff/pending`.

| ID | finding, in short | what shows the fix | state |
|---|---|---|---|
| DR1 | CI does not fit 60 min on 2 cores | `.ci/run` prints each stage's minutes; the first extracted transient of `ota` is timed on one core and written into `docs/budget.md` | measured for `ota`: one extracted `ota_settle` run at `tt` takes 3.2–4.7 s of one core (0.1 ns maximum step; 11.9–14.9 s at 0.02 ns), see `docs/budget.md`; the scia benches are not built yet |
| DR2 | start-up of the SC CMFB: benches must start at the working point from committed `.ic` fixtures, and print the output common-mode error | project row `cm_error` (`gain.cm_error_mv`, ±20 mV) in `signoff/scia.toml`; a test that every net a bench sets or probes is a label of the top cell | not built yet: no scia layout; `scia:spec:cm_error` is pending |
| DR3 | `predict_injection` had nothing to measure on scia | the compiled input switch with its dummy gate on its own pin (CKD), the predict bench with the dummy held off, 2 pF each side, `reltol=1e-6` | not built yet: `scia:spec:predict_injection`, `celvo:compiler` pending |
| DR4 | `dummy_full_width` may not move the offset row | celvo's predicted offset shift beside the simulated one | not built yet: `celvo:faults` pending |
| DR5 | `tail_half_width` may survive | celvo's catch margin at `ss_hot` beside the simulated gain error | not built yet: `celvo:faults` pending |
| DR6 | the noise budget left out the OTA's phase-1 term | `noise.py` and the `noise` row at three corners; `predict_noise` | not built yet: `scia:spec:noise`, `celvo:equations` pending |
| DR7 | a noise bench on a dead amplifier; 1/f counted twice | the cell `ota` has its CMFB control on the pin VCMFB, so its benches close the DC loops outside the cell (done: `ota_ac`, `ota_settle`); the post script with Appendix A's weighting, checked once against a paper calculation and once against a `trnoise` transient | the pin and the bench-side CMFB loop are built; the noise post script is not (`scia:spec:noise`, `celvo:dcs` pending) |
| DR8 | the settling-report test read a file signoff empties | the test reads report files committed in `tests/cases/` | not built yet: `celvo:settling-report` pending |
| DR9 | the layout step did not fit one session | the issues split the work: the `ota` cell end to end first (this issue), then assembly, extraction, corners and mismatch, and faults | the first step is this issue |
| R2-1 | no bench powers the block up, so a CMFB that cannot start passes every row | project rows `startup_cm_error` and `startup_gain_error` (extracted scia at each corner, VDD ramped, no settled `.ic`, CMFB control started near each rail, bars after 100 periods) | not built yet: no scia; `scia:spec:startup_cm_error`, `scia:spec:startup_gain_error` pending |
| R2-2 | the cmrr bench has no mismatch, so a symmetric circuit passes whatever its real rejection | project row `cmrr_mismatch`: the cmrr bench over 40 fixed-seed mismatch samples, every sample held to 60 dB; the locked `cmrr` row unchanged | not built yet: no scia; `scia:spec:cmrr_mismatch` pending |

## The second review's cases, in short

- R2-1. Every scia bench starts from `.ic` values of a settled run, the CMFB control node among
  them. A schematic and layout that agree on a wrong CMFB clock phase (refresh capacitors never
  meeting the sense capacitors) pass LVS, and the preset charge leaks too little in a bench run to
  show it, so gain, offset, noise and supply all pass while the silicon's outputs sit at a rail.
  The block must reach its working point from power-up; the two project rows above hold that.
- R2-2. With identical halves, a common-mode step moves no differential charge even where
  common-mode charge does move (for example with the shorted C1 bottom plates tied to VCM in
  phase 2): 0.2 % mismatch between C1p and C1n then gives about 54 dB, a miss the symmetric bench
  cannot see. The worst of 40 mismatch samples is held to the same 60 dB.
