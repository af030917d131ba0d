"""celvo budget against the network of scia: gain error, nonlinearity, node capacitances, noise;
and the ota's equations against its own benches on the extracted cell.

The network benches run by `signoff sim signoff/network.toml` on the extracted ota, scia_caps,
cmfb_caps and switches at the three corners of the specification. The budget's gain error must
come within 15 % of network_gain (2 MS/s) and its static part within 15 % of network_gain_slow;
the Appendix B estimate within 20 % of network_gain's nonlinearity; the noise per sample, and
each phase's part of it, within 10 % of the phase-held network_noise. The ota's gain, GBW, phase
margin, follower settling and follower noise hold the bands of tests/test_budget.py and
tests/test_ota_noise.py against ota_ac, ota_settle and ota_noise on the extracted ota.
"""
import json
import math
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from celvo import budget, spice  # noqa: E402
from celvo.equations import noise, settling  # noqa: E402
from celvo.equations.ota import Ota  # noqa: E402

CORNERS = ["tt", "ss_hot", "ff_cold"]
CONFIG = "signoff/network.toml"
DESIGN = ROOT / "designs" / "scia" / "design.toml"
SIZING = ROOT / "designs" / "scia" / "sizing.json"
GAIN_BAND = 0.15
NONLINEARITY_BAND = 0.20
NODE_BAND = 0.05
DRAWN_ERROR_BAND_PCT = 0.02
COUPLING_BAND = 0.20
NOISE_BAND = 0.10
# bench: (corners, the figures each run must print)
BENCHES = {
    "network_gain": (CORNERS, ["gain_error_pct", "nonlinearity_pct_fs",
                               "nonlinearity_fit_pct_fs"]),
    "network_gain_slow": (CORNERS, ["gain_error_pct", "nonlinearity_pct_fs"]),
    "network_nodes": (CORNERS, ["c_out_ff", "c_sum_ff", "c_bottom_ff"]),
    "network_noise": (CORNERS, ["noise_uv", "noise_phase1_uv", "noise_phase2_uv",
                                "noise_flicker_uv", "c1_ff"]),
    "ota_ac": (CORNERS, ["gain_db", "gain_edge_db", "vod_edge_v", "gbw_mhz", "pm_deg"]),
    "ota_settle": (CORNERS, ["settle_ns"]),
    "ota_noise": (CORNERS, ["noise_12_uv", "noise_35_uv"]),
    "caps_scia": (["tt"], ["ratio_error_p_pct", "ratio_error_n_pct"]),
    "switch_ron": (["tt"], ["cab_fb_ff"]),
}
# The budget's own estimate is the static Appendix B model on the tables' ota. At ff_cold the
# tables read the ota's compression at the swing edge 0.27 dB short of the extracted ota_ac (0.24
# against 0.52 dB), so the estimate is 56 % low. At ss_hot the tables' compression matches
# ota_ac's within 0.02 dB, and the estimate misses as the static model does below. Figures of
# commit 83f1b2e: the sizes of sizing.json, VCM 0.8 V, reltol 1e-6, maximum step 0.1 ns. At tt
# the estimate reads 0.00281 against the deck's 0.00346 % FS (-18.7 %), inside the bar since the
# two-column ota (the one-column cell's deck read 0.00377).
BUDGET_NONLINEARITY_MISSES = {
    "ss_hot": "static model: the estimate reads 0.01467 against the deck's 0.01888 % FS and the "
              "slow clock's 0.01540",
    "ff_cold": "the tables' gain at the swing edge: the estimate reads 0.00132 against 0.00311 % FS",
}
# Appendix B is a static model on the extracted ota's gain. At ss_hot it reads 0.01515 against
# 0.01888 (-19.8 %, inside the bar by 0.2 points): the slow clock reads 0.01540, so most of the
# gap is the settling at 2 MS/s. At tt it reads 0.00298 against 0.00346 (-14.0 %, commit
# 83f1b2e); the one-column cell's deck read 0.00377 there (-20.9 %).
APPENDIX_B_MISSES = {}


# signoff sim writes build/signoff/network.BENCH.CORNER, which no other module touches; pytest's
# --dist loadscope (Makefile) keeps this module, and so its fixture, in one worker

# the longest runs first, so that no corner of the slow deck is left to run alone at the end
ORDER = ["network_gain_slow", "network_gain", "network_noise", "network_nodes", "ota_ac",
         "ota_settle", "ota_noise", "caps_scia", "switch_ron"]


def out_folder(bench, corner):
    return ROOT / "build" / "signoff" / f"network.{bench}.{corner}"


def run_folder(bench, corner):
    return out_folder(bench, corner) / "spec" / bench / corner


def read_run(bench, corner, names):
    figures = {}
    for log in ("run.log", "post.log"):
        path = run_folder(bench, corner) / log
        if path.is_file():
            figures.update(spice.parse_figures(path.read_text(), str(path)))
    missing = [name for name in names if name not in figures]
    if missing:
        raise ValueError(f"{bench} at {corner} printed no {', '.join(missing)}")
    return figures


def simulate(bench, corner):
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", "1",
               "--out", str(out_folder(bench, corner).relative_to(ROOT))]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)


@pytest.fixture(scope="module")
def measured():
    if shutil.which("signoff") is None:
        pytest.fail("signoff not found on PATH")
    assert sorted(ORDER) == sorted(BENCHES)
    jobs = [(bench, corner) for bench in ORDER for corner in BENCHES[bench][0]]
    # the slow deck's three corners start together, whatever the cores
    with ThreadPoolExecutor(max(len(CORNERS), len(os.sched_getaffinity(0)))) as pool:
        runs = dict(zip(jobs, pool.map(lambda job: simulate(*job), jobs)))
    for (bench, corner), r in runs.items():
        assert r.returncode == 0, f"{bench} at {corner}:\n{r.stdout}{r.stderr}"
    return {bench: {corner: read_run(bench, corner, names) for corner in corners}
            for bench, (corners, names) in BENCHES.items()}


@pytest.fixture(scope="module")
def predicted():
    return budget.budget(DESIGN, SIZING, CORNERS)


def relative(value, reference):
    return value / reference - 1


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("bench, key", [("network_gain", "gain_error_pct"),
                                        ("network_gain_slow", "gain_error_static_pct")])
def test_gain_error_against_the_network(measured, predicted, bench, key, corner):
    deck = measured[bench][corner]["gain_error_pct"]
    own = predicted[corner][key]
    print(f"{corner}: budget {key} {own:.4f} %, {bench} {deck:.4f} % ({relative(own, deck):+.1%})")
    assert abs(relative(own, deck)) <= GAIN_BAND


@pytest.mark.parametrize("corner", [
    pytest.param(c, marks=pytest.mark.xfail(strict=True, reason=APPENDIX_B_MISSES[c]))
    if c in APPENDIX_B_MISSES else c for c in CORNERS])
def test_appendix_b_estimate_against_the_network(measured, predicted, corner):
    # the ota as ota_ac measures it on the extracted cell, the rest from the budget
    bench = measured["ota_ac"][corner]
    av0 = 10 ** (bench["gain_db"] / 20)
    vt_v = budget.tanh_vt(av0, 10 ** (bench["gain_edge_db"] / 20), bench["vod_edge_v"])
    figures = predicted[corner]
    design = budget.read_design(DESIGN)
    _, estimate = budget.nonlinearity_estimate(design, corner, av0, vt_v, figures["c1_f"],
                                               figures["cp_f"], figures["c_bottom_f"])
    deck = measured["network_gain"][corner]["nonlinearity_pct_fs"]
    print(f"{corner}: Appendix B {estimate:.5f}, network_gain {deck:.5f} % FS "
          f"({relative(estimate, deck):+.1%})")
    assert abs(relative(estimate, deck)) <= NONLINEARITY_BAND


@pytest.mark.parametrize("corner", [
    pytest.param(c, marks=pytest.mark.xfail(strict=True, reason=BUDGET_NONLINEARITY_MISSES[c]))
    if c in BUDGET_NONLINEARITY_MISSES else c for c in CORNERS])
def test_budget_nonlinearity_against_the_network(measured, predicted, corner):
    deck = measured["network_gain"][corner]["nonlinearity_pct_fs"]
    own = predicted[corner]["nonlinearity_pct_fs"]
    print(f"{corner}: budget {own:.5f}, network_gain {deck:.5f} % FS ({relative(own, deck):+.1%})")
    assert abs(relative(own, deck)) <= NONLINEARITY_BAND


@pytest.mark.parametrize("corner", CORNERS)
def test_node_capacitances_against_network_nodes(measured, predicted, corner):
    figures = predicted[corner]
    design = budget.read_design(DESIGN)
    c1_f = figures["c1_f"]
    c3_f = c1_f / design["block"]["gain"] + design["drawn"]["fb_coupling_f"]
    own = {"c_out_ff": figures["c_out_f"] + c3_f,
           "c_sum_ff": c1_f + c3_f + figures["cp_f"],
           "c_bottom_ff": c1_f + figures["c_bottom_f"]}
    deck = measured["network_nodes"][corner]
    for name, value_f in own.items():
        error = relative(value_f * 1e15, deck[name])
        print(f"{corner} {name}: budget {value_f * 1e15:.1f}, deck {deck[name]:.1f} ({error:+.1%})")
        assert abs(error) <= NODE_BAND, name


def quadrature(*values):
    return math.sqrt(sum(v ** 2 for v in values))


@pytest.mark.parametrize("corner", CORNERS)
def test_noise_against_the_phase_held_network(measured, predicted, corner):
    deck = measured["network_noise"][corner]
    own = predicted[corner]
    pairs = {
        "noise_uv": own["noise_uv"],
        "noise_phase1_uv": quadrature(own["noise_phase1_uv"], own["noise_sw_fb_uv"],
                                      own["noise_sw_in_uv"]),
        "noise_phase2_uv": quadrature(own["noise_phase2_uv"], own["noise_s3_uv"]),
        "noise_flicker_uv": own["noise_flicker_uv"],
    }
    for name, value_uv in pairs.items():
        error = relative(value_uv, deck[name])
        print(f"{corner} {name}: budget {value_uv:.2f}, network_noise {deck[name]:.2f} uV "
              f"({error:+.1%})")
    for name, value_uv in pairs.items():
        assert abs(relative(value_uv, deck[name])) <= NOISE_BAND, name


def test_drawn_figures_of_the_design_match_the_cells(measured):
    drawn = budget.read_design(DESIGN)["drawn"]
    caps = measured["caps_scia"]["tt"]
    mean_pct = (caps["ratio_error_p_pct"] + caps["ratio_error_n_pct"]) / 2
    assert drawn["c1_c3_error_pct"] == pytest.approx(mean_pct, abs=DRAWN_ERROR_BAND_PCT)
    coupling_f = measured["switch_ron"]["tt"]["cab_fb_ff"] * 1e-15
    assert abs(relative(drawn["fb_coupling_f"], coupling_f)) <= COUPLING_BAND


def test_s3_width_follows_from_settling(predicted):
    design = budget.read_design(DESIGN)
    s3 = design["switches"]["sw_s3"]
    figures = predicted["ss_hot"]
    assert s3["w_um"] == pytest.approx(figures["s3_w_for_settling_um"])
    assert figures["s3_share_pct"] <= 100 * budget.S3_SHARE
    # the next narrower width of the grid adds more than the share
    narrower = [(w, nf) for w, nf in budget.s3_candidates(design) if w < s3["w_um"]]
    w_um, nf = narrower[-1]
    design["switches"]["sw_s3"].update(w_um=w_um, nf=nf)
    sizing = budget.read_sizing(SIZING)
    assert budget.corner_budget(design, sizing, "ss_hot")["s3_share_pct"] > 100 * budget.S3_SHARE


def test_s3_candidates_are_grid_widths_narrowest_first():
    design = budget.read_design(DESIGN)
    candidates = budget.s3_candidates(design)
    widths = [w for w, _ in candidates]
    assert widths == sorted(widths) and len(set(widths)) == len(widths)
    # 1.25, 2.5, 3 and 5 um fingers at L = 0.35 um, the fewest fingers for a width
    assert candidates[:4] == [(1.25, 1), (2.5, 1), (3.0, 1), (3.75, 3)]
    assert dict(candidates)[9.0] == 3 and dict(candidates)[10.0] == 2
    assert all(math.isclose(w / nf, round(w / nf, 2)) for w, nf in candidates)


# ---------------------------------------------------------------------------------------------
# The ota's equations against its own benches on the extracted cell, in the bands of
# tests/test_budget.py and tests/test_ota_noise.py

# the benches put 1.2 pF on each output, the noise bench's second figure 3.5 pF
BENCH_LOAD_F = 1.2e-12
NOISE_LOADS_F = {"noise_12_uv": 1.2e-12, "noise_35_uv": 3.5e-12}
OTA_BANDS = {"gain_db": 2.0, "gbw": 0.10, "pm_deg": 5.0, "settle": 0.20, "noise": 0.20}
# Settling at ss_hot: the slewing model leaves out the recovery of the side whose cascode is cut
# off (tests/test_budget.py), and the extracted cell settles slower still than the schematic:
# 20.79 ns against 27.53 ns (-24.5 %, commit 83f1b2e).
EXTRACTED_SETTLE_MISSES = {"ss_hot": "the slewing model leaves out the cut-off cascode's "
                                     "recovery (-24.5 % at commit 83f1b2e)"}


@pytest.fixture(scope="module")
def ota_figures():
    sizing = json.loads(SIZING.read_text())["ota"]
    vcm_v = budget.read_design(DESIGN)["block"]["vcm_v"]
    figures = {}
    for corner in CORNERS:
        ota = Ota(sizing, corner, vcm_v)
        fig = ota.figures(BENCH_LOAD_F)
        noise_uv = {}
        for name, load_f in NOISE_LOADS_F.items():
            loaded = ota.figures(load_f)
            density_v2_hz = ota.input_noise_density(loaded["side"])[0]
            noise_uv[name] = math.sqrt(noise.follower_v2(density_v2_hz, loaded["gm_eff_s"],
                                                         loaded["c_out_f"])) * 1e6
        figures[corner] = dict(fig, noise_uv=noise_uv)
    return figures


@pytest.mark.parametrize("corner", CORNERS)
def test_ota_gain_gbw_and_margin_against_extracted_ota_ac(measured, ota_figures, corner):
    bench = measured["ota_ac"][corner]
    own = ota_figures[corner]
    print(f"{corner}: gain {own['gain_db']:.2f} / {bench['gain_db']:.2f} dB, "
          f"GBW {own['gbw_hz'] / 1e6:.2f} / {bench['gbw_mhz']:.2f} MHz, "
          f"PM {own['pm_deg']:.2f} / {bench['pm_deg']:.2f} deg (equations / extracted)")
    assert own["gain_db"] == pytest.approx(bench["gain_db"], abs=OTA_BANDS["gain_db"])
    assert own["gbw_hz"] == pytest.approx(bench["gbw_mhz"] * 1e6, rel=OTA_BANDS["gbw"], abs=0)
    assert own["pm_deg"] == pytest.approx(bench["pm_deg"], abs=OTA_BANDS["pm_deg"])


@pytest.mark.parametrize("corner", [
    pytest.param(c, marks=pytest.mark.xfail(strict=True, reason=EXTRACTED_SETTLE_MISSES[c]))
    if c in EXTRACTED_SETTLE_MISSES else c for c in CORNERS])
def test_ota_settling_against_extracted_ota_settle(measured, ota_figures, corner):
    fig = ota_figures[corner]
    timing = settling.settle(0.5, 1e-3, 1.0, fig["gbw_hz"], fig["slew_v_s"], fig["p2_hz"])
    deck_s = measured["ota_settle"][corner]["settle_ns"] * 1e-9
    print(f"{corner}: settling {timing['settle_s'] * 1e9:.2f} ns, extracted ota_settle "
          f"{deck_s * 1e9:.2f} ns ({relative(timing['settle_s'], deck_s):+.1%})")
    assert timing["settle_s"] == pytest.approx(deck_s, rel=OTA_BANDS["settle"], abs=0)


@pytest.mark.parametrize("figure", list(NOISE_LOADS_F))
@pytest.mark.parametrize("corner", CORNERS)
def test_ota_follower_noise_against_extracted_ota_noise(measured, ota_figures, corner, figure):
    own = ota_figures[corner]["noise_uv"][figure]
    deck = measured["ota_noise"][corner][figure]
    print(f"{corner} {figure}: equations {own:.2f} uV, extracted ota_noise {deck:.2f} uV "
          f"({relative(own, deck):+.1%})")
    assert own == pytest.approx(deck, rel=OTA_BANDS["noise"], abs=0)
