"""Gain nonlinearity of the SC instrumentation amplifier, after the dissertation's program."""
import math
from dataclasses import dataclass
from typing import NamedTuple

import numpy as np
from scipy import optimize

SMALL_VDM_V = 0.01
LARGE_VDM_V = 0.3

# loops 651 and 650
AV0_START = 200.0
AV0_COUNT = 7
VOT_START_V = 3.5
VOT_STEP_V = 0.5
VOT_COUNT = 40

# loops 555 and 500
GAIN_PASSES = 2
CHARGE_PASSES = 5

# a pivot below this share of C1 + C3 counts as zero
PIVOT_FLOOR = 1e-12
# largest residual charge of a converged solve, as a share of C1 times 1 V
RESIDUAL_FLOOR = 1e-13


class NonlinearityError(ValueError):
    pass


def number(name, value):
    """VALUE as a float, or a one-line error that names it."""
    try:
        result = float(value)
    except (TypeError, ValueError):
        raise NonlinearityError(f"{name} '{value}' is not a number") from None
    if math.isnan(result):
        raise NonlinearityError(f"{name} is not a number (nan)")
    return result


def _positive(name, value):
    value = number(name, value)
    if not value > 0:
        raise NonlinearityError(f"{name} = {value:g} is not positive")
    return value


class Errors(NamedTuple):
    gain_error_pct: float
    nonlinearity_pct_fs: float
    vo_fs_v: float


class Nodes(NamedTuple):
    v1_v: float
    v2_v: float
    vo_v: float


@dataclass(frozen=True)
class Params:
    """The circuit of section 4.3, with the listing's values.

    Capacitances are in any one unit and each CPv0 is in that unit times a volt, so that
    CPv0 * sqrt(Vk + V) is a charge. A junction of zero-bias capacitance Cj0 and built-in
    potential phi has CPv0 = 2 Cj0 sqrt(phi) and Vk = phi. Mismatches are in %, and E3 is E1
    unless given. Vk, the junction potential with the node at 0 V, is Vbb + Vphi unless given.
    """
    c1: float = 10.0
    c3: float = 1.0
    e1_pct: float = 0.047
    e2_pct: float = -0.15
    e3_pct: float | None = None
    e4_pct: float = 0.24
    cp1v0: float = 4.0
    cp3v0: float = 0.0
    cp10: float = 0.1
    cp30: float = 0.67
    cps: float = 0.03
    vbb_v: float = 7.5
    vphi_v: float = 0.55
    gamma: float = 0.373
    vk_v: float | None = None

    def __post_init__(self):
        def put(field, value):
            object.__setattr__(self, field, value)

        for field, name in [("c1", "C1"), ("c3", "C3")]:
            value = number(name, getattr(self, field))
            if not (value > 0 and math.isfinite(value)):
                raise NonlinearityError(f"{name} = {value:g} is not a positive capacitance")
            put(field, value)

        for field, name in [("cp1v0", "CP1v0"), ("cp3v0", "CP3v0"), ("cp10", "CP10"),
                            ("cp30", "CP30"), ("cps", "CPS"), ("gamma", "GAMMA")]:
            value = number(name, getattr(self, field))
            if not (value >= 0 and math.isfinite(value)):
                raise NonlinearityError(f"{name} = {value:g} is negative or infinite")
            put(field, value)

        for field, name in [("e1_pct", "E1"), ("e2_pct", "E2"), ("e3_pct", "E3"),
                            ("e4_pct", "E4"), ("vbb_v", "Vbb"), ("vphi_v", "Vphi"),
                            ("vk_v", "Vk")]:
            if getattr(self, field) is None:
                continue
            value = number(name, getattr(self, field))
            if not math.isfinite(value):
                raise NonlinearityError(f"{name} = {value:g} is not finite")
            put(field, value)
        if self.e3_pct is None:
            put("e3_pct", self.e1_pct)
        if self.vk_v is None:
            put("vk_v", self.vbb_v + self.vphi_v)
        if not self.vk_v > 0:
            raise NonlinearityError(f"junction potential Vk = {self.vk_v:g} V is not positive")

        # matched partners
        for name, mismatch, value in [("C2", "E1", self.c2), ("C4", "E2", self.c4),
                                      ("CP20", "E3", self.cp20), ("CP2v0", "E3", self.cp2v0),
                                      ("CP40", "E4", self.cp40), ("CP4v0", "E4", self.cp4v0)]:
            if value < 0:
                raise NonlinearityError(f"{mismatch} makes {name} = {value:g} negative")

    @property
    def gain(self):
        return self.c1 / self.c3

    @property
    def c2(self):
        return (1.0 + self.e1_pct / 100.0) * self.c1

    @property
    def c4(self):
        return (1.0 + self.e2_pct / 100.0) * self.c3

    @property
    def cp20(self):
        return (1.0 + self.e3_pct / 100.0) * self.cp10

    @property
    def cp2v0(self):
        return (1.0 + self.e3_pct / 100.0) * self.cp1v0

    @property
    def cp40(self):
        return (1.0 + self.e4_pct / 100.0) * self.cp30

    @property
    def cp4v0(self):
        return (1.0 + self.e4_pct / 100.0) * self.cp3v0


def _root(vk_v, v):
    """sqrt(Vk + V) - sqrt(Vk), the junction charge per unit CPv0."""
    if vk_v + v < 0:
        raise NonlinearityError(f"a node at {v:g} V forward-biases its junction (Vk = {vk_v:g} V)")
    return math.sqrt(vk_v + v) - math.sqrt(vk_v)


def _sample_charges(p, vcm_v, vdm_v):
    """Q1, Q2 and Q3 that the sample mode leaves on nodes 1, 2 and 3."""
    vin_v = vcm_v + vdm_v
    q1 = (vin_v * (p.c1 + p.cp10) + p.cp1v0 * _root(p.vk_v, vin_v)
          + vcm_v * (p.c2 + p.cp20) + p.cp2v0 * _root(p.vk_v, vcm_v))
    return q1, -vin_v * p.c1, -vcm_v * p.c2


def _chord_gain(vo_v, av0, vot_v):
    """Av = Vo/Vi on Vo = Vot tanh(Vi Av0/Vot) at the output VO_V."""
    if math.isinf(vot_v) or vo_v == 0:
        return av0
    ratio = abs(vo_v / vot_v)
    if ratio >= 1:
        raise NonlinearityError(f"Vot = {vot_v:g} V is not above the output {vo_v:.6g} V")
    # ALOG(SQRT((1 + x)/(1 - x))) is atanh(x)
    vi_v = (vot_v / av0) * math.log(math.sqrt((1.0 + ratio) / (1.0 - ratio)))
    return vo_v / vi_v


def _pivot(name, value, p):
    if abs(value) <= PIVOT_FLOOR * (p.c1 + p.c3):
        raise NonlinearityError(f"pivot {name} of the listing's elimination is zero "
                                f"(C2 = {p.c2:g}, C4 = {p.c4:g})")
    return value


def listing_point(params, av0, vot_v):
    """Loop 650 of the listing at one Av0 and Vot. Vot = inf makes the gain linear."""
    p = params
    av0 = _positive("Av0", av0)
    vot_v = _positive("Vot", vot_v)
    gain = p.gain

    # The transcription reads O for Q (Ocp2v is Qcp2v), l for 1 (Vol is Vo1, CPlv0 is CP1v0)
    # and a period for the comma of each DO statement (DO 600 J1=1.2 runs J1 from 1 to 2).
    # The listing computes in single-precision REAL and we compute in double.
    vcm_v = 0.0
    gain_error_pct = 0.0
    nonlinearity_pct = 0.0
    for vdm_v in (SMALL_VDM_V, LARGE_VDM_V):
        vin_v = vcm_v + vdm_v
        vo1_v = gain * vin_v

        # Av is the chord gain at the output of the pass before, the ideal output at first.
        # The listing stops after two passes whether or not Av has settled, and so do we.
        for _ in range(GAIN_PASSES):
            av = _chord_gain(vo1_v, av0, vot_v)
            q1, q2, q3 = _sample_charges(p, vcm_v, vdm_v)

            # hold mode, unknowns V1, V2 and Vo
            t11 = p.c1 + p.c2 + p.cp10 + p.cp20 + p.cps
            t12 = -(p.c1 + p.c2)
            t13 = -(p.c2 / av)
            t21 = -p.c1
            t22 = p.c1 + p.c3 + p.cp30
            t23 = -p.c3
            t31 = -p.c2
            t32 = p.c2 + p.c4 + p.cp40
            t33 = (p.c2 + p.c4 + p.cp40) / av
            _pivot("T11", t11, p)
            _pivot("T31", t31, p)

            # first guesses
            v11_v = vcm_v + vdm_v / 2.0
            v22_v = gain * vdm_v / 2.0
            # V33 is set once here and loop 500 never updates it, as in the listing, so the
            # CP4v0 charge stays at this guess of V3 however far V2 moves
            v33_v = v22_v + gain * vdm_v / av

            # a fixed five passes, converged or not
            for _ in range(CHARGE_PASSES):
                qk1 = q1 - (p.cp1v0 + p.cp2v0 + p.cps * p.gamma) * _root(p.vk_v, v11_v)
                qk2 = q2 - p.cp3v0 * _root(p.vk_v, v22_v)
                qk3 = q3 - p.cp4v0 * _root(p.vk_v, v33_v)

                z1 = _pivot("Z1", (t12 * t21 / t11) - t22, p)
                z2 = (t13 * t21 / t11) - t23
                zq1 = (qk1 * t21 / t11) - qk2
                z3 = (t32 * t21 / t31) - t22
                z4 = (t33 * t21 / t31) - t23
                zq2 = (qk3 * t21 / t31) - qk2
                y1 = _pivot("Y1", (z2 * z3 / z1) - z4, p)
                y2 = (z3 * zq1 / z1) - zq2
                vo_v = y2 / y1
                v2_v = (zq1 - z2 * vo_v) / z1
                v1_v = (qk1 - t12 * v2_v - t13 * vo_v) / t11
                v11_v = v1_v
                v22_v = v2_v

            vo1_v = vo_v

        # GE holds the small-signal gain error after the first input and the difference of
        # the two gain errors after the second
        error_pct = 100.0 * (vo_v / vdm_v - gain) / gain
        if vdm_v == SMALL_VDM_V:
            gain_error_pct = error_pct
        else:
            nonlinearity_pct = error_pct - gain_error_pct
    return Errors(gain_error_pct, nonlinearity_pct, vo1_v)


def listing_table(params):
    """Rows (Av0, Vot, nonlinearity in %) over the listing's loops, Av0 outermost.

    WRITE(2,900) Vol,GE would print Vo1 under the l-for-1 reading, but the header FORMAT 11
    names the column Vot and loop 650 steps Vot, so the rows carry Vot.
    """
    rows = []
    av0 = AV0_START
    for _ in range(AV0_COUNT):
        vot_v = VOT_START_V
        for _ in range(VOT_COUNT):
            rows.append((av0, vot_v, listing_point(params, av0, vot_v).nonlinearity_pct_fs))
            vot_v += VOT_STEP_V
        av0 *= 2.0
    return rows


def _output(wo_v, vt_v):
    return wo_v if math.isinf(vt_v) else vt_v * math.tanh(wo_v / vt_v)


def _hold_residuals(p, unknowns, charges, av0, vt_v):
    """Hold-mode charge of nodes 1, 2 and 3 less what the sample mode left there."""
    v1_v, v2_v, wo_v = unknowns
    q1, q2, q3 = charges
    vo_v = _output(wo_v, vt_v)
    v3_v = v2_v + wo_v / av0
    # The printed hold-mode Q1 closes its bracket after the root of the CPS term. The
    # reorganised equations of the same section take CPS*V1 + CPS*GAMMA*root, as we do.
    r1 = ((v1_v - v2_v) * p.c1 + (v1_v - v3_v) * p.c2 + v1_v * (p.cp10 + p.cp20)
          + (p.cp1v0 + p.cp2v0) * _root(p.vk_v, v1_v)
          + p.cps * (v1_v + p.gamma * _root(p.vk_v, v1_v)) - q1)
    r2 = (v2_v * p.cp30 + p.cp3v0 * _root(p.vk_v, v2_v)
          + (v2_v - v1_v) * p.c1 + (v2_v - vo_v) * p.c3 - q2)
    r3 = (v3_v * p.cp40 + p.cp4v0 * _root(p.vk_v, v3_v)
          + (v3_v - v1_v) * p.c2 + v3_v * p.c4 - q3)
    return [r1, r2, r3]


def solve_converged(params, vdm_v, av0, vt_v=math.inf, vcm_v=0.0):
    """V1, V2 and Vo of the hold mode, solved to convergence from the charge equations of
    section 4.3. The op-amp gives Vo = Vt tanh(Av0 (V3 - V2)/Vt), or Av0 (V3 - V2) when Vt is
    inf. Each node voltage is the reverse bias of its junctions, so nodes count from the
    substrate.
    """
    p = params
    vdm_v = number("Vdm", vdm_v)
    vcm_v = number("Vcm", vcm_v)
    av0 = _positive("Av0", av0)
    vt_v = _positive("Vt", vt_v)
    # Section 4.3 prints the sample-mode Qc2 as (Vcm + Vdm) C2 and Qcp20 as Vcm C2. Section
    # 4.2 and the listing give Vcm C2 and Vcm CP20, which we take.
    charges = _sample_charges(p, vcm_v, vdm_v)

    # The unknowns are V1, V2 and Wo = Av0 (V3 - V2), the output before compression, so that
    # no step of the solver can leave the range of atanh. The start is the linear circuit.
    matrix = np.array([
        [p.c1 + p.c2 + p.cp10 + p.cp20 + p.cps, -(p.c1 + p.c2), -p.c2 / av0],
        [-p.c1, p.c1 + p.c3 + p.cp30, -p.c3],
        [-p.c2, p.c2 + p.c4 + p.cp40, (p.c2 + p.c4 + p.cp40) / av0]])
    try:
        start = np.linalg.solve(matrix, charges)
    except np.linalg.LinAlgError:
        raise NonlinearityError(
            f"the charge equations are singular (C2 = {p.c2:g}, C4 = {p.c4:g})") from None

    def residuals(x):
        return _hold_residuals(p, x, charges, av0, vt_v)

    result = optimize.root(residuals, start, method="hybr", options={"xtol": 1e-15})
    worst = max(abs(r) for r in residuals(result.x)) if np.all(np.isfinite(result.x)) else math.inf
    if not worst <= RESIDUAL_FLOOR * p.c1:
        raise NonlinearityError(f"the charge equations did not converge at Vdm = {vdm_v:g} V "
                                f"(residual {worst:.3g})")
    v1_v, v2_v, wo_v = (float(x) for x in result.x)
    return Nodes(v1_v, v2_v, _output(wo_v, vt_v))


def converged_errors(params, av0, vt_v=math.inf, vcm_v=0.0, vdm_v=(SMALL_VDM_V, LARGE_VDM_V)):
    """Gain error at the small input and nonlinearity at the large one, defined as in
    listing_point, from solve_converged."""
    small_v, large_v = vdm_v
    gain = params.gain
    errors_pct = []
    for input_v in (small_v, large_v):
        vo_v = solve_converged(params, input_v, av0, vt_v, vcm_v).vo_v
        errors_pct.append(100.0 * (vo_v / input_v - gain) / gain)
    return Errors(errors_pct[0], errors_pct[1] - errors_pct[0], vo_v)
