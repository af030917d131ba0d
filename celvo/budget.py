"""The budget of scia from its design file, sizing.json and the gm/ID tables."""
import copy
import json
import math
import tomllib
from pathlib import Path

from celvo import spice, tables
from celvo.equations import noise, settling
from celvo.equations.cmfb import Cmfb
from celvo.equations.ota import Ota, OtaError
from celvo.equations.switch import HALVES, SwitchError, switch
from celvo.reference import dcs
from celvo.reference.nonlinearity import Params, converged_errors

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "scia.limits.toml"
SETTLE_TOLERANCE = 1e-3
NOISE_MARGIN = 0.10
BOLTZMANN = 1.380649e-23
# S3 may add this share of the gain error that an ideal S3 would leave, at the corner
S3_SHARE = 0.05
S3_FINGERS_MAX = 8
BLOCK_KEYS = ["gain", "c1_f", "rate_hz", "phase2_s", "output_swing_v", "load_f", "vcm_v",
              "vin_cm_v", "cp_extra_f", "c_out_extra_f", "c_bottom_extra_f"]
DRAWN_KEYS = ["c1_c3_error_pct", "fb_coupling_f"]
# the switches of the network and the capacitance each one drives
SWITCHES = ["sw_in", "sw_fb", "sw_s3"]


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
    drawn = design.get("drawn", {})
    missing += [f"drawn.{k}" for k in DRAWN_KEYS if k not in drawn]
    switches = design.get("switches", {})
    missing += [f"switches.{k}" for k in SWITCHES if k not in switches]
    arrays = design.get("arrays", {})
    missing += [f"arrays.{k}.unit_um" for k in ("scia_caps", "cmfb_caps")
                if "unit_um" not in arrays.get(k, {})]
    if missing:
        raise BudgetError(f"{path}: no {', '.join(missing)}")
    values = [(f"block.{k}", block[k]) for k in BLOCK_KEYS]
    values += [(f"cmfb.{k}", design["cmfb"][k]) for k in ("cs_f", "cr_f")]
    values += [(f"drawn.fb_coupling_f", drawn["fb_coupling_f"])]
    values += [(f"arrays.{k}.unit_um", arrays[k]["unit_um"]) for k in ("scia_caps", "cmfb_caps")]
    for name in SWITCHES:
        values += [(f"switches.{name}.{k}", switches[name].get(k)) for k in ("w_um", "l_um", "nf")]
    for key, value in values:
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise BudgetError(f"{path}: {key} = {value!r} is not a positive number")
    error = drawn["c1_c3_error_pct"]
    if not isinstance(error, (int, float)) or not math.isfinite(error) or abs(error) >= 100:
        raise BudgetError(f"{path}: drawn.c1_c3_error_pct = {error!r} is not a percentage")
    return design


def mim_scale(design, array, corner_name):
    """MIM capacitance of the array's unit at the corner over that at the typical corner."""
    unit_um = design["arrays"][array]["unit_um"]
    return spice.mim_unit_f(unit_um, unit_um, corner_name) / spice.mim_unit_f(unit_um, unit_um, "tt")


def s3_candidates(design):
    """(total width, fingers) of S3 on the grid of both its halves, narrowest first."""
    sw = design["switches"]["sw_s3"]
    halves = HALVES.get(sw["device"])
    if halves is None:
        raise BudgetError(f"switches.sw_s3: unknown device '{sw['device']}'")
    widths = None
    for device in halves:
        grid = tables.BASE_GRID[device]
        fingers = set(grid["wf_um"]) if sw["l_um"] in grid["l_um"] else set()
        fingers |= {wf for l_um, wf in grid.get("extra", []) if l_um == sw["l_um"]}
        widths = fingers if widths is None else widths & fingers
    if not widths:
        raise BudgetError(f"switches.sw_s3: no finger width of the grid at L = {sw['l_um']} um")
    # the same width in fewer, wider fingers first
    found = {}
    for nf in range(S3_FINGERS_MAX, 0, -1):
        for wf in widths:
            found[round(nf * wf, 6)] = nf
    return sorted(found.items())


def switch_figures(design, name, corner_name, vin_v, ch_f, table_dir=None):
    sw = design["switches"][name]
    try:
        return switch(sw["device"], corner_name, sw["w_um"], sw["l_um"], vin_v, ch_f, nf=sw["nf"],
                      table_dir=table_dir)
    except SwitchError as e:
        raise BudgetError(f"switches.{name}: {e}") from None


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
    # the MIM capacitors follow the corner's cap corner, the bench's load does not
    scale = mim_scale(design, "scia_caps", corner_name)
    c1_f = block["c1_f"] * scale
    c3_f = c1_f / block["gain"]
    cmfb = Cmfb(cm["cs_f"] * mim_scale(design, "cmfb_caps", corner_name),
                cm["cr_f"] * mim_scale(design, "cmfb_caps", corner_name))

    balance = ota.figures(block["load_f"])
    cin_f = balance["cin_f"]
    cp_f = block["cp_extra_f"] + cin_f
    beta = settling.feedback_factor(c1_f, c3_f, cp_f)
    out_f = block["load_f"] + cmfb.output_load_f() + block["c_out_extra_f"]
    load2_f = settling.loop_load(out_f, c1_f, c3_f, cp_f)
    amplify = ota.figures(load2_f)
    own_f = amplify["c_out_f"] - load2_f
    open_loop = 10 ** (amplify["gain_db"] / 20)
    timing = settling.settle(block["output_swing_v"], SETTLE_TOLERANCE, beta, amplify["gbw_hz"],
                             amplify["slew_v_s"], amplify["p2_hz"])

    # phase 2 as a network: S3 in series with C1, and S_fb's A to B capacitance beside C3
    c3_drawn_f = c3_f + design["drawn"]["fb_coupling_f"]
    drawn = (1 + design["drawn"]["c1_c3_error_pct"] / 100) * c3_f / c3_drawn_f
    # the excess phase of the folding node and the transcapacitances as one pole
    p2_eff_hz = amplify["gbw_hz"] / math.tan(math.radians(90 - amplify["pm_deg"]))
    # the loop never slews in phase 2 at today's sizes; if it does, the linear part is shorter
    linear_phase_s = max(block["phase2_s"] - timing["slewing_s"], 0.0)

    def phase2(s3, ron_scale=1.0):
        c_bottom_f = block["c_bottom_extra_f"] + s3["c_channel_f"] / 2
        return settling.AmplifyPhase(amplify["gm_eff_s"], open_loop, p2_eff_hz, out_f + own_f,
                                     c1_f, c3_drawn_f, cp_f, c_bottom_f,
                                     ron_scale * s3["ron_ohm"] / 2)

    def gain_error_for(s3, ron_scale=1.0):
        return 100 * (drawn * phase2(s3, ron_scale).output(linear_phase_s) - 1)

    # S3 and the input switches sit at the input common mode, S_fb at the ota's
    s3 = switch_figures(design, "sw_s3", corner_name, block["vin_cm_v"], c1_f, table_dir)
    network = phase2(s3)
    c_bottom_f = network.c_bottom_f
    gain_error_static = 100 * (drawn * network.static() - 1)
    gain_error = gain_error_for(s3)
    gain_error_ideal_s3 = gain_error_for(s3, 1e-3)
    network_tau_s = network.time_constant_s()
    settle_s = timing["slewing_s"] + network.settle_s(SETTLE_TOLERANCE)
    # S3's width for settling: the least of the grid that adds at most S3_SHARE to the error
    s3_width_um = None
    for w_um, nf in s3_candidates(design):
        trial = dict(design["switches"]["sw_s3"], w_um=w_um, nf=nf)
        figures = switch_figures({"switches": {"sw_s3": trial}}, "sw_s3", corner_name,
                                 block["vin_cm_v"], c1_f, table_dir)
        share = 1 - gain_error_for(figures, 1e-3) / gain_error_for(figures)
        if share <= S3_SHARE:
            s3_width_um = w_um
            break
    # S3's thermal noise in phase 2: a current of 4kT/Ron between the bottom plates, so each
    # half takes it at its own node, and the two halves add at the output
    s3_out_v2 = 4 * network.output_noise_v2(2, 4 * BOLTZMANN * temp_k / s3["ron_ohm"])
    noise_s3_v2 = s3_out_v2 / block["gain"] ** 2
    # phase 1: the input switch charges C1 from the source while the ota holds the top plate
    sw_in = switch_figures(design, "sw_in", corner_name, block["vin_cm_v"], c1_f, table_dir)
    input_tau_s = sw_in["ron_ohm"] * (c1_f + c_bottom_f)
    # S3's channel charge lands on both bottom plates alike, half on each
    s3_common_mode_step_v = s3["q_channel_c"] / 2 / (c1_f + c_bottom_f)

    vt_v = tanh_vt(open_loop, 10 ** (amplify["gain_edge_db"] / 20), block["output_swing_v"])
    _, nonlinearity_pct_fs = nonlinearity_estimate(design, corner_name, open_loop, vt_v, c1_f,
                                                   cp_f, c_bottom_f)

    density_v2_hz, n_f, gamma_nf = ota.input_noise_density(balance["side"])
    # phase 1: the network with S_fb and the input switch as resistors; S3 is off, so the bottom
    # plate carries only the drawn part
    sw_fb = switch_figures(design, "sw_fb", corner_name, block["vcm_v"], c1_f, table_dir)

    def phase1_at(c_out_f):
        try:
            return noise.phase1_v2(temp_k, density_v2_hz, amplify["gm_eff_s"], c_out_f,
                                   c3_drawn_f, cp_f, c1_f, block["c_bottom_extra_f"],
                                   sw_fb["ron_ohm"], sw_in["ron_ohm"])
        except noise.NoiseError as e:
            raise BudgetError(str(e)) from None

    # a capacitor on each output switched in during phase 1 only (option (a) of the noise
    # decision, doc/scia-sizing.md); none is drawn, so it is 0 unless a study sets it
    phase1_load_f = block.get("phase1_load_f", 0.0)
    terms = noise.per_sample(phase1_at(out_f + own_f + phase1_load_f), c1_f, c3_f, density_v2_hz,
                             amplify["gm_eff_s"], load2_f + own_f, beta)
    # 1/f of the ota, stored in phase 1 and subtracted in phase 2, weighted by Appendix A's H
    flicker = ota.flicker_terms(balance["side"])
    ts_s = 1 / block["rate_hz"]
    residual_v2 = dcs.residual_power(lambda f: sum(s / f ** ef for s, ef in flicker), ts_s,
                                     dcs.FLICKER_LOW_HZ, block["rate_hz"])
    terms["noise_flicker_v2"] = residual_v2 * ((c1_f + cp_f) / c1_f) ** 2
    terms["noise_s3_v2"] = noise_s3_v2
    noise_v2 = sum(terms.values())
    noise_uv = math.sqrt(noise_v2) * 1e6
    remedy = noise.for_margin(terms, limits["noise_uv"], NOISE_MARGIN, gamma_nf, out_f + own_f,
                              phase1_at)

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
        "c1_f": c1_f,
        "c_out_f": out_f + own_f,
        "c_bottom_f": c_bottom_f,
        "gain_error_static_pct": gain_error_static,
        "gain_error_drawn_pct": 100 * (drawn - 1),
        "gain_error_pct": gain_error,
        "gain_error_ideal_s3_pct": gain_error_ideal_s3,
        "nonlinearity_pct_fs": nonlinearity_pct_fs,
        "ota_vt_v": vt_v,
        "s3_ron_ohm": s3["ron_ohm"],
        "s3_share_pct": 100 * (1 - gain_error_ideal_s3 / gain_error),
        "s3_w_for_settling_um": s3_width_um if s3_width_um is not None else math.nan,
        "s3_common_mode_step_mv": s3_common_mode_step_v * 1e3,
        "input_tau_ns": input_tau_s * 1e9,
        "settle_ns": settle_s * 1e9,
        "slewing_ns": timing["slewing_s"] * 1e9,
        "tau_ns": network_tau_s * 1e9,
        "noise_uv": noise_uv,
        "noise_phase1_uv": math.sqrt(terms["noise_phase1_v2"]) * 1e6,
        "noise_sw_in_uv": math.sqrt(terms["noise_sw_in_v2"]) * 1e6,
        "noise_sw_fb_uv": math.sqrt(terms["noise_sw_fb_v2"]) * 1e6,
        "noise_phase2_uv": math.sqrt(terms["noise_phase2_v2"]) * 1e6,
        "noise_flicker_uv": math.sqrt(terms["noise_flicker_v2"]) * 1e6,
        "noise_s3_uv": math.sqrt(noise_s3_v2) * 1e6,
        "gamma_nf": gamma_nf,
        "n_f": n_f,
        "phase1_out_load_f": out_f + own_f,
        "phase1_out_load_for_margin_f": remedy["phase1_out_load_for_margin_f"],
        "gamma_nf_for_margin": remedy["gamma_nf_for_margin"],
        "phase1_share_uv": remedy["phase1_share_uv"],
        "idd_a": amplify["idd_a"],
        "noise_margin_pct": 100 * (1 - noise_uv / limits["noise_uv"]),
        "gain_error_margin_pct": limits["gain_error_pct"] - abs(gain_error),
        "cmfb_decay": cmfb.decay_per_period(),
        "cmfb_periods_to_1mv": cmfb.periods_to(0.9, 1e-3),
    }
    return out


def _junction_pf(device, corner_name, l_um, wf_um, reverse_v):
    """Drain junction of one finger-wide diffusion at REVERSE_V, in pF."""
    table = tables.cached_table(device, corner_name)
    return table.finger("capbd", l_um, wf_um, reverse_v, 0.0, 0.9) * 1e12


def tanh_vt(open_loop, gain_edge, swing_v):
    """Vt of the tanh ota whose incremental gain Av0 (1 - (Vo/Vt)^2) is GAIN_EDGE at SWING_V."""
    ratio = gain_edge / open_loop
    if not 0 < ratio < 1:
        raise BudgetError(f"the gain at the swing edge ({gain_edge:.4g}) is not below that at "
                          f"balance ({open_loop:.4g})")
    return swing_v / math.sqrt(1 - ratio)


def nonlinearity_estimate(design, corner_name, open_loop, vt_v, c1_f, cp_f, c_bottom_f):
    """Nonlinearity of scia by the model of section 4.3 (Appendix B), as (gain error, % FS).

    The ota is the tanh of Av0 = OPEN_LOOP and VT_V. Node 1 (the shorted bottom plates)
    carries the square-root junctions of the NMOS halves of the input switch and S3, one finger
    each a side, and node 2 (the summing node) that of S_fb; the rest is fixed. The capacitors
    match to 0.1 % and the junctions exactly.
    """
    block = design["block"]
    corner = spice.corner(corner_name)
    swing_v = block["output_swing_v"]
    s3 = design["switches"]["sw_s3"]
    nmos = HALVES[s3["device"]][0]
    wf_um = s3["w_um"] / s3["nf"]
    # a square-root law C(V) = CPv0 / (2 sqrt(phi + V)) through the junction at 0.6 and 1.2 V
    low = _junction_pf(nmos, corner_name, s3["l_um"], wf_um, 0.6)
    high = _junction_pf(nmos, corner_name, s3["l_um"], wf_um, 1.2)
    ratio2 = (low / high) ** 2
    phi_v = (1.2 - ratio2 * 0.6) / (ratio2 - 1)
    # the shorted bottom plates sit at the input common mode
    vcm_v = block["vin_cm_v"]
    cpv0 = 2 * _junction_pf(nmos, corner_name, s3["l_um"], wf_um, vcm_v) * math.sqrt(phi_v + vcm_v)
    table = tables.cached_table(nmos, corner_name)
    channel = table.small_signal(s3["l_um"], s3["w_um"], s3["nf"], 0.0, vcm_v,
                                 corner.vdd_v - vcm_v)
    vth = [table.finger("vth", s3["l_um"], wf_um, v, 0.0, 1.5) for v in (0.6, 1.2)]
    gamma = (vth[1] - vth[0]) / (math.sqrt(0.8 + 1.2) - math.sqrt(0.8 + 0.6))
    c1_pf = c1_f * 1e12
    c3_pf = c1_pf / block["gain"]
    params = Params(c1=c1_pf, c3=c3_pf, e1_pct=0.1, e2_pct=0.1, e3_pct=0.0, e4_pct=0.0,
                    cp1v0=2 * cpv0, cp3v0=cpv0, cp10=c_bottom_f * 1e12, cp30=cp_f * 1e12,
                    cps=channel["cgg_intrinsic_f"] * 1e12, gamma=max(gamma, 0.0),
                    vk_v=phi_v + vcm_v)
    vdm_v = (0.001, swing_v / block["gain"])
    errors = converged_errors(params, open_loop, vt_v, 0.0, vdm_v)
    return errors.gain_error_pct, abs(errors.nonlinearity_pct_fs)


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
