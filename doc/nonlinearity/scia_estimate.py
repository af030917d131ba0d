"""Gain nonlinearity of scia from the model of section 4.3, with sky130 values at three corners.

`python3 doc/nonlinearity/scia_estimate.py`, run from the repository root after `make`, prints
the tables of the section "Estimate for scia" of doc/nonlinearity.md.

The estimate is `celvo.budget.nonlinearity_estimate`, the one `celvo budget` prints, with two
sources for the ota's Av0 and Vt: the gm/ID tables (what the budget prints as
nonlinearity_pct_fs) and the ota_ac bench on the extracted ota, run here by
`signoff sim signoff/network.toml ota_ac` (gain at balance and at a differential output of
0.5 V, fitted to the tanh model, whose incremental gain is Av0 (1 - (Vo/Vt)^2)). The node
capacitances and the junctions are the budget's, from designs/scia/design.toml.
"""
import copy
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from celvo import budget, spice  # noqa: E402

CORNERS = ["tt", "ss_hot", "ff_cold"]
DESIGN = ROOT / "designs" / "scia" / "design.toml"
SIZING = ROOT / "designs" / "scia" / "sizing.json"
CONFIG = "signoff/network.toml"
SENSITIVITY = [("S3 as the design file draws it", None), ("S3 of 2.5 um, one finger", (2.5, 1))]


def ota_ac(corner):
    log = ROOT / "build" / "signoff" / "network.sim.ota_ac" / "spec" / "ota_ac" / corner / "run.log"
    figures = spice.parse_figures(log.read_text(), str(log))
    missing = [k for k in ("gain_db", "gain_edge_db", "vod_edge_v") if k not in figures]
    if missing:
        raise SystemExit(f"{log}: no {', '.join(missing)}")
    return figures


def estimate(design, figures, corner, av0, vt_v):
    return budget.nonlinearity_estimate(design, corner, av0, vt_v, figures["c1_f"],
                                        figures["cp_f"], figures["c_bottom_f"])


def main():
    subprocess.run(["signoff", "sim", CONFIG, "ota_ac"], cwd=ROOT, check=True,
                   capture_output=True)
    design = budget.read_design(DESIGN)
    predicted = budget.budget(DESIGN, SIZING, CORNERS)
    rows = {}
    for corner in CORNERS:
        bench = ota_ac(corner)
        av0 = 10 ** (bench["gain_db"] / 20)
        vt_v = budget.tanh_vt(av0, 10 ** (bench["gain_edge_db"] / 20), bench["vod_edge_v"])
        figures = predicted[corner]
        gain_error, nonlinearity = estimate(design, figures, corner, av0, vt_v)
        _, linear = estimate(design, figures, corner, av0, float("inf"))
        rows[corner] = {
            "tables_vt_v": figures["ota_vt_v"],
            "tables_nonlinearity_pct_fs": figures["nonlinearity_pct_fs"],
            "gain_db": bench["gain_db"], "gain_edge_db": bench["gain_edge_db"], "vt_v": vt_v,
            "c1_ff": figures["c1_f"] * 1e15, "cp_ff": figures["cp_f"] * 1e15,
            "c_bottom_ff": figures["c_bottom_f"] * 1e15,
            "gain_error_pct": gain_error, "nonlinearity_pct_fs": nonlinearity,
            "linear_nonlinearity_pct_fs": linear}
    print("| figure | " + " | ".join(CORNERS) + " |")
    print("|---|" + "---|" * len(CORNERS))
    for name, digits in [("tables_vt_v", ".3f"), ("tables_nonlinearity_pct_fs", ".5f"),
                         ("gain_db", ".2f"), ("gain_edge_db", ".2f"), ("vt_v", ".3f"),
                         ("c1_ff", ".1f"), ("cp_ff", ".1f"), ("c_bottom_ff", ".1f"),
                         ("gain_error_pct", ".4f"), ("nonlinearity_pct_fs", ".5f"),
                         ("linear_nonlinearity_pct_fs", ".7f")]:
        print(f"| {name} | " + " | ".join(f"{rows[c][name]:{digits}}" for c in CORNERS) + " |")

    # the junctions of S3 at ss_hot, the corner of the largest nonlinearity
    print()
    print("| ss_hot, ota_ac's Av0 and Vt | gain_error_pct | nonlinearity_pct_fs |")
    print("|---|---|---|")
    bench = ota_ac("ss_hot")
    av0 = 10 ** (bench["gain_db"] / 20)
    vt_v = budget.tanh_vt(av0, 10 ** (bench["gain_edge_db"] / 20), bench["vod_edge_v"])
    for label, size in SENSITIVITY:
        changed = copy.deepcopy(design)
        if size:
            changed["switches"]["sw_s3"].update(w_um=size[0], nf=size[1])
        ge, nl = estimate(changed, predicted["ss_hot"], "ss_hot", av0, vt_v)
        print(f"| {label} | {ge:.4f} | {nl:.5f} |")


if __name__ == "__main__":
    main()
