"""The figures of the ota bench decks against paper calculations for behavioural ota stand-ins.

Each case wraps one subcircuit of tests/cases/ota_models.spice as `ota`, puts it after the title
line of the committed bench deck and runs ngspice in batch mode in a folder of its own. The
expected figures are computed below from the transfer functions of the stand-ins (formulas and
numbers also in the comments of the case file).
"""
import cmath
import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "designs" / "scia" / "benches"
MODELS = ROOT / "tests" / "cases" / "ota_models.spice"
PINS = "VDD VSS IBIAS VINP VINN VOUTP VOUTN VCMFB"


def run_bench(tmp_path, bench, case):
    """Run bench with subcircuit `case` as the ota (None: no ota); return the run and its figures."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice not found on PATH")
    title, rest = (BENCHES / f"{bench}.sp").read_text().split("\n", 1)
    ota = f"{MODELS.read_text()}.subckt ota {PINS}\nxcase {PINS} {case}\n.ends\n" if case else ""
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    (tmp_path / "deck.sp").write_text(f"{title}\n{ota}{rest}")
    r = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True,
                       text=True, timeout=120)
    figures = {k: float(v) for k, v in re.findall(r"^(\w+) = (\S+)$", r.stdout, re.M)}
    return r, figures


# --- ota_ac: T = A/(1 + A*H), H = 1/(1 + j*w*Rfb*Cfb), Rfb*Cfb = 1e9 s (the bench's DC path)
A0, F1, F2 = 5000.0, 16e3, 160e6


def t_ac(f, a0, poles):
    a = a0
    for fp in poles:
        a /= 1 + 1j * f / fp
    return a / (1 + a / (1 + 2j * math.pi * f * 1e9))


def ac_figures(a0, poles):
    """gain_db at 1 Hz; fu from |T| = 1 by bisection; pm = 180 - (phase(1 Hz) - phase(fu))."""
    lo, hi = 1.0, 10e9
    for _ in range(100):
        mid = math.sqrt(lo * hi)
        lo, hi = (mid, hi) if abs(t_ac(mid, a0, poles)) > 1 else (lo, mid)
    pm = 180 - math.degrees(cmath.phase(t_ac(1.0, a0, poles) / t_ac(lo, a0, poles)))
    return 20 * math.log10(abs(t_ac(1.0, a0, poles))), lo / 1e6, pm


@pytest.mark.parametrize("case, sign", [("ota_two_pole", 1), ("ota_two_pole_swapped", -1),
                                        ("ota_ringing", 1)])
def test_ac_two_pole(tmp_path, case, sign):
    poles = [F1, 32e6 if case == "ota_ringing" else F2]
    gain_db, gbw_mhz, pm_deg = ac_figures(sign * A0, poles)
    r, fig = run_bench(tmp_path, "ota_ac", case)
    assert fig["gain_db"] == pytest.approx(gain_db, abs=0.01), r.stdout
    assert fig["gbw_mhz"] == pytest.approx(gbw_mhz, rel=0.005)
    assert fig["pm_deg"] == pytest.approx(pm_deg, abs=0.3)
    assert fig["gain_edge_db"] == pytest.approx(gain_db, abs=0.01)
    # DC loop vod = A0*(vset - vod) (sign -1: vod = -A0*(vset - vod)), vset = 0.5 V
    assert fig["vod_edge_v"] == pytest.approx(0.5 * A0 / (A0 + sign), abs=2e-5)


def test_ac_gain_at_the_swing_edge(tmp_path):
    # vod = Vs*tanh(u/Vs), u = A0*vid: DC loop vod = Vs*tanh(A0*(0.5 - vod)/Vs), slope 1 - (vod/Vs)^2
    vs = 0.5 * math.sqrt(2)
    lo, hi = 0.0, 0.5
    for _ in range(100):
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if mid < vs * math.tanh(A0 * (0.5 - mid) / vs) else (lo, mid)
    slope = 1 - (lo / vs) ** 2
    gain_db = ac_figures(A0, [F1, F2])[0]
    edge_db = 20 * math.log10(abs(t_ac(1.0, A0 * slope, [F1, F2])))
    r, fig = run_bench(tmp_path, "ota_ac", "ota_gain_edge")
    assert fig["gain_db"] == pytest.approx(gain_db, abs=0.01), r.stdout
    assert fig["vod_edge_v"] == pytest.approx(lo, abs=2e-5)
    assert fig["gain_edge_db"] == pytest.approx(edge_db, abs=0.01)
    assert fig["gain_db"] - fig["gain_edge_db"] == pytest.approx(6.016, abs=0.01)


def test_ac_gain_below_unity_prints_no_gbw(tmp_path):
    r, fig = run_bench(tmp_path, "ota_ac", "ota_low_gain")
    assert fig["gain_db"] == pytest.approx(20 * math.log10(0.5), abs=0.01), r.stdout
    assert "gbw_mhz" not in fig and "pm_deg" not in fig
    assert "meas ac ugf_hz when gdb=0 fall=1 failed" in r.stdout + r.stderr
    assert fig["vod_edge_v"] == pytest.approx(0.5 * 0.5 / 1.5, abs=2e-5)


@pytest.mark.parametrize("bench", ["ota_ac", "ota_settle"])
def test_missing_ota_gives_no_figures(tmp_path, bench):
    r, fig = run_bench(tmp_path, bench, None)
    assert not fig, r.stdout
    assert r.returncode != 0 or "unknown subckt" in r.stdout + r.stderr


# --- ota_settle: vid = vs - vod, vs a 0.5 V step with a 0.1 ns ramp at t0 = 20 ns
def settle_error(t, lam, c, vf, tr=0.1e-9):
    """vfinal - vod at t >= tr after t0 for step response vf*(1 - Re(c*exp(lam*t))), ramp input."""
    return vf * (c * cmath.exp(lam * t) * (1 - cmath.exp(-lam * tr)) / (lam * tr)).real


def band_crossings(lam, c, vf, band=0.5e-3, dt=0.01e-9):
    """First entry into and last crossing of the band around vod at 399 ns, as the deck takes it."""
    vfin = vf - settle_error(379e-9, lam, c, vf)
    d = lambda t: abs(vf - settle_error(t, lam, c, vf) - vfin) - band
    ts = [0.1e-9 + i * dt for i in range(37890)]
    first = next(t for t in ts if d(t) < 0)
    lo = max(t for t in ts if d(t) > 0)
    hi = lo + dt
    for _ in range(50):
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if d(mid) > 0 else (lo, mid)
    return first, lo


def test_settle_one_pole(tmp_path):
    # A = 1000/(1 + s*R*C), R*C = 6.006 us: closed loop first order, tau = R*C/1001 = 6 ns
    a0, tau, tr = 1000.0, 1e3 * 6.006e-9 / 1001, 0.1e-9
    vf = 0.5 * a0 / (1 + a0)
    settle_ns = tau * math.log(vf * tau / tr * (math.exp(tr / tau) - 1) / 0.5e-3) * 1e9
    assert band_crossings(-1 / tau, 1, vf)[1] * 1e9 == pytest.approx(settle_ns, rel=1e-3)
    r, fig = run_bench(tmp_path, "ota_settle", "ota_one_pole")
    assert fig["vfinal_v"] == pytest.approx(vf, abs=2e-6), r.stdout
    assert fig["settle_ns"] == pytest.approx(settle_ns, rel=0.02)


def test_settle_ringing_reports_the_last_crossing(tmp_path):
    # A = A0/((1 + s/p1)(1 + s/p2)): closed loop wn^2 = p1*p2*(1 + A0), 2*zeta*wn = p1 + p2
    p1, p2 = 2 * math.pi * F1, 2 * math.pi * 32e6
    wn, sigma = math.sqrt(p1 * p2 * (1 + A0)), (p1 + p2) / 2
    wd = math.sqrt(wn ** 2 - sigma ** 2)
    vf = 0.5 * A0 / (1 + A0)
    first, last = band_crossings(complex(-sigma, wd), complex(1, -sigma / wd), vf)
    r, fig = run_bench(tmp_path, "ota_settle", "ota_ringing")
    assert fig["vfinal_v"] == pytest.approx(vf, abs=2e-5), r.stdout
    assert fig["settle_ns"] == pytest.approx(last * 1e9, rel=0.02)
    assert fig["settle_ns"] > 5 * first * 1e9
