"""Gain error and nonlinearity from the levels that a gain bench prints.

The gain error is the slope of the best-fit line against the ideal gain. The nonlinearity is that
of *High Precision Analog Circuits Using MOS VLSI Technology*, Appendix B: the gain error at full
scale less that at small signal. The small-signal line a + g*x comes from a least-squares cubic
over the levels, and the worst distance of a level from it, in % of the full-scale output, is
`nonlinearity_pct_fs`. The worst distance from the best-fit line is printed beside it as
`nonlinearity_fit_pct_fs`.
"""
import math
import os
import re
from pathlib import Path

import numpy as np

from celvo import spice

LEVEL = re.compile(r"^level_(\d+)_(vid|vod)_v$")
# a cubic through four points leaves nothing to judge, so a staircase needs five or more
LEVELS_MIN = 5


class MeasureError(ValueError):
    pass


def read_levels(figures, where="figures"):
    """(inputs, outputs, gain_ideal, full_scale_v) from a bench's printed figures."""
    found = {}
    for name, value in figures.items():
        match = LEVEL.match(name)
        if match:
            found.setdefault(int(match.group(1)), {})[match.group(2)] = value
    if not found:
        raise MeasureError(f"{where}: no level_N_vid_v or level_N_vod_v")
    numbers = sorted(found)
    if numbers != list(range(1, len(numbers) + 1)):
        raise MeasureError(f"{where}: levels {numbers} are not numbered 1 to {len(numbers)}")
    for number in numbers:
        for kind in ("vid", "vod"):
            if kind not in found[number]:
                raise MeasureError(f"{where}: level {number} has no {kind}")
    if len(numbers) < LEVELS_MIN:
        raise MeasureError(f"{where}: {len(numbers)} levels, a cubic fit needs {LEVELS_MIN}")
    for name in ("gain_ideal", "full_scale_v"):
        value = figures.get(name)
        if value is None:
            raise MeasureError(f"{where}: no {name}")
        if not (math.isfinite(value) and value > 0):
            raise MeasureError(f"{where}: {name} = {value!r} is not positive")
    inputs = [found[n]["vid"] for n in numbers]
    outputs = [found[n]["vod"] for n in numbers]
    return inputs, outputs, figures["gain_ideal"], figures["full_scale_v"]


def fit(inputs_v, outputs_v, gain_ideal, full_scale_v):
    """The gain bench's figures of levels OUTPUTS_V at inputs INPUTS_V."""
    x = np.asarray(inputs_v, dtype=float)
    y = np.asarray(outputs_v, dtype=float)
    if x.shape != y.shape or x.ndim != 1:
        raise MeasureError("inputs and outputs differ in length")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError("a level is not finite")
    if len(np.unique(x)) < LEVELS_MIN:
        raise MeasureError(f"{len(np.unique(x))} distinct inputs, a cubic fit needs {LEVELS_MIN}")

    # powers of x over its largest level keep the normal equations well conditioned
    scale = np.max(np.abs(x))
    u = x / scale
    line = np.linalg.lstsq(np.vander(u, 2, increasing=True), y, rcond=None)[0]
    cubic = np.linalg.lstsq(np.vander(u, 4, increasing=True), y, rcond=None)[0]
    gain = line[1] / scale
    small_signal_gain = cubic[1] / scale
    off_line = y - (line[0] + line[1] * u)
    off_small_signal = y - (cubic[0] + cubic[1] * u)
    return {
        "gain": gain,
        "gain_error_pct": 100 * (gain / gain_ideal - 1),
        "small_signal_gain_error_pct": 100 * (small_signal_gain / gain_ideal - 1),
        "nonlinearity_pct_fs": 100 * np.max(np.abs(off_small_signal)) / full_scale_v,
        "nonlinearity_fit_pct_fs": 100 * np.max(np.abs(off_line)) / full_scale_v,
        "output_offset_mv": 1000 * line[0],
    }


def gain_from_log(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    figures = spice.parse_figures(path.read_text(), str(path))
    return fit(*read_levels(figures, str(path)))


def gain_main(log=None):
    """`celvo measure gain`: the figures of the run log LOG, or of $SIGNOFF_DIR/run.log."""
    if log is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise MeasureError("no run log given and SIGNOFF_DIR is not set")
        log = Path(folder) / "run.log"
    figures = gain_from_log(log)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
