"""Switch study for scia: on-resistance against Vin and the turn-off step against width.

`python3 doc/switches/study.py`, run from the repository root after `make tables`, writes
doc/switches/ron.png and doc/switches/step.png and prints the tables of doc/switches.md.
"""
import sys
from pathlib import Path

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from celvo import tables  # noqa: E402
from celvo.equations.switch import SwitchError, switch  # noqa: E402

OUT = Path(__file__).resolve().parent
CORNERS = ["tt", "ss_hot", "ff_cold"]
DEVICES = ["nfet_01v8", "pfet_01v8", "tg"]
LABELS = {"nfet_01v8": "NMOS", "pfet_01v8": "PMOS", "tg": "TG"}
COLORS = {"tt": "tab:blue", "ss_hot": "tab:red", "ff_cold": "tab:green"}
L_UM = 0.15

# Equal gate area: 5 µm of width at L = 0.15 µm, a TG split into two halves of 2.5 µm
EQUAL_AREA = {"nfet_01v8": (5.0, 2), "pfet_01v8": (5.0, 2), "tg": (2.5, 1)}
VIN_V = np.round(np.arange(0.65, 1.15 + 1e-9, 0.005), 4)
VIN_TABLE_V = [0.65, 0.75, 0.85, 0.9, 0.95, 1.05, 1.15]

# scia
C1_F, C3_F = 2e-12, 0.2e-12
TAU_S = 240e-9 / 10
SUMMING_F = C1_F + C3_F
SWITCHES = [
    # name, capacitance driven, its text, Vin range, width of each TG half, fingers
    ("input", C1_F, "C1 = 2 pF", (0.875, 0.925), 5.0, 2),
    ("S_fb", SUMMING_F, "C1 + C3 = 2.2 pF", (0.65, 1.15), 5.0, 2),
    ("S_fb", SUMMING_F, "C1 + C3 = 2.2 pF", (0.65, 1.15), 7.5, 3),
    ("S3", C1_F / 2, "C1 in series with C1 = 1 pF", (0.875, 0.925), 2.5, 1),
]
# Where the turn-off charge lands. S3 gives half to each C1 bottom plate, so each sees 2 pF.
HOLD = {"input": (C1_F, "C1, 2 pF"), "S_fb": (SUMMING_F, "summing node, 2.2 pF"),
        "S3": (C1_F, "each C1, 2 pF")}
# TG halves share nf, in fingers of 2.5 µm, a swept size of both types at L = 0.15 µm
STEP_NF = range(1, 9)
STEP_FINGER_UM = 2.5
STEP_TABLE_NF = [1, 2, 3, 4, 8]


def figures(device, corner, w_um, nf, vin_v, ch_f):
    """switch() at one point, None where the switch does not conduct at all."""
    try:
        return switch(device, corner, w_um, L_UM, float(vin_v), ch_f, nf=nf)
    except SwitchError:
        return None


def span(low, high):
    return VIN_V[(VIN_V >= low - 1e-9) & (VIN_V <= high + 1e-9)]


def ron_sweep():
    """Ron in ohms over VIN_V for every corner and device at equal area, NaN where off."""
    out = {}
    for corner in CORNERS:
        for device in DEVICES:
            w_um, nf = EQUAL_AREA[device]
            row = [figures(device, corner, w_um, nf, v, C1_F) for v in VIN_V]
            out[corner, device] = np.array([f["ron_ohm"] if f else np.nan for f in row])
    return out


def plot_ron(ron):
    figure, axes = plt.subplots(1, 3, figsize=(8, 3.4), dpi=80, sharey=True)
    for ax, corner in zip(axes, CORNERS):
        for device in DEVICES:
            w_um, nf = EQUAL_AREA[device]
            label = (f"{LABELS[device]} 2 × {w_um:g} µm" if device == "tg"
                     else f"{LABELS[device]} {w_um:g} µm")
            ax.semilogy(VIN_V, ron[corner, device] / 1e3, label=label)
        ax.set(title=corner, xlabel="Vin (V)")
        ax.grid(True, which="both", linewidth=0.5, alpha=0.4)
    axes[0].set_ylabel("Ron (kΩ)")
    axes[0].legend(fontsize=7, frameon=False)
    figure.suptitle("Ron at equal gate area, L = 0.15 µm", fontsize=9)
    figure.tight_layout()
    return save(figure, "ron.png")


def step_sweep():
    """{(device, corner): [(w_um, figures or None)]} at Vin = 0.9 V onto the summing node."""
    out = {}
    for device in ["tg", "nfet_01v8"]:
        for corner in CORNERS:
            out[device, corner] = [(nf * STEP_FINGER_UM,
                                    figures(device, corner, nf * STEP_FINGER_UM, nf, 0.9,
                                            SUMMING_F)) for nf in STEP_NF]
    return out


def plot_step(steps):
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.4), dpi=80, sharey=True)
    styles = [("dv_step_v", "-", "step"), ("dv_injection_v", "--", "injection"),
              ("dv_feedthrough_v", ":", "feedthrough")]
    for ax, device in zip(axes, ["tg", "nfet_01v8"]):
        for corner in CORNERS:
            width = np.array([w for w, _ in steps[device, corner]])
            for key, style, _ in styles:
                value = np.array([f[key] * 1e3 if f else np.nan
                                  for _, f in steps[device, corner]])
                ax.plot(width, value, style, color=COLORS[corner])
        ax.axhline(0, color="black", linewidth=0.5)
        ax.set(xlabel="W of each half (µm)" if device == "tg" else "W (µm)",
               title=f"{LABELS[device]}, Vin = 0.9 V")
        ax.grid(True, linewidth=0.5, alpha=0.4)
    axes[0].set_ylabel("step on 2.2 pF (mV)")
    for corner in CORNERS:
        axes[0].plot([], [], color=COLORS[corner], label=corner)
    for _, style, name in styles:
        axes[1].plot([], [], style, color="gray", label=name)
    axes[0].legend(fontsize=7, frameon=False)
    axes[1].legend(fontsize=7, frameon=False)
    figure.suptitle("Turn-off step at L = 0.15 µm in fingers of 2.5 µm", fontsize=9)
    figure.tight_layout()
    return save(figure, "step.png")


def save(figure, name):
    path = OUT / name
    figure.savefig(path, dpi=80, metadata={"Software": None,
                                           "Description": "made by python3 doc/switches/study.py"})
    plt.close(figure)
    return path


def kohm(value):
    return "off" if not np.isfinite(value) else f"{value / 1e3:.2f}"


def mv(value):
    return f"{value * 1e3:+.3f}"


def halves(w_um, nf):
    return f"{w_um:g} µm ({nf} × {w_um / nf:g} µm)"


def ron_table(ron):
    print("| corner | switch | " + " | ".join(f"{v:g} V" for v in VIN_TABLE_V) + " |")
    print("|---|---|" + "---|" * len(VIN_TABLE_V))
    for corner in CORNERS:
        for device in DEVICES:
            cells = [kohm(ron[corner, device][np.flatnonzero(np.isclose(VIN_V, v))[0]])
                     for v in VIN_TABLE_V]
            print(f"| {corner} | {LABELS[device]} | " + " | ".join(cells) + " |")


def usable(device, corner, low, high, w_um, nf, bar_ohm):
    """Whether the type, at the row's size, stays under the Ron bar over the whole range."""
    rows = [figures(device, corner, w_um, nf, v, C1_F) for v in span(low, high)]
    return all(f is not None and f["ron_ohm"] <= bar_ohm for f in rows)


def worst(corner, w_um, nf, low, high, c_f):
    """Highest Ron over the range and its Vin, None if the switch is off anywhere in it."""
    rows = [(figures("tg", corner, w_um, nf, v, c_f), v) for v in span(low, high)]
    if any(f is None for f, _ in rows):
        return None
    return max((f["ron_ohm"], v) for f, v in rows)


def bar_table():
    print("| switch | capacitance driven | Ron bar (kΩ) | Vin (V) | under the bar at ss_hot | "
          "under the bar at all corners | TG halves | worst Ron tt / ss_hot / ff_cold (kΩ) | "
          "worst τ (ns) |")
    print("|---|---|---|---|---|---|---|---|---|")
    for name, c_f, text, (low, high), w_um, nf in SWITCHES:
        bar_ohm = TAU_S / c_f
        # a single device of the TG's total gate width
        size = {"tg": (w_um, nf), "nfet_01v8": (2 * w_um, 2 * nf), "pfet_01v8": (2 * w_um, 2 * nf)}
        types = [LABELS[d] for d in DEVICES if usable(d, "ss_hot", low, high, *size[d], bar_ohm)]
        every = [LABELS[d] for d in DEVICES
                 if all(usable(d, corner, low, high, *size[d], bar_ohm) for corner in CORNERS)]
        cells, taus = [], []
        for corner in CORNERS:
            found = worst(corner, w_um, nf, low, high, c_f)
            if found is None:
                cells.append("off")
                continue
            cells.append(f"{found[0] / 1e3:.2f} at {found[1]:g} V")
            taus.append(found[0] * c_f)
        print(f"| {name} | {text} | {TAU_S / c_f / 1e3:.1f} | {low:g} to {high:g} | "
              f"{', '.join(types) or 'none'} | {', '.join(every) or 'none'} | "
              f"{halves(w_um, nf)} | " + " / ".join(cells)
              + f" | {max(taus) * 1e9:.1f} |")


def step_at_size_table():
    print("| switch | TG halves | hold node | Ron (kΩ) | kT/C (µV) | injection (mV) | "
          "feedthrough (mV) | step (mV) |")
    print("|---|---|---|---|---|---|---|---|")
    for name, _, _, _, w_um, nf in SWITCHES:
        hold_f, text = HOLD[name]
        at = figures("tg", "ss_hot", w_um, nf, 0.9, hold_f)
        print(f"| {name} | {halves(w_um, nf)} | {text} | {at['ron_ohm'] / 1e3:.2f} | "
              f"{at['ktc_uv']:.1f} | {mv(at['dv_injection_v'])} | {mv(at['dv_feedthrough_v'])} | "
              f"{mv(at['dv_step_v'])} |")


def step_table(steps):
    print("| switch | corner | " + " | ".join(f"{nf * STEP_FINGER_UM:g} µm" for nf in STEP_TABLE_NF)
          + " |")
    print("|---|---|" + "---|" * len(STEP_TABLE_NF))
    for device in ["tg", "nfet_01v8"]:
        for corner in CORNERS:
            row = dict(steps[device, corner])
            cells = [mv(row[nf * STEP_FINGER_UM]["dv_step_v"]) if row[nf * STEP_FINGER_UM]
                     else "off" for nf in STEP_TABLE_NF]
            print(f"| {LABELS[device]} | {corner} | " + " | ".join(cells) + " |")


def main():
    plt.rcParams.update({"font.size": 8})
    try:
        ron = ron_sweep()
        steps = step_sweep()
        print(plot_ron(ron).relative_to(ROOT))
        print(plot_step(steps).relative_to(ROOT))

        print("\nRon (kΩ) at equal area\n")
        ron_table(ron)
        print("\nRon bars and TG sizes\n")
        bar_table()
        print("\nTG sizes at Vin = 0.9 V, ss_hot\n")
        step_at_size_table()
        print("\nStep (mV) at Vin = 0.9 V on 2.2 pF against W\n")
        step_table(steps)
    except tables.TableError as e:
        raise SystemExit(f"study.py: {e}") from None


if __name__ == "__main__":
    main()
