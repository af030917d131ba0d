"""Settling of the amplify phase: slewing, then linear settling of the closed loop.

Single-pole settling with slewing until the linear response no longer asks for more than the
slew rate, as in *High Precision Analog Circuits Using MOS VLSI Technology*, section 4.4.1
(0.1 % needs 2*pi*Fu*t > 7). The folding-node pole enters through the phase margin of the
loop, which we keep as the second-order factor of the settling time below.
"""
import math

import numpy as np
from scipy import linalg


def feedback_factor(c1_f, c3_f, cp_f):
    """beta = C3/(C1 + C3 + Cp), the summing node's share of the output."""
    return c3_f / (c1_f + c3_f + cp_f)


def loop_load(load_f, c1_f, c3_f, cp_f, extra_f=0.0):
    """Load on each output in the amplify phase: C_L, C3 in series with C1 + Cp, and more."""
    return load_f + c3_f * (c1_f + cp_f) / (c1_f + c3_f + cp_f) + extra_f


def settle(step_v, tolerance, beta, gbw_hz, slew_v_s, p2_hz=None):
    """Time to settle a step of STEP_V at the output to TOLERANCE (relative).

    GBW_HZ is the open-loop unity-gain frequency with the loop's own load. The loop crosses at
    beta*GBW. Slewing lasts while the error is above SR/w_u.
    """
    w_u = 2 * math.pi * beta * gbw_hz
    if p2_hz:
        # a second pole slows the closed loop's dominant pole to w_u/(1 + w_u/w_2)
        w_u = w_u / (1 + beta * gbw_hz / p2_hz)
    tau_s = 1 / w_u
    error_linear_v = slew_v_s * tau_s
    final_v = tolerance * abs(step_v)
    if abs(step_v) > error_linear_v:
        slewing_s = (abs(step_v) - error_linear_v) / slew_v_s
        start_v = error_linear_v
    else:
        slewing_s, start_v = 0.0, abs(step_v)
    linear_s = tau_s * math.log(start_v / final_v) if start_v > final_v else 0.0
    return {"tau_s": tau_s, "slewing_s": slewing_s, "linear_s": linear_s,
            "settle_s": slewing_s + linear_s}


def gain_error(gain_ideal, open_loop_gain, beta, phase_s, tau_s):
    """Closed-loop gain error in %, static and with the residue of linear settling at PHASE_S."""
    static = 1 / (1 + 1 / (open_loop_gain * beta))
    dynamic = static * (1 - math.exp(-phase_s / tau_s))
    return {"gain_error_static_pct": 100 * (static - 1),
            "gain_error_pct": 100 * (dynamic - 1),
            "closed_loop_gain": gain_ideal * dynamic}


class NetworkError(ValueError):
    pass


class AmplifyPhase:
    """One half of scia in phase 2 as a linear network, after S3 has closed.

    Nodes: the ota output (o), the summing node (s) and C1's bottom plate (b), which reaches the
    other half's through half of S3's on-resistance. The ota is a transconductance GM_S behind a
    pole at P2_HZ with an open-loop gain OPEN_LOOP_GAIN. States are the three node voltages and
    the lagged input of the ota, each relative to its final value's origin. The summing node
    floats, so its charge is kept and the matrix has one zero eigenvalue.
    """

    def __init__(self, gm_s, open_loop_gain, p2_hz, c_out_f, c1_f, c3_f, cp_f, c_bottom_f,
                 r_bottom_ohm):
        values = {"gm_s": gm_s, "open_loop_gain": open_loop_gain, "p2_hz": p2_hz,
                  "c_out_f": c_out_f, "c1_f": c1_f, "c3_f": c3_f, "r_bottom_ohm": r_bottom_ohm}
        for name, value in values.items():
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise NetworkError(f"{name} = {value!r} is not positive")
        for name, value in (("cp_f", cp_f), ("c_bottom_f", c_bottom_f)):
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value >= 0):
                raise NetworkError(f"{name} = {value!r} is negative")
        self.c1_f, self.c3_f, self.cp_f = c1_f, c3_f, cp_f
        self.open_loop_gain = open_loop_gain
        caps = np.array([[c_out_f + c3_f, -c3_f, 0.0],
                         [-c3_f, c3_f + cp_f + c1_f, -c1_f],
                         [0.0, -c1_f, c1_f + c_bottom_f]])
        conductances = np.zeros((3, 4))
        conductances[0, 0] = -gm_s / open_loop_gain
        conductances[0, 3] = gm_s
        conductances[2, 2] = -1 / r_bottom_ohm
        w2 = 2 * math.pi * p2_hz
        self.a = np.zeros((4, 4))
        self.a[:3] = np.linalg.solve(caps, conductances)
        self.caps = caps
        self.a[3, 1] = -w2
        self.a[3, 3] = -w2
        # C1's bottom plate starts 1 V from its final value
        self.start = np.array([0.0, 0.0, 1.0, 0.0])
        self.c_out_f = c_out_f
        self.r_bottom_ohm = r_bottom_ohm
        self.c_bottom_f = c_bottom_f
        self.gm_s = gm_s
        self.p2_hz = p2_hz

    def output(self, t_s):
        """Output at T_S over its ideal C1/C3 per volt of the bottom plate's step."""
        return float((linalg.expm(self.a * t_s) @ self.start)[0]) * self.c3_f / self.c1_f

    def static(self):
        """Final output over C1/C3: 1/(1 + 1/(A beta))."""
        beta = feedback_factor(self.c1_f, self.c3_f, self.cp_f)
        return 1 / (1 + 1 / (self.open_loop_gain * beta))

    def time_constant_s(self):
        """Slowest decaying mode; the zero eigenvalue of the floating node is left out."""
        rates = -np.linalg.eigvals(self.a).real
        fastest = np.max(np.abs(rates))
        return 1 / np.min(rates[rates > 1e-9 * fastest])

    def settle_s(self, tolerance, points=2000):
        """Last time the output is further than TOLERANCE (relative) from its final value."""
        final = self.static()
        stop = 20 * self.time_constant_s()
        times = np.linspace(0, stop, points)
        step = linalg.expm(self.a * times[1])
        state = self.start.copy()
        last = 0.0
        for t_s in times:
            if abs(state[0] * self.c3_f / self.c1_f - final) > tolerance * final:
                last = t_s
            state = step @ state
        return last

    def output_noise_v2(self, node, density_a2_hz):
        """Variance of the output in phase 2 from a white current of DENSITY_A2_HZ into NODE.

        NODE is 0 (output), 1 (summing node) or 2 (bottom plate). The Lyapunov equation
        A P + P A' + B B' S/2 = 0 gives the stationary variance of a one-sided density S. The
        floating summing node keeps a zero eigenvalue, so a leak of 1e-3 of the slowest rate
        stands in for its charge, which no current at the other nodes can change.
        """
        leak = self.a.copy()
        caps_inv = np.linalg.inv(self.caps)
        # a conductance at the summing node, scaled to a thousandth of the loop's rate
        g_leak = 1e-3 * self.caps[1, 1] / self.time_constant_s()
        leak[:3, 1] -= caps_inv[:, 1] * g_leak
        b = np.zeros((4, 1))
        b[:3, 0] = caps_inv[:, node]
        p = linalg.solve_continuous_lyapunov(leak, -b @ b.T * density_a2_hz / 2)
        return float(p[0, 0])

