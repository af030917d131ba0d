"""Gain nonlinearity of scia from the model of section 4.3, with sky130 values at three corners.

`python3 doc/nonlinearity/scia_estimate.py`, run from the repository root after `make tables`,
prints the inputs and the estimate of each corner as the tables of doc/nonlinearity.md.

The ota's Av0 and Vt come from the committed ota_ac bench on the schematic netlist (gain at
balance and at a differential output of 0.5 V, the two set points that converge), fitted to the
tanh model, whose incremental gain is Av0 (1 - (Vo/Vt)^2). The junctions are those of the switch
sizes of doc/switches.md, from the tables at a node voltage of 0.9 V.
"""
import math
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from celvo import spice, tables  # noqa: E402
from celvo.equations.ota import Ota  # noqa: E402
from celvo.reference.nonlinearity import Params, converged_errors  # noqa: E402
import json  # noqa: E402

CORNERS = ["tt", "ss_hot", "ff_cold"]
VCM_V = 0.9
C1_PF, C3_PF = 2.0, 0.2
FULL_SCALE_V = 0.5
VDM_V = (0.001, FULL_SCALE_V / (C1_PF / C3_PF))
# Assumed matching of the planned common-centroid arrays and of the switch junctions
CAP_MISMATCH_PCT = 0.1
JUNCTION_MISMATCH_PCT = 0.0
SENSITIVITY_PCT = [0.0, 1.0, 5.0]
# Bottom plate of C1 and wiring at node 1, and wiring at the summing node, not yet extracted
NODE1_FIXED_PF = 0.05
NODE2_WIRING_PF = 0.05
FINGER_UM, L_UM = 2.5, 0.15


def ota_gain(corner, netlist, folder):
    deck = (ROOT / "designs" / "scia" / "benches" / "ota_ac.sp").read_text()
    figures = spice.run(deck, folder, corner, includes=[netlist],
                        expect=["gain_db", "gain_edge_db", "vod_edge_v"])
    av0 = 10 ** (figures["gain_db"] / 20)
    ratio = 10 ** ((figures["gain_edge_db"] - figures["gain_db"]) / 20)
    vt_v = figures["vod_edge_v"] / math.sqrt(1 - ratio)
    return av0, vt_v, figures


def junction(device, corner, reverse_v):
    """Drain junction of one finger-wide diffusion at REVERSE_V, in pF."""
    table = tables.cached_table(device, corner)
    return table.finger("capbd", L_UM, FINGER_UM, reverse_v, 0.0, 0.9) * 1e12


def square_root_fit(corner):
    """Built-in potential and CPv0 a diffusion of the square-root law through 0.6 and 1.2 V."""
    low, high = junction("nfet_01v8", corner, 0.6), junction("nfet_01v8", corner, 1.2)
    ratio2 = (low / high) ** 2
    phi_v = (1.2 - ratio2 * 0.6) / (ratio2 - 1)
    # C(V) = CPv0 / (2 sqrt(phi + V)), taken at the node's own 0.9 V
    cpv0 = 2 * junction("nfet_01v8", corner, VCM_V) * math.sqrt(phi_v + VCM_V)
    return phi_v, cpv0


def body_gamma(corner):
    table = tables.cached_table("nfet_01v8", corner)
    vth = [table.finger("vth", L_UM, FINGER_UM, v, 0.0, 1.5) for v in (0.6, 1.2)]
    return (vth[1] - vth[0]) / (math.sqrt(0.8 + 1.2) - math.sqrt(0.8 + 0.6))


def estimate(corner, netlist, folder):
    av0, vt_v, bench = ota_gain(corner, netlist, folder)
    phi_v, cpv0 = square_root_fit(corner)
    vdd = spice.corner(corner).vdd_v
    pfet_pf = junction("pfet_01v8", corner, vdd - VCM_V)
    sizing = json.loads((ROOT / "designs" / "scia" / "sizing.json").read_text())
    cin_pf = Ota(sizing["ota"], corner).figures(1.2e-12)["cin_f"] * 1e12
    s3 = tables.cached_table("nfet_01v8", corner).small_signal(L_UM, FINGER_UM, 1, 0.0, VCM_V,
                                                               vdd - VCM_V)
    # node 1, each side: one NMOS diffusion of the input TG and one of S3; node 2: one of S_fb
    params = Params(
        c1=C1_PF, c3=C3_PF, e1_pct=CAP_MISMATCH_PCT, e2_pct=CAP_MISMATCH_PCT,
        e3_pct=JUNCTION_MISMATCH_PCT, e4_pct=JUNCTION_MISMATCH_PCT,
        cp1v0=2 * cpv0, cp3v0=cpv0,
        cp10=NODE1_FIXED_PF + 2 * pfet_pf, cp30=cin_pf + pfet_pf + NODE2_WIRING_PF,
        cps=s3["cgg_intrinsic_f"] * 1e12, gamma=body_gamma(corner),
        vk_v=phi_v + VCM_V)
    errors = converged_errors(params, av0, vt_v, 0.0, VDM_V)
    return {"av0": av0, "gain_db": bench["gain_db"], "gain_edge_db": bench["gain_edge_db"],
            "vt_v": vt_v, "phi_v": phi_v, "cpv0_pf": cpv0, "pfet_pf": pfet_pf,
            "cin_pf": cin_pf, "cps_pf": params.cps, "gamma": params.gamma,
            "gain_error_pct": errors.gain_error_pct,
            "nonlinearity_pct_fs": errors.nonlinearity_pct_fs,
            "linear_nonlinearity_pct_fs": converged_errors(params, av0, math.inf, 0.0,
                                                           VDM_V).nonlinearity_pct_fs}


def main():
    work = Path(tempfile.mkdtemp(prefix="scia_nonlinearity_"))
    subprocess.run(["bash", str(ROOT / "designs/scia/xschem/netlist.sh"), "ota", str(work)],
                   check=True, capture_output=True)
    rows = {c: estimate(c, work / "ota.spice", work / c) for c in CORNERS}
    print("| figure | " + " | ".join(CORNERS) + " |")
    print("|---|" + "---|" * len(CORNERS))
    for name, digits in [("gain_db", ".2f"), ("gain_edge_db", ".2f"), ("vt_v", ".3f"),
                         ("phi_v", ".3f"), ("cpv0_pf", ".5f"), ("pfet_pf", ".5f"),
                         ("cin_pf", ".4f"), ("cps_pf", ".5f"), ("gamma", ".3f"),
                         ("gain_error_pct", ".4f"), ("nonlinearity_pct_fs", ".5f"),
                         ("linear_nonlinearity_pct_fs", ".6f")]:
        print(f"| {name} | " + " | ".join(f"{rows[c][name]:{digits}}" for c in CORNERS) + " |")

    # junction mismatch at ss_hot, the corner of the largest nonlinearity
    global JUNCTION_MISMATCH_PCT
    print()
    print("| junction mismatch E3 = E4 (%) | gain_error_pct | nonlinearity_pct_fs |")
    print("|---|---|---|")
    for mismatch_pct in SENSITIVITY_PCT:
        JUNCTION_MISMATCH_PCT = mismatch_pct
        row = estimate("ss_hot", work / "ota.spice", work / f"ss_hot_{mismatch_pct:g}")
        print(f"| {mismatch_pct:g} | {row['gain_error_pct']:.4f} | {row['nonlinearity_pct_fs']:.5f} |")


if __name__ == "__main__":
    main()
