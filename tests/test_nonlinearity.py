"""The port of the nonlinearity program against closed forms and a converged solve."""
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from celvo.reference.nonlinearity import (  # noqa: E402
    NonlinearityError, Params, converged_errors, listing_point, listing_table, solve_converged)

AV0S = [200.0 * 2 ** k for k in range(7)]
VOTS_V = [3.5 + 0.5 * n for n in range(40)]
# about the last place of GE in the listing's single precision (ulp of 10 is 9.5e-7, x 10 %)
AGREE_PCT = 1e-5
NO_PARASITICS = dict(cp1v0=0.0, cp3v0=0.0, cp10=0.0, cp30=0.0, cps=0.0)


def run_command(*words):
    return subprocess.run([sys.executable, "-m", "celvo", "analyse", "nonlinearity", *words],
                          cwd=ROOT, capture_output=True, text=True)


# ---------------------------------------------------------------------------------------------
# Listing's parameter set

def test_listing_table_shape():
    # loop 651 doubles Av0 from 200 seven times, loop 650 steps Vot from 3.5 V by 0.5 V forty
    # times, one row each
    rows = listing_table(Params())
    assert len(rows) == 7 * 40
    assert [row[0] for row in rows[::40]] == AV0S
    assert [row[1] for row in rows[:40]] == VOTS_V
    assert all(math.isfinite(row[2]) for row in rows)


def test_command_prints_table_then_figures():
    # one header, 280 rows, then the listing's first point (Av0 = 200, Vot = 3.5 V)
    result = run_command()
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    table, figures = lines[:281], lines[281:]
    assert len(table) == 281 and not any("=" in line for line in table)
    point = listing_point(Params(), 200, 3.5)
    assert figures == [f"gain_error_pct = {point.gain_error_pct:.6g}",
                       f"nonlinearity_pct_fs = {point.nonlinearity_pct_fs:.6g}"]


# ---------------------------------------------------------------------------------------------
# Parasitics and compression off

@pytest.mark.parametrize("e1_pct, e2_pct", [(0.047, -0.15), (1.0, -2.0)])
@pytest.mark.parametrize("av0", AV0S)
def test_linear_circuit_against_closed_form(av0, e1_pct, e2_pct):
    # Vcm = 0 and no parasitics, V3 = V2 + Vo/Av:
    #   node 3: C2 (V1 - V3) = C4 V3, so V1 = V3 (C2 + C4)/C2
    #   nodes 1 + 2: C2 (V1 - V3) = C3 (Vo - V2), so V2 = Vo (C3 - C4/Av)/(C3 + C4)
    #   node 2: -C1 V1 + (C1 + C3) V2 - C3 Vo = -C1 Vdm gives
    #   Vo/Vdm = C1 (C3 + C4) / [C3 C4 (1 + C1/C2) + (C1 C3 + C1 C4 + C3 C4 + C1 C3 C4/C2)/Av]
    # The ratio holds at every Vdm, so the nonlinearity is zero.
    params = Params(e1_pct=e1_pct, e2_pct=e2_pct, **NO_PARASITICS)
    c1, c2, c3, c4 = params.c1, params.c2, params.c3, params.c4
    gain_v_v = c1 * (c3 + c4) / (c3 * c4 * (1 + c1 / c2)
                                 + (c1 * c3 + c1 * c4 + c3 * c4 + c1 * c3 * c4 / c2) / av0)
    expected_pct = 100 * (gain_v_v - params.gain) / params.gain

    for errors in (listing_point(params, av0, math.inf), converged_errors(params, av0)):
        assert errors.nonlinearity_pct_fs == pytest.approx(0, abs=1e-10)
        assert errors.gain_error_pct == pytest.approx(expected_pct, rel=0, abs=1e-10)


# ---------------------------------------------------------------------------------------------
# Five passes against convergence

# Av0: last Vot (V) at which loop 555's two passes of Av leave the port more than AGREE_PCT off,
# and the figures at Vot = 3.5 V (port, converged)
TANH_APART = {
    200: (14.5, "-1.751537 % against -1.793325 %"),
    400: (9.0, "-1.080537 % against -1.089061 %"),
    800: (6.0, "-0.606263 % against -0.607655 %"),
    1600: (4.5, "-0.322131 % against -0.322325 %"),
    3200: (3.5, "-0.166185 % against -0.166209 %"),
}


def tanh_cases():
    for av0 in AV0S:
        for vot_v in VOTS_V:
            marks = []
            if av0 in TANH_APART and vot_v <= TANH_APART[av0][0]:
                last_v, figures = TANH_APART[av0]
                marks = [pytest.mark.xfail(strict=True, reason=(
                    f"Av0 {av0:g}: Av of loop 555 has not settled after two passes from Vot 3.5 "
                    f"to {last_v:g} V; at 3.5 V {figures}"))]
            yield pytest.param(av0, vot_v, marks=marks, id=f"{av0:g}-{vot_v:g}")


@pytest.mark.parametrize("av0, vot_v", list(tanh_cases()))
def test_tanh_only_against_converged(av0, vot_v):
    # Without parasitics loop 500 is linear and exact on its first pass, so the port differs
    # from the converged tanh only through loop 555's chord gain
    params = Params(**NO_PARASITICS)
    port = listing_point(params, av0, vot_v).nonlinearity_pct_fs
    converged = converged_errors(params, av0, vot_v).nonlinearity_pct_fs
    assert port == pytest.approx(converged, rel=0, abs=AGREE_PCT)


# (CP1v0, CP3v0): reason the five passes are apart, with the figures at Av0 200 and 12800
# (port, converged)
ROOT_APART = {
    (2.0, 0.0): "loop 500 has not converged in five passes; 0.000470 % against 0.000602 %, "
                "0.000545 % against 0.000696 %",
    (4.0, 0.0): "loop 500 has not converged in five passes; -0.002122 % against 0.000616 %, "
                "-0.002446 % against 0.000713 %",
    (0.25, 0.25): "V33 stays at its first guess; 0.029897 % against 0.001771 %, "
                  "0.021612 % against 0.000469 %",
    (0.5, 0.25): "V33 stays at its first guess; 0.037202 % against 0.001810 %, "
                 "0.030193 % against 0.000567 %",
    (1.0, 0.25): "V33 stays at its first guess; 0.049083 % against 0.001840 %, "
                 "0.044152 % against 0.000695 %",
    (2.0, 0.25): "V33 stays at its first guess; 0.069797 % against 0.001791 %, "
                 "0.068424 % against 0.000793 %",
    (4.0, 0.25): "V33 stays at its first guess; 0.145109 % against 0.001567 %, "
                 "0.156141 % against 0.000753 %",
}


def root_cases():
    for cp3v0 in (0.0, 0.25):
        for cp1v0 in (0.25, 0.5, 1.0, 2.0, 4.0):
            for av0 in (200.0, 12800.0):
                reason = ROOT_APART.get((cp1v0, cp3v0))
                marks = [pytest.mark.xfail(strict=True, reason=reason)] if reason else []
                yield pytest.param(cp1v0, cp3v0, av0, marks=marks,
                                   id=f"cp1v0 {cp1v0:g}-cp3v0 {cp3v0:g}-{av0:g}")


@pytest.mark.parametrize("cp1v0, cp3v0, av0", list(root_cases()))
def test_root_parasitics_only_against_converged(cp1v0, cp3v0, av0):
    # Linear gain and only the square-root charges, so the port differs from the converged
    # solve only through the fixed five passes of loop 500 and the held V33
    params = Params(**dict(NO_PARASITICS, cp1v0=cp1v0, cp3v0=cp3v0))
    port = listing_point(params, av0, math.inf).nonlinearity_pct_fs
    converged = converged_errors(params, av0).nonlinearity_pct_fs
    assert port == pytest.approx(converged, rel=0, abs=AGREE_PCT)


# ---------------------------------------------------------------------------------------------
# Sense

def test_larger_av0_lowers_nonlinearity():
    # The chord gain at a given Vo/Vot is a fixed share of Av0, so the gain error and its
    # change with the output both fall as 1/Av0: every doubling of Av0 lowers |nonlinearity|
    rows = listing_table(Params())
    for n in range(40):
        column = [abs(rows[k * 40 + n][2]) for k in range(7)]
        assert all(b < a for a, b in zip(column, column[1:])), (VOTS_V[n], column)


@pytest.mark.parametrize("av0", [200.0, 12800.0])
def test_larger_e2_lowers_gain_error(av0):
    # At infinite gain and no parasitics Vo/Vdm = (C1/C3)(2 + e2)(1 + e1)/((1 + e2)(2 + e1)),
    # whose slope in e2 is -1/2, so E2 from -0.15 % to +0.15 % moves the gain error by about
    # -0.15 %. CP30 and CP40 take part of node 3's charge from C4, which shrinks the step but
    # keeps its sign.
    for errors in (lambda p: listing_point(p, av0, 23.0), lambda p: converged_errors(p, av0, 23.0)):
        step_pct = (errors(Params(e2_pct=0.15)).gain_error_pct
                    - errors(Params(e2_pct=-0.15)).gain_error_pct)
        assert -0.15 < step_pct < 0


# ---------------------------------------------------------------------------------------------
# Limits and bad input

def test_just_inside_limits_run():
    # C1 far below C3, Vot 1 ppm above the 3 V ideal output, E1 just above -100 %
    for params, vot_v in [(Params(c1=1e-9), 3.5), (Params(), 3.0 * (1 + 1e-6)),
                          (Params(e1_pct=-99.9), 3.5)]:
        errors = listing_point(params, 200, vot_v)
        assert math.isfinite(errors.gain_error_pct) and math.isfinite(errors.nonlinearity_pct_fs)


@pytest.mark.parametrize("build, reason", [
    (lambda: Params(c1=0), "C1 = 0 is not a positive capacitance"),
    (lambda: Params(c3=-1e-9), "C3 = -1e-09 is not a positive capacitance"),
    (lambda: Params(cp30=-0.01), "CP30 = -0.01 is negative"),
    (lambda: Params(e2_pct=-100.001), "E2 makes C4"),
    (lambda: Params(vk_v=0), "Vk = 0 V is not positive"),
    (lambda: listing_point(Params(), 200, 3.0), "Vot = 3 V is not above the output 3 V"),
    (lambda: listing_point(Params(), 200, 2.999999), "is not above the output 3 V"),
    (lambda: listing_point(Params(e1_pct=-100), 200, 3.5), "pivot T31"),
    (lambda: listing_point(Params(), 0, 3.5), "Av0 = 0 is not positive"),
    (lambda: Params(c1="1O"), "C1 '1O' is not a number"),
    (lambda: Params(e1_pct="0.O47"), "E1 '0.O47' is not a number"),
    (lambda: solve_converged(Params(), "O.3", 200), "Vdm 'O.3' is not a number"),
])
def test_refusals(build, reason):
    # C1, C3 at and just past 0, E2 just past the -100 % that empties C4, Vot at and just below
    # the first output guess (C1/C3) 0.3 V = 3 V, E1 = -100 % making C2 = -T31 zero, O for 0
    with pytest.raises(NonlinearityError) as caught:
        build()
    message = str(caught.value)
    assert "\n" not in message and reason in message, message


def test_converged_solver_has_no_pivot_at_zero_c2():
    # with C2 = 0 node 3 holds only C4 and CP40 and the matrix stays regular; only the
    # listing's elimination divides by C2
    nodes = solve_converged(Params(e1_pct=-100), 0.3, 200)
    assert all(math.isfinite(v) for v in nodes)


@pytest.mark.parametrize("words, reason", [
    (["--c1", "0"], "C1 = 0 is not a positive capacitance"),
    (["--c3", "-1"], "C3 = -1 is not a positive capacitance"),
    (["--vot", "3"], "Vot = 3 V is not above the output 3 V"),
    (["--e1", "-100"], "pivot T31"),
    (["--c1", "1O"], "C1 '1O' is not a number"),
    (["--av0", "2OO"], "Av0 '2OO' is not a number"),
])
def test_command_refusals(words, reason):
    # the same refusals through the command, each one line with exit 2
    result = run_command(*words)
    assert result.returncode == 2
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1 and reason in result.stderr, result.stderr


# ---------------------------------------------------------------------------------------------
# The listing's values and a second rendering of loop 650

# the listing's assignments, copied from its text
LISTING = dict(E1=0.047, E2=-0.15, E4=0.24, C1=10.0, C3=1.0, CP1v0=4.0, CP10=0.1, CP3v0=0.0,
               CP30=0.67, CPS=0.03, Vbb=7.5, Vphi=0.55, GAMMA=0.373)


def test_defaults_are_the_listings():
    p = Params()
    assert (p.e1_pct, p.e2_pct, p.e3_pct, p.e4_pct) == (LISTING["E1"], LISTING["E2"],
                                                         LISTING["E1"], LISTING["E4"])
    assert (p.c1, p.c3, p.cp1v0, p.cp10, p.cp3v0, p.cp30, p.cps) == (
        LISTING["C1"], LISTING["C3"], LISTING["CP1v0"], LISTING["CP10"], LISTING["CP3v0"],
        LISTING["CP30"], LISTING["CPS"])
    assert (p.vbb_v, p.vphi_v, p.gamma) == (LISTING["Vbb"], LISTING["Vphi"], LISTING["GAMMA"])
    assert p.vk_v == LISTING["Vbb"] + LISTING["Vphi"]


def rendered_point(values, av0, vot_v):
    """Loop 650 again, with each pass's hold-mode equations solved as one matrix.

    As in the listing, Av comes from the output of the pass before (two passes), the charge loop
    runs five times and V33 keeps its first guess.
    """
    v = dict(values)
    c1, c3 = v["C1"], v["C3"]
    c2, c4 = c1 * (1 + v["E1"] / 100), c3 * (1 + v["E2"] / 100)
    cp10, cp20 = v["CP10"], v["CP10"] * (1 + v["E1"] / 100)
    cp1v0, cp2v0 = v["CP1v0"], v["CP1v0"] * (1 + v["E1"] / 100)
    cp30, cp40 = v["CP30"], v["CP30"] * (1 + v["E4"] / 100)
    cp3v0, cp4v0 = v["CP3v0"], v["CP3v0"] * (1 + v["E4"] / 100)
    vk = v["Vbb"] + v["Vphi"]

    def root(x):
        return math.sqrt(vk + x) - math.sqrt(vk)

    errors = []
    for vdm in (0.01, 0.3):
        vo1 = c1 / c3 * vdm
        for _ in range(2):
            if math.isinf(vot_v):
                av = av0
            else:
                av = vo1 / (vot_v / av0 * math.atanh(abs(vo1) / vot_v))
            q = np.array([vdm * (c1 + cp10) + cp1v0 * root(vdm) + cp2v0 * root(0.0),
                          -vdm * c1, 0.0])
            t = np.array([[c1 + c2 + cp10 + cp20 + v["CPS"], -(c1 + c2), -c2 / av],
                          [-c1, c1 + c3 + cp30, -c3],
                          [-c2, c2 + c4 + cp40, (c2 + c4 + cp40) / av]])
            v1, v2 = vdm / 2, c1 / c3 * vdm / 2
            v3 = v2 + c1 / c3 * vdm / av
            for _ in range(5):
                charges = q - [(cp1v0 + cp2v0 + v["CPS"] * v["GAMMA"]) * root(v1),
                               cp3v0 * root(v2), cp4v0 * root(v3)]
                v1, v2, vo = np.linalg.solve(t, charges)
            vo1 = vo
        errors.append(100 * (vo / vdm - c1 / c3) / (c1 / c3))
    return errors[0], errors[1] - errors[0]


@pytest.mark.parametrize("cp3v0", [0.0, 0.25, 1.0])
@pytest.mark.parametrize("av0, vot_v", [(200.0, 3.5), (200.0, math.inf), (12800.0, 23.0)])
def test_listing_point_against_a_second_rendering(cp3v0, av0, vot_v):
    # CP3v0 above zero gives node 2 and, through E4, node 3 a junction, so the first guesses of
    # V2 and V3 reach the figures; the held V33 moves them by up to 0.15 % (ROOT_APART)
    values = dict(LISTING, CP3v0=cp3v0)
    gain_error_pct, nonlinearity_pct = rendered_point(values, av0, vot_v)
    port = listing_point(Params(cp3v0=cp3v0), av0, vot_v)
    assert port.gain_error_pct == pytest.approx(gain_error_pct, rel=0, abs=1e-9)
    assert port.nonlinearity_pct_fs == pytest.approx(nonlinearity_pct, rel=0, abs=1e-9)
