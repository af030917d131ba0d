"""Figures of doc/dcs.md.

`python3 doc/dcs/plots.py`, run from the repository root, draws doc/dcs/h.png (H over wTs from
0.01 to 20) and doc/dcs/density.png (the discrete-time runs of tests/test_dcs.py against S H),
and prints the figures of the tables of doc/dcs.md, four runs of the trnoise bench among them.
"""
import math
import re
import sys
import tempfile
from pathlib import Path

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests"))

from celvo import spice  # noqa: E402
from celvo.reference import dcs  # noqa: E402
import test_dcs as checks  # noqa: E402

OUT = Path(__file__).resolve().parent
SIZE_IN = (8, 6)
DPI = 80
BENCH_RUNS = 4
# sine sources of 1 V for the bench's own accuracy, off every harmonic of fs
SINE_HZ = [37.3e3, 97.1e3, 213.7e3, 411.3e3]


def h_figure():
    wts = np.geomspace(0.01, 20, 2000)
    fig, ax = plt.subplots(figsize=SIZE_IN)
    ax.loglog(wts, dcs.power_transfer(wts), label="H")
    ax.loglog(wts[wts < 2], wts[wts < 2] ** 2, "--", label="(wTs)^2")
    ax.axhline(1.0, color="gray", lw=0.8)
    ax.plot([math.pi], [dcs.power_transfer(math.pi)], "o", label="wTs = pi, H = 2.6785")
    ax.set_xlabel("wTs")
    ax.set_ylabel("H")
    ax.set_ylim(1e-5, 10)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(loc="lower right")
    fig.tight_layout()
    fig.savefig(OUT / "h.png", dpi=DPI)
    plt.close(fig)


def density_figure(limited, unlimited):
    f_hz, y = checks.welch(limited)
    _, y_full = checks.welch(unlimited)
    _, source = checks.welch(limited, limited.source)
    # from bin 2 to two bins below the band edge, where the Hann window leaks across the edge
    edge = int(checks.BAND_HZ / f_hz[1])
    shown = slice(2, edge - 1)
    f_hz, y, y_full, source = f_hz[shown], y[shown], y_full[shown], source[shown]
    line = np.geomspace(f_hz[0], f_hz[-1], 400)
    s_h = checks.DENSITY(line) * dcs.power_transfer(2 * np.pi * line * checks.TS_S)
    aliased = dcs.aliased_density(checks.DENSITY, checks.TS_S, line,
                                  (limited.df_hz, checks.FULL_BAND_HZ))

    fig, ax = plt.subplots(figsize=SIZE_IN)
    ax.loglog(f_hz, source, ".", ms=3, color="C2", label="source, estimate")
    ax.loglog(line, checks.DENSITY(line), color="C2", lw=1, label="S")
    ax.loglog(f_hz, y_full, ".", ms=3, color="C1",
              label="y without band limit, estimate")
    ax.loglog(line, s_h + aliased, color="C1", lw=1, label="S H + aliased terms")
    ax.loglog(f_hz, y, ".", ms=3, color="C0", label="y, estimate")
    ax.loglog(line, s_h, color="C0", lw=1, label="S H")
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("density (V^2/Hz)")
    ax.grid(True, which="both", lw=0.3)
    ax.legend(loc="lower right", fontsize=9)
    fig.tight_layout()
    fig.savefig(OUT / "density.png", dpi=DPI)
    plt.close(fig)


def band_power(run):
    inside = run.in_band(checks.BAND_HZ)
    return np.sum(run.y_density[inside]) * run.df_hz


def print_figures(limited, unlimited):
    for wts in [0.01, 0.1, 1.0, math.pi, 10.0, 20.0]:
        print(f"h_{wts:.4g} = {dcs.power_transfer(wts):.6g}")

    inside = limited.in_band(checks.BAND_HZ)
    ratio = limited.source_density[inside] / checks.DENSITY(limited.f_hz[inside])
    worst = max(abs(ratio[first - 1:last - 1].mean() - 1) * math.sqrt(last - first)
                for first, last in checks.octaves(16, ratio.size + 1))
    print(f"source_worst_octave_sigmas = {worst:.3g}")

    residual_v2 = dcs.residual_power(checks.DENSITY, checks.TS_S, limited.df_hz, checks.BAND_HZ)
    print(f"dt_residual_v2 = {residual_v2:.6g}")
    print(f"dt_power_v2 = {band_power(limited):.6g}")

    f_hz, estimate = checks.welch(limited)
    model = checks.DENSITY(f_hz[1:]) * dcs.power_transfer(2 * np.pi * f_hz[1:] * checks.TS_S)
    ratio = np.r_[np.nan, estimate[1:] / model]
    for first, last in checks.octaves(4, int(checks.BAND_HZ / f_hz[1]) - 1):
        print(f"welch_{first}_{last - 1} = {ratio[first:last].mean() - 1:+.4f} "
              f"sigma {checks.welch_sigma(last - first):.4f}")

    band = (unlimited.df_hz, checks.FULL_BAND_HZ)
    for name, density in [("white", dcs.Density(checks.DENSITY.white_v2_hz, 0.0)),
                          ("flicker", dcs.Density(0.0, checks.DENSITY.flicker_v2)),
                          ("total", checks.DENSITY)]:
        aliased_v2 = dcs.aliased_power(density, checks.TS_S, unlimited.df_hz, checks.BAND_HZ,
                                       band)
        part_v2 = dcs.residual_power(density, checks.TS_S, unlimited.df_hz, checks.BAND_HZ)
        print(f"aliased_{name}_v2 = {aliased_v2:.6g} residual {part_v2:.6g}")
    print(f"unlimited_power_v2 = {band_power(unlimited):.6g}")

    text = checks.BENCH.read_text()
    expected_v2, sigma = checks.bench_expectation(text)
    print(f"bench_expected_v2 = {expected_v2:.6g} sigma {sigma:.4f}")
    with tempfile.TemporaryDirectory() as folder:
        jobs = [dict(deck=text, folder=Path(folder) / f"run{k}", corner_name="tt",
                     expect=["y_var_v2"]) for k in range(BENCH_RUNS)]
        for k, figures in enumerate(spice.run_many(jobs, workers=BENCH_RUNS)):
            print(f"bench_run{k}_v2 = {figures['y_var_v2']:.6g} "
                  f"{figures['y_var_v2'] / expected_v2 - 1:+.4f}")

        # the same bench on a sine: variance |F|^4 H / 2 with no statistics in it
        params = checks.deck_params(text)
        jobs = [dict(deck=re.sub(r"^Vn .*$", f"Vn n 0 dc 0 sin(0 1 {f_hz:g})", text, flags=re.M),
                     folder=Path(folder) / f"sine{k}", corner_name="tt", expect=["y_var_v2"])
                for k, f_hz in enumerate(SINE_HZ)]
        for f_hz, figures in zip(SINE_HZ, spice.run_many(jobs, workers=len(jobs))):
            filter_power = 1 / (1 + (f_hz / params["fc"]) ** 10)
            h = dcs.power_transfer(2 * np.pi * f_hz * params["ts"])
            expected_v2 = 0.5 * filter_power ** 2 * h
            print(f"sine_{f_hz:g}_v2 = {figures['y_var_v2']:.6g} expected {expected_v2:.6g} "
                  f"{figures['y_var_v2'] / expected_v2 - 1:+.4f}")


def main():
    limited = checks.Run(checks.BAND_HZ, checks.SEED)
    unlimited = checks.Run(checks.FULL_BAND_HZ, checks.SEED + 1)
    h_figure()
    density_figure(limited, unlimited)
    print_figures(limited, unlimited)


if __name__ == "__main__":
    main()
