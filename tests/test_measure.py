"""Gain error and nonlinearity of a staircase (celvo measure gain) against hand calculations."""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from celvo import measure  # noqa: E402

# seven levels x = k/3 over a full scale of 1
LEVELS = [k / 3 for k in range(-3, 4)]
CUBIC = 0.03


def stand_in(c, offset=0.0, levels=LEVELS):
    return [10 * x - c * x ** 3 + offset for x in levels]


def test_cubic_reads_c_and_two_ninths_of_c():
    # the cubic fit returns the small-signal line 10x, and x^3 lies 1 from it at x = 1; the
    # best-fit line of x^3 on these levels is 7x/9, which every level but zero misses by 2/9
    figures = measure.fit(LEVELS, stand_in(CUBIC), 10, 1.0)
    assert figures["nonlinearity_pct_fs"] == pytest.approx(100 * CUBIC, rel=1e-9)
    assert figures["nonlinearity_fit_pct_fs"] == pytest.approx(100 * CUBIC * 2 / 9, rel=1e-9)
    assert figures["small_signal_gain_error_pct"] == pytest.approx(0, abs=1e-9)
    assert figures["gain"] == pytest.approx(10 - CUBIC * 7 / 9, rel=1e-12)


def test_offset_changes_neither_figure():
    plain = measure.fit(LEVELS, stand_in(CUBIC), 10, 1.0)
    shifted = measure.fit(LEVELS, stand_in(CUBIC, offset=1e-3), 10, 1.0)
    for name in ("nonlinearity_pct_fs", "nonlinearity_fit_pct_fs", "gain_error_pct"):
        assert shifted[name] == pytest.approx(plain[name], rel=1e-9, abs=1e-12)
    assert shifted["output_offset_mv"] == pytest.approx(1.0, rel=1e-9)


def test_full_scale_divides_the_deviation():
    assert (measure.fit(LEVELS, stand_in(CUBIC), 10, 0.5)["nonlinearity_pct_fs"]
            == pytest.approx(200 * CUBIC, rel=1e-9))


def test_gain_error_of_a_straight_line():
    figures = measure.fit(LEVELS, [9.95 * x for x in LEVELS], 10, 1.0)
    assert figures["gain_error_pct"] == pytest.approx(-0.5, rel=1e-9)
    assert figures["nonlinearity_pct_fs"] == pytest.approx(0, abs=1e-9)


def test_worst_level_found_at_either_end():
    # one level 2 mV off a straight line, at the bottom of the staircase or at its top
    bottom = [10 * x for x in LEVELS]
    bottom[0] += 2e-3
    top = [10 * x for x in LEVELS]
    top[6] += 2e-3
    low, high = (measure.fit(LEVELS, outputs, 10, 1.0) for outputs in (bottom, top))
    for name in ("nonlinearity_pct_fs", "nonlinearity_fit_pct_fs"):
        assert low[name] == pytest.approx(high[name], rel=1e-9)
        assert low[name] > 0.1


def test_five_levels_fit_and_four_are_refused():
    five = LEVELS[1:6]
    assert measure.fit(five, stand_in(CUBIC, levels=five), 10, 1.0)["gain"] > 0
    with pytest.raises(measure.MeasureError, match="a cubic fit needs 5"):
        measure.fit(LEVELS[:4], stand_in(CUBIC, levels=LEVELS[:4]), 10, 1.0)


def test_repeated_inputs_are_refused():
    with pytest.raises(measure.MeasureError, match="distinct inputs"):
        measure.fit([0, 0, 0, 1, 1, 1, 2], [0] * 7, 10, 1.0)


def log_text(levels=LEVELS, drop=None, extra=""):
    lines = ["Circuit: * run"]
    for number, (x, y) in enumerate(zip(levels, stand_in(CUBIC, levels=levels)), 1):
        for kind, value in (("vid", x), ("vod", y)):
            name = f"level_{number}_{kind}_v"
            if name != drop:
                lines.append(f"{name} = {value:.9g}")
    lines += ["gain_ideal = 10", "full_scale_v = 1", extra]
    return "\n".join(lines) + "\n"


def test_log_gives_the_hand_figures(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(log_text())
    assert measure.gain_from_log(log)["nonlinearity_pct_fs"] == pytest.approx(100 * CUBIC,
                                                                               rel=1e-6)


@pytest.mark.parametrize("text, reason", [
    (lambda: log_text(drop="level_4_vod_v"), "level 4 has no vod"),
    (lambda: log_text().replace("level_7_", "level_9_"), "not numbered 1 to"),
    (lambda: log_text().replace("gain_ideal = 10", ""), "no gain_ideal"),
    (lambda: log_text().replace("full_scale_v = 1", "full_scale_v = 0"), "full_scale_v"),
    (lambda: log_text().replace("level_3_vod_v = ", "level_3_vod_v = abc"), "has no number"),
    (lambda: "nothing here\n", "no level_N"),
])
def test_garbled_log_fails(tmp_path, text, reason):
    log = tmp_path / "run.log"
    log.write_text(text())
    with pytest.raises(Exception, match=reason):
        measure.gain_from_log(log)


def test_missing_log_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="missing"):
        measure.gain_from_log(tmp_path / "run.log")


def test_command_reads_the_signoff_folder(tmp_path):
    (tmp_path / "run.log").write_text(log_text())
    r = subprocess.run([sys.executable, "-m", "celvo", "measure", "gain"], cwd=ROOT,
                       capture_output=True, text=True, env={"SIGNOFF_DIR": str(tmp_path),
                                                            "PATH": "/usr/bin:/bin"})
    assert r.returncode == 0, r.stderr
    assert "nonlinearity_pct_fs = 3" in r.stdout


def test_command_without_a_folder_fails():
    r = subprocess.run([sys.executable, "-m", "celvo", "measure", "gain"], cwd=ROOT,
                       capture_output=True, text=True, env={"PATH": "/usr/bin:/bin"})
    assert r.returncode == 2 and "SIGNOFF_DIR is not set" in r.stderr and r.stdout == ""
