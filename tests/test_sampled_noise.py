"""The closed forms of phase 1's noise that sympy derives, against quad, kT/C and the follower.

celvo/equations/sampled_noise.py is written by celvo/equations/derive_sampled_noise.py, which
takes about 90 s, so these tests read what it wrote: that it is the generator's own
output (its digest), that its functions and its printed forms agree, that the budget's page
prints those forms, and that the forms give what scipy's quad gives for the integral of the
network's |H|^2 and what a hand calculation gives in the limits of a first-order network.
"""
import hashlib
import math
import sys
from pathlib import Path

import numpy as np
import pytest
import sympy as sp
from scipy import integrate

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from celvo.equations import derive_sampled_noise as derive  # noqa: E402
from celvo.equations import noise, sampled_noise  # noqa: E402

BOLTZMANN = 1.380649e-23
# the budget's figures of phase 1 at ss_hot (commit dcc8955), then a slow and a fast ota
POINTS = {
    "ss_hot": dict(g_m=5.32e-4, C_L=1.37e-12, C_3=0.229e-12, C_p=0.269e-12, C_1=2.29e-12,
                   C_b=0.1e-12, R_fb=4.57e3, R_in=2.16e3),
    "slow_ota": dict(g_m=1e-5, C_L=1e-12, C_3=0.2e-12, C_p=0.3e-12, C_1=2e-12, C_b=0.05e-12,
                     R_fb=10e3, R_in=5e3),
    "fast_ota": dict(g_m=1e-2, C_L=3e-12, C_3=0.1e-12, C_p=0.1e-12, C_1=1e-12, C_b=0.2e-12,
                     R_fb=1e3, R_in=1e3),
}
FUNCTIONS = {"ota": sampled_noise.ota_per_density, "sw_fb": sampled_noise.sw_fb_per_density,
             "sw_in": sampled_noise.sw_in_per_density}


def call(name, point):
    return FUNCTIONS[name](*(point[str(a)] for a in derive.ARGUMENTS))


def test_the_module_is_the_generators_output():
    digest = hashlib.sha256(Path(derive.__file__).read_bytes()).hexdigest()
    assert sampled_noise.GENERATOR_SHA256 == digest, \
        "the generator changed: run python3 -m celvo.equations.derive_sampled_noise"


@pytest.mark.parametrize("point", list(POINTS))
@pytest.mark.parametrize("name", list(FUNCTIONS))
def test_functions_agree_with_the_printed_forms(name, point):
    symbols = {str(a): a for a in derive.ARGUMENTS}
    numerator = sp.sympify(sampled_noise.NUMERATORS[name], locals=symbols)
    denominator = sp.sympify(sampled_noise.DENOMINATOR, locals=symbols)
    values = {symbols[k]: v for k, v in POINTS[point].items()}
    printed = float((numerator / (4 * derive.C_1 ** 2 * denominator)).subs(values))
    assert call(name, POINTS[point]) == pytest.approx(printed, rel=1e-12)


def test_the_page_prints_the_forms():
    page = derive.PAGE.read_text()
    block = derive.page_block(sampled_noise.DENOMINATOR, sampled_noise.NUMERATORS,
                              sampled_noise.LIMITS)
    assert block in page


def quad_per_density(name, point):
    """c (jwM + G)^-1 b, its |.|^2 integrated over f from 0 to infinity by quad."""
    p = {k: float(v) for k, v in point.items()}
    caps = np.array([[p["C_L"] + p["C_3"], -p["C_3"], 0],
                     [-p["C_3"], p["C_p"] + p["C_3"] + p["C_1"], -p["C_1"]],
                     [0, -p["C_1"], p["C_1"] + p["C_b"]]])
    conductances = np.array([[1 / p["R_fb"], p["g_m"] - 1 / p["R_fb"], 0],
                             [-1 / p["R_fb"], 1 / p["R_fb"], 0],
                             [0, 0, 1 / p["R_in"]]])
    column = {"ota": [-p["g_m"], 0, 0], "sw_fb": [-1, 1, 0], "sw_in": [0, 0, 1]}[name]
    charge = np.array([-p["C_3"], p["C_1"] + p["C_3"] + p["C_p"], -p["C_1"]]) / p["C_1"]

    def power(f_hz):
        h = charge @ np.linalg.solve(2j * math.pi * f_hz * caps + conductances, column)
        return abs(h) ** 2

    # the poles lie between kHz and tens of GHz: a decade at a time in ln f from 1 mHz to
    # 1e17 Hz, flat below and falling as 1/f^2 above
    low_hz, high_hz = 1e-3, 1e17
    total = power(low_hz) * low_hz + power(high_hz) * high_hz
    for k in range(-3, 17):
        total += integrate.quad(lambda u: power(math.exp(u)) * math.exp(u), k * math.log(10),
                                (k + 1) * math.log(10), epsabs=0, epsrel=1e-12, limit=200)[0]
    return total


@pytest.mark.parametrize("point", list(POINTS))
@pytest.mark.parametrize("name", list(FUNCTIONS))
def test_closed_form_against_quad(name, point):
    closed = call(name, POINTS[point])
    numeric = quad_per_density(name, POINTS[point])
    print(f"{name} at {point}: closed form {closed:.6e}, quad {numeric:.6e}")
    assert closed == pytest.approx(numeric, rel=1e-6)


@pytest.mark.parametrize("temp_k", [300.15, 398.15])
def test_input_switch_leaves_ktc_behind_a_held_summing_node(temp_k):
    # a very fast ota and S_fb nearly a short hold the summing node: kT/(C1 + Cb) a side
    point = dict(POINTS["ss_hot"], g_m=1e3, R_fb=1e-3)
    four_kt = 4 * BOLTZMANN * temp_k
    variance = four_kt / point["R_in"] * call("sw_in", point)
    assert variance == pytest.approx(BOLTZMANN * temp_k / (point["C_1"] + point["C_b"]),
                                     rel=1e-4)


def test_ota_share_is_the_follower_with_ideal_switches():
    # S g_m/(4 (C_L + C_p + C_1)) on the summing node, referred by ((C_1 + C_p)/C_1)^2
    point = dict(POINTS["ss_hot"], R_fb=1e-3, R_in=1e-3)
    c_total = point["C_L"] + point["C_p"] + point["C_1"]
    referral = ((point["C_1"] + point["C_p"]) / point["C_1"]) ** 2
    hand = noise.follower_v2(1.0, point["g_m"], c_total) * referral
    assert call("ota", point) == pytest.approx(hand, rel=1e-4)


def test_switches_quieten_the_ota_share():
    # resistance in series with the summing node narrows the follower's band at the charge
    ideal = dict(POINTS["ss_hot"], R_fb=1e-3, R_in=1e-3)
    assert call("ota", POINTS["ss_hot"]) < call("ota", ideal)
