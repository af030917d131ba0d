"""Appendix A's power transfer, a discrete-time run of its operation and a trnoise bench."""
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import signal

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from celvo import spice  # noqa: E402
from celvo.reference import dcs  # noqa: E402

BENCH = ROOT / "designs" / "scia" / "benches" / "dcs_trnoise.sp"
EPS = np.finfo(float).eps

# every statistical check allows four standard deviations of its estimate
SIGMAS = 4.0

# discrete-time runs: scia's period, 32 grid points a period, 2^16 periods, 256 averages
TS_S = 500e-9
POINTS = 32
PERIODS = 2 ** 16
SEGMENTS = 256
SEED = 11
# the trnoise bench's density, 2 NA^2 NT + NAMP^2/(pi f) of NA 0.1 V, NT 31.25 ns and NAMP 20 mV
DENSITY = dcs.Density(white_v2_hz=6.25e-10, flicker_v2=0.02 ** 2 / math.pi)
BAND_HZ = 0.45 / TS_S
# without the band limit the source runs up to the Nyquist frequency of y's grid
FULL_BAND_HZ = POINTS / 4 / TS_S

# power correlation of Hann-windowed bins one and two apart, |2/3|^2 and |1/6|^2
HANN_NEIGHBOURS = (4 / 9, 1 / 36)


def run_command(*words):
    return subprocess.run([sys.executable, "-m", "celvo", "analyse", "dcs", *words], cwd=ROOT,
                          capture_output=True, text=True)


# ---------------------------------------------------------------------------------------------
# Power transfer

def test_h_at_pi():
    # sinc(pi/2) = 2/pi and cos(pi) = -1, so H = 1 + 4/pi^2 + 4/pi = 2.678524
    assert dcs.power_transfer(math.pi) == pytest.approx(1 + 4 / math.pi ** 2 + 4 / math.pi,
                                                        rel=1e-14)
    assert round(dcs.power_transfer(math.pi), 4) == 2.6785


def test_h_vanishes_as_x_squared():
    # with a = sinc(x/2) = 1 - x^2/24 + x^4/1920, a^2 = 1 - x^2/12 + x^4/360 and
    # a cos x = 1 - 13 x^2/24 + 121 x^4/1920, so H = 1 + a^2 - 2 a cos x = x^2 - 71 x^4/576 + ...,
    # the next term 31 x^6/4608; the leading x^2 is y = s(t) - s(t - Ts) of the mean age Ts
    assert dcs.power_transfer(0.0) == 0.0
    for x in [1e-4, 1e-3, 1e-2, 0.1]:
        rounding = 4 * EPS / x ** 2
        assert abs(dcs.power_transfer(x) / x ** 2 - 1) <= 71 * x ** 2 / 576 + rounding
    for x in [0.01, 0.03, 0.1, 0.3]:
        series = x ** 2 - 71 * x ** 4 / 576
        assert abs(dcs.power_transfer(x) - series) <= 31 * x ** 6 / 4608 + 4 * EPS


def test_h_tends_to_one():
    # |sinc(x/2)| <= 2/x, so |H - 1| = |sinc^2 - 2 cos x sinc| <= 4/x^2 + 4/x
    for x in [1e2, 1e3, 1e4, 1e5]:
        assert abs(dcs.power_transfer(x) - 1) <= 4 / x ** 2 + 4 / x
    x = np.linspace(19, 20, 101)
    assert np.all(np.abs(dcs.power_transfer(x) - 1) <= 4 / x ** 2 + 4 / x)


def test_h_is_even():
    # Y/S = 1 - sinc(x/2) e^(-jx) turns into its conjugate with x, so |Y/S|^2 is even
    x = np.linspace(0, 20, 2001)
    assert np.array_equal(dcs.power_transfer(-x), dcs.power_transfer(x))
    direct = np.abs(1 - np.sinc(x / (2 * np.pi)) * np.exp(-1j * x)) ** 2
    assert np.allclose(dcs.power_transfer(x), direct, rtol=0, atol=16 * EPS)


@pytest.mark.parametrize("text", ["-1", "-1e-9", "abc", "1.2.3", "", "nan", "inf", "-inf"])
def test_wts_argument_refused(text):
    with pytest.raises(dcs.DcsError):
        dcs.wts_argument(text)


@pytest.mark.parametrize("value", ["abc", float("nan"), float("inf"), None])
def test_power_transfer_refuses_garbled(value):
    with pytest.raises(dcs.DcsError):
        dcs.power_transfer(value)


def test_command_prints_h():
    # the figure of test_h_at_pi, printed to six digits
    result = run_command("--wts", repr(math.pi))
    assert result.returncode == 0, result.stderr
    assert result.stdout == "h = 2.67852\n"
    assert run_command("--wts", "0").stdout == "h = 0\n"


@pytest.mark.parametrize("text", ["-1", "-0.5", "abc", "nan", "inf"])
def test_command_refuses(text):
    result = run_command("--wts", text)
    assert result.returncode == 2
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1 and result.stderr.startswith("celvo: ")


# ---------------------------------------------------------------------------------------------
# Residual power

def test_residual_power_at_low_frequency():
    # H = (2 pi f Ts)^2 (1 - 71 (2 pi f Ts)^2/576) below f = 1 kHz, 2 pi f Ts < 3.2e-3, so
    # W H integrates to W (2 pi Ts)^2 (fh^3 - fl^3)/3 and K/f H to K (2 pi Ts)^2 (fh^2 - fl^2)/2,
    # both within 71 (3.2e-3)^2/576 = 1.3e-6
    low_hz, high_hz = 1.0, 1e3
    white = dcs.residual_power(dcs.Density(1e-16, 0.0), TS_S, low_hz, high_hz)
    flicker = dcs.residual_power(dcs.Density(0.0, 1e-12), TS_S, low_hz, high_hz)
    scale = (2 * math.pi * TS_S) ** 2
    assert white == pytest.approx(1e-16 * scale * (high_hz ** 3 - low_hz ** 3) / 3, rel=2e-6)
    assert flicker == pytest.approx(1e-12 * scale * (high_hz ** 2 - low_hz ** 2) / 2, rel=2e-6)


def test_residual_power_of_white_noise_over_many_periods():
    # from u = f Ts = 10 to 1010, H - 1 = sinc^2 + (sin(pi u) - sin(3 pi u))/(pi u), which
    # integrates to at most fs/(10 pi^2) + (2/(10 pi) + 2/(30 pi)) fs/pi = 0.037 fs, so the white
    # integral is W 1000 fs within 4e-5
    fs_hz = 1 / TS_S
    power = dcs.residual_power(dcs.Density(1.0, 0.0), TS_S, 10 * fs_hz, 1010 * fs_hz)
    assert power == pytest.approx(1000 * fs_hz, rel=4e-5)


@pytest.mark.parametrize("ts_s, low_hz, high_hz", [(0, 1, 2), (-1e-6, 1, 2), (1e-6, 0, 2),
                                                   (1e-6, 2, 1), (1e-6, 1, "x"), ("x", 1, 2)])
def test_residual_power_refuses_bad_band(ts_s, low_hz, high_hz):
    with pytest.raises(dcs.DcsError):
        dcs.residual_power(DENSITY, ts_s, low_hz, high_hz)


@pytest.mark.parametrize("white, flicker", [(-1.0, 0.0), (0.0, -1.0), ("x", 0.0),
                                            (float("nan"), 0.0)])
def test_density_refuses_bad_terms(white, flicker):
    with pytest.raises(dcs.DcsError):
        dcs.Density(white, flicker)


# ---------------------------------------------------------------------------------------------
# Density of trrandom's held value

def test_trrandom_density_at_half_the_rate():
    # a value held for TS has the hold's sinc^2: at f = 1/(2 TS) that is (2/pi)^2 = 0.405
    sigma_v, ts_s = 3e-3, 40e-9
    density = dcs.trrandom_density(sigma_v, ts_s)
    white_v2_hz = 2 * ts_s * sigma_v ** 2
    assert density(0.0) == pytest.approx(white_v2_hz, rel=1e-12, abs=0)
    assert density(0.5 / ts_s) == pytest.approx(white_v2_hz * (2 / math.pi) ** 2, rel=1e-12, abs=0)
    assert density(1 / ts_s) == pytest.approx(0, abs=1e-12 * white_v2_hz)


def test_trrandom_density_holds_the_variance():
    # Parseval: the one-sided density integrates to SIGMA^2. The sinc^2 tail beyond 2000/TS
    # holds 1/(2000 pi^2) of the power, under 1e-4, and 64 points a lobe integrate it closely.
    sigma_v, ts_s = 3e-3, 40e-9
    f_hz = np.linspace(0, 2000 / ts_s, 2000 * 64 + 1)
    power_v2 = np.trapezoid(dcs.trrandom_density(sigma_v, ts_s)(f_hz), f_hz)
    assert power_v2 == pytest.approx(sigma_v ** 2, rel=2e-4, abs=0)


# ---------------------------------------------------------------------------------------------
# Discrete-time run

class Run:
    """One record of the source and of y, with the transforms the checks read."""

    def __init__(self, band_hz, seed):
        rng = np.random.default_rng(seed)
        source = dcs.source_record(DENSITY, TS_S, PERIODS, POINTS, band_hz, rng)
        self.y = dcs.double_sample(source, POINTS)
        self.step_s = 2 * TS_S / POINTS
        self.count = self.y.size
        self.record_s = self.count * self.step_s
        self.f_hz = np.fft.rfftfreq(self.count, self.step_s)
        self.df_hz = 1 / self.record_s
        # the source on y's grid, periodogram in V^2/Hz
        self.source = source[1::2]
        self.source_density = self.periodogram(self.source)
        self.y_density = self.periodogram(self.y)

    def periodogram(self, record):
        return 2 * np.abs(np.fft.rfft(record)) ** 2 / self.count ** 2 / self.df_hz

    def in_band(self, high_hz):
        return (self.f_hz >= self.df_hz) & (self.f_hz <= high_hz)


@pytest.fixture(scope="module")
def limited():
    return Run(BAND_HZ, SEED)


@pytest.fixture(scope="module")
def unlimited():
    return Run(FULL_BAND_HZ, SEED + 1)


def welch(run, record=None):
    """Welch estimate of the density of y (or RECORD), SEGMENTS Hann segments without overlap."""
    return signal.welch(run.y if record is None else record, fs=1 / run.step_s, window="hann",
                        nperseg=run.count // SEGMENTS, noverlap=0, detrend=False)


def welch_sigma(m):
    """Relative deviation of the mean of m neighbouring bins of welch()."""
    variance = m + 2 * (m - 1) * HANN_NEIGHBOURS[0] + 2 * max(m - 2, 0) * HANN_NEIGHBOURS[1]
    return math.sqrt(variance / (SEGMENTS * m ** 2))


def octaves(first, last):
    """Bin ranges [k, 2k) from FIRST, the last one cut at LAST."""
    edges = []
    k = first
    while k < last:
        edges.append((k, min(2 * k, last)))
        k *= 2
    return edges


def test_source_follows_its_density(limited):
    # every bin of the record is exponential about S(f) df, so the mean of P/S over m bins has a
    # relative deviation of 1/sqrt(m); octaves from 16 bins, since the 30 Hz to 490 Hz below them
    # carry 1e-6 of the integral of S H
    inside = limited.in_band(BAND_HZ)
    ratio = limited.source_density[inside] / DENSITY(limited.f_hz[inside])
    outside = limited.source_density[~inside][1:]
    assert np.all(outside < 1e-20 * limited.source_density[inside].max())
    for first, last in octaves(16, ratio.size + 1):
        m = last - first
        assert ratio[first - 1:last - 1].mean() == pytest.approx(1, abs=SIGMAS / math.sqrt(m))


def test_y_density_follows_s_times_h(limited):
    # Welch with 256 Hann segments: a bin is chi-square of 512 degrees about S H, and the mean of
    # m neighbouring bins has a relative variance of (m + 2 (m - 1) 4/9 + 2 (m - 2)/36)/(256 m^2);
    # bins 4 up to two below the band edge, clear of the density's kink at 0 Hz and of the edge
    f_hz, estimate = welch(limited)
    model = DENSITY(f_hz[1:]) * dcs.power_transfer(2 * np.pi * f_hz[1:] * TS_S)
    ratio = np.r_[np.nan, estimate[1:] / model]
    edge = int(BAND_HZ / f_hz[1])
    for first, last in octaves(4, edge - 1):
        sigma = welch_sigma(last - first)
        assert ratio[first:last].mean() == pytest.approx(1, abs=SIGMAS * sigma), (first, last)


def test_y_power_in_band(limited):
    # inside the band each bin of y is S H df times an exponential, since no image reaches below
    # fs - 0.45 fs; the sum over the record's bins has a relative deviation of
    # sqrt(sum (S H df)^2)/sum (S H df), 0.7 % for these 29 491 bins
    inside = limited.in_band(BAND_HZ)
    power_v2 = np.sum(limited.y_density[inside]) * limited.df_hz
    expected_v2 = dcs.residual_power(DENSITY, TS_S, limited.df_hz, BAND_HZ)
    bins = DENSITY(limited.f_hz[inside]) * dcs.power_transfer(
        2 * np.pi * limited.f_hz[inside] * TS_S) * limited.df_hz
    sigma = math.sqrt(np.sum(bins ** 2)) / np.sum(bins)
    assert power_v2 == pytest.approx(expected_v2, rel=SIGMAS * sigma)


def test_aliased_terms_without_band_limit(unlimited):
    # with the source up to 8 fs, every image f - n fs of the source inside its band adds
    # sinc^2(pi f Ts) S to y's density, the sum the appendix drops; the in-band power must match
    # the integral of S H plus that sum, with the count rule of test_y_power_in_band
    inside = unlimited.in_band(BAND_HZ)
    power_v2 = np.sum(unlimited.y_density[inside]) * unlimited.df_hz
    band = (unlimited.df_hz, FULL_BAND_HZ)
    residual_v2 = dcs.residual_power(DENSITY, TS_S, unlimited.df_hz, BAND_HZ)
    aliased_v2 = dcs.aliased_power(DENSITY, TS_S, unlimited.df_hz, BAND_HZ, band)
    f_hz = unlimited.f_hz[inside]
    bins = (DENSITY(f_hz) * dcs.power_transfer(2 * np.pi * f_hz * TS_S)
            + dcs.aliased_density(DENSITY, TS_S, f_hz, band)) * unlimited.df_hz
    sigma = math.sqrt(np.sum(bins ** 2)) / np.sum(bins)
    assert power_v2 == pytest.approx(residual_v2 + aliased_v2, rel=SIGMAS * sigma)
    assert power_v2 != pytest.approx(residual_v2, rel=SIGMAS * sigma)


# ---------------------------------------------------------------------------------------------
# ngspice trnoise bench

SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def deck_params(text):
    """The deck's plain `.param name = number` lines, SI suffixes read."""
    params = {}
    for name, number, suffix in re.findall(r"^\.param (\w+) = ([-+.\deE]+)([a-z]*)$", text,
                                           re.M | re.I):
        params[name] = float(number) * SI.get(suffix.lower(), 1.0)
    return params


def bench_expectation(text, source=None):
    """Integral of S_tr |F|^4 H for the deck TEXT and the relative deviation of its estimate."""
    p = deck_params(text)
    source = source or dcs.trnoise_density(p["na"], p["nt"], p["namp"])
    span_s = p["periods"] * p["ts"]

    def output(f_hz):
        return source(f_hz) / (1 + (f_hz / p["fc"]) ** 10) ** 2

    high_hz = 20 * p["fc"]
    expected_v2 = dcs.residual_power(output, p["ts"], 1 / span_s, high_hz)
    f_hz = np.linspace(1 / span_s, high_hz, 400_001)
    density = output(f_hz) * dcs.power_transfer(2 * np.pi * f_hz * p["ts"])
    sigma = math.sqrt(np.trapezoid(density ** 2, f_hz) / span_s) / expected_v2
    return expected_v2, sigma


def white_variant(text):
    """The bench with trrandom in place of trnoise: white only, and repeatable under its seed."""
    line = "Vn n 0 dc 0 trnoise({na} {nt} 1 {namp})"
    assert line in text, "the bench's source line changed"
    return text.replace(line, ".options seed=11\nVn n 0 dc 0 trrandom(2 {nt} 0 {na} 0)")


def test_trrandom_bench_against_integral(tmp_path):
    # The gate of the ngspice check. trrandom repeats under .options seed, so this run gives
    # the same figure every time. Its source is NA held for each NT, 2 NA^2 NT sinc^2(f NT),
    # and the bench is otherwise the trnoise one, so the expectation follows as below.
    p = deck_params(BENCH.read_text())
    text = white_variant(BENCH.read_text())
    expected_v2, sigma = bench_expectation(text, dcs.trrandom_density(p["na"], p["nt"]))
    figures = spice.run(text, tmp_path, "tt", expect=["y_var_v2"])
    print(f"trrandom: y_var {figures['y_var_v2']:.4g} V^2, expected {expected_v2:.4g} V^2, "
          f"{(figures['y_var_v2'] / expected_v2 - 1) / sigma:+.2f} sigma")
    assert figures["y_var_v2"] == pytest.approx(expected_v2, rel=SIGMAS * sigma)


def test_trnoise_bench_score(tmp_path):
    # y_var_v2 is the integral of P = S_tr |F|^4 H over the band from 1/T, with S_tr the trnoise
    # density and |F|^2 = 1/(1 + (f/fc)^10) of each ladder, cut at 20 fc where |F|^4 is 1e-26;
    # over a span T its relative variance is int P^2 df/(T (int P df)^2), 2.0 % for 12 000 periods.
    # ngspice 45's trnoise ignores every seed, so each run is a new draw: its deviation is
    # printed as a score and only a run that fails or prints no variance fails here.
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice not found on PATH")
    text = BENCH.read_text()
    expected_v2, sigma = bench_expectation(text)
    figures = spice.run(text, tmp_path, "tt", expect=["y_var_v2"])
    score = (figures["y_var_v2"] / expected_v2 - 1) / sigma
    print(f"trnoise score: y_var {figures['y_var_v2']:.4g} V^2, expected {expected_v2:.4g} V^2, "
          f"{score:+.2f} sigma (tolerance of a gate would be {SIGMAS:g} sigma)")
    assert figures["y_var_v2"] > 0
