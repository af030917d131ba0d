"""White noise per sample of scia, referred to its differential input.

Three terms: kT/C of the two C1 in phase 1 (*High Precision Analog Circuits Using MOS VLSI
Technology*, section 3.5), the ota's noise as a unity-gain follower, sampled onto the summing
nodes at the end of phase 1, and the ota's noise through the closed loop of phase 2. The ota's
input density comes from the tables' drain noise of M1, M3 and M9 (section 2.1 of the same
document). A single-pole loop of unity-gain frequency Gm/(2*pi*C) has a noise bandwidth of
Gm/(4*C). The 1/f part, weighted by double correlated sampling, is added by celvo.budget.
"""
import math

BOLTZMANN = 1.380649e-23


def ktc_v2(temp_k, c_f):
    """Differential kT/C of a capacitor on each side."""
    return 2 * BOLTZMANN * temp_k / c_f


def follower_v2(density_v2_hz, gm_s, load_f):
    """Differential output noise of the ota as a unity-gain follower with LOAD_F a side."""
    return density_v2_hz * gm_s / (4 * load_f)


def closed_loop_v2(density_v2_hz, gm_s, load_f, beta):
    """Output noise of the closed loop: density/beta^2 over a bandwidth of beta*Gm/(4*C)."""
    return density_v2_hz * gm_s / (4 * beta * load_f)


def per_sample(temp_k, c1_f, cp_f, c3_f, density_v2_hz, gm_s, phase1_load_f, phase2_load_f,
               beta):
    """Input-referred terms in V^2 and the total in uV rms."""
    gain = c1_f / c3_f
    referral = (c1_f + cp_f) / c1_f
    terms = {
        "noise_ktc_c1_v2": ktc_v2(temp_k, c1_f),
        "noise_phase1_v2": follower_v2(density_v2_hz, gm_s, phase1_load_f) * referral ** 2,
        "noise_phase2_v2": closed_loop_v2(density_v2_hz, gm_s, phase2_load_f, beta) / gain ** 2,
    }
    terms["noise_v2"] = sum(terms.values())
    return terms


def for_margin(terms, limit_uv, margin, phase1_load_f, gamma_nf):
    """Phase-1 load, or noise factor, that alone brings the total to (1 - MARGIN) * LIMIT."""
    target_v2 = ((1 - margin) * limit_uv * 1e-6) ** 2
    room_v2 = (target_v2 - terms["noise_ktc_c1_v2"] - terms["noise_phase2_v2"]
               - terms.get("noise_flicker_v2", 0.0))
    if room_v2 <= 0:
        return {"phase1_load_for_margin_f": math.inf, "gamma_nf_for_margin": 0.0,
                "phase1_share_uv": 0.0}
    # the phase-1 term goes as gamma_nf / C_L1; the phase-2 term also scales with gamma_nf,
    # which the second figure takes into account
    scale = room_v2 / terms["noise_phase1_v2"]
    phase2_share = terms["noise_phase2_v2"]
    gamma_room = ((target_v2 - terms["noise_ktc_c1_v2"] - terms.get("noise_flicker_v2", 0.0))
                  / (terms["noise_phase1_v2"] + phase2_share))
    return {"phase1_load_for_margin_f": phase1_load_f / scale,
            "gamma_nf_for_margin": gamma_nf * gamma_room,
            "phase1_share_uv": math.sqrt(room_v2) * 1e6}
