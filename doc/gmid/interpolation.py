"""Error of the length and finger-width blend of the gm/ID tables, against dense study tables.

    python3 doc/gmid/interpolation.py [--corner tt] [--workers 3] [--device D] [--grid D:L,..:W,..]

Builds two study tables of each device into build/gmid_study/: one dense in length at the least
finger width, one dense in finger width at a few lengths. Every study point that the grid (celvo's,
or one given with --grid) leaves out is blended from the grid's points, as `celvo lookup` blends
it, and compared with its own sweep over the bias grid. The table printed gives the worst error
of id and gm in saturation and triode above threshold, in moderate inversion and in weak
inversion, over the biases that a device between the rails can see.
"""
import argparse
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from celvo import tables  # noqa: E402

STUDY = ROOT / "build" / "gmid_study"
SHORT = [0.15, 0.16, 0.165, 0.17, 0.18, 0.19, 0.2, 0.21, 0.22, 0.235, 0.25, 0.275, 0.3, 0.325, 0.35]
LONG = [0.375, 0.4, 0.45, 0.5, 0.55, 0.6, 0.7, 0.8, 0.9, 1.0, 1.25, 1.5, 1.75, 2.0, 2.5, 3.0,
        3.5, 4.0]
DENSE = {
    "nfet_01v8": {"length": {"l_um": SHORT + LONG, "wf_um": [1.0]},
                  "width": {"l_um": [0.15, 0.3, 1.0, 4.0],
                            "wf_um": [1.0, 1.5, 2.0, 2.5, 2.75, 3.0, 3.5, 4.0]}},
    "pfet_01v8": {"length": {"l_um": SHORT + LONG, "wf_um": [3.0]},
                  "width": {"l_um": [0.15, 0.3, 1.0, 4.0],
                            "wf_um": [2.5, 2.75, 3.0, 4.0, 5.0, 6.0, 7.0, 9.5, 12.0]}},
    "nfet_01v8_lvt": {"length": {"l_um": [0.35] + LONG, "wf_um": [5.0]},
                      "width": {"l_um": [0.35, 1.0, 4.0],
                                "wf_um": [2.5, 2.75, 3.0, 4.0, 5.0, 6.0, 7.0, 8.5, 10.0]}},
}
# Region bounds: the overdrive VGS - VTH of strong inversion, the saturation margin over vdsat,
# and the least current density counted in weak inversion (A/um)
STRONG_V = 0.1
SAT_MARGIN_V = 0.1
WEAK_A_UM = 1e-9
REGIONS = ("saturation", "triode", "moderate", "weak")
# the biases compared: every fourth VDS and every third VGS of the grid, every VSB
VDS_STEP, VGS_STEP = 4, 3


def folder(sweep):
    return STUDY / sweep


def build_one(device, corner, sweep):
    return tables.build(device, corner, out_dir=folder(sweep),
                        work_dir=folder(sweep) / "work" / corner / device,
                        device_grid=DENSE[device][sweep])


def regions(table, k):
    """Masks of the bias grid: saturation and triode above threshold, moderate, weak."""
    id_w = table.data["id"][k] / table.wf_of[k]
    vds = tables.VDS[None, :, None]
    vgs = tables.VGS[None, None, :]
    vsb = tables.VSB[:, None, None]
    vdsat = table.data["vdsat"][k]
    overdrive = vgs - table.data["vth"][k]
    on = (vds > 0) & tables.reachable(vsb, vds, vgs)
    saturation = on & (vds >= vdsat + SAT_MARGIN_V)
    return {
        "saturation": saturation & (overdrive >= STRONG_V),
        "triode": on & (overdrive >= STRONG_V) & (vds <= vdsat - SAT_MARGIN_V),
        "moderate": saturation & (overdrive >= 0) & (overdrive < STRONG_V),
        "weak": on & (id_w >= WEAK_A_UM) & (overdrive < 0),
    }


def worst(estimate, truth, mask):
    mask = mask & np.isfinite(estimate) & (truth != 0)
    if not mask.any():
        return float("nan")
    return float(np.max(np.abs(estimate[mask] / truth[mask] - 1))) * 100


def reduced(table, keep):
    """A copy of TABLE that holds only the (L, W) pairs KEEP."""
    out = object.__new__(tables.Table)
    out.__dict__.update(table.__dict__)
    rows = [table.index[pt] for pt in keep]
    out.points = list(keep)
    out.l_um = np.array(sorted({l for l, _ in keep}))
    out.wf_um = np.array(sorted({w for _, w in keep}))
    out.index = {pt: k for k, pt in enumerate(keep)}
    out.wf_of = np.array([w for _, w in keep])
    out.data = {k: v[rows] if v.ndim == 4 else v for k, v in table.data.items()}
    return out


def over_bias(table, name, l_um, wf_um):
    """NAME of one finger at every STEP-th bias of the grid, as the lookup blends it (else NaN)."""
    out = np.full((len(tables.VSB), len(tables.VDS), len(tables.VGS)), np.nan)
    blend = table.blend(l_um, wf_um)
    for i, vsb in enumerate(tables.VSB):
        for j in range(0, len(tables.VDS), VDS_STEP):
            for k in range(0, len(tables.VGS), VGS_STEP):
                vds, vgs = tables.VDS[j], tables.VGS[k]
                if tables.reachable(vsb, vds, vgs):
                    out[i, j, k] = table.finger(name, l_um, wf_um, vsb, vds, vgs, blend)
    return out


def study(device, corner, points):
    """Rows for every study point that the grid POINTS leaves out, blended from the rest."""
    rows = []
    for sweep in ("length", "width"):
        table = tables.Table(device, corner, folder(sweep))
        lengths = sorted({l for l, _ in points})
        for (l_um, wf_um), k in table.index.items():
            if tables.on_grid(points, l_um, wf_um):
                continue
            on_length = any(np.isclose(lengths, l_um))
            # the length study blends lengths at a grid width, the width study widths at a
            # grid length
            if sweep == "width" and not on_length:
                continue
            keep = [pt for pt in table.points if tables.on_grid(points, *pt)]
            if sweep == "length":
                keep = [pt for pt in keep if np.isclose(pt[1], wf_um)]
            else:
                keep = [pt for pt in keep if np.isclose(pt[0], l_um)]
            kept_l = sorted({l for l, _ in keep})
            kept_w = sorted({w for _, w in keep})
            if not keep or not (kept_l[0] <= l_um <= kept_l[-1] and kept_w[0] <= wf_um <= kept_w[-1]):
                continue
            part = reduced(table, keep)
            masks = regions(table, k)
            row = [device, f"{l_um:g}", f"{wf_um:g}"]
            for name in ("id", "gm"):
                estimate = over_bias(part, name, l_um, wf_um)
                row += [worst(estimate, table.data[name][k], masks[r]) for r in REGIONS]
            rows.append(row)
    return rows


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--workers", type=int, default=3)
    parser.add_argument("--device", action="append")
    parser.add_argument("--grid", action="append", default=[],
                        help="DEVICE:l1,l2,...:w1,w2,... a candidate grid (default: celvo's)")
    args = parser.parse_args()
    candidates = {}
    for text in args.grid:
        device, lengths, widths = text.split(":")
        candidates[device] = tables._points({"l_um": [float(x) for x in lengths.split(",")],
                                             "wf_um": [float(x) for x in widths.split(",")]})
    devices = args.device or list(DENSE)
    jobs = [(d, s) for d in devices for s in ("length", "width")
            if not (folder(s) / args.corner / f"{d}.npz").is_file()]
    if jobs:
        with ProcessPoolExecutor(max_workers=args.workers) as pool:
            list(pool.map(build_one, [d for d, _ in jobs], [args.corner] * len(jobs),
                          [s for _, s in jobs]))
    print(f"Corner {args.corner}. Worst error in %, in saturation and triode at VGS - VTH of at "
          f"least {STRONG_V:g} V, in moderate inversion (saturation, 0 to {STRONG_V:g} V) and "
          f"in weak inversion.")
    print()
    heads = [f"{q} {r}" for q in ("id", "gm") for r in REGIONS]
    print("| device | L (µm) | finger (µm) | " + " | ".join(heads) + " |")
    print("|---" * (3 + len(heads)) + "|")
    for device in devices:
        points = candidates.get(device, tables.grid(None)[device]["points"])
        for row in study(device, args.corner, points):
            print(f"| `{row[0]}` | {row[1]} | {row[2]} | "
                  + " | ".join(f"{x:.2f}" for x in row[3:]) + " |")


if __name__ == "__main__":
    main()
