"""White noise per sample of scia, referred to its differential input.

Phase 1: the ota, S_fb and the input switch, each a white source of the network held in phase
1, leave a charge on each summing node when S_fb opens, which phase 2 refers to the input by
C1. The closed forms of that network (celvo/equations/sampled_noise.py) come from sympy
(celvo/equations/derive_sampled_noise.py); the kT/C of the two C1 is their switches' share.
Phase 2: the ota's noise through the closed loop, whose single pole of unity-gain frequency
Gm/(2*pi*C) has a noise bandwidth of Gm/(4*C). The ota's input density comes from the tables'
drain noise of M1, M3 and M9 (*High Precision Analog Circuits Using MOS VLSI Technology*,
section 2.1). S3's noise in phase 2 and the 1/f part, weighted by double correlated sampling,
are added by celvo.budget.
"""
import math

from scipy import optimize

from celvo.equations import sampled_noise

BOLTZMANN = 1.380649e-23
# the phase-1 terms, the ota's first
PHASE1_TERMS = ["noise_phase1_v2", "noise_sw_fb_v2", "noise_sw_in_v2"]
# the search for the phase-1 load of the margin stops at this multiple of today's
LOAD_SEARCH_MAX = 1e3


class NoiseError(ValueError):
    pass


def phase1_v2(temp_k, density_v2_hz, gm_s, c_out_f, c3_f, cp_f, c1_f, c_bottom_f, r_fb_ohm,
              r_in_ohm):
    """Input-referred differential V^2 of phase 1, a term for each source.

    DENSITY_V2_HZ is the ota's differential input density, so each side carries half of it.
    C_OUT_F is each output's load with the ota's own, R_FB_OHM and R_IN_OHM the on-resistance of
    S_fb and of the input switch. The two sides' variances add.
    """
    values = {"temp_k": temp_k, "density_v2_hz": density_v2_hz, "gm_s": gm_s, "c_out_f": c_out_f,
              "c3_f": c3_f, "cp_f": cp_f, "c1_f": c1_f, "c_bottom_f": c_bottom_f,
              "r_fb_ohm": r_fb_ohm, "r_in_ohm": r_in_ohm}
    for name, value in values.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise NoiseError(f"phase 1 noise: {name} = {value!r} is not a positive number")
    args = (gm_s, c_out_f, c3_f, cp_f, c1_f, c_bottom_f, r_fb_ohm, r_in_ohm)
    four_kt = 4 * BOLTZMANN * temp_k
    return {
        "noise_phase1_v2": 2 * density_v2_hz / 2 * sampled_noise.ota_per_density(*args),
        "noise_sw_fb_v2": 2 * four_kt / r_fb_ohm * sampled_noise.sw_fb_per_density(*args),
        "noise_sw_in_v2": 2 * four_kt / r_in_ohm * sampled_noise.sw_in_per_density(*args),
    }


def follower_v2(density_v2_hz, gm_s, load_f):
    """Differential output noise of the ota as a unity-gain follower with LOAD_F a side.

    The limit of phase 1 with ideal switches, and what the ota_noise bench measures.
    """
    return density_v2_hz * gm_s / (4 * load_f)


def closed_loop_v2(density_v2_hz, gm_s, load_f, beta):
    """Output noise of the closed loop: density/beta^2 over a bandwidth of beta*Gm/(4*C)."""
    return density_v2_hz * gm_s / (4 * beta * load_f)


def per_sample(phase1, c1_f, c3_f, density_v2_hz, gm_s, phase2_load_f, beta):
    """Input-referred terms in V^2: PHASE1 (from phase1_v2) and phase 2."""
    terms = dict(phase1)
    terms["noise_phase2_v2"] = (closed_loop_v2(density_v2_hz, gm_s, phase2_load_f, beta)
                                / (c1_f / c3_f) ** 2)
    return terms


def for_margin(terms, limit_uv, margin, gamma_nf, c_out_f, phase1_at):
    """What alone brings the total to (1 - MARGIN) * LIMIT_UV.

    TERMS holds every term in V^2 but the sum. The ota's terms (phase 1 and phase 2) scale with
    its noise factor GAMMA_NF. PHASE1_AT(c) gives the phase-1 terms with an output load of c in
    phase 1 in place of C_OUT_F; the load that meets the target is found by bisection, and is
    infinite when even LOAD_SEARCH_MAX times today's does not.
    """
    target_v2 = ((1 - margin) * limit_uv * 1e-6) ** 2
    ota_v2 = terms["noise_phase1_v2"] + terms["noise_phase2_v2"]
    rest_v2 = sum(v for k, v in terms.items() if k not in ("noise_phase1_v2", "noise_phase2_v2"))
    room_v2 = target_v2 - (rest_v2 + terms["noise_phase2_v2"])
    out = {"gamma_nf_for_margin": gamma_nf * max(target_v2 - rest_v2, 0.0) / ota_v2,
           "phase1_share_uv": math.sqrt(room_v2) * 1e6 if room_v2 > 0 else 0.0}

    def excess_v2(load_f):
        phase1 = phase1_at(load_f)
        others = sum(v for k, v in terms.items() if k not in PHASE1_TERMS)
        return sum(phase1.values()) + others - target_v2

    if excess_v2(c_out_f) <= 0:
        out["phase1_out_load_for_margin_f"] = c_out_f
    elif excess_v2(LOAD_SEARCH_MAX * c_out_f) > 0:
        out["phase1_out_load_for_margin_f"] = math.inf
    else:
        out["phase1_out_load_for_margin_f"] = optimize.brentq(
            excess_v2, c_out_f, LOAD_SEARCH_MAX * c_out_f, rtol=1e-9)
    return out
