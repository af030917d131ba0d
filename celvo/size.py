"""`celvo size`: the ota and the switches of scia sized from the design file and the gm/ID tables.

The procedure is the gm/ID method (*High Precision Analog Circuits Using MOS VLSI Technology*,
section 4.4.1, for the folded cascode; the sizing corner is the one of least gm per current):

1. Each device role (pair, tail, sources, PMOS and NMOS cascodes, sinks) has a length, a finger
   width and a gm/ID in the design file's [size.roles]. The tables give the current of one finger
   at that gm/ID at the sizing corner, so a role's finger count follows from its current.
2. The bias chain copies IBIAS: MB1 is the tail's diode (same length and finger width), MB2 and
   MB4 copy it, MB3 is the sources' diode and MB6 its copy. Currents are therefore whole multiples
   of one finger's share of IBIAS, and a ratio is a ratio of finger counts.
3. The tail current is raised, two fingers at a time, from the gm1 that the settling needs on
   paper until the block budget's amplify phase (real phase-2 load, S3 in the loop, the folding
   pole) settles to 0.1 % inside the phase with the design file's spare, and the settling's part
   of the gain error is small, at the sizing corner. The sources grow with it so that no cascode
   is cut off at the start of phase 2. If the design file's step limit ends the search first,
   the last sizing stands and its margins print the shortfall (design review R8-3).
4. The cascode diodes MB5 and MB7 set the drain voltages of the sources and the sinks. The spare
   voltage of each stack at its swing edge (high edge for the PMOS stack, low edge for the NMOS
   stack) at the sizing corner is split between the two devices of the stack by the design
   file's share, and each diode takes the grid length whose gate voltage at IBIAS lands nearest.
5. The switches: S3 the least grid width whose part of the gain error at the sizing corner is
   at most 5 %; the input switch and S_fb the least grid widths whose time constants in phase 1 meet
   the design file's bounds.
6. `celvo budget` at every corner of the design file, and each margin against its target.

Every length and finger width is a point of the tables' base grid, so the sizing never depends on
the extra points that the tables add for it.
"""
import copy
import itertools
import json
import math

from celvo import budget as block_budget
from celvo import spice, tables
from celvo.equations import settling
from celvo.equations.ota import Ota, OtaError
from celvo.equations.switch import SwitchError, switch

COMMAND = "python3 -m celvo size designs/scia/design.toml"
ROLES = ["pair", "tail", "sources", "pcascodes", "ncascodes", "sinks"]
ROLE_KEYS = ["device", "l_um", "wf_um", "gm_id"]
DIODE_KEYS = ["device"]
TARGET_KEYS = ["noise_max_uv", "gain_error_max_pct", "nonlinearity_max_pct_fs", "settle_spare",
               "ota_gain_min_db", "ota_gbw_min_hz", "ota_pm_min_deg", "ota_load_f",
               "idd_max_a", "idd_others_a", "headroom_min_v"]
SIZE_KEYS = ["corner", "ibias_a", "slew_spare", "settling_error_share", "source_share",
             "sink_share", "iterations", "input_tau_max_s", "fb_tau_max_s"]
# bias points at which a role's current density is read (the operating point is solved after)
VDS_DENSITY_V = 0.45
# drain-source voltage of a cascode when its gate voltage is solved
VDS_CASCODE_V = 0.3
FINGERS_MAX = 64
# a cascode diode is the least device of the grid that lands its gate voltage, one to four fingers
DIODE_FINGERS = 4


class SizeError(ValueError):
    pass


def _number(where, value, positive=True):
    ok = isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
    if not ok or (positive and value <= 0):
        raise SizeError(f"{where} = {value!r} is not a positive number")
    return float(value)


def read_targets(design, path="design file"):
    """The [size] section of the design file, checked."""
    size = design.get("size")
    if not isinstance(size, dict):
        raise SizeError(f"{path}: no [size] section")
    missing = [k for k in SIZE_KEYS if k not in size]
    missing += [f"targets.{k}" for k in TARGET_KEYS if k not in size.get("targets", {})]
    roles = size.get("roles", {})
    for role in ROLES:
        missing += [f"roles.{role}.{k}" for k in ROLE_KEYS if k not in roles.get(role, {})]
    for role in ("pbias", "nbias"):
        missing += [f"roles.{role}.{k}" for k in DIODE_KEYS if k not in roles.get(role, {})]
    if missing:
        raise SizeError(f"{path}: no size.{', size.'.join(missing)}")
    spice.corner(size["corner"])
    for key in SIZE_KEYS[1:]:
        _number(f"size.{key}", size[key])
    for key in TARGET_KEYS:
        _number(f"size.targets.{key}", size["targets"][key])
    for role in ROLES + ["pbias", "nbias"]:
        r = roles[role]
        if r["device"] not in tables.BASE_GRID:
            raise SizeError(f"size.roles.{role}.device '{r['device']}' has no table")
        grid = tables.BASE_GRID[r["device"]]
        for key in [k for k in ("l_um", "wf_um", "gm_id") if k in r]:
            _number(f"size.roles.{role}.{key}", r[key])
        if "l_um" in r and r["l_um"] not in grid["l_um"]:
            raise SizeError(f"size.roles.{role}.l_um = {r['l_um']} is not a base length of "
                            f"{r['device']} ({grid['l_um']})")
        if "wf_um" in r and r["wf_um"] not in grid["wf_um"]:
            raise SizeError(f"size.roles.{role}.wf_um = {r['wf_um']} is not a base finger width "
                            f"of {r['device']} ({grid['wf_um']})")
    for key in ("source_share", "sink_share"):
        if not 0 < size[key] < 1:
            raise SizeError(f"size.{key} = {size[key]!r} is not between 0 and 1")
    if not 0 < size["targets"]["settle_spare"] < 1:
        raise SizeError(f"size.targets.settle_spare = {size['targets']['settle_spare']!r} is not "
                        f"between 0 and 1")
    reasons = size.get("out_of_reach", {})
    if not isinstance(reasons, dict) or not all(isinstance(v, str) and v.strip()
                                                for v in reasons.values()):
        raise SizeError(f"{path}: size.out_of_reach must map margin names to reasons")
    unknown = sorted(set(reasons) - {name for name, _, _, _ in MARGINS})
    if unknown:
        raise SizeError(f"{path}: size.out_of_reach names no margin: {', '.join(unknown)}")
    return size


# ---------------------------------------------------------------------------------------------
# The ota

def _device(role, nf, l_um=None, wf_um=None):
    l_um = role["l_um"] if l_um is None else l_um
    wf_um = role["wf_um"] if wf_um is None else wf_um
    return {"type": role["device"], "w_um": round(nf * wf_um, 6), "l_um": l_um, "nf": int(nf)}


def finger_current(role, corner_name, vsb_v=0.0, table_dir=None):
    """Current of one finger of ROLE at its gm/ID, and the figures there."""
    table = tables.cached_table(role["device"], corner_name, table_dir)
    try:
        return table.lookup(role["l_um"], role["wf_um"], 1, VDS_DENSITY_V, vsb_v,
                            gm_id=role["gm_id"])
    except tables.TableError as e:
        raise SizeError(f"{role['device']} at L {role['l_um']} um: {e}") from None


def _even(x):
    return max(2, 2 * round(x / 2))


def diode_for(role, corner_name, id_a, vgs_target_v, table_dir=None):
    """(miss, L, finger width, fingers, VGS) of the grid's diode whose VGS at ID_A lands nearest
    the target; of two equally near, the first in the grid's order."""
    table = tables.cached_table(role["device"], corner_name, table_dir)
    grid = tables.BASE_GRID[role["device"]]
    top = float(tables.VGS[-1])
    best = None
    for l_um, wf_um, nf in itertools.product(grid["l_um"], grid["wf_um"],
                                             range(1, DIODE_FINGERS + 1)):
        if table.current(l_um, nf * wf_um, nf, top, 0.0, top) < id_a:
            continue
        vgs = table.vgs_for_current(l_um, nf * wf_um, nf, id_a, top, 0.0, diode=True)
        miss = abs(vgs - vgs_target_v)
        if best is None or miss < best[0] - 1e-9:
            best = (miss, l_um, wf_um, nf, vgs)
    if best is None:
        raise SizeError(f"no {role['device']} diode of the grid carries {id_a * 1e6:.3g} uA")
    return best


def mirror_units(size, table_dir=None):
    """Fingers of the tail's and the sources' diodes, and the current that one finger copies."""
    roles = size["roles"]
    dens = {name: finger_current(roles[name], size["corner"], 0.3 if name == "pair" else 0.0,
                                 table_dir) for name in ROLES}
    nf_mb1 = max(1, round(size["ibias_a"] / dens["tail"]["id_a"]))
    nf_mb3 = max(1, round(size["ibias_a"] / dens["sources"]["id_a"]))
    return {"densities": dens, "nf_mb1": nf_mb1, "nf_mb3": nf_mb3,
            "unit_tail_a": size["ibias_a"] / nf_mb1, "unit_src_a": size["ibias_a"] / nf_mb3}


def ota_sizing(size, units, tail_fingers, source_fingers, vcm_v, swing_v, table_dir=None):
    """sizing.json's ota at the given finger counts of the tail and the sources, and notes."""
    corner_name = size["corner"]
    corner = spice.corner(corner_name)
    roles = size["roles"]
    dens = units["densities"]
    i_tail_a = tail_fingers * units["unit_tail_a"]
    i1_a = i_tail_a / 2
    i_branch_a = source_fingers * units["unit_src_a"] - i1_a
    if i_branch_a <= 0:
        raise SizeError(f"the sources ({source_fingers} fingers) carry no more than the pair")
    nf1 = _even(i1_a / dens["pair"]["id_a"])
    nf5 = max(1, round(i_branch_a / dens["pcascodes"]["id_a"]))
    nf7 = max(1, round(i_branch_a / dens["ncascodes"]["id_a"]))
    nf9 = _even(i_branch_a / dens["sinks"]["id_a"])
    for n in (nf1, source_fingers, nf5, nf7, nf9, tail_fingers):
        if n > FINGERS_MAX:
            raise SizeError(f"a device needs {n} fingers, over {FINGERS_MAX}")

    # the cascode diodes: each stack's spare at its swing edge, split by the share
    vdd = corner.vdd_v
    # each output moves by half the differential peak
    high_v, low_v = vcm_v + swing_v / 2, vcm_v - swing_v / 2
    vdsat = {k: dens[k]["vdsat_v"] for k in ROLES}
    spare_top = vdd - high_v - vdsat["sources"] - vdsat["pcascodes"]
    spare_bottom = low_v - vdsat["ncascodes"] - vdsat["sinks"]
    if spare_top <= 0 or spare_bottom <= 0:
        raise SizeError(f"no headroom at the swing edges at {corner_name}: {spare_top:.3f} V "
                        f"spare in the PMOS stack, {spare_bottom:.3f} V in the NMOS stack")
    vsd3_v = vdsat["sources"] + size["source_share"] * spare_top
    vds9_v = vdsat["sinks"] + size["sink_share"] * spare_bottom
    vsg5 = _vgs_at(roles["pcascodes"], nf5, corner_name, i_branch_a, vsd3_v, table_dir)
    vgs7 = _vgs_at(roles["ncascodes"], nf7, corner_name, i_branch_a, vds9_v, table_dir)
    miss5, l5, wf5, n5, _ = diode_for(roles["pbias"], corner_name, size["ibias_a"],
                                      vsd3_v + vsg5, table_dir)
    miss7, l7, wf7, n7, _ = diode_for(roles["nbias"], corner_name, size["ibias_a"],
                                      vds9_v + vgs7, table_dir)
    notes = {"vsd3_target_v": vsd3_v, "vds9_target_v": vds9_v, "spare_top_v": spare_top,
             "spare_bottom_v": spare_bottom, "mb5_miss_v": miss5, "mb7_miss_v": miss7,
             "i_tail_a": i_tail_a, "i_branch_a": i_branch_a}
    tail, src, nf_mb1, nf_mb3 = roles["tail"], roles["sources"], units["nf_mb1"], units["nf_mb3"]
    devices = {
        "M1": _device(roles["pair"], nf1), "M2": _device(roles["pair"], nf1),
        "MTAIL": _device(tail, tail_fingers),
        "M3": _device(src, source_fingers), "M4": _device(src, source_fingers),
        "M5": _device(roles["pcascodes"], nf5), "M6": _device(roles["pcascodes"], nf5),
        "M7": _device(roles["ncascodes"], nf7), "M8": _device(roles["ncascodes"], nf7),
        "M9": _device(roles["sinks"], nf9), "M10": _device(roles["sinks"], nf9),
        "MB1": _device(tail, nf_mb1), "MB2": _device(tail, nf_mb1), "MB4": _device(tail, nf_mb1),
        "MB3": _device(src, nf_mb3), "MB6": _device(src, nf_mb3),
        "MB5": _device(roles["pbias"], n5, l_um=l5, wf_um=wf5),
        "MB7": _device(roles["nbias"], n7, l_um=l7, wf_um=wf7),
    }
    return {"ibias_a": size["ibias_a"], "devices": devices}, notes


def _vgs_at(role, nf, corner_name, id_a, vsb_v, table_dir=None):
    """Gate voltage at which NF fingers of ROLE carry ID_A with the source VSB_V off the bulk."""
    table = tables.cached_table(role["device"], corner_name, table_dir)
    w_um = nf * role["wf_um"]
    top = float(tables.VGS[-1])
    if table.current(role["l_um"], w_um, nf, VDS_CASCODE_V, vsb_v, top) < id_a:
        raise SizeError(f"{role['device']} cannot carry {id_a * 1e6:.3g} uA")
    return table.vgs_for_current(role["l_um"], w_um, nf, id_a, VDS_CASCODE_V, vsb_v)


# ---------------------------------------------------------------------------------------------
# The switches

def switch_candidates(sw, fingers_max=8):
    """(total width, fingers) of the switch at its own finger width, narrowest first.

    A switch with dummies takes an even finger count, since its dummy is nf/2 fingers.
    """
    wf_um = sw["w_um"] / sw["nf"]
    step = 2 if sw.get("dummy") else 1
    return [(round(n * wf_um, 6), n) for n in range(step, fingers_max + 1, step)]


def _switch_ron(design, name, w_um, nf, corner_name, vin_v, ch_f, table_dir=None):
    sw = dict(design["switches"][name], w_um=w_um, nf=nf)
    try:
        return switch(sw["device"], corner_name, w_um, sw["l_um"], vin_v, ch_f, nf=nf,
                      table_dir=table_dir)["ron_ohm"]
    except SwitchError as e:
        raise SizeError(f"switches.{name}: {e}") from None


def least_switch(design, name, corner_name, vin_v, c_f, tau_max_s, table_dir=None):
    """The narrowest width at the switch's finger width whose Ron*C_F is at most TAU_MAX_S."""
    sw = design["switches"][name]
    for w_um, nf in switch_candidates(sw):
        ron = _switch_ron(design, name, w_um, nf, corner_name, vin_v, c_f, table_dir)
        if ron * c_f <= tau_max_s:
            return w_um, nf, ron * c_f
    raise SizeError(f"switches.{name}: no width up to {w_um:g} um keeps Ron*C under "
                    f"{tau_max_s * 1e9:.3g} ns at {corner_name}")


# ---------------------------------------------------------------------------------------------
# The procedure

def settle_target_s(design, size):
    return (1 - size["targets"]["settle_spare"]) * design["block"]["phase2_s"]


def _with(design, ota, switches):
    trial = copy.deepcopy(design)
    for name, (w_um, nf) in switches.items():
        trial["switches"][name].update(w_um=w_um, nf=nf)
    return trial, {"ota": ota}


def phase2_misses(design, size, figures):
    """The phase-2 figures at the sizing corner that more tail current would still improve.

    Current buys settling, not static gain: the tail grows until the loop settles inside the
    target and the settling's own share of the gain error is at most SETTLING_ERROR_SHARE of
    the gain-error target. The static part is the ota's gain and the drawn array's.
    """
    misses = []
    if figures["settle_ns"] > settle_target_s(design, size) * 1e9:
        misses.append("settle_ns")
    dynamic_pct = abs(figures["gain_error_pct"] - figures["gain_error_static_pct"])
    if dynamic_pct > size["settling_error_share"] * size["targets"]["gain_error_max_pct"]:
        misses.append("gain_error_pct (settling part)")
    return misses


def branch_need_a(design, ota, corners, table_dir=None):
    """Greatest cascode-branch current that the start of phase 2 asks for, over the corners.

    At the start of phase 2 the summing nodes step by the input's share of C1 before the output
    moves, so the pair asks gm1 * Vid0 / 2 of each side's branch; a sink that must take more
    than its branch carries cuts its cascode off and that side slews.
    """
    block = design["block"]
    need = 0.0
    for corner_name in corners:
        side = Ota(ota, corner_name, block["vcm_v"], table_dir).solve()
        c1_f = block["c1_f"] * block_budget.mim_scale(design, "scia_caps", corner_name)
        c3_f = c1_f / block["gain"]
        cp_f = block["cp_extra_f"] + side.devices["M1"]["cgg_f"]
        vid0_v = block["output_swing_v"] / block["gain"] * c1_f / (c1_f + c3_f + cp_f)
        need = max(need, side.devices["M1"]["gm_s"] * vid0_v / 2)
    return need


def run(design, table_dir=None, log=None):
    """The whole procedure: sizing.json's content, the budget at every corner, and notes."""
    log = log or (lambda text: None)
    size = read_targets(design)
    block = design["block"]
    corners = design.get("corners", {}).get("names") or list(spice.CORNERS)
    corner_name = size["corner"]
    if corner_name not in corners:
        raise SizeError(f"size.corner '{corner_name}' is not one of the design's corners")
    units = mirror_units(size, table_dir)

    # 1. the first tail current: gm1 for the settling on paper, the pair's Cgg left out
    c1_f = block["c1_f"] * block_budget.mim_scale(design, "scia_caps", corner_name)
    c3_f = c1_f / block["gain"]
    beta = settling.feedback_factor(c1_f, c3_f, block["cp_extra_f"])
    load_f = settling.loop_load(block["load_f"] + design["cmfb"]["cs_f"]
                                + block["c_out_extra_f"], c1_f, c3_f, block["cp_extra_f"])
    tau_s = settle_target_s(design, size) / math.log(1 / block_budget.SETTLE_TOLERANCE)
    gm1_s = 2 * math.pi * load_f / (beta * 2 * math.pi * tau_s)
    i1_a = gm1_s / size["roles"]["pair"]["gm_id"]
    tail = _even(math.ceil(2 * i1_a / units["unit_tail_a"]))
    log(f"first tail: gm1 {gm1_s * 1e3:.3f} mS for tau {tau_s * 1e9:.2f} ns, "
        f"{tail} fingers")

    # 2. the switches at the sizing corner, each with the capacitance it charges: the input
    # switch C1 and its bottom plate at the input common mode, S_fb C1 and the summing node's
    # wiring at VCM (the pair's gate is not sized yet and adds under 4 %)
    w_in, nf_in, tau_in = least_switch(design, "sw_in", corner_name, block["vin_cm_v"],
                                       c1_f + block["c_bottom_extra_f"], size["input_tau_max_s"],
                                       table_dir)
    w_fb, nf_fb, tau_fb = least_switch(design, "sw_fb", corner_name, block["vcm_v"],
                                       c1_f + block["cp_extra_f"], size["fb_tau_max_s"],
                                       table_dir)
    switches = {"sw_in": (w_in, nf_in), "sw_fb": (w_fb, nf_fb),
                "sw_s3": (design["switches"]["sw_s3"]["w_um"], design["switches"]["sw_s3"]["nf"])}
    notes = {"first_tail_fingers": tail, "input_tau_s": tau_in, "fb_tau_s": tau_fb}

    # 3. the tail, the branch and S3, raised together until phase 2 meets its targets
    # the sources start one finger over the pair's current, in an even count
    sources = 2 * math.ceil((tail * units["unit_tail_a"] / 2 / units["unit_src_a"] + 1) / 2)
    best = None
    for step in range(int(size["iterations"])):
        ota, ota_notes = ota_sizing(size, units, tail, sources, block["vcm_v"],
                                    block["output_swing_v"], table_dir)
        need_a = (1 + size["slew_spare"]) * branch_need_a(design, ota, corners, table_dir)
        if ota_notes["i_branch_a"] < need_a:
            sources += 2
            log(f"step {step}: branch {ota_notes['i_branch_a'] * 1e6:.2f} uA under "
                f"{need_a * 1e6:.2f} uA, sources {sources} fingers")
            continue
        trial, sizing = _with(design, ota, switches)
        figures = block_budget.corner_budget(trial, sizing, corner_name, table_dir)
        s3 = (figures["s3_w_for_settling_um"], None)
        if not math.isnan(s3[0]) and s3[0] != switches["sw_s3"][0]:
            nf = dict(block_budget.s3_candidates(trial))[s3[0]]
            switches["sw_s3"] = (s3[0], nf)
            log(f"step {step}: S3 {s3[0]:g} um in {nf} fingers")
            continue
        misses = phase2_misses(design, size, figures)
        best = (ota, dict(ota_notes, tail_fingers=tail, source_fingers=sources,
                          branch_need_a=need_a), dict(switches))
        log(f"step {step}: tail {tail} fingers, sources {sources}: settle "
            f"{figures['settle_ns']:.1f} ns, gain error {figures['gain_error_pct']:.4f} %"
            + (f"; short: {', '.join(misses)}" if misses else ""))
        if not misses:
            break
        tail += 2
    else:
        # the best sizing is the last one evaluated; its margins print the shortfall (R8-3)
        if best is None:
            raise SizeError(f"no sizing reached the budget in {size['iterations']} steps")
        log(f"phase 2 still short after {size['iterations']} steps: the last sizing stands")
    ota, ota_notes, switches = best
    notes.update(ota_notes)
    trial, sizing = _with(design, ota, switches)
    return trial, sizing, notes


# ---------------------------------------------------------------------------------------------
# Margins

# (margin name, figure, sense, target key or function of the design and its [size])
MARGINS = [
    ("noise_uv", "noise_uv", "max", lambda d, s: s["targets"]["noise_max_uv"]),
    ("gain_error_pct", "gain_error_abs_pct", "max", lambda d, s: s["targets"]["gain_error_max_pct"]),
    ("nonlinearity_pct_fs", "nonlinearity_pct_fs", "max",
     lambda d, s: s["targets"]["nonlinearity_max_pct_fs"]),
    ("settle_ns", "settle_ns", "max", lambda d, s: settle_target_s(d, s) * 1e9),
    ("ota_gain_db", "ota_gain_db", "min", lambda d, s: s["targets"]["ota_gain_min_db"]),
    ("ota_gbw_hz", "ota_gbw_hz", "min", lambda d, s: s["targets"]["ota_gbw_min_hz"]),
    ("ota_pm_deg", "ota_pm_deg", "min", lambda d, s: s["targets"]["ota_pm_min_deg"]),
    ("headroom_v", "headroom_v", "min", lambda d, s: s["targets"]["headroom_min_v"]),
    ("idd_a", "idd_total_a", "max", lambda d, s: s["targets"]["idd_max_a"]),
]


def corner_figures(design, sizing, corner_name, size, table_dir=None):
    """The budget at one corner, with the ota's own rows at their bench's load."""
    figures = block_budget.corner_budget(design, sizing, corner_name, table_dir)
    ota = Ota(sizing["ota"], corner_name, design["block"]["vcm_v"], table_dir)
    rows = ota.figures(size["targets"]["ota_load_f"])
    figures.update({
        "ota_gain_db": rows["gain_db"], "ota_gbw_hz": rows["gbw_hz"], "ota_pm_deg": rows["pm_deg"],
        "ota_gain_edge_db": rows["gain_edge_db"],
        "gain_error_abs_pct": abs(figures["gain_error_pct"]),
        "idd_total_a": figures["idd_a"] + size["targets"]["idd_others_a"],
        "headroom_device": rows["headroom_device"],
    })
    return figures


def margins(design, size, budgets):
    """[{name, corner, value, target, sense, shortfall}]; shortfall 0 when the margin is met."""
    out = []
    for name, figure, sense, target_of in MARGINS:
        target = target_of(design, size)
        for corner_name, figures in budgets.items():
            value = figures[figure]
            short = value - target if sense == "max" else target - value
            out.append({"name": name, "corner": corner_name, "value": value, "target": target,
                        "sense": sense, "shortfall": max(short, 0.0)})
    return out


# ---------------------------------------------------------------------------------------------
# Studies of the report: VCM and the three ways of the noise decision

NOISE_OPTION_LOAD_F = 2.34e-12   # the added capacitor a side of design review R6-4


def study_vcm(design, sizing, size, table_dir=None, values=(0.75, 0.80, 0.85, 0.90)):
    """Budget at the sizing corner with the same sizes at other output common modes."""
    rows = []
    for vcm_v in values:
        trial = copy.deepcopy(design)
        trial["block"]["vcm_v"] = vcm_v
        try:
            f = corner_figures(trial, sizing, size["corner"], size, table_dir)
            rows.append({"vcm_v": vcm_v, "gain_error_pct": f["gain_error_pct"],
                         "nonlinearity_pct_fs": f["nonlinearity_pct_fs"],
                         "ota_gain_edge_db": f["ota_gain_edge_db"],
                         "headroom_v": f["headroom_v"], "headroom_device": f["headroom_device"]})
        except (OtaError, block_budget.BudgetError) as e:
            rows.append({"vcm_v": vcm_v, "error": str(e)})
    return rows


def study_noise(design, sizing, size, table_dir=None):
    """The noise decision's three ways at the sizing corner, each from the budget."""
    corner_name = size["corner"]
    base = corner_figures(design, sizing, corner_name, size, table_dir)
    rows = [{"way": "none (the sizing)", **_noise_row(base, sizing)}]
    # (a) a phase-1-only capacitor on each output
    trial = copy.deepcopy(design)
    trial["block"]["phase1_load_f"] = NOISE_OPTION_LOAD_F
    rows.append({"way": "(a) 2.34 pF a side in phase 1 only",
                 **_noise_row(corner_figures(trial, sizing, corner_name, size, table_dir), sizing)})
    # (b) the same capacitor in both phases, the tail re-sized by the procedure for settling
    trial = copy.deepcopy(design)
    trial["block"]["load_f"] += NOISE_OPTION_LOAD_F
    rows.append(_resized("(b) 2.34 pF a side in both phases, tail re-sized", trial, size,
                         table_dir))
    # (c) a lower noise factor: sinks and sources at low gm/ID
    trial = copy.deepcopy(design)
    trial["size"]["roles"]["sinks"]["gm_id"] = 8.0
    trial["size"]["roles"]["sources"]["gm_id"] = 9.0
    rows.append(_resized("(c) sinks at gm/ID 8, sources at 9, re-sized", trial, size, table_dir))
    return rows


def _resized(label, trial, size, table_dir):
    try:
        t_design, t_sizing, _ = run(trial, table_dir)
        f = corner_figures(t_design, t_sizing, size["corner"], read_targets(t_design), table_dir)
        return {"way": label, **_noise_row(f, t_sizing)}
    except (SizeError, OtaError, block_budget.BudgetError) as e:
        return {"way": label, "error": str(e)}


def _noise_row(f, sizing):
    return {"noise_uv": f["noise_uv"], "noise_phase1_uv": f["noise_phase1_uv"],
            "n_f": f["n_f"], "gm1_s": f["gm1_s"], "gain_error_pct": f["gain_error_pct"],
            "settle_ns": f["settle_ns"], "idd_a": f["idd_a"], "ota_pm_deg": f["ota_pm_deg"],
            "headroom_v": f["headroom_v"],
            "tail_um": sizing["ota"]["devices"]["MTAIL"]["w_um"]}


# ---------------------------------------------------------------------------------------------
# Outputs

def sizing_document(design, sizing):
    """sizing.json's content: the generated mark first, the ota, then the switches."""
    switches = {name: {k: design["switches"][name][k] for k in ("device", "w_um", "l_um", "nf")}
                for name in block_budget.SWITCHES}
    return {
        "_generated": f"written by `{COMMAND}` (celvo/size.py) from designs/scia/design.toml "
                      f"and the gm/ID tables; edit the design file, never this file",
        "_about": "Device sizes of the ota (folded cascode, NMOS input pair) and the widths of "
                  "the switches. w_um is the total width (all fingers), nf the number of "
                  "fingers; ibias_a is the current fed into the IBIAS pin. Report: "
                  "doc/scia-sizing.md. Read by the layout script designs/scia/mag/ota.tcl; the "
                  "schematic designs/scia/xschem/ota.sch and the design file's switch tables "
                  "carry the same sizes (tests/test_schematic_sizes.py, tests/test_size.py).",
        "ota": sizing["ota"],
        "switches": switches,
    }


def dumps(document):
    """The committed form of sizing.json: one device a line."""
    lines = ["{"]
    keys = list(document)
    for i, key in enumerate(keys):
        end = "," if i < len(keys) - 1 else ""
        value = document[key]
        if key == "ota":
            lines.append(' "ota": {')
            lines.append(f'  "ibias_a": {json.dumps(value["ibias_a"])},')
            lines.append('  "devices": {')
            names = list(value["devices"])
            for j, name in enumerate(names):
                comma = "," if j < len(names) - 1 else ""
                lines.append(f'   {json.dumps(name)}: {json.dumps(value["devices"][name])}{comma}')
            lines.append("  }")
            lines.append(f" }}{end}")
        elif key == "switches":
            lines.append(' "switches": {')
            names = list(value)
            for j, name in enumerate(names):
                comma = "," if j < len(names) - 1 else ""
                lines.append(f'  {json.dumps(name)}: {json.dumps(value[name])}{comma}')
            lines.append(f" }}{end}")
        else:
            lines.append(f" {json.dumps(key)}: {json.dumps(value)}{end}")
    lines.append("}")
    return "\n".join(lines) + "\n"


def size(design_path, table_dir=None, log=None, studies=True):
    """Everything `celvo size` prints and writes, as a dict; STUDIES=False leaves out the
    report's studies (VCM and the noise decision), which re-size the block twice."""
    try:
        design = block_budget.read_design(design_path)
    except block_budget.BudgetError as e:
        raise SizeError(str(e)) from None
    size_section = read_targets(design, design_path)
    try:
        trial, sizing, notes = run(design, table_dir, log)
        corners = design.get("corners", {}).get("names") or list(spice.CORNERS)
        budgets = {c: corner_figures(trial, sizing, c, size_section, table_dir) for c in corners}
        found = margins(trial, size_section, budgets)
        found_studies = None
        if studies:
            found_studies = {"vcm": study_vcm(trial, sizing, size_section, table_dir),
                             "noise": study_noise(trial, sizing, size_section, table_dir)}
    except (OtaError, block_budget.BudgetError, tables.TableError) as e:
        raise SizeError(str(e)) from None
    reasons = size_section.get("out_of_reach", {})
    return {"design": trial, "sizing": sizing, "document": sizing_document(trial, sizing),
            "notes": notes, "budgets": budgets, "margins": found, "studies": found_studies,
            "reasons": reasons}


# ---------------------------------------------------------------------------------------------
# The report

ROLE_OF = {"M1": "pair", "M2": "pair", "MTAIL": "tail", "M3": "sources", "M4": "sources",
           "M5": "pcascodes", "M6": "pcascodes", "M7": "ncascodes", "M8": "ncascodes",
           "M9": "sinks", "M10": "sinks", "MB1": "tail's diode", "MB2": "copy of MB1 into MB3",
           "MB4": "copy of MB1 into MB5", "MB3": "sources' diode", "MB6": "copy of MB3 into MB7",
           "MB5": "vbpc diode", "MB7": "vbnc diode"}
FIGURE_ROWS = [
    ("gm1_s", "gm1 (mS)", 1e3, 4), ("gain_db", "open-loop gain, phase-2 load (dB)", 1, 2),
    ("gain_edge_db", "gain at the swing edge (dB)", 1, 2), ("gbw_hz", "GBW, phase-2 load (MHz)", 1e-6, 2),
    ("pm_deg", "phase margin, phase-2 load (deg)", 1, 2),
    ("ota_gain_db", "ota_gain_db at 1.2 pF (dB)", 1, 2), ("ota_gbw_hz", "ota GBW at 1.2 pF (MHz)", 1e-6, 2),
    ("ota_pm_deg", "ota PM at 1.2 pF (deg)", 1, 2), ("ota_gain_edge_db", "ota gain at the edge, 1.2 pF (dB)", 1, 2),
    ("beta", "feedback factor", 1, 4), ("cp_f", "Cp, summing node (fF)", 1e15, 1),
    ("gain_error_static_pct", "gain error, static (%)", 1, 4),
    ("gain_error_pct", "gain error with settling (%)", 1, 4),
    ("nonlinearity_pct_fs", "nonlinearity estimate (% FS)", 1, 4),
    ("settle_ns", "0.1 % settling (ns)", 1, 1), ("slewing_ns", "slewing (ns)", 1, 1),
    ("tau_ns", "phase-2 time constant (ns)", 1, 2),
    ("s3_share_pct", "S3's share of the gain error (%)", 1, 2),
    ("noise_uv", "noise per sample (uV)", 1, 1), ("noise_phase1_uv", "  ota in phase 1 (uV)", 1, 1),
    ("noise_sw_in_uv", "  input switch (uV)", 1, 1), ("noise_sw_fb_uv", "  S_fb (uV)", 1, 1),
    ("noise_phase2_uv", "  phase 2 (uV)", 1, 1), ("noise_s3_uv", "  S3 (uV)", 1, 1),
    ("noise_flicker_uv", "  1/f after DCS (uV)", 1, 1), ("n_f", "noise factor n_f", 1, 3),
    ("headroom_v", "least headroom (V)", 1, 3), ("idd_a", "ota and IBIAS (uA)", 1e6, 1),
    ("idd_total_a", "supply with the estimates (uA)", 1e6, 1),
]


def _fmt(value, scale, digits):
    return f"{value * scale:.{digits}f}"


def report(result):
    design, sizing, notes = result["design"], result["sizing"], result["notes"]
    size_section = design["size"]
    budgets, found, reasons = result["budgets"], result["margins"], result["reasons"]
    corners = list(budgets)
    sc = size_section["corner"]
    out = []
    w = out.append
    w("<!-- Generated by `" + COMMAND + "` (celvo/size.py); do not edit. -->")
    w("")
    w("# scia sizing report")
    w("")
    w("Every figure on this page is printed by `" + COMMAND + "` at the commit that carries this "
      "file, from the design file `designs/scia/design.toml` (its `[size]` section holds the "
      "targets and the role choices with their reasons) and the gm/ID tables that `make` builds. "
      "The same run writes `designs/scia/sizing.json`. The figures are the budget's "
      "(`celvo budget`), not simulations. The network decks and the benches that check them are "
      "named in `doc/scia-budget.md` and `doc/ota.md`.")
    w("")
    w("## Procedure")
    w("")
    w(f"The sizing corner is `{sc}`. Each role's length, finger width and gm/ID come from the "
      "design file. The tables give one finger's current at that gm/ID, and the mirrors copy "
      f"IBIAS = {size_section['ibias_a'] * 1e6:g} uA by finger counts. The tail starts at the gm1 "
      "that the settling asks for on paper and grows two fingers at a time until the amplify "
      "phase (the budget's network, with S3 and the folding pole) settles inside "
      f"{(1 - size_section['targets']['settle_spare']) * 100:.0f} % of the phase and the "
      "settling's part of the gain error is at most "
      f"{size_section['settling_error_share'] * 100:.0f} % of the gain-error target. The sources "
      "grow until each cascode branch carries "
      f"{(1 + size_section['slew_spare']) * 100:.0f} % of the current the pair asks of it at the "
      "start of phase 2 at every corner. The cascode diodes split each stack's spare voltage at "
      "its swing edge. The switches take the narrowest grid width that meets their rule.")
    w("")
    w(f"- The tail starts at {notes['first_tail_fingers']} fingers and ends at "
      f"{notes['tail_fingers']}, {notes['i_tail_a'] * 1e6:.1f} uA nominal.")
    w(f"- Cascode branch: {notes['i_branch_a'] * 1e6:.2f} uA nominal against "
      f"{notes['branch_need_a'] * 1e6:.2f} uA asked (the worst corner, with the spare).")
    w(f"- PMOS stack at the high edge: {notes['spare_top_v']:.3f} V spare, VSD3 set to "
      f"{notes['vsd3_target_v']:.3f} V (MB5 lands {notes['mb5_miss_v'] * 1e3:.1f} mV off). "
      f"NMOS stack at the low edge: {notes['spare_bottom_v']:.3f} V spare, VDS9 set to "
      f"{notes['vds9_target_v']:.3f} V (MB7 lands {notes['mb7_miss_v'] * 1e3:.1f} mV off).")
    w(f"- Input switch at `{sc}`: Ron*C = {notes['input_tau_s'] * 1e9:.2f} ns against "
      f"{size_section['input_tau_max_s'] * 1e9:.2f} ns.")
    w(f"- S_fb at `{sc}`: Ron*C = {notes['fb_tau_s'] * 1e9:.2f} ns against "
      f"{size_section['fb_tau_max_s'] * 1e9:.2f} ns.")
    w("")
    w("## Devices")
    w("")
    w("| device | role | type | W (um) | L (um) | nf |")
    w("|---|---|---|---|---|---|")
    for name, d in sizing["ota"]["devices"].items():
        w(f"| {name} | {ROLE_OF[name]} | {d['type']} | {d['w_um']:g} | {d['l_um']:g} | {d['nf']} |")
    w("")
    w("| switch | device | W (um) | L (um) | nf |")
    w("|---|---|---|---|---|")
    for name, d in result["document"]["switches"].items():
        w(f"| {name} | {d['device']} | {d['w_um']:g} | {d['l_um']:g} | {d['nf']} |")
    w("")
    w("## Predicted figures")
    w("")
    w("| figure | " + " | ".join(f"`{c}`" for c in corners) + " |")
    w("|---|" + "---|" * len(corners))
    for key, label, scale, digits in FIGURE_ROWS:
        w(f"| {label} | " + " | ".join(_fmt(budgets[c][key], scale, digits) for c in corners) + " |")
    w("")
    w("## Margins")
    w("")
    w("| margin | target | " + " | ".join(f"`{c}`" for c in corners) + " |")
    w("|---|---|" + "---|" * len(corners))
    for name, _, sense, _ in MARGINS:
        rows = [m for m in found if m["name"] == name]
        target = rows[0]["target"]
        cells = []
        for m in rows:
            value = _short(name, m["value"])
            cells.append(value if m["shortfall"] == 0 else f"{value} (short {_short(name, m['shortfall'])})")
        w(f"| {name} | {'<=' if sense == 'max' else '>='} {_short(name, target)} | " + " | ".join(cells) + " |")
    w("")
    missed = [m for m in found if m["shortfall"] > 0]
    if not missed:
        w("Every margin is met at every corner.")
    else:
        w("Missed margins:")
        w("")
        for m in missed:
            reason = reasons.get(m["name"])
            w(f"- `{m['name']}` at `{m['corner']}`: {_short(m['name'], m['value'])} against "
              f"{_short(m['name'], m['target'])}, short by {_short(m['name'], m['shortfall'])}. "
              + (f"Out of reach: {reason}" if reason else "No out_of_reach reason: the command fails."))
    w("")
    if result["studies"] is None:
        w("## Studies")
        w("")
        w("The output common mode and the noise decision were not studied in this run.")
        w("")
        return "\n".join(out)
    w("## Output common mode")
    w("")
    w(f"The same sizes at `{sc}` with the output common mode moved (the bias diodes stay as "
      "sized for the design file's VCM):")
    w("")
    w("| VCM (V) | gain error (%) | nonlinearity (% FS) | ota gain at the edge (dB) | least headroom (V) |")
    w("|---|---|---|---|---|")
    for r in result["studies"]["vcm"]:
        if "error" in r:
            w(f"| {r['vcm_v']:.2f} | no operating point: {r['error']} | | | |")
        else:
            w(f"| {r['vcm_v']:.2f} | {r['gain_error_pct']:.4f} | {r['nonlinearity_pct_fs']:.4f} | "
              f"{r['ota_gain_edge_db']:.2f} | {r['headroom_v']:.3f} ({r['headroom_device']}) |")
    w("")
    w("## The noise decision")
    w("")
    w(f"The three ways of the plan's section 6 at `{sc}`, each through the budget. (a) and (b) "
      f"add {NOISE_OPTION_LOAD_F * 1e12:.2f} pF a side (design review R6-4). (b) and (c) are "
      "re-sized by this procedure, so the tail carries what the settling then needs.")
    w("")
    w("| way | noise (uV) | ota in phase 1 (uV) | n_f | gm1 (mS) | gain error (%) | settle (ns) | ota and IBIAS (uA) | ota PM (deg) | MTAIL W (um) |")
    w("|---|---|---|---|---|---|---|---|---|---|")
    for r in result["studies"]["noise"]:
        if "error" in r:
            w(f"| {r['way']} | no sizing: {r['error']} | | | | | | | | |")
        else:
            w(f"| {r['way']} | {r['noise_uv']:.1f} | {r['noise_phase1_uv']:.1f} | {r['n_f']:.3f} | "
              f"{r['gm1_s'] * 1e3:.4f} | {r['gain_error_pct']:.4f} | {r['settle_ns']:.1f} | "
              f"{r['idd_a'] * 1e6:.1f} | {r['ota_pm_deg']:.2f} | {r['tail_um']:g} |")
    w("")
    noise_rows = [m for m in found if m["name"] == "noise_uv"]
    worst = max(noise_rows, key=lambda m: m["value"])
    if all(m["shortfall"] == 0 for m in noise_rows):
        w(f"The sizing takes none of the three: its noise is at most {worst['value']:.1f} uV "
          f"(`{worst['corner']}`), under the {worst['target']:g} uV target at every corner, so "
          "no capacitor is added and the design file and the compiler are unchanged.")
    else:
        w(f"The noise target is missed ({worst['value']:.1f} uV at `{worst['corner']}`); the "
          "table above weighs the three ways.")
    w("")
    return "\n".join(out)


def _short(name, value):
    if name == "ota_gbw_hz":
        return f"{value / 1e6:.2f} MHz"
    if name == "idd_a":
        return f"{value * 1e6:.1f} uA"
    return f"{value:.4g}"


def print_figures(result):
    for corner_name, figures in result["budgets"].items():
        print(f"corner = {corner_name}")
        for key, _, _, _ in FIGURE_ROWS:
            print(f"{key} = {figures[key]:.6g}")
    missed = 0
    unexplained = []
    for m in result["margins"]:
        print(f"shortfall_{m['name']}_{m['corner']} = {m['shortfall']:.6g}")
        if m["shortfall"] > 0:
            missed += 1
            if m["name"] not in result["reasons"]:
                unexplained.append(f"{m['name']} at {m['corner']} ({m['value']:.4g} against "
                                   f"{m['target']:.4g})")
    print(f"missed_margins = {missed}")
    print(f"unexplained_misses = {len(unexplained)}")
    return unexplained
