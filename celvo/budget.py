"""The budget of scia from its design file, sizing.json and the gm/ID tables."""
import copy
import json
import math
import tomllib
from pathlib import Path

from celvo import spice
from celvo.equations import noise, settling
from celvo.equations.cmfb import Cmfb
from celvo.equations.ota import Ota, OtaError
from celvo.reference import dcs

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "scia.limits.toml"
SETTLE_TOLERANCE = 1e-3
# band of the 1/f integral: H goes as (w Ts)^2 below fs, so the low end hardly matters, and the
# appendix takes the source band-limited to the sampling frequency
FLICKER_LOW_HZ = 0.01
NOISE_MARGIN = 0.10
BLOCK_KEYS = ["gain", "c1_f", "rate_hz", "phase2_s", "output_swing_v", "load_f", "vcm_v",
              "cp_extra_f"]


class BudgetError(ValueError):
    pass


def _load(path, parse, error):
    path = Path(path)
    if not path.is_file():
        raise BudgetError(f"{path}: missing")
    try:
        return path, parse(path.read_text())
    except error as e:
        raise BudgetError(f"{path}: {e}") from None


def read_design(path):
    path, design = _load(path, tomllib.loads, tomllib.TOMLDecodeError)
    block = design.get("block", {})
    missing = [k for k in BLOCK_KEYS if k not in block]
    missing += [f"cmfb.{k}" for k in ("cs_f", "cr_f") if k not in design.get("cmfb", {})]
    if missing:
        raise BudgetError(f"{path}: no {', '.join(missing)}")
    values = [(f"block.{k}", block[k]) for k in BLOCK_KEYS]
    values += [(f"cmfb.{k}", design["cmfb"][k]) for k in ("cs_f", "cr_f")]
    for key, value in values:
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise BudgetError(f"{path}: {key} = {value!r} is not a positive number")
    return design


def read_sizing(path):
    path, sizing = _load(path, json.loads, json.JSONDecodeError)
    if not isinstance(sizing.get("ota"), dict):
        raise BudgetError(f"{path}: no ota")
    return sizing


def read_limits(path=LIMITS):
    rows = {row["name"]: row for row in tomllib.loads(Path(path).read_text())["spec"]}
    return {"noise_uv": rows["noise"]["max"], "gain_error_pct": rows["gain_error"]["max"]}


def corner_budget(design, sizing, corner_name, table_dir=None, ota_sizing=None):
    """Every predicted figure of scia at one corner, as {name: value}."""
    block, cm = design["block"], design["cmfb"]
    limits = read_limits()
    corner = spice.corner(corner_name)
    temp_k = corner.temp_c + 273.15
    ota = Ota(ota_sizing or sizing["ota"], corner_name, block["vcm_v"], table_dir)
    c1_f = block["c1_f"]
    c3_f = c1_f / block["gain"]
    cmfb = Cmfb(cm["cs_f"], cm["cr_f"])

    balance = ota.figures(block["load_f"])
    cin_f = balance["cin_f"]
    cp_f = block["cp_extra_f"] + cin_f
    beta = settling.feedback_factor(c1_f, c3_f, cp_f)
    load2_f = settling.loop_load(block["load_f"], c1_f, c3_f, cp_f, cmfb.output_load_f())
    amplify = ota.figures(load2_f)
    own_f = amplify["c_out_f"] - load2_f
    open_loop = 10 ** (amplify["gain_db"] / 20)
    timing = settling.settle(block["output_swing_v"], SETTLE_TOLERANCE, beta, amplify["gbw_hz"],
                             amplify["slew_v_s"], amplify["p2_hz"])
    # the closed loop's time constant on the linear part, which the dynamic error decays with
    linear_phase_s = max(block["phase2_s"] - timing["slewing_s"], 0.0)
    errors = settling.gain_error(block["gain"], open_loop, beta, linear_phase_s, timing["tau_s"])

    density_v2_hz, n_f, gamma_nf = ota.input_noise_density(balance["side"])
    load1_f = c1_f + cp_f + cmfb.output_load_f() + block["load_f"] + own_f
    terms = noise.per_sample(temp_k, c1_f, cp_f, c3_f, density_v2_hz, amplify["gm_eff_s"],
                             load1_f, load2_f + own_f, beta)
    # 1/f of the ota, stored in phase 1 and subtracted in phase 2, weighted by Appendix A's H
    flicker = ota.flicker_terms(balance["side"])
    ts_s = 1 / block["rate_hz"]
    residual_v2 = dcs.residual_power(lambda f: sum(s / f ** ef for s, ef in flicker), ts_s,
                                     FLICKER_LOW_HZ, block["rate_hz"])
    terms["noise_flicker_v2"] = residual_v2 * ((c1_f + cp_f) / c1_f) ** 2
    terms["noise_v2"] += terms["noise_flicker_v2"]
    noise_uv = math.sqrt(terms["noise_v2"]) * 1e6
    remedy = noise.for_margin(terms, limits["noise_uv"], NOISE_MARGIN, load1_f, gamma_nf)

    out = {
        "gm1_s": amplify["gm1_s"],
        "gain_db": amplify["gain_db"],
        "gain_edge_db": amplify["gain_edge_db"],
        "gbw_hz": amplify["gbw_hz"],
        "p2_hz": amplify["p2_hz"],
        "pm_deg": amplify["pm_deg"],
        "pm_margin_deg": amplify["pm_margin_deg"],
        "slew_v_us": amplify["slew_v_s"] / 1e6,
        "headroom_v": amplify["headroom_v"],
        "beta": beta,
        "cp_f": cp_f,
        "phase2_load_f": load2_f,
        "gain_error_static_pct": errors["gain_error_static_pct"],
        "gain_error_pct": errors["gain_error_pct"],
        "settle_ns": timing["settle_s"] * 1e9,
        "slewing_ns": timing["slewing_s"] * 1e9,
        "tau_ns": timing["tau_s"] * 1e9,
        "noise_uv": noise_uv,
        "noise_ktc_c1_uv": math.sqrt(terms["noise_ktc_c1_v2"]) * 1e6,
        "noise_phase1_uv": math.sqrt(terms["noise_phase1_v2"]) * 1e6,
        "noise_phase2_uv": math.sqrt(terms["noise_phase2_v2"]) * 1e6,
        "noise_flicker_uv": math.sqrt(terms["noise_flicker_v2"]) * 1e6,
        "gamma_nf": gamma_nf,
        "n_f": n_f,
        "phase1_load_f": load1_f,
        "phase1_load_for_margin_f": remedy["phase1_load_for_margin_f"],
        "gamma_nf_for_margin": remedy["gamma_nf_for_margin"],
        "phase1_share_uv": remedy["phase1_share_uv"],
        "idd_a": amplify["idd_a"],
        "noise_margin_pct": 100 * (1 - noise_uv / limits["noise_uv"]),
        "gain_error_margin_pct": limits["gain_error_pct"] - abs(errors["gain_error_pct"]),
        "cmfb_decay": cmfb.decay_per_period(),
        "cmfb_periods_to_1mv": cmfb.periods_to(0.9, 1e-3),
    }
    return out


def tail_half_width(sizing):
    """The ota with MTAIL at half width: half its fingers, each as wide as before."""
    half = copy.deepcopy(sizing["ota"])
    tail = half["devices"]["MTAIL"]
    if tail["nf"] % 2:
        raise BudgetError("MTAIL has an odd finger count, so half width changes the finger")
    tail["nf"] //= 2
    tail["w_um"] /= 2
    return half


def budget(design_path, sizing_path, corners=None, table_dir=None):
    design = read_design(design_path)
    sizing = read_sizing(sizing_path)
    names = corners or design.get("corners", {}).get("names") or list(spice.CORNERS)
    out = {}
    try:
        for name in names:
            out[name] = corner_budget(design, sizing, name, table_dir)
        if "ss_hot" in names:
            fault = corner_budget(design, sizing, "ss_hot", table_dir, tail_half_width(sizing))
            out["ss_hot"]["gain_error_tail_half_pct"] = fault["gain_error_pct"]
    except OtaError as e:
        raise BudgetError(str(e)) from None
    return out
