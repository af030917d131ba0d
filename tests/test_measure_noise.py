"""celvo measure noise: a kT/C stand-in run by ngspice, a 1/f fit by hand, and bad inputs."""
import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from celvo import measure  # noqa: E402
from celvo.reference import dcs  # noqa: E402

BOLTZMANN = 1.380649e-23
STANDIN = ROOT / "tests" / "cases" / "noise" / "ktc_standin.sp"
TEMP_K = 300.15
C1_F, C2_F = 2e-12, 0.5e-12
RUN_LOG = "c1_ff = 2000\nflicker_low_hz = 10000\ngain_ideal = 10\nrate_hz = 2e6\n"


@pytest.fixture(scope="module")
def standin(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice not found on PATH")
    folder = tmp_path_factory.mktemp("ktc_standin")
    r = subprocess.run(["ngspice", "-b", str(STANDIN)], cwd=folder, capture_output=True,
                       text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    (folder / "run.log").write_text(r.stdout)
    return folder


def test_standin_reads_ktc_in_both_phases(standin):
    figures = measure.noise_figures(standin)
    phase1_uv = math.sqrt(2 * BOLTZMANN * TEMP_K / C1_F) * 1e6
    phase2_uv = math.sqrt(2 * BOLTZMANN * TEMP_K / C2_F) * 1e6 / 10
    print(figures, phase1_uv, phase2_uv)
    # the integral starts at 1 kHz, 1e-5 of the band of the 1 kOhm on 2 pF
    assert figures["noise_phase1_uv"] == pytest.approx(phase1_uv, rel=1e-3)
    assert figures["noise_phase2_uv"] == pytest.approx(phase2_uv, rel=1e-3)
    assert figures["noise_flicker_uv"] == 0.0
    assert figures["noise_uv"] == pytest.approx(math.hypot(phase1_uv, phase2_uv), rel=1e-3)


def test_cli_prints_the_figures(standin):
    r = subprocess.run([sys.executable, "-m", "celvo", "measure", "noise", str(standin)],
                       cwd=ROOT, capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    assert "noise_uv = 65.6" in r.stdout


def test_cli_without_a_folder_refuses(monkeypatch):
    env = {k: v for k, v in __import__("os").environ.items() if k != "SIGNOFF_DIR"}
    r = subprocess.run([sys.executable, "-m", "celvo", "measure", "noise"], cwd=ROOT,
                       capture_output=True, text=True, env=env)
    assert r.returncode == 2 and r.stdout == ""
    assert "SIGNOFF_DIR" in r.stderr


# ---------------------------------------------------------------------------------------------
# The 1/f fit by hand: S f^-ef integrates to S (b^(1-ef) - a^(1-ef))/(1-ef) over a to b

@pytest.mark.parametrize("s_1hz, ef", [(3e-12, 0.9), (3e-12, 1.1), (5e-13, 1.0)])
def test_flicker_fit_against_hand_calculation(s_1hz, ef):
    def band(a, b):
        if ef == 1.0:
            return s_1hz * math.log(b / a)
        return s_1hz * (b ** (1 - ef) - a ** (1 - ef)) / (1 - ef)
    fitted, fitted_ef = measure.flicker_fit(band(1e4, 1e5), band(1e5, 1e6), 1e4)
    assert fitted_ef == pytest.approx(ef, abs=1e-9)
    assert fitted == pytest.approx(s_1hz, rel=1e-9)


def test_flicker_fit_refuses_one_empty_decade():
    for low, high in ((1e-12, 0.0), (0.0, 1e-12)):
        with pytest.raises(measure.MeasureError, match="two decades"):
            measure.flicker_fit(low, high, 1e4)


# ---------------------------------------------------------------------------------------------
# Summaries written by hand: one MOS with thermal and 1/f shares, one resistor

def summary(total_v, thermal_v, flicker_v, resistor_v=0.0):
    device_v = math.hypot(thermal_v, flicker_v)
    return (f"onoise_total = {total_v:.10e}\n"
            f"onoise_total.m.x1.mnfet = {device_v:.10e}\n"
            f"onoise_total.m.x1.mnfet.1overf = {flicker_v:.10e}\n"
            f"onoise_total.m.x1.mnfet.id = {thermal_v:.10e}\n"
            f"onoise_total_r.r1 = {resistor_v:.10e}\n"
            f"onoise_total_r.r1_1overf = 0.0000000000e+00\n"
            f"onoise_total_r.r1_thermal = {resistor_v:.10e}\n"
            f"inoise_total = 1.0\n")


def write_folder(folder, run_log=RUN_LOG, **files):
    """A run folder whose phase-1 charge has 3 and 4 (white, 1/f) and phase 2 has 5 and 12."""
    texts = {"phase1": summary(math.hypot(3e-4, 4e-4, 1e-5), 3e-4, 4e-4, 1e-5),
             "flicker_low": summary(2e-6, 0.0, 2e-6),
             "flicker_high": summary(2e-6 * 10 ** -0.05, 0.0, 2e-6 * 10 ** -0.05),
             "phase2": summary(13e-4, 5e-4, 12e-4)}
    texts.update(files)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.log").write_text(run_log)
    for key, name in measure.NOISE_FILES.items():
        if texts.get(key) is not None:
            (folder / name).write_text(texts[key])
    return folder


def test_handmade_summaries_give_the_hand_figures(tmp_path):
    figures = measure.noise_figures(write_folder(tmp_path / "run"))
    # phase 1: (3e-4 V and 10 uV of resistor, white) over C1/1pF = 2; phase 2: 5e-4 V over 10
    assert figures["noise_phase1_uv"] == pytest.approx(math.hypot(300, 10) / 2, rel=1e-9)
    assert figures["noise_phase2_uv"] == pytest.approx(50.0, rel=1e-9)
    # the 1/f power falls by 10^-0.1 a decade, 10^(1 - ef): ef = 1.1. Over 10 to 100 kHz
    # S f^-1.1 integrates to S (1e5^-0.1 - 1e4^-0.1)/(-0.1), and the input sees it over C1^2 = 4
    assert figures["flicker_ef"] == pytest.approx(1.1, abs=1e-9)
    s_1hz = (2e-6) ** 2 / ((1e5 ** -0.1 - 1e4 ** -0.1) / -0.1) / 4
    assert figures["flicker_1hz_v2_hz"] == pytest.approx(s_1hz, rel=1e-9)
    flicker_v2 = dcs.residual_power(lambda f: s_1hz / f ** 1.1, 0.5e-6, dcs.FLICKER_LOW_HZ, 2e6)
    assert figures["noise_flicker_uv"] == pytest.approx(math.sqrt(flicker_v2) * 1e6, rel=1e-9)


def test_a_missing_file_fails(tmp_path):
    folder = write_folder(tmp_path / "run", phase2=None)
    with pytest.raises(measure.MeasureError, match="noise_phase2.txt: missing"):
        measure.noise_figures(folder)


@pytest.mark.parametrize("name", ["c1_ff", "gain_ideal", "rate_hz", "flicker_low_hz"])
def test_a_missing_or_zero_figure_of_the_run_log_fails(tmp_path, name):
    lines = [line for line in RUN_LOG.splitlines() if not line.startswith(name)]
    with pytest.raises(measure.MeasureError, match=f"no {name}"):
        measure.noise_figures(write_folder(tmp_path / "missing", "\n".join(lines) + "\n"))
    zero = "\n".join(line if not line.startswith(name) else f"{name} = 0"
                     for line in RUN_LOG.splitlines()) + "\n"
    with pytest.raises(measure.MeasureError, match="not positive"):
        measure.noise_figures(write_folder(tmp_path / "zero", zero))


@pytest.mark.parametrize("line, match", [
    ("onoise_total.m.x2.mnfet = abc\n", "is not a number"),
    ("onoise_total.m.x2.mnfet = 1.0 2.0\n", "unparsed line"),
    ("onoise_total.m.x2.mnfet = -1.0\n", "onoise_total.m.x2.mnfet"),
])
def test_a_garbled_line_fails(tmp_path, line, match):
    folder = write_folder(tmp_path / "run", phase1=summary(5e-4, 3e-4, 4e-4) + line)
    with pytest.raises(measure.MeasureError, match=match):
        measure.noise_figures(folder)


def test_a_summary_without_its_total_fails(tmp_path):
    text = "".join(line + "\n" for line in summary(5e-4, 3e-4, 4e-4).splitlines()
                   if not line.startswith("onoise_total ="))
    with pytest.raises(measure.MeasureError, match="no onoise_total"):
        measure.noise_figures(write_folder(tmp_path / "run", phase2=text))


@pytest.mark.parametrize("excess, fails", [(0.5e-4, False), (1.5e-4, True),
                                           (-0.5e-4, False), (-1.5e-4, True)])
def test_sources_must_add_up_to_the_total(tmp_path, excess, fails):
    # the total's power off the sources' by just inside and just past 1e-4 of it, both ways
    total_v = 5e-4 * math.sqrt(1 + excess)
    folder = write_folder(tmp_path / "run", phase2=summary(total_v, 3e-4, 4e-4))
    if fails:
        with pytest.raises(measure.MeasureError, match="add up to"):
            measure.noise_figures(folder)
    else:
        measure.noise_figures(folder)
