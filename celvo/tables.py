"""gm/ID tables: ngspice sweeps of single devices at each corner, and lookups in them.

Each device type has one table a corner, swept at every (L, finger width) of its grid. All grid
devices of a type sit side by side on the same gate, drain and bulk nodes, so that one DC sweep
of one deck gives every one of them. A device of nf fingers is nf such fingers, except for its
drain junction, which counts once for each drain diffusion, (nf + 1)/2 rounded down.
Each finger is instantiated as Magic's extraction writes it, with its diffusion areas and
perimeters and no nrd or nrs, because sign-off and every prediction are judged on the extracted
netlist.
A size that was not swept is blended from the four grid devices around it, per micron of
finger width, linearly in log L and in 1/W, the current and gm in logarithm. Each grid device is
read at the point's overdrive, its threshold blended linearly in 1/L, because the threshold of
neighbouring short lengths differs by up to 0.12 V.
Noise densities come from .noise runs on a coarser bias grid. A lookup interpolates them as
ratios to 4kT*gm and to gm**2, which vary smoothly, and scales those by the fine gm. The flicker density
falls as 1/f**ef with ef below 1 in this kit, so its slope is stored too, from 1 Hz and 1 kHz.
BSIM4's cgg, cgs and cgd leave the overlap capacitances out; the lookup adds them.
"""
import bisect
import functools
import json
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
from scipy.interpolate import RegularGridInterpolator
from scipy.optimize import brentq

from celvo import spice

ROOT = Path(__file__).resolve().parents[1]
SIZING = ROOT / "designs" / "scia" / "sizing.json"
BUILD = ROOT / "build" / "gmid"
BOLTZMANN = 1.380649e-23

# Lengths and finger widths swept for every device type: every length with every width, and
# the extra (L, W) pairs, which serve lookups at exactly their size. The lengths hold the
# model's bin edges (0.15, 0.18, 0.25, 0.5, 1, 2 and 4 um) and the widths its edges at 1, 3, 5
# and 7 um, because the figures bend at every edge. The points between come from the study in
# doc/gmid.md. The sizing's own devices are added as extra pairs.
BASE_GRID = {
    "nfet_01v8": {"l_um": [0.15, 0.18, 0.25, 0.3, 0.4, 0.5, 1.0, 2.0, 4.0],
                  "wf_um": [1.0, 3.0, 4.0], "extra": [(0.15, 2.5)]},
    "pfet_01v8": {"l_um": [0.15, 0.165, 0.18, 0.19, 0.2, 0.22, 0.25, 0.3, 0.4, 0.5, 0.55, 0.6,
                           1.0, 2.0, 4.0],
                  "wf_um": [3.0, 4.0, 5.0, 7.0, 12.0], "extra": [(0.15, 2.5)]},
    "nfet_01v8_lvt": {"l_um": [0.35, 0.5, 0.6, 1.0, 2.0], "wf_um": [3.0, 5.0, 7.0],
                      "extra": [(0.35, 1.25), (0.35, 2.5)]},
    "pfet_01v8_lvt": {"l_um": [0.35, 0.5, 1.0], "wf_um": [3.0, 5.0],
                      "extra": [(0.35, 1.25), (0.35, 2.5)]},
}
PMOS = {"pfet_01v8", "pfet_01v8_lvt"}

# Bias grids in volts, magnitudes (VSG, VSD, VBS for PMOS). VSB reaches 1.35 V for switches
# near mid-rail and the bulk of a PMOS switch at VDD.
VGS = np.round(np.arange(100) * 0.02, 6)
# VDS in 45 mV steps to 0.45 V, where the switches and the triode region lie, and in 90 mV
# steps above
VDS_KNEE = 11
VDS = np.round(np.concatenate([np.arange(VDS_KNEE) * 0.045, 0.54 + np.arange(17) * 0.09]), 6)
VSB = np.round(np.arange(10) * 0.15, 6)
# the noise ratios change little in weak and in strong inversion, so the noise grid is dense
# only around the thresholds
NOISE_VGS = np.array([0.0, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2, 1.4, 1.6,
                      1.8, 1.98])
NOISE_VDS = np.array([0.0, 0.18, 0.45, 0.9, 1.44, 1.98])
NOISE_VSB = np.array([0.0, 0.45, 0.9, 1.35])

PARAMS = ["id", "gm", "gds", "gmbs", "vth", "vdsat", "cgg", "cgs", "cgd", "cdb", "capbd",
          "cgso", "cgdo", "cgbo", "qd", "qs", "cdg", "cds", "cdd", "css"]
# Quantities that are magnitudes for PMOS
MAGNITUDES = {"id", "vth", "vdsat"}
# Quantities of one finger that do not scale with its width
INTENSIVE = {"vth", "vdsat"}
# Blended between grid devices in logarithm
LOG_BLEND = {"id", "gm"}
SAVE_CHUNK = 200
# The highest supply of the corners
RAIL_V = max(c.vdd_v for c in spice.CORNERS.values())
# Terminal diffusion of one finger, as the kit's xschem symbols write it
DIFFUSION_UM = 0.29


# regula falsi of vgs_for_current()
ROOT_STEPS = 100
ROOT_TOLERANCE_V = 1e-12


class TableError(ValueError):
    pass


# ---------------------------------------------------------------------------------------------
# Grid

def grid(sizing_path=SIZING):
    """{device: {"l_um", "wf_um", "points"}}: the base lengths and widths, and every (L, W) pair
    swept, the extra ones and the sizing's own devices included, sorted."""
    out = {d: {"l_um": sorted(g["l_um"]), "wf_um": sorted(g["wf_um"]), "points": _points(g)}
           for d, g in BASE_GRID.items()}
    if sizing_path and Path(sizing_path).is_file():
        sizing = json.loads(Path(sizing_path).read_text())
        for block in sizing.values():
            if not isinstance(block, dict):
                continue
            for dev in block.get("devices", {}).values():
                if dev["type"] not in out:
                    raise TableError(f"sizing uses {dev['type']}, which has no table")
                point = (float(dev["l_um"]), round(dev["w_um"] / dev["nf"], 6))
                entry = out[dev["type"]]
                entry["points"] = sorted(set(entry["points"]) | {point})
    return out


def _points(spec):
    """The (L, W) pairs of a grid given as lengths, widths and extra pairs."""
    pairs = {(float(l), float(w)) for l in spec["l_um"] for w in spec["wf_um"]}
    pairs |= {(float(l), float(w)) for l, w in spec.get("extra", [])}
    return sorted(pairs)


def on_grid(points, l_um, wf_um):
    """Whether (L_UM, WF_UM) is one of the grid's pairs."""
    return any(math.isclose(l, l_um, abs_tol=1e-6) and math.isclose(w, wf_um, abs_tol=1e-6)
               for l, w in points)


def _geometry(wf_um, nf):
    """ad, as, pd, ps of nf fingers of width wf, by the kit symbols' formulas."""
    w = wf_um * nf
    drains, sources = (nf + 1) // 2, (nf + 2) // 2
    return (drains * wf_um * DIFFUSION_UM, sources * wf_um * DIFFUSION_UM,
            2 * drains * (wf_um + DIFFUSION_UM), 2 * sources * (wf_um + DIFFUSION_UM), w)


def _instance(name, nodes, device, l_um, wf_um, nf):
    """The device as Magic's extraction writes it: diffusion areas and perimeters, no nrd or nrs."""
    ad, as_, pd, ps, w = _geometry(wf_um, nf)
    return (f"x{name} {nodes} sky130_fd_pr__{device} L={l_um:g} W={w:g} nf={nf} ad={ad:g} "
            f"as={as_:g} pd={pd:g} ps={ps:g} sa=0 sb=0 sd=0 mult=1")


def schematic_instance(name, nodes, device, l_um, w_um, nf):
    """The device as the kit's xschem symbols write it, with nrd = nrs = 0.29/W."""
    ad, as_, pd, ps, w = _geometry(w_um / nf, nf)
    return (f"x{name} {nodes} sky130_fd_pr__{device} L={l_um:g} W={w:g} nf={nf} ad={ad:g} "
            f"as={as_:g} pd={pd:g} ps={ps:g} nrd={DIFFUSION_UM / w:g} nrs={DIFFUSION_UM / w:g} "
            f"sa=0 sb=0 sd=0 mult=1")


def extracted_instance(name, nodes, device, l_um, w_um, nf):
    """A device of total width W_UM in NF fingers as the tables sweep each finger."""
    return _instance(name, nodes, device, l_um, w_um / nf, nf)


def _probe(name, device, param):
    return f"@m.x{name}.msky130_fd_pr__{device}[{param}]"


# ---------------------------------------------------------------------------------------------
# Decks

def dc_deck(device, points):
    """Deck of one DC sweep per VSB over VGS (inner) and VDS, every grid point on shared nodes."""
    sign = -1 if device in PMOS else 1
    lines = [f"gmid dc sweep of {device}",
             "Vd d 0 0", "Vg g 0 0", "Vb b 0 0"]
    probes = []
    for k, (l_um, wf_um) in enumerate(points):
        lines.append(_instance(f"a{k}", "d g 0 b", device, l_um, wf_um, 1))
        probes += [_probe(f"a{k}", device, p) for p in PARAMS]
    vgs_stop, vgs_step = sign * VGS[-1], sign * (VGS[1] - VGS[0])
    # the two VDS ranges, each of even steps
    ranges = [(VDS[0], VDS[VDS_KNEE - 1], VDS[1] - VDS[0]),
              (VDS[VDS_KNEE], VDS[-1], VDS[VDS_KNEE + 1] - VDS[VDS_KNEE])]
    # a control line takes a limited number of words, so the saves go in chunks and write
    # takes every saved vector
    lines += [".control", "set filetype=binary", "save v(g) v(d)"]
    lines += ["save " + " ".join(probes[i:i + SAVE_CHUNK]) for i in range(0, len(probes), SAVE_CHUNK)]
    for j, vsb in enumerate(VSB):
        lines.append(f"alter vb dc = {-sign * vsb:g}")
        for part, (start, stop, step) in enumerate(ranges):
            lines += [f"dc vg 0 {vgs_stop:g} {vgs_step:g} vd {sign * start:g} {sign * stop:g} "
                      f"{sign * step:g}",
                      f"write dc{j}_{part}.raw",
                      "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), probes


def noise_deck(device, points):
    """Deck of one .noise run for each bias of the coarse grid, every grid point in parallel.

    Every drain sits on an ideal source and every source returns through one, whose current a
    1-ohm transresistance turns into the output, so each device's own contribution to that
    output is its drain noise current.
    """
    sign = -1 if device in PMOS else 1
    lines = [f"gmid noise sweep of {device}",
             "Vd d 0 0", "Vg g 0 dc 0 ac 1", "Vb b 0 0", "Vs s 0 0", "Hout out 0 Vs 1"]
    vectors = []
    for k, (l_um, wf_um) in enumerate(points):
        lines.append(_instance(f"a{k}", "d g s b", device, l_um, wf_um, 1))
        base = f"onoise.m.xa{k}.msky130_fd_pr__{device}"
        vectors += [base, base + ".1overf"]
    lines += [".control", "set appendwrite"]
    for vsb in NOISE_VSB:
        for vds in NOISE_VDS:
            for vgs in NOISE_VGS:
                lines += [f"alter vb dc = {-sign * vsb:g}", f"alter vd dc = {sign * vds:g}",
                          f"alter vg dc = {sign * vgs:g}",
                          "noise v(out) vg lin 2 1 1k 1", "setplot previous",
                          "wrdata noise.txt " + " ".join(vectors), "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), vectors


# ---------------------------------------------------------------------------------------------
# Reading ngspice output

def read_raw(path):
    """{vector: array} of a binary ngspice raw file with real data."""
    blob = Path(path).read_bytes()
    mark = blob.find(b"Binary:\n")
    if mark < 0:
        raise TableError(f"{path}: no binary section")
    head = blob[:mark].decode("latin-1").splitlines()
    fields = {}
    names = []
    in_vars = False
    for line in head:
        if in_vars:
            parts = line.split()
            if len(parts) >= 3:
                names.append(parts[1])
            continue
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
        if key.strip() == "Variables":
            in_vars = True
    if "complex" in fields.get("Flags", ""):
        raise TableError(f"{path}: complex data where real was expected")
    count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    if len(names) != count:
        raise TableError(f"{path}: {len(names)} variable names for {count} variables")
    data = np.frombuffer(blob, dtype="<f8", offset=mark + len(b"Binary:\n"))
    if data.size != count * points:
        raise TableError(f"{path}: {data.size} values for {count} x {points}")
    data = data.reshape(points, count)
    # ngspice wraps device probes in i(...) or v(...) by their unit
    names = [re.sub(r"^[iv]\((@.*)\)$", r"\1", name.lower()) for name in names]
    return {name: data[:, i] for i, name in enumerate(names)}


def _ngspice_version():
    out = subprocess.run(["ngspice", "-v"], capture_output=True, text=True).stdout
    match = re.search(r"ngspice-(\S+)", out)
    return match.group(1) if match else "unknown"


# ---------------------------------------------------------------------------------------------
# Building

def build(device, corner_name, out_dir=BUILD, work_dir=None, sizing_path=SIZING,
          device_grid=None):
    """Sweep one device at one corner and write OUT_DIR/CORNER/DEVICE.npz; return its path.

    DEVICE_GRID ({"l_um": [...], "wf_um": [...], "extra": [...]}) replaces the grid for
    studies of it.
    """
    spice.corner(corner_name)
    g = grid(sizing_path)
    if device not in g:
        raise TableError(f"unknown device '{device}' (known: {', '.join(g)})")
    if device_grid is not None:
        g[device] = {"l_um": sorted(device_grid["l_um"]), "wf_um": sorted(device_grid["wf_um"]),
                     "points": _points(device_grid)}
    points = g[device]["points"]
    work = Path(work_dir or Path(out_dir) / "work" / corner_name / device)
    # wrdata appends, so a run left from before would be read twice
    shutil.rmtree(work, ignore_errors=True)
    dc_text, _ = dc_deck(device, points)
    noise_text, vectors = noise_deck(device, points)
    spice.run(dc_text, work / "dc", corner_name)
    spice.run(noise_text, work / "noise", corner_name)

    sign = -1 if device in PMOS else 1
    shape = (len(points), len(VSB), len(VDS), len(VGS))
    tables = {p: np.empty(shape) for p in PARAMS + ["qch"]}
    for j in range(len(VSB)):
        parts = [read_raw(work / "dc" / f"dc{j}_{part}.raw") for part in range(2)]
        raw = {name: np.concatenate([part[name] for part in parts]) for name in parts[0]}
        vg, vd = sign * raw["v(g)"], sign * raw["v(d)"]
        if vg.size != len(VGS) * len(VDS):
            raise TableError(f"dc{j}: {vg.size} points, expected {len(VGS) * len(VDS)}")
        if (np.abs(vg.reshape(len(VDS), len(VGS)) - VGS[None, :]).max() > 1e-6
                or np.abs(vd.reshape(len(VDS), len(VGS)) - VDS[:, None]).max() > 1e-6):
            raise TableError(f"dc{j}: the sweep does not follow the grid")
        for k in range(len(points)):
            for p in PARAMS:
                values = raw[_probe(f"a{k}", device, p).lower()].reshape(len(VDS), len(VGS))
                tables[p][k, j] = np.abs(values) if (device in PMOS and p in MAGNITUDES) else values
            # mobile charge of the channel, shared between drain and source
            tables["qch"][k, j] = np.abs(tables["qd"][k, j] + tables["qs"][k, j])

    temp_k = spice.corner(corner_name).temp_c + 273.15
    rows = np.loadtxt(work / "noise" / "noise.txt", ndmin=2)
    expect = len(NOISE_VSB) * len(NOISE_VDS) * len(NOISE_VGS)
    # wrdata gives one line a frequency, 1 Hz and 1 kHz, for each bias
    frequencies = 2
    expect *= frequencies
    if rows.shape != (expect, 2 * len(vectors)):
        raise TableError(f"noise.txt: shape {rows.shape}, expected ({expect}, {2 * len(vectors)})")
    if not np.allclose(rows[:frequencies, 0], [1, 1000], rtol=1e-6):
        raise TableError(f"noise.txt: frequencies {rows[:frequencies, 0]}, expected 1 Hz to 1 kHz")
    values = rows[:, 1::2].reshape(-1, frequencies, len(vectors))
    nshape = (len(NOISE_VSB), len(NOISE_VDS), len(NOISE_VGS))
    sid = np.empty((len(points),) + nshape)
    sfl = np.empty((len(points),) + nshape)
    ef = np.empty((len(points),) + nshape)
    for k in range(len(points)):
        total = values[:, 0, 2 * k] ** 2
        flicker = values[:, 0, 2 * k + 1] ** 2
        flicker_1k = values[:, 1, 2 * k + 1] ** 2
        sid[k] = (total - flicker).reshape(nshape)
        sfl[k] = flicker.reshape(nshape)
        with np.errstate(divide="ignore", invalid="ignore"):
            slope = np.where(flicker_1k > 0, np.log10(flicker / flicker_1k) / 3, 1.0)
        ef[k] = slope.reshape(nshape)

    out = Path(out_dir) / corner_name
    out.mkdir(parents=True, exist_ok=True)
    path = out / f"{device}.npz"
    c = spice.corner(corner_name)
    head = {"kit": spice.KIT, "device": device, "corner": corner_name, "process": c.process,
            "temp_c": c.temp_c, "ngspice": _ngspice_version(), "init": spice.INIT,
            "generator": "celvo tables (celvo/tables.py)",
            "grid": {"l_um": g[device]["l_um"], "wf_um": g[device]["wf_um"],
                     "points": [list(pt) for pt in points], "vsb_v": VSB.tolist(),
                     "vds_v": VDS.tolist(), "vgs_v": VGS.tolist(),
                     "noise_vsb_v": NOISE_VSB.tolist(), "noise_vds_v": NOISE_VDS.tolist(),
                     "noise_vgs_v": NOISE_VGS.tolist()}}
    # single precision and no compression: the build's time goes to ngspice, not to zlib
    tmp = path.with_suffix(".tmp.npz")
    np.savez(tmp, header=json.dumps(head), sid=sid, sfl=sfl, ef=ef, temp_k=temp_k,
             **{name: array.astype(np.float32) for name, array in tables.items()})
    os.replace(tmp, path)
    return path


def build_all(corners=None, devices=None, workers=None, out_dir=BUILD):
    corners = corners or list(spice.CORNERS)
    devices = devices or list(BASE_GRID)
    jobs = [(d, c) for c in corners for d in devices]
    workers = workers or os.cpu_count() or 1
    if workers == 1:
        return [build(d, c, out_dir) for d, c in jobs]
    from concurrent.futures import ProcessPoolExecutor
    # the largest jobs first, so that two workers end together
    jobs.sort(key=lambda job: -len(_points(BASE_GRID[job[0]])))
    with ProcessPoolExecutor(max_workers=min(workers, len(jobs))) as pool:
        return list(pool.map(build, *zip(*jobs), [out_dir] * len(jobs)))


# ---------------------------------------------------------------------------------------------
# Looking up

def _stencil(axis, x):
    """Start index and the four Lagrange weights of the cubic around X (an array or a scalar)."""
    x = np.asarray(x, dtype=float)
    start = np.clip(np.searchsorted(axis, x) - 2, 0, len(axis) - 4)
    d = x[..., None] - axis[start[..., None] + np.arange(4)]
    d0, d1, d2, d3 = (d[..., j] for j in range(4))
    products = np.stack([d1 * d2 * d3, d0 * d2 * d3, d0 * d1 * d3, d0 * d1 * d2], axis=-1)
    return start, products / _denominators(axis)[start]


def _denominators(axis):
    """For each start of a four-point stencil on AXIS, the Lagrange denominators of its nodes."""
    key = (id(axis), len(axis))
    if key not in _DENOMINATORS:
        nodes = np.lib.stride_tricks.sliding_window_view(np.asarray(axis, dtype=float), 4)
        _DENOMINATORS[key] = np.stack(
            [np.prod([nodes[:, i] - nodes[:, j] for j in range(4) if j != i], axis=0)
             for i in range(4)], axis=-1)
    return _DENOMINATORS[key]


_DENOMINATORS = {}


def _weights(axis, x):
    """_stencil() of one scalar X, without numpy's per-call cost."""
    start, weights = _weights_list(axis, x)
    return start, np.array(weights)


def _weights_list(axis, x):
    nodes, denominators = _scalar_axis(axis)
    x = float(x)
    start = min(max(bisect.bisect_left(nodes, x) - 2, 0), len(nodes) - 4)
    n0, n1, n2, n3 = nodes[start:start + 4]
    d0, d1, d2, d3 = x - n0, x - n1, x - n2, x - n3
    e0, e1, e2, e3 = denominators[start]
    return start, (d1 * d2 * d3 / e0, d0 * d2 * d3 / e1, d0 * d1 * d3 / e2, d0 * d1 * d2 / e3)


def _scalar_axis(axis):
    key = (id(axis), len(axis))
    if key not in _SCALAR_AXES:
        _SCALAR_AXES[key] = ([float(v) for v in axis],
                             [tuple(float(e) for e in row) for row in _denominators(axis)])
    return _SCALAR_AXES[key]


_SCALAR_AXES = {}


@functools.cache
def _diode_drains():
    """The VDS stencil of a diode at each gate bias of the grid (VDS = VGS)."""
    return _stencil(VDS, VGS)


def _cubic1(curve, stencil):
    start, weights = stencil
    return np.einsum("...i,...i->...", curve[start[..., None] + np.arange(4)], weights)


def _cubic2(surface, rows, columns):
    (start_r, weights_r), (start_c, weights_c) = rows, columns
    block = surface[(start_r[..., None] + np.arange(4))[..., :, None],
                    (start_c[..., None] + np.arange(4))[..., None, :]]
    return np.einsum("...ij,...i,...j->...", block, weights_r, weights_c)


def reachable(vsb, vds, vgs):
    """Whether a device between the rails can see this bias: drain and gate within VDD of bulk."""
    return (vsb + vds <= RAIL_V + 1e-9) & (vsb + vgs <= RAIL_V + 1e-9)


def axis_weights(axis, x, points=2, coordinate=np.log):
    """[(index, weight)] of the POINTS grid values around X, Lagrange weights in COORDINATE.

    A grid value of X gives that point alone. Near an end the points shift inward.
    """
    axis = np.asarray(axis, dtype=float)
    hit = np.flatnonzero(np.isclose(axis, x, rtol=1e-9, atol=1e-9))
    if hit.size:
        return [(int(hit[0]), 1.0)]
    points = min(points, len(axis))
    start = int(np.clip(np.searchsorted(axis, x) - points // 2, 0, len(axis) - points))
    nodes = coordinate(axis[start:start + points])
    u = coordinate(x)
    out = []
    for i in range(points):
        w = 1.0
        for j in range(points):
            if i != j:
                w *= (u - nodes[j]) / (nodes[i] - nodes[j])
        out.append((start + i, float(w)))
    return out


class Table:
    def __init__(self, device, corner_name, table_dir=None):
        table_dir = table_dir or BUILD
        spice.corner(corner_name)
        if device not in BASE_GRID:
            raise TableError(f"unknown device '{device}' (known: {', '.join(BASE_GRID)})")
        path = Path(table_dir) / corner_name / f"{device}.npz"
        if not path.is_file():
            raise TableError(f"no table {path} (make builds it)")
        try:
            with np.load(path) as data:
                self.data = {k: data[k] for k in data.files}
            self.header = json.loads(str(self.data.pop("header")))
            g = self.header["grid"]
            self.points = [tuple(map(float, pt)) for pt in g["points"]]
            self.index = {pt: k for k, pt in enumerate(self.points)}
            self.wf_of = np.array([w for _, w in self.points])
            # every base length with every base width is a point
            self.l_um, self.wf_um = np.array(g["l_um"]), np.array(g["wf_um"])
            missing = [(l, w) for l in self.l_um for w in self.wf_um if (l, w) not in self.index]
            if missing:
                raise TableError(f"no sweep of the base pair {missing[0]}")
            shape = (len(self.points), len(VSB), len(VDS), len(VGS))
            if self.header["device"] != device or self.header["corner"] != corner_name:
                raise TableError("header names another device or corner")
            if (g["vgs_v"] != VGS.tolist() or g["vds_v"] != VDS.tolist()
                    or g["vsb_v"] != VSB.tolist() or g["noise_vgs_v"] != NOISE_VGS.tolist()
                    or g["noise_vds_v"] != NOISE_VDS.tolist()
                    or g["noise_vsb_v"] != NOISE_VSB.tolist()):
                raise TableError("bias grid differs from this celvo's")
            for p in PARAMS + ["qch"]:
                if self.data[p].shape != shape or not np.all(np.isfinite(self.data[p])):
                    raise TableError(f"{p} has shape {self.data[p].shape} or a value not finite")
            # ngspice gives no noise for a few devices at VGS = VDS = 0; a lookup that reaches
            # such a point refuses, since its figures come out not finite
            noise_shape = (len(self.points), len(NOISE_VSB), len(NOISE_VDS), len(NOISE_VGS))
            for p in ("sid", "sfl", "ef"):
                if self.data[p].shape != noise_shape:
                    raise TableError(f"{p} has shape {self.data[p].shape}, not {noise_shape}")
            self.temp_k = float(self.data["temp_k"])
        except TableError as e:
            raise TableError(f"{path}: garbled table: {e}") from None
        except Exception as e:  # a damaged npz raises many kinds of error
            raise TableError(f"{path}: garbled table: {type(e).__name__}: {e}") from None
        self.device, self.corner = device, corner_name
        self._blends = {}

    def _axis(self, axis, x, label):
        if not axis[0] * (1 - 1e-9) <= x <= axis[-1] * (1 + 1e-9):
            raise TableError(f"{label} {x:g} um is outside the grid of {self.device} "
                             f"({axis[0]:g} to {axis[-1]:g} um)")

    def blend(self, l_um, wf_um):
        """[(k, weight, threshold weight)] of the grid devices that make one finger.

        A swept pair is read alone. Any other size is blended from the base lengths and
        widths around it: figures linearly in log L, the threshold linearly in 1/L, both
        linearly in 1/W of the finger.
        """
        for (l, w), k in self.index.items():
            if math.isclose(l, l_um, rel_tol=1e-9) and math.isclose(w, wf_um, rel_tol=1e-9):
                return [(k, 1.0, 1.0)]
        self._axis(self.l_um, l_um, "L")
        self._axis(self.wf_um, wf_um, "finger width")
        lengths = axis_weights(self.l_um, l_um, 2, np.log)
        thresholds = dict(axis_weights(self.l_um, l_um, 2, np.reciprocal))
        widths = axis_weights(self.wf_um, wf_um, 2, np.reciprocal)
        return [(self.index[(self.l_um[il], self.wf_um[iw])], a * b, thresholds[il] * b)
                for il, a in lengths for iw, b in widths]

    def blend_cached(self, l_um, wf_um):
        key = (l_um, wf_um)
        if key not in self._blends:
            self._blends[key] = self.blend(l_um, wf_um)
        return self._blends[key]

    def _mix(self, parts, wf_um, per_width=True, in_log=False):
        """One finger's figure from [(k, weight, value)] of its grid devices.

        A figure that grows with the width is blended per micron of finger width.
        """
        if len(parts) == 1 and parts[0][1] == 1.0:
            return parts[0][2]
        densities = [(w, v / self.wf_of[k] if per_width else v) for k, w, v in parts]
        if in_log and all(v > 0 for _, v in densities):
            density = math.exp(sum(w * math.log(v) for w, v in densities))
        else:
            density = sum(w * v for w, v in densities)
        return density * wf_um if per_width else density

    def align(self, blend, vsb, vds, vgs):
        """The gate bias of each grid device at the point's overdrive, and the point's VTH."""
        if len(blend) == 1:
            return [vgs], self._interp(self.data["vth"][blend[0][0]], vsb, vds, vgs)
        vth = [self._interp(self.data["vth"][k], vsb, vds, vgs) for k, _, _ in blend]
        vth_point = sum(wv * v for (_, _, wv), v in zip(blend, vth))
        # a shift past the top of the grid is held at the top
        return [min(max(vgs + v - vth_point, VGS[0]), VGS[-1]) for v in vth], vth_point

    def finger(self, name, l_um, wf_um, vsb, vds, vgs, blend=None, aligned=None):
        """Table quantity NAME of one finger at a bias, blended between grid devices.

        The grid devices are read at the same overdrive VGS - VTH as the point, because their
        thresholds differ by up to 0.12 V between neighbouring short lengths.
        """
        return self.fingers([name], l_um, wf_um, vsb, vds, vgs, blend, aligned)[name]

    def fingers(self, names, l_um, wf_um, vsb, vds, vgs, blend=None, aligned=None):
        """finger() of every quantity in NAMES, the grid read once for all of them."""
        blend = blend or self.blend_cached(l_um, wf_um)
        gates, vth_point = aligned or self.align(blend, vsb, vds, vgs)
        read = [name for name in names if name != "vth"]
        values = [self._interp_many([self.data[name][k] for name in read], vsb, vds, gate)
                  for (k, _, _), gate in zip(blend, gates)] if read else []
        out = {"vth": vth_point} if "vth" in names else {}
        for i, name in enumerate(read):
            parts = [(k, w, float(v[i])) for (k, w, _), v in zip(blend, values)]
            out[name] = self._mix(parts, wf_um, name not in INTENSIVE, name in LOG_BLEND)
        return out

    @staticmethod
    def _check_bias(name, value, axis):
        if not (axis[0] - 1e-9 <= value <= axis[-1] + 1e-9):
            raise TableError(f"{name} {value:g} V is outside the grid ({axis[0]:g} to {axis[-1]:g} V)")

    def _interp(self, array, vsb, vds, vgs, axes=(VSB, VDS, VGS), method="cubic"):
        if method == "cubic":
            return float(self._interp_many([array], vsb, vds, vgs, axes)[0])
        f = RegularGridInterpolator(axes, array, method=method)
        return float(f([(vsb, vds, vgs)])[0])

    @staticmethod
    def _interp_many(arrays, vsb, vds, vgs, axes=(VSB, VDS, VGS)):
        """The cubic through the 4 x 4 x 4 neighbours, in Lagrange form, of each of ARRAYS."""
        index, weights = [], []
        for axis, x in zip(axes, (vsb, vds, vgs)):
            start, w = _weights(axis, x)
            index.append(slice(start, start + 4))
            weights.append(w)
        index = tuple(index)
        if len(arrays) == 1:
            return np.einsum("ijk,i,j,k->", arrays[0][index], *weights)[None]
        block = np.stack([array[index] for array in arrays])
        return np.einsum("nijk,i,j,k->n", block, *weights)

    def vgs_for_gm_id(self, l_um, wf_um, gm_id, vds, vsb):
        """VGS on the strong-inversion side of the gm/ID peak where gm/ID equals GM_ID."""
        blend = self.blend(l_um, wf_um)
        self._check_bias("VDS", vds, VDS)
        self._check_bias("VSB", vsb, VSB)
        curve = np.array([self.gm_id_ratio(l_um, wf_um, vsb, vds, v, blend) for v in VGS])
        peak = float(np.nanmax(curve))
        if gm_id > peak:
            raise TableError(f"gm/ID {gm_id:g} /V is above the peak {peak:.4g} /V of "
                             f"{self.device} at L {l_um:g} um")
        # gm/ID of short PMOS is not monotonic in weak inversion, so the root is the crossing
        # of highest VGS, never the first one after the peak
        falls = np.flatnonzero((curve[:-1] >= gm_id) & (curve[1:] < gm_id))
        if not falls.size:
            raise TableError(f"gm/ID {gm_id:g} /V is below the grid's lowest on the "
                             f"strong-inversion side ({np.nanmin(curve):.4g} /V)")
        lo = falls[-1]
        hi = lo + 1
        return brentq(lambda v: self.gm_id_ratio(l_um, wf_um, vsb, vds, v, blend) - gm_id,
                      VGS[lo], VGS[hi], xtol=1e-9)

    def gm_id_ratio(self, l_um, wf_um, vsb, vds, vgs, blend=None):
        blend = blend or self.blend(l_um, wf_um)
        aligned = self.align(blend, vsb, vds, vgs)
        gm = self.finger("gm", l_um, wf_um, vsb, vds, vgs, blend, aligned)
        id_a = self.finger("id", l_um, wf_um, vsb, vds, vgs, blend, aligned)
        return gm / id_a if id_a > 0 else float("nan")

    def small_signal(self, l_um, w_um, nf, vds, vsb, vgs):
        """Currents, conductances and capacitances of W_UM in NF fingers at one bias."""
        if nf < 1 or int(nf) != nf:
            raise TableError(f"nf {nf} is not a positive whole number")
        wf_um = w_um / nf
        blend = self.blend_cached(l_um, wf_um)
        self._check_bias("VDS", vds, VDS)
        self._check_bias("VSB", vsb, VSB)
        self._check_bias("VGS", vgs, VGS)
        aligned = self.align(blend, vsb, vds, vgs)
        per = self.fingers(PARAMS + ["qch"], l_um, wf_um, vsb, vds, vgs, blend, aligned)
        out = {
            "id_a": nf * per["id"],
            "gm_s": nf * per["gm"],
            "gds_s": nf * per["gds"],
            "gmbs_s": nf * per["gmbs"],
            "vth_v": per["vth"],
            "vdsat_v": per["vdsat"],
            "cgg_f": nf * (per["cgg"] + per["cgso"] + per["cgdo"] + per["cgbo"]),
            "cgg_intrinsic_f": nf * per["cgg"],
            "cgs_f": nf * (per["cgso"] - per["cgs"]),
            "cgd_f": nf * (per["cgdo"] - per["cgd"]),
            "cgso_f": nf * per["cgso"],
            "cgdo_f": nf * per["cgdo"],
            "cdb_f": -nf * per["cdb"] + (nf + 1) // 2 * per["capbd"],
            "qch_c": nf * per["qch"],
            # magnitudes of the transcapacitances dQd/dVg and dQd/dVs, which make the drain
            # current lag the gate and the source
            "cdg_f": nf * abs(per["cdg"]),
            "cds_f": nf * abs(per["cds"]),
            "vgs_v": vgs,
        }
        # source junction, the drain junction's capacitance at VDS = 0 for each source diffusion
        capbs = self.finger("capbd", l_um, wf_um, vsb, 0.0, vgs, blend,
                            self.align(blend, vsb, 0.0, vgs))
        out["csb_f"] = (nf + 2) // 2 * capbs
        # what a drain or a source node sees with the other terminals held: intrinsic, overlap
        # and junction
        out["c_drain_f"] = nf * (per["cdd"] + per["cgdo"]) + (nf + 1) // 2 * per["capbd"]
        out["c_source_f"] = nf * (per["css"] + per["cgso"]) + out["csb_f"]
        for name, value in out.items():
            if not math.isfinite(value):
                raise TableError(f"{name} is not finite at this bias (VGS {vgs:g} V)")
        return out

    def current(self, l_um, w_um, nf, vds, vsb, vgs):
        """Drain current of W_UM in NF fingers (a magnitude for PMOS)."""
        return nf * self.finger("id", l_um, w_um / nf, vsb, vds, vgs)

    def current_curve(self, l_um, w_um, nf, vds, vsb, diode=False):
        """current() as a function of an array of VGS at one VDS and VSB, or with VDS = VGS.

        The table is reduced once to curves over VGS (over VDS and VGS for a diode), so that many
        gate biases cost one interpolation each. The figures are those of current() to rounding.
        """
        wf_um = w_um / nf
        blend = self.blend_cached(l_um, wf_um)
        start, weights = _stencil(VSB, vsb)
        rows = slice(int(start), int(start) + 4)
        if diode:
            def reduce(array):
                return np.einsum("ijk,i->jk", array[rows], weights)
        else:
            start_d, weights_d = _stencil(VDS, vds)
            columns = slice(int(start_d), int(start_d) + 4)

            def reduce(array):
                return np.einsum("ijk,i,j->k", array[rows, columns], weights, weights_d)
        parts = [(w, wv, self.wf_of[k], reduce(self.data["id"][k]),
                  reduce(self.data["vth"][k]) if len(blend) > 1 else None)
                 for k, w, wv in blend]

        def at(vgs_v):
            vgs_v = np.asarray(vgs_v, dtype=float)
            if diode:
                drain = _stencil(VDS, vgs_v)

                def read(curve, gate_v):
                    return _cubic2(curve, drain, _stencil(VGS, gate_v))
            else:
                def read(curve, gate_v):
                    return _cubic1(curve, _stencil(VGS, gate_v))
            if len(parts) == 1:
                return nf * read(parts[0][3], vgs_v)
            vth = [read(part[4], vgs_v) for part in parts]
            vth_point = sum(wv * v for (_, wv, *_), v in zip(parts, vth))
            densities = [read(id_curve, np.clip(vgs_v + v - vth_point, VGS[0], VGS[-1])) / wf
                         for (_, _, wf, id_curve, _), v in zip(parts, vth)]
            linear = sum(w * d for (w, *_), d in zip(parts, densities))
            with np.errstate(divide="ignore", invalid="ignore"):
                logs = sum(w * np.log(d) for (w, *_), d in zip(parts, densities))
            positive = np.logical_and.reduce([d > 0 for d in densities])
            return nf * wf_um * np.where(positive, np.exp(logs), linear)

        return at

    def vgs_for_current(self, l_um, w_um, nf, id_a, vds, vsb, diode=False):
        """VGS at which W_UM in NF fingers carries ID_A, on the same interpolation as current().

        The curve is read at every gate bias of the grid, and the root is taken in the bracket of
        the highest crossing by regula falsi (the Illinois variant) to 1e-12 V.
        """
        single = self._scalar_current(l_um, w_um, nf, vds, vsb, diode)
        if single:
            point, nodes = single
        else:
            curve = self.current_curve(l_um, w_um, nf, vds, vsb, diode)
            nodes = curve(VGS)

            def point(v):
                return float(curve(np.array([v]))[0])
        excess = nodes - id_a
        rising = np.flatnonzero((excess[:-1] < 0) & (excess[1:] >= 0))
        if not rising.size:
            if excess[-1] < 0:
                raise TableError(f"{self.device} cannot carry {id_a * 1e6:.3g} uA within "
                                 f"VGS {VGS[-1]:g} V at {self.corner}")
            raise TableError(f"{self.device} carries more than {id_a * 1e6:.3g} uA at every "
                             f"VGS from {VGS[0]:g} V at {self.corner}")
        i = int(rising[-1])
        low, high = float(VGS[i]), float(VGS[i + 1])
        below, above = float(excess[i]), float(excess[i + 1])
        last = 0
        for _ in range(ROOT_STEPS):
            vgs = (low * above - high * below) / (above - below)
            here = point(vgs) - id_a
            if here < 0:
                low, below = vgs, here
                if last < 0:
                    above /= 2
                last = -1
            else:
                high, above = vgs, here
                if last > 0:
                    below /= 2
                last = 1
            if high - low < ROOT_TOLERANCE_V or here == 0:
                return vgs
        raise TableError(f"{self.device}: no VGS for {id_a * 1e6:.3g} uA within "
                         f"{ROOT_STEPS} steps at {self.corner}")

    def _scalar_current(self, l_um, w_um, nf, vds, vsb, diode):
        """current() of one swept device as a plain function of VGS and its values at the gate
        biases of the grid, or None for a blend."""
        blend = self.blend_cached(l_um, w_um / nf)
        if len(blend) > 1:
            return None
        start, weights = _weights(VSB, vsb)
        block = self.data["id"][blend[0][0]][start:start + 4]
        if diode:
            surface = np.einsum("ijk,i->jk", block, weights)
            drain_start, drain_weights = _diode_drains()
            nodes = nf * np.einsum("ni,ni->n", surface[drain_start[:, None] + np.arange(4),
                                                       np.arange(len(VGS))[:, None]],
                                   drain_weights)
            surface = surface.tolist()

            def current(vgs):
                a, wa = _weights_list(VDS, vgs)
                b, wb = _weights_list(VGS, vgs)
                rows = [surface[a + i][b:b + 4] for i in range(4)]
                return nf * sum(w * (r[0] * wb[0] + r[1] * wb[1] + r[2] * wb[2] + r[3] * wb[3])
                                for w, r in zip(wa, rows))
            return current, nodes
        start_d, weights_d = _weights(VDS, vds)
        curve = np.einsum("ijk,i,j->k", block[:, start_d:start_d + 4], weights, weights_d)
        nodes = nf * curve
        curve = curve.tolist()

        def current(vgs):
            b, wb = _weights_list(VGS, vgs)
            c = curve[b:b + 4]
            return nf * (c[0] * wb[0] + c[1] * wb[1] + c[2] * wb[2] + c[3] * wb[3])
        return current, nodes

    def channel_conductance(self, l_um, w_um, nf, vsb, vgs, dv=0.005):
        """Slope of the terminal current at VDS = 0, drain and source resistances included."""
        wf_um = w_um / nf
        blend = self.blend(l_um, wf_um)
        self._check_bias("VSB", vsb, VSB)
        self._check_bias("VGS", vgs, VGS)
        rise = (self.finger("id", l_um, wf_um, vsb, dv, vgs, blend)
                - self.finger("id", l_um, wf_um, vsb, 0.0, vgs, blend))
        return nf * rise / dv

    def lookup(self, l_um, w_um, nf, vds, vsb, vgs=None, gm_id=None):
        """Figures of a device of total width W_UM in NF fingers at one bias, noise included."""
        if nf < 1 or int(nf) != nf:
            raise TableError(f"nf {nf} is not a positive whole number")
        if (vgs is None) == (gm_id is None):
            raise TableError("give exactly one of VGS and gm/ID")
        wf_um = w_um / nf
        blend = self.blend(l_um, wf_um)
        if gm_id is not None:
            vgs = self.vgs_for_gm_id(l_um, wf_um, gm_id, vds, vsb)
        out = self.small_signal(l_um, w_um, nf, vds, vsb, vgs)
        gm_finger = out["gm_s"] / nf

        # gamma = sid/(4kT gm) and kf = sfl/gm**2 are smooth on the coarse grid, and kf W
        # changes little with the finger width
        noise_axes = (NOISE_VSB, NOISE_VDS, NOISE_VGS)
        points = np.array(np.meshgrid(*noise_axes, indexing="ij")).reshape(3, -1).T
        thermal = 4 * BOLTZMANN * self.temp_k
        gamma_parts, kf_parts, ef_parts = [], [], []
        gates, _ = self.align(blend, vsb, vds, vgs)
        for (k, w, _), gate in zip(blend, gates):
            gm_noise = RegularGridInterpolator((VSB, VDS, VGS), self.data["gm"][k])
            gm_coarse = gm_noise(points).reshape(len(NOISE_VSB), len(NOISE_VDS), len(NOISE_VGS))
            with np.errstate(divide="ignore", invalid="ignore"):
                gamma = np.where(gm_coarse > 0, self.data["sid"][k] / (thermal * gm_coarse), 0)
                kf = np.where(gm_coarse > 0, self.data["sfl"][k] / gm_coarse ** 2, 0)
            here = lambda array: self._interp(array, vsb, vds, gate, noise_axes, method="linear")
            gamma_parts.append((k, w, here(gamma)))
            kf_parts.append((k, w, here(kf) * self.wf_of[k]))
            ef_parts.append((k, w, here(self.data["ef"][k])))
        gamma_here = self._mix(gamma_parts, wf_um, per_width=False)
        kf_here = self._mix(kf_parts, wf_um, per_width=False) / wf_um
        ef_here = self._mix(ef_parts, wf_um, per_width=False)

        out["gm_id"] = out["gm_s"] / out["id_a"] if out["id_a"] > 0 else float("nan")
        out["ft_hz"] = out["gm_s"] / (2 * math.pi * out["cgg_f"])
        out["sid_a2_hz"] = nf * gamma_here * thermal * gm_finger
        out["sfl_1hz_a2_hz"] = nf * kf_here * gm_finger ** 2
        out["sfl_ef"] = ef_here
        for name, value in out.items():
            if not math.isfinite(value):
                raise TableError(f"{name} is not finite at this bias (VGS {vgs:g} V)")
        return out


def cached_table(device, corner_name, table_dir=None):
    """One Table a device, corner and folder for the life of the process."""
    return _cached_table(device, corner_name, str(table_dir or BUILD))


@functools.lru_cache(maxsize=16)
def _cached_table(device, corner_name, table_dir):
    return Table(device, corner_name, table_dir)


def lookup(device, corner_name, l_um, w_um, nf=1, vds=None, vsb=0.0, vgs=None, gm_id=None,
           table_dir=None):
    return Table(device, corner_name, table_dir).lookup(l_um, w_um, nf, vds, vsb, vgs, gm_id)


# ---------------------------------------------------------------------------------------------
# The fixed excerpt that every build is compared with

EXCERPT_PARAMS = ["id", "gm", "gds", "vth", "cgg", "capbd", "cgso", "cgdo", "qch"]
# (VSB, VDS, VGS) indices
EXCERPT_BIAS = [(0, 5, 30), (0, 15, 35), (0, 15, 50), (0, 27, 70), (0, 27, 99),
                (2, 5, 40), (2, 15, 45), (2, 15, 60), (2, 27, 80), (3, 20, 75)]
EXCERPT_NOISE = [(0, 2, 6), (0, 4, 9), (2, 3, 11)]
# a changed model moves these far more; two builds of the same model agree to rounding
EXCERPT_REL = 1e-4


def excerpt_rows(table_dir=None, corners=None, devices=None):
    """Rows (corner, device, quantity, l_um, wf_um, vsb, vds, vgs, value) at fixed grid points."""
    rows = []
    for corner_name in corners or list(spice.CORNERS):
        for device in devices or list(BASE_GRID):
            t = Table(device, corner_name, table_dir)
            lengths = sorted({0, len(t.l_um) // 2, len(t.l_um) - 1})
            for il in lengths:
                l_um, wf_um = t.l_um[il], t.wf_um[0]
                k = t.index[(l_um, wf_um)]
                for iv, idd, ig in EXCERPT_BIAS:
                    for p in EXCERPT_PARAMS:
                        rows.append((corner_name, device, p, l_um, wf_um, VSB[iv],
                                     VDS[idd], VGS[ig], float(t.data[p][k, iv, idd, ig])))
                for iv, idd, ig in EXCERPT_NOISE:
                    for p in ("sid", "sfl", "ef"):
                        rows.append((corner_name, device, p, l_um, wf_um,
                                     NOISE_VSB[iv], NOISE_VDS[idd], NOISE_VGS[ig],
                                     float(t.data[p][k, iv, idd, ig])))
    return rows


def excerpt_text(table_dir=None):
    lines = ["# Generated by `python3 -m celvo excerpt` from the gm/ID tables in build/gmid; "
             "tests/test_gmid.py compares every build with it.",
             "corner,device,quantity,l_um,wf_um,vsb_v,vds_v,vgs_v,value"]
    for row in excerpt_rows(table_dir):
        lines.append(",".join(str(x) for x in row[:3]) + ","
                     + ",".join(f"{x:g}" for x in row[3:8]) + f",{row[8]:.9g}")
    return "\n".join(lines) + "\n"


def compare_excerpt(committed, built, rel=EXCERPT_REL):
    """Differences between two excerpt texts; [] when every value agrees within REL."""
    def parse(text, where):
        out = {}
        for number, line in enumerate(text.splitlines(), 1):
            if not line or line.startswith("#") or line.startswith("corner,"):
                continue
            fields = line.split(",")
            if len(fields) != 9:
                raise TableError(f"{where}:{number}: {len(fields)} fields, expected 9")
            try:
                out[tuple(fields[:8])] = float(fields[8])
            except ValueError:
                raise TableError(f"{where}:{number}: '{fields[8]}' is not a number") from None
        if not out:
            raise TableError(f"{where}: no rows")
        return out

    old, new = parse(committed, "committed excerpt"), parse(built, "built excerpt")
    diffs = [f"{','.join(k)}: only in the committed excerpt" for k in old if k not in new]
    diffs += [f"{','.join(k)}: only in the built tables" for k in new if k not in old]
    for key in old.keys() & new.keys():
        a, b = old[key], new[key]
        if abs(a - b) > rel * max(abs(a), abs(b)):
            diffs.append(f"{','.join(key)}: committed {a:.9g}, built {b:.9g}")
    return sorted(diffs)
