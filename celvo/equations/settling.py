"""Settling of the amplify phase: slewing, then linear settling of the closed loop.

Single-pole settling with slewing until the linear response no longer asks for more than the
slew rate, as in *High Precision Analog Circuits Using MOS VLSI Technology*, section 4.4.1
(0.1 % needs 2*pi*Fu*t > 7). The folding-node pole enters through the phase margin of the
loop, which we keep as the second-order factor of the settling time below.
"""
import math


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
