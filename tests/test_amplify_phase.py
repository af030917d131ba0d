"""The phase-2 network of the budget against closed forms and a numerical noise integral."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import integrate

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from celvo.equations.settling import AmplifyPhase, NetworkError  # noqa: E402

BOLTZMANN = 1.380649e-23
# one half of scia at ss_hot, near the budget's values
HALF = dict(gm_s=5.3e-4, open_loop_gain=4800.0, p2_hz=6e8, c_out_f=1.37e-12, c1_f=2.29e-12,
            c3_f=0.229e-12, cp_f=0.27e-12, c_bottom_f=0.11e-12, r_bottom_ohm=600.0)


def single_pole(**change):
    """A network whose folding pole and S3 are out of the way."""
    values = dict(HALF, p2_hz=1e13, r_bottom_ohm=1e-3, c_bottom_f=0.0, **change)
    return AmplifyPhase(**values)


def test_single_pole_settles_as_the_closed_form():
    network = single_pole()
    c1, c3, cp, co = (HALF[k] for k in ("c1_f", "c3_f", "cp_f", "c_out_f"))
    total = c1 + c3 + cp
    beta = c3 / total
    # tau = (Co + C3 (C1 + Cp)/(C1 + C3 + Cp)) / (gm beta), the static gain 1/(1 + 1/(A beta))
    tau_s = (co + c3 * (c1 + cp) / total) / (HALF["gm_s"] * beta)
    static = 1 / (1 + 1 / (HALF["open_loop_gain"] * beta))
    assert network.static() == pytest.approx(static, rel=1e-12)
    assert network.time_constant_s() == pytest.approx(tau_s, rel=0.01)
    for t_s in (50e-9, 240e-9):
        # the output starts from the jump that C3 couples in; past a few tau only the pole is left
        assert 1 - network.output(t_s) / static == pytest.approx(
            math.exp(-t_s / tau_s), rel=0.05)


def test_s3_resistance_slows_the_loop_by_about_r_c1():
    # a resistance in series with C1 adds about R C1 (C1 + Cp)/(C1 + C3 + Cp) to tau
    plain = single_pole().time_constant_s()
    r_ohm = 2000.0
    slowed = AmplifyPhase(**dict(HALF, p2_hz=1e13, c_bottom_f=0.0,
                                 r_bottom_ohm=r_ohm)).time_constant_s()
    c1, c3, cp = (HALF[k] for k in ("c1_f", "c3_f", "cp_f"))
    added_s = r_ohm * c1 * (c1 + cp) / (c1 + c3 + cp)
    assert slowed - plain == pytest.approx(added_s, rel=0.25)


def test_longer_phase_leaves_less_error():
    network = AmplifyPhase(**HALF)
    errors = [1 - network.output(t) / network.static() for t in (100e-9, 200e-9, 400e-9)]
    assert errors[0] > errors[1] > errors[2] > 0


def test_settle_time_brackets_the_tolerance():
    network = single_pole()
    settle_s = network.settle_s(1e-3)
    tau_s = network.time_constant_s()
    assert 5 * tau_s < settle_s < 8 * tau_s


def test_noise_of_the_lyapunov_equation_against_quad():
    network = AmplifyPhase(**HALF)
    density = 4 * BOLTZMANN * 398.15 / HALF["r_bottom_ohm"]
    lyapunov = network.output_noise_v2(2, density)
    b = np.zeros(4)
    b[:3] = np.linalg.inv(network.caps)[:, 2]

    def power(f_hz):
        x = np.linalg.solve(2j * math.pi * f_hz * np.eye(4) - network.a, b)
        return abs(x[0]) ** 2 * density

    edges = np.logspace(0, 12, 49)
    total = sum(integrate.quad(power, lo, hi, limit=200)[0] for lo, hi in zip(edges[:-1], edges[1:]))
    assert lyapunov == pytest.approx(total, rel=0.01)


def test_noise_behind_a_fast_loop_is_kt_over_c():
    # a loop far faster than S3's R (C1 + Cb) holds the summing node still, so the bottom node
    # carries kT/(C1 + Cb) and the output C1/C3 times it
    network = AmplifyPhase(**dict(HALF, gm_s=1.0, p2_hz=1e14))
    temp_k = 300.0
    density = 4 * BOLTZMANN * temp_k / HALF["r_bottom_ohm"]
    c1, c3, cb = (HALF[k] for k in ("c1_f", "c3_f", "c_bottom_f"))
    expected_v2 = (c1 / c3) ** 2 * BOLTZMANN * temp_k / (c1 + cb)
    assert network.output_noise_v2(2, density) == pytest.approx(expected_v2, rel=0.03)


@pytest.mark.parametrize("name, value", [("gm_s", 0.0), ("c1_f", -1e-12), ("r_bottom_ohm", 0.0),
                                         ("cp_f", -1e-15), ("p2_hz", math.nan),
                                         ("open_loop_gain", "4800")])
def test_bad_values_are_refused(name, value):
    with pytest.raises(NetworkError, match=name):
        AmplifyPhase(**dict(HALF, **{name: value}))
