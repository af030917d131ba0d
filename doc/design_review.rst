Design review table
===================

Every finding of the reviews of celvo has a row here. DR1 to DR9 come from the review of the plan
before the first cell, R2-1 and R2-2 from the second reading of the plan, R3-1 to R3-5 from the
review of the ``ota`` landing, R4-1 to R4-5 from the reading of the plan as changed after it, R5-1
to R5-4 from the review of the tool, R6-1 to R6-5 from the reading of the plan that followed,
R7-1 and R7-2 from the first transient of the block's network, and R8-2 and R8-3 from the review
of the plan as changed after it. R6-4 has its row since the part it concerns, the sizing, is
built. R9-1 and R9-2 come from the measurements on the sized block. A finding
is *serious* when it would let a binding row fail or pass wrongly, or break the CI budget, and
*ordinary* otherwise.

The last column names what shows the fix and what it showed. A row whose part is not built yet
says so and names its entry in ``signoff/pending``. Runs named "crossings" are
``make crossings`` at commit 4084e84 and the extracted ``ota`` of the paper sizing, whose whole
table is in ``doc/ota.md`` as of that commit, unless a row names commit 9635937, the ``ota`` of
``celvo size``, whose table ``doc/ota.md`` holds now.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix, or why none
     - Test or run, and its result
   * - DR1
     - On 2 cores CI ran about 65 minutes. 110 corner runs of 60 s, the layout checks, and the
       offset fault's 40 samples one after another on one core do not fit 60 minutes.
     - serious
     - Each stage has a budget in the plan (section 6). A transient corner run may use 20 s of
       one core and an offset sample 15 s. Every bench sets ``minutes``.
     - ``.ci/run`` prints each stage's minutes. One extracted ``ota_settle`` run at ``tt`` takes
       2.9 s of one core (``doc/budget.md``). The scia benches are not built yet, so the whole
       budget is still open under every ``scia:spec`` row.
   * - DR2
     - The SC CMFB starts wherever leakage leaves its control node. A 70 mV output common-mode
       residue at ``ss_hot`` compresses the top steps and fails the nonlinearity row for no
       design reason.
     - serious
     - Benches start in phase 1 from committed ``.ic`` fixtures on nets labelled in the top cell
       and print the output common-mode error before they measure.
     - Project row ``cm_error`` (``gain.cm_error_mv``, ±20 mV) in ``signoff/scia.toml``. Not
       built yet, pending as ``scia:spec:cm_error``.
   * - DR3
     - ``predict_injection`` had nothing to measure on scia. The dummies and S3 cancel the step,
       and at ``ss_hot`` the overlap feedthrough is four to five times the channel share.
     - serious
     - The compiled input switch brings its dummy gate out on CKD. The predict bench holds it
       off, puts 2 pF on each side and runs at ``reltol=1e-6``. celvo predicts the whole step
       with VTH and Cov from the tables at the real VSB.
     - Not built yet, pending as ``scia:spec:predict_injection`` and ``celvo:compiler``.
   * - DR4
     - ``dummy_full_width`` may leave the offset row met. The S_fb dummy at 1 µm moves the
       input offset by about 0.3 mV against ±2 mV.
     - ordinary
     - The fault widens S_fb's dummy. celvo computes the shift when it sizes the block. S_fb is
       not enlarged to catch the fault, and a surviving fault is a listed miss with its
       arithmetic.
     - Not built yet, pending as ``celvo:faults``.
   * - DR5
     - ``tail_half_width`` may survive. With 30 % gm margin a half tail still settles to
       0.2–0.45 %, which with 0.3 % static error stays inside ±1 %.
     - ordinary
     - celvo computes the catch margin at ``ss_hot`` once the OTA is sized. No margin is
       trimmed to catch the fault.
     - ``python3 -m celvo budget designs/scia/design.toml`` at commit 3d7648f predicts a gain
       error of −2.21 % at ``ss_hot`` with the tail at half width (−2.22 % at commit c0d52cd),
       against −0.35 % with the full tail, so the fault should be caught with room. The simulated figure comes with the fault,
       pending as ``celvo:faults``.
   * - DR6
     - The noise budget left out the OTA's noise sampled in phase 1, about 99 µV at the input at
       125 °C, which brings the total to 131–147 µV against 150 µV.
     - serious
     - The term is in ``noise.py`` and in the budget, and the sizing may raise the phase-1 load.
     - ``celvo/equations/noise.py`` has the phase-1 term and ``celvo budget`` prints it:
       123.0 µV of 155.8 µV at ``ss_hot`` at commit c0d52cd (``doc/scia-budget.md``). The ``noise`` row is not
       built yet, pending as ``scia:spec:noise``.
   * - DR7
     - A noise bench with CLK held runs a dead amplifier whose outputs sit at a rail. Adding the
       1/f power of both phases counts it twice under double correlated sampling.
     - serious
     - The ``ota`` brings its CMFB control out on VCMFB so that its benches close the DC loops
       outside the cell. The noise post script weights the OTA's noise by Appendix A.
     - Done for the cell. ``ota_ac`` and ``ota_settle`` close both loops in the bench and their
       rows are met at the three corners (``signoff run signoff/scia.toml``). Appendix A's H is
       in ``celvo/reference/dcs.py``, checked by a seeded discrete-time run (in-band power
       −0.26 % against a 4 σ tolerance of 2.7 %) and by a ``trrandom`` ngspice bench (−0.64 σ).
       ``celvo budget`` counts the ota's 1/f once, weighted by H: 10.6 µV at ``ss_hot``
       (commit c0d52cd). The
       block's noise bench is not built yet, pending as ``scia:spec:noise``.
   * - DR8
     - The settling-report test read ``build/signoff/scia/report.json``, which a fresh clone
       does not have when pytest runs.
     - ordinary
     - The test reads report files committed in ``tests/cases/``, the worst corner first in one
       and last in the other.
     - Not built yet, pending as ``celvo:settling-report``.
   * - DR9
     - The step that held layout, extraction, corners, mismatch and faults did not fit one
       session.
     - ordinary
     - The work is split into issues: the ``ota`` end to end first, then assembly, extracted
       benches at ``tt``, corners and mismatch, and faults.
     - The ``ota`` landed alone (commit 09297d7). The later steps follow the plan's order of
       work.
   * - R2-1
     - No bench powers the block up. A CMFB whose refresh capacitors never meet the sense
       capacitors passes every ``.ic``-started bench while the silicon's outputs sit at a rail.
     - serious
     - Project rows ``startup_cm_error`` (±20 mV) and ``startup_gain_error`` (±1 %) on the
       extracted scia at each corner, VDD ramped, CMFB control started near each rail, judged
       after 40 periods (R4-2).
     - Not built yet, pending as ``scia:spec:startup_cm_error`` and
       ``scia:spec:startup_gain_error``.
   * - R2-2
     - The cmrr bench has no mismatch. With identical halves a common-mode step moves no
       differential charge, while 0.2 % mismatch of C1p and C1n gives about 54 dB.
     - serious
     - Project row ``cmrr_mismatch``, the cmrr bench over 40 fixed-seed mismatch samples with
       every sample held to 60 dB. The locked ``cmrr`` row is unchanged.
     - Not built yet, pending as ``scia:spec:cmrr_mismatch``.
   * - R3-1
     - The extracted ``ota`` as a follower with 3.5 pF per side reads 111 µV at ``ss_hot``
       (γ·n_f ≈ 3.9, twice the plan's 2). Referred to the input the block comes to about
       152–164 µV against 150 µV.
     - serious
     - ``celvo budget`` must give the follower figure and the phase-1 load or γ·n_f needed for
       10 % margin, and ``celvo size`` must act on it.
     - ``tests/test_ota_noise.py``, the equations' follower noise against the new ``ota_noise``
       bench on the schematic without nrd and nrs: −5.2 / −4.2 / −5.9 % at 3.5 pF and −7.4 /
       −6.2 / −8.0 % at 1.2 pF (tt / ss_hot / ff_cold), inside 20 %, tables of commit c0d52cd.
       The extracted bench reads 93.8 / 111.0 / 80.6 µV at 3.5 pF. ``celvo budget`` gives
       155.8 µV at ``ss_hot`` at commit c0d52cd (−3.9 % margin, the 1/f term included) and asks
       for C_L1 = 5.92 pF a side or γ·n_f = 2.57 for 10 % margin. ``celvo size`` acts on it at
       commit 9635937, with 112.3 µV at ``ss_hot`` (R6-4). Open under ``scia:spec:noise``
       until the noise bench of scia runs.
   * - R3-2
     - Margins are thin at the crossings. The phase margin reads 62.3° at ss, −40 °C, 1.62 V and
       the gain 72.5 dB at ff, 125 °C, 1.62 V.
     - ordinary
     - ``make crossings`` runs the ``ota`` benches extracted at seven corners, and the datasheet
       carries the table. ``celvo size`` must keep margin there.
     - Crossings: every binding own row met at every corner. Least phase margin 62.35° at
       ``ss_cold``, least gain 72.49 dB at ``ff_hot_low``, least GBW 64.13 MHz at
       ``ss_hot_passives_low``. The stretch row ``ota_gain_edge_db`` misses at the four hot
       low-supply corners (69.58–69.88 dB) as it does at ``ss_hot``. The ``ota`` of
       ``celvo size`` at commit 9635937: every binding own row met at every crossing, least
       phase margin 60.23° at ``sf_cold_low``, least gain 74.31 dB at ``ff_hot_low``, least
       GBW 76.24 MHz at ``ss_hot_passives_low``, and ``ota_gain_edge_db`` met everywhere
       (72.55 dB least). The two-column redraw at commit 83f1b2e takes the least phase margin
       to 61.70° at ``sf_cold_low`` and the least GBW to 77.07 MHz, with the least gain
       unchanged (``doc/ota.md``, At the crossings).
   * - R3-3
     - ``settling_5msps``, ``psrr`` and ``area`` have no bench or layout, yet the open list named
       none of them.
     - ordinary
     - ``signoff/pending`` holds ``celvo:stretch:settling_5msps``, ``celvo:stretch:psrr`` and
       ``celvo:stretch:area``.
     - ``signoff lock`` passes with them. Closed.
   * - R3-4
     - The schematic figures of the ota sizing page came from a runner outside the repository.
     - ordinary
     - The exploration decks are committed under ``designs/scia/explore/`` and ``make explore``
       runs them through ``signoff sim --schematic``. Figures with no committed command were
       cut from the page.
     - ``make explore`` at commit 4084e84 gives the same operating point as the old page
       (gm1 559.07 µS at ``ss_hot``, G_x1 401.7 µS and C_x1 213.1 fF at ``tt``). Closed.
   * - R3-5
     - Under ``ngbehavior=hsa`` W = 20 µm in 8 fingers draws 36.2 µA and one 20 µm finger
       40.2 µA at ``tt``, L = 1 µm, VGS 0.7 V, VDS 0.3 V, so a table swept at one finger width
       misses gm and current by up to 10 %.
     - serious
     - The tables are swept under the kit's init at every finger width the design draws, and
       ``celvo lookup`` takes the total width and the finger count.
     - ``tests/test_gmid.py``, each ``ota`` device at the terminal voltages of the ``ota_ac``
       circuit against ``celvo lookup``, within 3 %, the netlist without nrd and nrs as the
       tables now sweep it (R5-1). Worst at ``tt`` id −0.10 % (M6), gm +0.08 % (M6). Worst at
       ``ss_hot`` id −1.69 % (M8), gm −1.34 % (M8). Tables of commit c0d52cd. Closed.
   * - R4-1
     - The corrected noise sum left out the input referral (C1 + Cp)/C1, so it read 138 µV where
       the block reads about 152–164 µV at ``ss_hot``.
     - serious
     - The plan's budget was rewritten and R3-1 corrected. The budget issue asks for the
       phase-1 load or γ·n_f that gives 10 % margin.
     - ``celvo budget`` refers the phase-1 term by (C1 + Cp)/C1 = 1.16 at ``ss_hot`` and reads
       155.2 µV there at commit 3d7648f, 155.6 µV with the 1/f term, and 155.8 µV at commit
       c0d52cd on the tables of the extracted device. The ``noise``
       row is pending as ``scia:spec:noise``.
   * - R4-2
     - The CI budget left out configured rows. The power-up rows at 100 periods take about
       11 minutes on 2 cores and bring the total to about 62 minutes.
     - serious
     - The power-up rows are judged after 40 periods. The CMFB decays by about 0.8 a period, so
       31 periods take 0.9 V to 1 mV.
     - The two rows in ``signoff/scia.toml`` now name 40 periods. Their bench is not built yet,
       and ``.ci/run`` will show the stage minutes when it is.
   * - R4-3
     - A table subset in CI would leave M9 at 2 µm and M5 at 0.6 µm off the grid, so the
       predictions would refuse or extrapolate.
     - serious
     - The whole table build runs in CI, and every device type, length and finger width of
       ``sizing.json`` is added to the grid.
     - ``make`` builds all nine tables, 133.0 s on 2 cores, and 161.8 s at commit c0d52cd
       with 122 sizes a corner (``doc/budget.md``). ``tests/test_gmid.py`` checks that every
       device of ``sizing.json`` is a swept size. Closed.
   * - R4-4
     - The commands could not name a finger count, and MTAIL's current differs by 11 % between
       8 fingers and one.
     - serious
     - ``celvo lookup`` and ``celvo switch`` take ``--nf`` with W the total width.
     - ``celvo lookup`` takes ``--nf``. ``tests/test_gmid_checks.py`` compares W = 32 µm in 8
       fingers with an ``op`` of the same device (within 1 %, agreement 0.00 %).
       ``celvo switch`` takes ``--nf`` too (``tests/test_switch.py``, TGs of 2 and 3 fingers
       in ``doc/switches.md``).
   * - R4-5
     - Unmet stretch rows on the open list would hold back a release although they gate
       nothing.
     - ordinary
     - A ``celvo:stretch`` row leaves the list once its bench runs and ``signoff`` prints the
       figure, met or not. The rule heads ``signoff/pending``.
     - ``ota_gain_edge_db`` is printed as missed (69.77 dB at ``ss_hot``) by
       ``signoff run signoff/scia.toml`` and is not on the list. Closed.
   * - R5-1
     - The tables described the schematic's device, not the extracted one. The sweep set
       nrd = nrs = 0.29/W as the kit's symbols do, and Magic's extraction writes none:
       ``nfet_01v8`` at ``tt``, 1/0.15 µm, VGS 1.2 V, VSB 0.6 V read 20.85 µA against
       22.49 µA (−7.3 %) at VDS 0.045 V, and an NMOS switch of 2.5/0.15 µm read 793 Ω
       against 727 Ω at ``ff_cold``.
     - serious
     - Each finger is swept as extracted, with its diffusion areas and perimeters and no nrd or
       nrs. The switch decks of ``tests/cases/switch/`` and every bench that compares the
       equations with the ``ota`` schematic run the same instance (``tests/conftest.py``
       strips nrd and nrs from the netlist). ``doc/gmid.md`` gives the schematic's offset at
       L = 0.15, 0.5 and 1 µm in triode and saturation at the three corners.
     - ``python3 doc/gmid/schematic_vs_extracted.py`` at commit c0d52cd: the schematic
       instance reads −6 to −12 % of current in triode at 0.15 µm and −0.3 to −0.6 % in
       saturation at 1 µm. With the tables of commit c0d52cd the NMOS switch of 2.5/0.15 µm
       reads 3786 Ω against 3745 Ω from a DC run at ``tt`` (+1.1 %), and every
       second-simulation check of ``tests/`` passes (``.ci/run``). Closed.
   * - R5-2
     - ``celvo lookup`` and ``celvo switch`` refused every length and finger width between grid
       points, which a sizing tool needs.
     - serious
     - A size between grid points is blended from the four grid devices around it, per micron
       of finger width, in log L and 1/W, the current and gm in logarithm, each grid device
       read at the point's overdrive. The grid holds the model's bin edges and the points that
       a study of the blend against dense sweeps asked for. Only sizes outside the range of a
       type are refused.
     - ``tests/test_gmid_checks.py`` at commit c0d52cd: eight off-grid sizes of the three types
       against direct runs of the extracted instance, in saturation and triode, at the three
       corners, all within 3 % (worst −1.65 % at ``tt``). ``tests/test_gmid.py``: lookups just
       past each end of each type are refused and just inside are not. The study of
       ``doc/gmid.md`` finds the blend up to 17 % off 0.1 V over the threshold at short lengths
       at ``ss_hot`` and ``ff_cold``. Its three worst points are strict expected failures
       against direct runs (+16.97, +7.15, +6.16 %). Open for those lengths: more grid points
       there need build time, of which 18 s of the 3 minutes are left.
   * - R5-3
     - A switch below its threshold got no figures. The NMOS of 2.5/0.15 µm at 0.9 V at
       ``ss_hot`` was refused, while ngspice gives 50 kΩ and a turn-off step of −1.11 mV with
       1 pF on each side.
     - ordinary
     - ``celvo switch`` prints the figures wherever a half has its gate above its source and
       the tables show conduction, with ``overdrive_v`` negative below threshold, and refuses
       only where no half conducts. The overlap of a half that does not conduct still counts
       in the feedthrough.
     - ``tests/test_switch.py`` at commit c0d52cd reads 51.9 kΩ against 49.5 kΩ from a DC run
       (+5.0 %, bar 10 %) and −1.199 mV against −1.109 mV from a transient (+8.1 %, bar 20 %).
       The figures run on through the threshold within 20 % at 5 mV either side. A gate at the
       source is refused and 5 mV above it is not. Closed.
   * - R5-4
     - The mismatch of the ratio C1/C3 was on no list. The combined library varies each MIM
       instance by σ = 0.47 %/√(area in µm²), so C3 of 0.2 pF has σ ≈ 0.05 % and the ratio's
       3σ ≈ 0.15 % of the 1 % gain-error row.
     - ordinary
     - ``doc/arrays.md`` computes σ of C1/C3 by hand and the array's own rows
       ``c1_c3_mismatch_p`` and ``_n`` hold mean ± 3σ of 40 fixed-seed samples within ±0.65 %
       on the extracted array. The block's gain error over 40 samples is the stretch row
       ``gain_error_mismatch``, which waits for the gain bench.
     - By hand σ = 0.0493 %, 0.0485 % on the extracted array. ``signoff run
       signoff/scia.toml`` at commit 450633a: σ = 0.0543 % (P) and 0.0444 % (N), mean ± 3σ
       from −0.254 to +0.072 % and from −0.228 to +0.038 %. Open for the block under
       ``celvo:stretch:gain_error_mismatch``.
   * - R6-1
     - The noise budget took the switches as ideal. A reduced phase-1 network with the
       switches' resistance read 106 to 118 µV for kT/C and the follower where the budget gave
       143 µV at ``ss_hot``, and a phase-held ``.noise`` run of the network (commit 384fdbd)
       read 107.1 / 117.5 / 100.2 µV without 1/f against the budget's 131.8 / 155.6 / 113.9
       µV. So the sizing would have bought noise margin that the block had, at the cost of the
       gain rows.
     - serious
     - Phase 1 of the budget is a network of three states with the ota, S_fb and the input
       switch as white sources, the switches' Ron from ``celvo switch``, and the charge that
       S_fb leaves on the summing node referred by C1. Its closed forms come from sympy, by the
       Lyapunov equation solved as a linear system, and the budget evaluates them
       (``celvo/equations/sampled_noise.py``). S3's noise in phase 2 counts too. A committed
       phase-held deck, ``network_noise``, measures the same on the extracted cells, its 1/f
       taken out and added once through double correlated sampling.
     - ``tests/test_network_gain.py`` at commit 91909dc: the budget's noise against
       ``network_noise`` −2.6 / −0.1 / −3.6 % at ``tt`` / ``ss_hot`` / ``ff_cold`` (112.7 /
       118.9 / 107.0 against 115.7 / 119.0 / 110.9 µV), phase 1, phase 2 and 1/f each within
       4.0 %, bar 10 %. ``tests/test_sampled_noise.py``: the closed forms against scipy's
       ``quad`` within 1e-6, kT/(C1 + Cb) and the ideal follower in their limits.
       ``tests/test_measure_noise.py``: the deck's measurement on a resistor and capacitor
       stand-in reads kT/C within 0.06 %. The noise margin at ``ss_hot`` is 20.8 %, not 3.7 %.
       The ``noise`` row stays open under ``scia:spec:noise`` until the noise bench of scia
       runs.
   * - R6-2
     - No NMOS switch conducts at mid-rail at ``ss_hot``, and a TG's step is a near-cancellation.
       A 2.5/0.15 µm NMOS at 0.9 V reads 4.0 / 54 / 0.75 kΩ and a PMOS 30 / 10 / 139 kΩ (tt /
       ss_hot / ff_cold). A 2.5 µm TG on 2 pF at ``ss_hot`` sums −0.075, +0.197, −0.525 and
       +0.236 mV to −0.166 mV, so ±20 % of the net is 3 % of the terms.
     - serious
     - Every switch of scia is a TG, and since the cold crossings a low-threshold one at
       L = 0.35 µm (``doc/switches.md``): a standard TG at 1.62 V and −40 °C read 260 kΩ at
       0.9 V. The prediction is judged on each half with the other half's gate held off, and
       the gate's net step is printed beside it. ``celvo switch`` now takes the overlap alone
       as the feedthrough's capacitance, since the channel term counts all the channel's charge.
     - ``tests/test_switch_step.py`` on the extracted ``sw_in``, ``sw_fb`` and ``sw_s3`` at
       commit 6ffce87, 2 pF a side, 0.9 V, three corners (``doc/switch-cells.md``): the NMOS
       halves read −12.4 to −6.2 %, the PMOS halves −23.1 to −10.3 %, with the PMOS half of
       ``sw_fb`` at ``tt`` and ``ff_cold`` (−20.4 and −23.1 %) the two listed misses. The nets
       agree within 3.4 % and Ron within 0.9 %. For ``sw_in`` at ``ss_hot`` celvo's four terms
       are −0.792, −0.993, +1.348 and +0.078 mV, −0.358 mV in all against −0.346 mV extracted.
       Open under ``scia:spec:predict_injection`` until ``celvo predict`` exists.
   * - R6-3
     - The symmetry check could not tell C1P from C3P. Both top plates are the summing node, so
       tracing the top plate finds 22 units on one net, and a plain via3-to-met3 connection
       joins both plates of every unit.
     - serious
     - ``celvo check array`` knows a unit by the pair of pins that its two plates reach, and
       joins via3 to met3 only outside capm. It reads only the drawn shapes and the pin texts
       of the top cell.
     - ``tests/test_check_array.py`` at commit 01037ea: one C3P unit swapped with its C1P
       neighbour fails with C3P 4.41 µm and C1P 0.441 µm off the centre. With via3 over capm
       joined to met3, or with the grid gap narrowed, the tests failed, so they see both
       mistakes. Closed.
   * - R6-4
     - Option (b) of the noise decision failed the gain row as written. 2.34 pF more a side with
       gm1 × 1.66 gave τ 55 ns and −1.5 % gain error at ``ss_hot``, and keeping τ needed gm1 ×
       3.1, about 0.6 mA, for about 138 µV.
     - serious
     - The sizing report weighs the three ways through the budget, (b) and (c) re-sized by the
       procedure itself, so the tail carries what the settling then needs with the wider pair's
       Cp and the lower β counted. No way is taken while the sized block holds the 10 % noise
       margin, so no capacitor is added.
     - ``python3 -m celvo size designs/scia/design.toml`` at commit 9635937, ``ss_hot``
       (``doc/scia-sizing.md``): the sizing reads 112.3 µV. (a), 2.34 pF in phase 1 only:
       108.3 µV at no cost to phase 2. (b), the same in both phases: gm1 0.679 → 1.792 mS
       (× 2.64), ota and IBIAS 208 → 414 µA, the ota's phase margin at 1.2 pF 68.4 → 40.4°,
       96.5 µV, −0.482 % gain error. (c), sinks at gm/ID 8 and sources at 9: n_f 2.46 → 2.08,
       107.5 µV, −0.510 % gain error, over the 0.5 % target. The phase-held network of the
       sized cells reads 107.6 / 110.8 / 103.8 µV at ``tt`` / ``ss_hot`` / ``ff_cold``
       (``tests/test_network_gain.py``, same commit). The block's noise row stays open under
       ``scia:spec:noise`` until the noise bench of scia runs.
   * - R6-5
     - The CMFB array could not be common-centroid with one-unit capacitors. Cr = 0.05 pF a
       side is one 50 fF unit, and CRP and CRN cannot both sit at the centre.
     - ordinary
     - Every capacitor has an even unit count, which ``celvo compile caparray`` demands. The
       CMFB array uses 25 fF units, so Cr is two units a side and Cs eight.
     - ``make check-arrays`` at commit 450633a: every centroid of ``cmfb_caps`` is 0 µm off the
       centre, all 22 ring positions filled. CRN sits in the outer rows, 1.5 pitches from the
       centre, because a row that holds CRP has no track left for RTN; that is a listed miss
       of ``tests/test_caparray.py``. Closed.
   * - R7-1
     - The budget's gain error was too hopeful. It left S3's on-resistance out of the amplify
       loop, where it sits in series with C1, and did not count the drawn C1/C3 error. At
       ``ss_hot`` and 2 MS/s the network of commit fb305db read −0.591 % (−0.786 % with the
       CMFB's sense capacitors), static −0.371 %, where ``celvo budget`` gave −0.348 % (static
       −0.259 %).
     - serious
     - Phase 2 is a four-state network in the budget: output, summing node, C1's bottom plate
       with S3's Ron/2 a side, and the folding pole. S_fb's A-to-B capacitance adds to C3, the
       drawn C1/C3 is a static factor, the MIM capacitors follow the capacitor corner and the
       node capacitances come from ``network_nodes``. S3 is sized for that settling: the
       narrowest grid width that adds at most 5 % at ``ss_hot``, 9 µm halves in three fingers
       with the paper ota, 5 µm in one finger (3.90 %) with the ota of ``celvo size``.
     - ``tests/test_network_gain.py`` at commit 4e68ca2 on the extracted cells: the budget's
       gain error against ``network_gain`` −0.6 / −4.8 / −1.2 % at ``tt`` / ``ss_hot`` /
       ``ff_cold`` (−0.4518 against −0.4544 %, −0.6096 against −0.6402 %, −0.4463 against
       −0.4515 %) and its static part against ``network_gain_slow`` −0.4 / −4.8 / −1.2 %, bar
       15 %. Node capacitances within 1.4 %, bar 5 %. ``s3_w_for_settling_um`` = 9 at
       ``ss_hot`` and the next narrower width misses. The block's own ``gain`` bench decides
       the row, open under ``scia:spec:gain_error``.
   * - R7-2
     - The gain bench and the Appendix B estimate defined nonlinearity differently, 4.5 times
       apart for a cubic: at ``ss_hot`` the levels lay up to 0.041 % FS off the small-signal
       line of a cubic fit and 0.0098 % off the best-fit line. A chord through the two levels
       nearest zero reads the first 11 % low (R8-2).
     - serious
     - ``nonlinearity_pct_fs`` is the reference design's (gain error at full scale less that at
       small signal), with the small-signal line from a least-squares cubic over the seven
       levels. ``nonlinearity_fit_pct_fs``, the worst distance from the best-fit line, is
       printed beside it and gates nothing (``celvo measure gain``).
     - ``tests/test_measure.py``: on y = 10x − c·x³ the two read c and 2c/9, and 1 mV of output
       offset changes neither. ``tests/test_network_gain.py`` at commit 4e68ca2: the Appendix
       B estimate on the extracted ota's gain against ``network_gain`` −21.4 / −11.9 / −3.6 %
       (0.00530 / 0.03628 / 0.00666 against 0.00675 / 0.04117 / 0.00691 % FS), bar 20 %. The
       ``tt`` figure is a listed miss: the model is static, 10 % under the slow clock's
       0.00588 %, and the settling at 2 MS/s adds 0.0009 % FS. The budget's estimate on the
       tables' ota misses at ``tt`` and ``ff_cold`` (−29.2 and −68.3 %), listed. Open under
       ``scia:spec:nonlinearity`` until the ``gain`` bench of scia runs.
   * - R8-2
     - A chord through the two levels nearest zero read the reference design's nonlinearity 11 %
       low. For y = 10x − c·x³ on the seven levels x = k/3 the tangent reads c, the chord
       0.889c and the best-fit line 0.222c, so a block at 0.055 % of full scale would pass the
       0.05 % row.
     - serious
     - The small-signal line comes from a least-squares cubic over the seven levels
       (``celvo measure gain``), which reads c exactly for a pure cubic.
     - ``tests/test_measure.py``: the stand-in reads c and 2c/9 (0.222c), and 1 mV of output
       offset changes neither. ``network_gain`` at ``ss_hot`` (commit 4e68ca2) reads 0.04117 %
       of full scale by the cubic fit. Closed for the measurement, and the row waits for the
       ``gain`` bench of scia under ``scia:spec:nonlinearity``.
   * - R8-3
     - ``celvo size`` refusing a missed margin would stop ``make`` and every later step. At
       ``ss_hot`` the nonlinearity estimate was 0.037 % against the 0.025 % target, and S3 at
       20 µm halves still left −0.47 % gain error before layout.
     - serious
     - The command always writes its best sizing and report and prints each margin's
       shortfall. It exits 2 on a missing or garbled input and 1 only on a missed margin that
       has no ``[size.out_of_reach]`` reason in the design file. A miss with a reason is
       printed in the report and stands as a ``celvo:`` row in ``signoff/pending``. ``make
       size`` runs it. ``make`` itself does not, since the tables follow ``sizing.json``.
     - ``tests/test_size.py``. The committed design file gives the committed ``sizing.json``
       and report again. A 50 µV noise target without a reason exits 1, names the figure and
       still writes the sizing. With a reason no miss is left unexplained, so the command would
       exit 0, and the report prints the shortfall.
       A search that runs out of steps writes its last sizing and exits 1 on the settling. A
       missing, a garbled and an off-grid design file exit 2, and so does a reason filed under
       a name that is no margin. Each margin just past its target
       is short. The committed sizing meets every margin at the three corners
       (``doc/scia-sizing.md``, commit 9635937), so ``signoff/pending`` carries no ``celvo:``
       row for it. Closed.
   * - R9-1
     - CI would not hold every bench in 60 minutes on 2 cores. pytest ran in one process, 13 to
       15 of the run's 17 to 19 minutes, and with the plan's other stages the total came to
       about 54 minutes. ``celvo budget`` spent 4.6 of 5.4 s a corner in brentq over scalar
       table look-ups, and ``celvo size`` calls it dozens of times.
     - serious
     - pytest runs one worker a core, each module whole in a worker, the network decks first
       and one ``signoff sim`` a bench and corner in its own folder. The budget's operating
       point takes VGS from the tables' reduced curves (``Table.vgs_for_current``).
     - ``tests/test_budget.py`` holds every printed figure to commit aadae03 within 1e-4 (the
       largest difference is 5e-6), ``tests/test_size.py`` the committed sizing and report, and
       ``tests/test_gmid.py`` the root to brentq within 1e-10 V. ``make bench`` and the CI
       stage times are in ``doc/budget.md``. On today's slower machine, side by side on two
       cores each, pytest took 21 min 7 s at commit 5893363 against 33 min 28 s at commit
       aadae03. Alone at commit 534b277 it took 18 min 25 s, the whole run 24 min. With the
       plan's other stages the total is about 58 of 60 minutes. Open until the scia benches
       are timed, and the slow network deck (13 core-minutes) is the next lever.
   * - R9-2
     - Four planted bugs of the draw with seed 20261228 survived ``make test``: the listing's
       first guess of V2 (it matters only with CP3v0 above zero), the default CP10, the
       density of trrandom at f = 1/(2 TS) and the overlap ``cgso_f`` of several fingers. A
       fifth, the like-neighbour rule of the array placement, was caught only because it moved
       a strict listed miss.
     - serious
     - A test for each, on a second route or a hand figure.
     - Each test was run with its change applied and fails. ``tests/test_nonlinearity.py``:
       the defaults against the listing's assignments, and loop 650 rendered again with the
       hold-mode equations solved as one matrix, at CP3v0 = 0, 0.25 and 1 at three points
       each. The first guess ×4 fails the six cases with CP3v0 above zero, and CP10 = 0.2
       fails the defaults test and all nine cases.
       ``tests/test_dcs.py``: 2 TS σ² (2/π)² at half the rate and σ² by Parseval (sinc³ fails
       both). ``tests/test_gmid_checks.py``: cgso and cgdo of eight fingers against one op of
       the model (nf divided fails). ``tests/test_caparray.py``: the like-neighbour pairs of
       both arrays against the counts worked out from their floor plans (the max rule fails
       ``cmfb_caps``). Closed.
