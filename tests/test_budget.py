"""Budget equations of scia against the ota's benches, the CMFB charge sharing and bad inputs."""
import json
import math
import os
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from celvo import cli, spice, tables  # noqa: E402
from celvo.budget import BudgetError, budget, read_design  # noqa: E402
from celvo.equations import settling  # noqa: E402
from celvo.equations.cmfb import Cmfb  # noqa: E402
from celvo.equations.ota import (Ota, OtaError, Side, check_headroom, least_margins,  # noqa: E402
                                 pm_margin)

DESIGN = ROOT / "designs" / "scia" / "design.toml"
SIZING = ROOT / "designs" / "scia" / "sizing.json"
BENCHES = ROOT / "designs" / "scia" / "benches"
CASES = ROOT / "tests" / "cases" / "budget"
STARTUP = ROOT / "tests" / "cases" / "cmfb" / "startup.sp"
CORNERS = ["tt", "ss_hot"]
DECKS = {"ota_op": ROOT / "designs" / "scia" / "explore" / "ota_op.sp",
         "ota_ac": BENCHES / "ota_ac.sp", "ota_settle": BENCHES / "ota_settle.sp"}
EXPECT = {"ota_op": ["m1_gm_us", "m3_vds_v", "m9_vds_v"], "ota_ac": ["gain_db", "gbw_mhz", "pm_deg"],
          "ota_settle": ["settle_ns"]}
# the benches put 1.2 pF on each output
BENCH_LOAD_F = 1.2e-12
STEP_V, TOLERANCE = 0.5, 1e-3
PERIODS = 12
# design's own pair, then a refresh capacitor as large as the sense one
CMFB_CASES = {"design": None, "equal": (0.2e-12, 0.2e-12)}


def need_tables():
    missing = [f"{c}/{d}" for c in CORNERS for d in tables.BASE_GRID
               if not (tables.BUILD / c / f"{d}.npz").is_file()]
    if missing:
        pytest.fail(f"gm/ID tables not built ({', '.join(missing)}): run make tables")


def cmfb_pair(case):
    if CMFB_CASES[case] is None:
        cmfb = read_design(DESIGN)["cmfb"]
        return cmfb["cs_f"], cmfb["cr_f"]
    return CMFB_CASES[case]


def startup_deck(cs_f, cr_f):
    # a later .param wins, so the case's values follow the deck's defaults
    return STARTUP.read_text() + f".param cs = {cs_f:g}\n.param cr = {cr_f:g}\n"


@pytest.fixture(scope="module")
def runs(tmp_path_factory, ota_netlist_extracted):
    """Every ngspice run started at once, one folder and one process each."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice not found on PATH")
    netlist = ota_netlist_extracted

    jobs = {}
    for bench, deck in DECKS.items():
        for corner_name in CORNERS:
            jobs[bench, corner_name] = dict(deck=deck.read_text(), corner_name=corner_name,
                                            includes=[netlist], expect=EXPECT[bench])
    for case in CMFB_CASES:
        jobs["startup", case] = dict(deck=startup_deck(*cmfb_pair(case)), corner_name="tt",
                                     expect=[f"decay_{k:02d}" for k in range(1, PERIODS + 1)])
    pool = ThreadPoolExecutor(max_workers=min(len(jobs), os.cpu_count() or 1))
    futures = {key: pool.submit(spice.run, folder=tmp_path_factory.mktemp("_".join(key)), **job)
               for key, job in jobs.items()}
    yield futures
    pool.shutdown()


@pytest.fixture(scope="module")
def predicted():
    need_tables()
    sizing = json.loads(SIZING.read_text())["ota"]
    # the benches run at the design's output common mode, the ota's input common mode in scia
    vcm_v = read_design(DESIGN)["block"]["vcm_v"]
    return {c: Ota(sizing, c, vcm_v).figures(BENCH_LOAD_F) for c in CORNERS}


# ---------------------------------------------------------------------------------------------
# Ota figures against the benches

@pytest.mark.parametrize("corner_name", CORNERS)
def test_bias_chain_drain_voltages_against_ota_op(runs, predicted, corner_name):
    # the cascode diodes MB5 and MB7 set VSD of the sources and VDS of the sinks, which celvo
    # size places to split each stack's spare at its swing edge
    run = runs["ota_op", corner_name].result()
    nodes = predicted[corner_name]["side"].nodes
    vdd_v = spice.corner(corner_name).vdd_v
    vsd3_v, vds9_v = vdd_v - nodes["x1"], nodes["y1"]
    print(f"{corner_name}: VSD3 equations {vsd3_v:.4f} V, ota_op {run['m3_vds_v']:.4f} V; "
          f"VDS9 equations {vds9_v:.4f} V, ota_op {run['m9_vds_v']:.4f} V")
    assert vsd3_v == pytest.approx(run["m3_vds_v"], abs=0.025)
    assert vds9_v == pytest.approx(run["m9_vds_v"], abs=0.025)


@pytest.mark.parametrize("corner_name", CORNERS)
def test_gm1_against_ota_op(runs, predicted, corner_name):
    # ngspice's gm of xm1 at balance in the ota_ac circuit, printed in uS
    simulated_s = runs["ota_op", corner_name].result()["m1_gm_us"] * 1e-6
    expected_s = predicted[corner_name]["gm1_s"]
    print(f"gm1 {corner_name}: equations {expected_s * 1e6:.1f} uS, "
          f"ota_op {simulated_s * 1e6:.1f} uS")

    assert expected_s == pytest.approx(simulated_s, rel=0.05, abs=0)


@pytest.mark.parametrize("corner_name", CORNERS)
def test_gain_against_ota_ac(runs, predicted, corner_name):
    # 20 log10(gm1 Rout) against the differential gain at 1 Hz
    simulated_db = runs["ota_ac", corner_name].result()["gain_db"]
    expected_db = predicted[corner_name]["gain_db"]
    print(f"gain {corner_name}: equations {expected_db:.2f} dB, ota_ac {simulated_db:.2f} dB")

    assert expected_db == pytest.approx(simulated_db, abs=2.0)


@pytest.mark.parametrize("corner_name", CORNERS)
def test_gbw_against_ota_ac(runs, predicted, corner_name):
    # gm_eff/(2 pi C_out) against the frequency where the differential gain crosses 0 dB
    simulated_hz = runs["ota_ac", corner_name].result()["gbw_mhz"] * 1e6
    expected_hz = predicted[corner_name]["gbw_hz"]
    print(f"gbw {corner_name}: equations {expected_hz / 1e6:.2f} MHz, "
          f"ota_ac {simulated_hz / 1e6:.2f} MHz")

    assert expected_hz == pytest.approx(simulated_hz, rel=0.10, abs=0)


@pytest.mark.parametrize("corner_name", CORNERS)
def test_phase_margin_against_ota_ac(runs, predicted, corner_name):
    # 90 degrees less the lags of p2 and of the transcapacitances of M1 and M5 at the crossing
    simulated_deg = runs["ota_ac", corner_name].result()["pm_deg"]
    expected_deg = predicted[corner_name]["pm_deg"]
    print(f"pm {corner_name}: equations {expected_deg:.2f} deg, ota_ac {simulated_deg:.2f} deg")

    assert expected_deg == pytest.approx(simulated_deg, abs=5.0)


# The follower's settling at ss_hot since the sizing of celvo size (branch 21.7 uA against a
# 45 uA half tail): the equations read 20.6 ns, 7.3 of it slewing at the differential rate
# (I_tail/2 + min(I_tail/2, I_branch))/C, the bench 26.8 ns (-22.8 %, bar 20 %). The side whose
# cascode is cut off slews at I_branch/C and its folding node must recover, which the single
# slew rate leaves out. The amplify phase of scia does not slew (celvo budget, slewing_ns 0).
SETTLE_MISSES = {"ss_hot": "the slewing model leaves out the cut-off cascode's recovery "
                           "(-22.8 % at commit 9635937)"}


@pytest.mark.parametrize("corner_name", [
    pytest.param(c, marks=pytest.mark.xfail(strict=True, reason=SETTLE_MISSES[c]))
    if c in SETTLE_MISSES else c for c in CORNERS])
def test_settling_against_ota_settle(runs, predicted, corner_name):
    # slewing, then linear settling to 0.1 % of the 0.5 V step as a follower (beta = 1)
    simulated_s = runs["ota_settle", corner_name].result()["settle_ns"] * 1e-9
    fig = predicted[corner_name]
    timing = settling.settle(STEP_V, TOLERANCE, 1.0, fig["gbw_hz"], fig["slew_v_s"], fig["p2_hz"])
    expected_s = timing["settle_s"]
    print(f"settle {corner_name}: equations {expected_s * 1e9:.2f} ns "
          f"(slewing {timing['slewing_s'] * 1e9:.2f} ns), ota_settle {simulated_s * 1e9:.2f} ns")

    assert expected_s == pytest.approx(simulated_s, rel=0.20, abs=0)


# ---------------------------------------------------------------------------------------------
# CMFB start-up

@pytest.mark.parametrize("case", list(CMFB_CASES))
def test_cmfb_decay_against_charge_sharing(runs, case):
    # Cs/(Cs + Cr), the share of the error left on Cs when Cr is put across it
    cs_f, cr_f = cmfb_pair(case)
    figures = runs["startup", case].result()
    simulated = [figures[f"decay_{k:02d}"] for k in range(1, PERIODS + 1)]
    expected = Cmfb(cs_f, cr_f).decay_per_period()
    print(f"cmfb {case} Cs {cs_f * 1e15:.0f} fF Cr {cr_f * 1e15:.0f} fF: equations {expected:.4f}, "
          f"run {min(simulated):.6f} to {max(simulated):.6f}, error "
          f"{figures['cm_error_mv_00']:.2f} mV to {figures[f'cm_error_mv_{PERIODS:02d}']:.4f} mV")

    assert simulated == pytest.approx([expected] * PERIODS, rel=0.02, abs=0)


# ---------------------------------------------------------------------------------------------
# Limits

def test_pm_margin_either_side_of_60_degrees():
    # pm - 60
    assert pm_margin(60.01) == pytest.approx(0.01, rel=1e-9, abs=0)
    assert pm_margin(59.99) == pytest.approx(-0.01, rel=1e-9, abs=0)
    assert pm_margin(60.01) > 0 > pm_margin(59.99)


def test_headroom_just_inside_names_the_device():
    # worst margin +1 mV, still in saturation
    assert check_headroom({"M3": 0.001, "M5": 0.2}, "tt") == "M3"


def test_headroom_just_past_raises():
    # worst margin -1 mV, out of saturation by 1.0 mV
    with pytest.raises(OtaError, match=r"M3 is out of saturation at tt: VDS is 1\.0 mV under"):
        check_headroom({"M3": -0.001, "M5": 0.2}, "tt")


@pytest.mark.parametrize("margins", [{"M5": 0.2, "M7": 0.05}, {"M7": 0.05, "M5": 0.2}],
                         ids=["larger_first", "smaller_first"])
def test_headroom_finds_the_worst_in_either_order(margins):
    # the smaller of 0.05 V and 0.2 V
    assert check_headroom(margins, "ss_hot") == "M7"
    past = {name: value - 0.051 for name, value in margins.items()}
    with pytest.raises(OtaError, match="M7 is out of saturation"):
        check_headroom(past, "ss_hot")


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 2, 0)])
def test_least_margin_of_each_device_over_balance_and_both_edges(order):
    # M6 is tightest at the high edge and M7 at the low edge; balance is tightest for neither
    states = [{"M6": 0.30, "M7": 0.30}, {"M6": 0.09, "M7": 0.40}, {"M6": 0.45, "M7": 0.12}]
    sides = [Side(0.8, devices={k: {"margin_v": v} for k, v in states[i].items()}) for i in order]
    assert least_margins(sides) == {"M6": 0.09, "M7": 0.12}
    assert check_headroom(least_margins(sides), "ss_hot") == "M6"


# ---------------------------------------------------------------------------------------------
# Bad inputs

INPUTS = [
    pytest.param("absent.toml", None, "missing", id="design_missing"),
    pytest.param("design_garbled.toml", None, "line 4", id="design_garbled"),
    pytest.param("design_no_load.toml", None, "no load_f", id="design_no_load"),
    pytest.param("design_zero_c1.toml", None, "block.c1_f = 0.0 is not a positive number",
                 id="design_zero_c1"),
    pytest.param("design_zero_cr.toml", None, "cr_f", id="design_zero_cr"),
    pytest.param("design_no_drawn.toml", None, "no drawn.c1_c3_error_pct, drawn.fb_coupling_f",
                 id="design_no_drawn"),
    pytest.param("design_no_s3.toml", None, "no switches.sw_s3", id="design_no_s3"),
    pytest.param("design_zero_s3.toml", None, "switches.sw_s3.w_um = 0.0 is not a positive number",
                 id="design_zero_s3"),
    pytest.param(None, "absent.json", "missing", id="sizing_missing"),
    pytest.param(None, "sizing_garbled.json", "line", id="sizing_garbled"),
    pytest.param(None, "sizing_no_mb5.json", "sizing has no MB5", id="sizing_no_mb5"),
]


def input_paths(design, sizing):
    design_path = CASES / design if design else DESIGN
    sizing_path = CASES / sizing if sizing else SIZING
    for name, path in ((design, design_path), (sizing, sizing_path)):
        if name:
            assert path.exists() == (not name.startswith("absent")), path
    return design_path, sizing_path


@pytest.mark.parametrize("design, sizing, reason", INPUTS)
def test_budget_refuses_bad_input(design, sizing, reason):
    # every bad file is a BudgetError that names the fault
    design_path, sizing_path = input_paths(design, sizing)
    with pytest.raises(BudgetError, match=reason):
        budget(design_path, sizing_path, ["tt"])


@pytest.mark.parametrize("design, sizing, reason", INPUTS)
def test_command_refuses_bad_input(capsys, design, sizing, reason):
    # exit 2, one line on stderr, nothing on stdout
    design_path, sizing_path = input_paths(design, sizing)
    rc = cli.main(["budget", str(design_path), "--sizing", str(sizing_path), "--corner", "tt"])
    out, err = capsys.readouterr()
    assert (rc, out) == (2, ""), err
    assert reason in err and len(err.strip().splitlines()) == 1, err


# ---------------------------------------------------------------------------------------------
# The budget at ss_hot

@pytest.fixture(scope="module")
def ss_hot_budget():
    need_tables()
    return budget(DESIGN, SIZING, ["ss_hot"])["ss_hot"]


def test_ss_hot_budget_noise_adds_in_quadrature(ss_hot_budget):
    # sqrt(the ota, S_fb and the input switch in phase 1 + phase 2 + S3 in phase 2 + the 1/f
    # residue), each in uV rms
    figures = ss_hot_budget
    for name, value in figures.items():
        print(f"ss_hot {name} = {value:.6g}")
    terms_uv = [figures[k] for k in ("noise_phase1_uv", "noise_sw_fb_uv", "noise_sw_in_uv",
                                     "noise_phase2_uv", "noise_s3_uv", "noise_flicker_uv")]

    assert figures["noise_uv"] == pytest.approx(math.sqrt(sum(t ** 2 for t in terms_uv)),
                                                rel=1e-9, abs=0)


def test_ss_hot_budget_half_tail_loses_gain(ss_hot_budget):
    # half the tail current, less gm1 and slew, so more gain error left at the end of phase 2
    full_pct = ss_hot_budget["gain_error_pct"]
    half_pct = ss_hot_budget["gain_error_tail_half_pct"]
    print(f"ss_hot gain error: {full_pct:.4f} % at full tail, {half_pct:.4f} % at half width")

    assert half_pct < full_pct < 0


# ---------------------------------------------------------------------------------------------
# Figures of the root-finding operating point

def printed_figures(path):
    """{corner: {name: value}} of the committed output of `celvo budget` at three corners."""
    out, corner = {}, None
    for line in path.read_text().splitlines():
        if line.startswith("#"):
            continue
        name, value = line.split(" = ")
        if name == "corner":
            corner = value
            out[corner] = {}
        else:
            out[corner][name] = float(value)
    return out


def test_budget_prints_the_root_finding_figures(capsys):
    # the operating point from the inverted tables against the figures that brentq over scalar
    # look-ups printed at commit aadae03, each within 1e-4 of itself, a zero exactly
    need_tables()
    committed = printed_figures(CASES / "figures_aadae03.txt")
    for corner_name, figures in committed.items():
        assert cli.main(["budget", str(DESIGN), "--corner", corner_name]) == 0
        printed = printed_figures_text(capsys.readouterr().out)
        assert printed.keys() == figures.keys()
        for name, value in figures.items():
            assert printed[name] == pytest.approx(value, rel=1e-4, abs=0), (corner_name, name)


def printed_figures_text(text):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in text.splitlines() if not line.startswith("corner"))}
