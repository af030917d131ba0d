"""gm/ID plots of every device type at tt.

`python3 doc/gmid/plots.py`, run from the repository root after `make tables`, generates
doc/gmid/nfet_01v8.png, pfet_01v8.png and nfet_01v8_lvt.png from the tables in build/gmid/tt.
"""
import sys
from pathlib import Path

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from celvo.tables import VDS, VSB, Table, TableError  # noqa: E402

OUT = Path(__file__).resolve().parent
CORNER = "tt"
VDS_V = 0.9
VSB_V = 0.0
# weaker currents only stretch the axes, with gm/ID flat and fT falling with the current
ID_FLOOR_A_UM = 1e-9
LENGTHS_UM = {
    "nfet_01v8": [0.15, 0.5, 2.0],
    "pfet_01v8": [0.15, 0.5, 2.0],
    "nfet_01v8_lvt": [0.5, 1.0, 2.0],
}


def curves(table, l_um):
    """id/W, gm/ID, gm/gds and fT of one finger over VGS, overlaps included in cgg."""
    k = table.index[(float(l_um), float(table.wf_um[0]))]
    iv = int(np.flatnonzero(np.isclose(VSB, VSB_V))[0])
    idd = int(np.flatnonzero(np.isclose(VDS, VDS_V))[0])
    pick = lambda name: table.data[name][k, iv, idd].astype(float)
    current, gm, gds = pick("id"), pick("gm"), pick("gds")
    cgg = pick("cgg") + pick("cgso") + pick("cgdo") + pick("cgbo")

    keep = current / table.wf_um[0] >= ID_FLOOR_A_UM
    current, gm, gds, cgg = current[keep], gm[keep], gds[keep], cgg[keep]
    return {
        "id_w": current / table.wf_um[0],
        "gm_id": gm / current,
        "gm_gds": gm / gds,
        "ft_ghz": gm / (2 * np.pi * cgg) / 1e9,
    }


def plot(device):
    table = Table(device, CORNER)
    figure, axes = plt.subplots(1, 3, figsize=(8, 3), dpi=80)
    for l_um in LENGTHS_UM[device]:
        c = curves(table, l_um)
        label = f"L = {l_um:g} µm"
        axes[0].semilogx(c["id_w"], c["gm_id"], label=label)
        axes[1].semilogy(c["gm_id"], c["gm_gds"], label=label)
        axes[2].semilogy(c["gm_id"], c["ft_ghz"], label=label)

    axes[0].set(xlabel="ID/W (A/µm)", ylabel="gm/ID (1/V)")
    axes[1].set(xlabel="gm/ID (1/V)", ylabel="gm/gds")
    axes[2].set(xlabel="gm/ID (1/V)", ylabel="fT (GHz)")
    for ax in axes:
        ax.grid(True, which="major", linewidth=0.5, alpha=0.5)
    axes[0].legend(fontsize=7, frameon=False)
    figure.suptitle(f"{device}, {CORNER}, VDS = {VDS_V:g} V, VSB = {VSB_V:g} V, "
                    f"one finger W = {table.wf_um[0]:g} µm", fontsize=9)
    figure.tight_layout()

    path = OUT / f"{device}.png"
    figure.savefig(path, dpi=80, metadata={"Software": None,
                                           "Description": "made by python3 doc/gmid/plots.py"})
    plt.close(figure)
    return path


def main():
    plt.rcParams.update({"font.size": 8})
    for device in LENGTHS_UM:
        try:
            print(plot(device).relative_to(ROOT))
        except TableError as e:
            raise SystemExit(f"plots.py: {e}") from None


if __name__ == "__main__":
    main()
