"""Offset statistics of the mismatch samples and the Pelgrom estimate of the ota."""
import json
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from celvo import tables  # noqa: E402
from celvo.mismatch import (MismatchError, kit_slopes, main, pelgrom_offset, read_offsets,  # noqa: E402
                            sample_stats)

SIZING = ROOT / "designs" / "scia" / "sizing.json"
CASES = ROOT / "tests" / "cases" / "mismatch"
VCM_V = 0.8

# k squared for k = 1 .. 40. The mean is 41*81/6 = 553.5. The sum of k^4 is 21 781 332, so
# s^2 = (21 781 332 - 40 * 553.5^2) / 39 = 9 526 842 / 39 = 244 278 and s = 494.2449 (n - 1).
SQUARES = [k * k for k in range(1, 41)]
SQUARES_MEAN = 553.5
SQUARES_SIGMA = math.sqrt(244278)


def need_tables(sizing):
    types = sorted({d["type"] for d in sizing["ota"]["devices"].values()})
    missing = [t for t in types if not (tables.BUILD / "tt" / f"{t}.npz").is_file()]
    if missing:
        pytest.fail(f"gm/ID tables not built (tt/{', tt/'.join(missing)}): run make tables")


@pytest.fixture(scope="module")
def sizing():
    return json.loads(SIZING.read_text())


# sample statistics

def test_sample_stats_against_hand_numbers():
    stats = sample_stats(SQUARES)
    assert stats["count"] == 40
    assert stats["mean"] == SQUARES_MEAN
    assert stats["sigma"] == pytest.approx(SQUARES_SIGMA, rel=1e-12)
    assert stats["sigma"] == pytest.approx(494.2449, abs=1e-4)
    assert stats["low"] == pytest.approx(SQUARES_MEAN - 3 * SQUARES_SIGMA, rel=1e-12)
    assert stats["high"] == pytest.approx(SQUARES_MEAN + 3 * SQUARES_SIGMA, rel=1e-12)


def test_sample_stats_ignore_order():
    assert sample_stats(SQUARES[::-1]) == sample_stats(SQUARES)


@pytest.mark.parametrize("values, message", [
    (SQUARES[:39], "39 values where 40"),
    (SQUARES[:39] + [math.nan], "value 40 is not a finite number"),
    (SQUARES[:39] + [math.inf], "value 40 is not a finite number"),
    ([], "no values"),
])
def test_sample_stats_refusals(values, message):
    with pytest.raises(MismatchError, match=message):
        sample_stats(values)


# sample runs

def test_read_offsets_of_a_good_run():
    assert read_offsets(CASES / "good") == [-0.287691, 0.797897, -0.6473]


@pytest.mark.parametrize("case, message", [
    ("garbled", r"tt_sample_2/run.log:\d+: offset_mv has no number"),
    ("missing", r"tt_sample_2/run.log: no offset_mv"),
    ("absent", "no such folder"),
])
def test_read_offsets_refusals(case, message):
    with pytest.raises(MismatchError, match=message):
        read_offsets(CASES / case)


# Pelgrom estimate

def test_kit_slopes_of_the_ota_devices():
    assert kit_slopes(["nfet_01v8_lvt", "nfet_01v8", "pfet_01v8"]) == {
        "nfet_01v8_lvt": 0.005456, "nfet_01v8": 0.003356, "pfet_01v8": 0.005856}


def test_pelgrom_pair_against_hand_numbers(sizing):
    need_tables(sizing)
    m1 = sizing["ota"]["devices"]["M1"]
    assert (m1["w_um"], m1["l_um"]) == (40.0, 0.5)
    estimate = pelgrom_offset(sizing, "tt", VCM_V)
    # sqrt(2) * 5.456 mV um / sqrt(40 um * 0.5 um) = 1.7253 mV
    assert estimate["pair_v"] == pytest.approx(math.sqrt(2) * 0.005456 / math.sqrt(40 * 0.5),
                                               rel=1e-12)
    assert estimate["pair_v"] == pytest.approx(1.7253e-3, abs=1e-7)
    gm_ratio = estimate["gm3_s"] / estimate["gm1_s"]
    assert estimate["sources_v"] == pytest.approx(
        math.sqrt(2) * 0.005856 / math.sqrt(140 * 1.0) * gm_ratio, rel=1e-12)
    assert estimate["sigma_v"] == pytest.approx(
        math.sqrt(estimate["pair_v"] ** 2 + estimate["sources_v"] ** 2
                  + estimate["sinks_v"] ** 2), rel=1e-12)


def test_pelgrom_refuses_a_kit_without_invariant_parameters(sizing, tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    (tmp_path / "nokit").mkdir()
    with pytest.raises(MismatchError, match="invariant.spice"):
        pelgrom_offset(sizing, "tt", VCM_V)


def test_pelgrom_refuses_a_missing_slope(sizing, tmp_path, monkeypatch):
    parameters = tmp_path / "nokit" / "sky130A" / "libs.tech" / "ngspice" / "parameters"
    parameters.mkdir(parents=True)
    (parameters / "invariant.spice").write_text(
        ".param\n+ sky130_fd_pr__nfet_01v8_lvt__vth0_slope = 0.005456\n"
        "+ sky130_fd_pr__nfet_01v8__vth0_slope1 = 0.007356\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(MismatchError, match="no sky130_fd_pr__nfet_01v8__vth0_slope, "
                                            "sky130_fd_pr__pfet_01v8__vth0_slope"):
        pelgrom_offset(sizing, "tt", VCM_V)


# the command

def forty_samples(tmp_path, offsets_mv):
    runs = tmp_path / "spec" / "ota_offset"
    for number, value in enumerate(offsets_mv, 1):
        folder = runs / f"tt_sample_{number}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"offset_mv = {value}\nvod_uv = {-value * 1e3}\n")
    return tmp_path


def test_command_prints_the_statistics_and_the_estimate(tmp_path, capsys, sizing):
    need_tables(sizing)
    values = [v / 1000 for v in SQUARES]
    assert main([str(forty_samples(tmp_path, values))]) == 0
    out = capsys.readouterr().out
    assert f"offset_mean_mv = {SQUARES_MEAN / 1000:.4f}" in out
    assert f"offset_sigma_mv = {SQUARES_SIGMA / 1000:.4f}" in out
    assert "pelgrom_pair_mv = 1.7253" in out


def test_command_refuses_a_run_one_sample_short(tmp_path, capsys):
    assert main([str(forty_samples(tmp_path, SQUARES[:39]))]) == 1
    assert "39 values where 40" in capsys.readouterr().err
