"""Figures of the gain and noise benches from what they print and write.

Gain: gain error and nonlinearity from the levels that a gain bench prints.

The gain error is the slope of the best-fit line against the ideal gain. The nonlinearity is that
of *High Precision Analog Circuits Using MOS VLSI Technology*, Appendix B: the gain error at full
scale less that at small signal. The small-signal line a + g*x comes from a least-squares cubic
over the levels, and the worst distance of a level from it, in % of the full-scale output, is
`nonlinearity_pct_fs`. The worst distance from the best-fit line is printed beside it as
`nonlinearity_fit_pct_fs`.

Noise: the noise per sample of a phase-held network from the integrated-noise summaries that
its .noise runs write, device by device (see `noise_figures`).
"""
import math
import os
import re
from pathlib import Path

import numpy as np

from celvo import spice
from celvo.reference import dcs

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


# files of a phase-held noise run, each an ngspice `print all` of an integrated-noise plot
NOISE_FILES = {
    "phase1": "noise_phase1.txt",
    "flicker_low": "noise_flicker_low.txt",
    "flicker_high": "noise_flicker_high.txt",
    "phase2": "noise_phase2.txt",
}
NOISE_FIGURES = ["c1_ff", "gain_ideal", "rate_hz", "flicker_low_hz"]
SUMMARY_LINE = re.compile(r"^(onoise_total\S*)\s*=\s*(\S+)$")
# ngspice names a MOS device's shares NAME.1overf, NAME.id, ... and a resistor's NAME_1overf and
# NAME_thermal
SHARE_SEPARATORS = (".", "_")
FLICKER_SUFFIXES = (".1overf", "_1overf")
# the device shares must add up to the total in power, within this share of it
SUMMARY_TOLERANCE = 1e-4


def read_summary(path):
    """{name: rms V} of the output-noise lines of an ngspice integrated-noise print."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.strip()
        if not line.startswith("onoise_total"):
            continue
        match = SUMMARY_LINE.match(line)
        if not match:
            raise MeasureError(f"{path}:{number}: unparsed line '{line}'")
        try:
            value = float(match.group(2))
        except ValueError:
            raise MeasureError(f"{path}:{number}: '{match.group(2)}' is not a number") from None
        if not (math.isfinite(value) and value >= 0):
            raise MeasureError(f"{path}:{number}: {match.group(1)} = {value!r}")
        values[match.group(1)] = value
    if "onoise_total" not in values:
        raise MeasureError(f"{path}: no onoise_total")
    return values


def split_flicker(values, where="summary"):
    """(white, 1/f) output power in V^2 of a summary, the 1/f of every device taken out.

    The shares that no other name extends are the noise sources. Their powers must add up to the
    total, which also finds a summary cut short.
    """
    total_v2 = values["onoise_total"] ** 2
    names = [n for n in values if n != "onoise_total"]
    sources = [n for n in names
               if not any(m.startswith(n + sep) for m in names for sep in SHARE_SEPARATORS)]
    if not sources:
        raise MeasureError(f"{where}: no noise source is listed")
    summed_v2 = sum(values[n] ** 2 for n in sources)
    if abs(summed_v2 - total_v2) > SUMMARY_TOLERANCE * total_v2:
        raise MeasureError(f"{where}: the sources add up to {math.sqrt(summed_v2):.6g} V, "
                           f"not the total {math.sqrt(total_v2):.6g} V")
    flicker_v2 = sum(values[n] ** 2 for n in sources if n.endswith(FLICKER_SUFFIXES))
    return total_v2 - flicker_v2, flicker_v2


def flicker_fit(low_v2, high_v2, f_low_hz):
    """(S at 1 Hz, ef) of a density S/f^ef with power LOW_V2 over f_low to 10 f_low and HIGH_V2
    over the decade above."""
    if low_v2 == 0 and high_v2 == 0:
        return 0.0, 1.0
    if low_v2 <= 0 or high_v2 <= 0:
        raise MeasureError(f"1/f power of {low_v2:.3g} and {high_v2:.3g} V^2 in the two decades")
    ef = 1 - math.log10(high_v2 / low_v2)
    if abs(1 - ef) < 1e-9:
        per_unit = math.log(10)
    else:
        per_unit = f_low_hz ** (1 - ef) * (10 ** (1 - ef) - 1) / (1 - ef)
    return low_v2 / per_unit, ef


def noise_figures(folder):
    """Noise per sample of the phase-held network whose run folder is FOLDER, referred to the
    input, in uV rms.

    Phase 1: the charge that S_fb leaves on the summing nodes, as volts over 1 pF, over the
    charge per volt of input (c1_ff). Phase 2: the output over the gain. Both without any 1/f.
    The 1/f of phase 1, fitted over its two decades, is added once, weighted by double
    correlated sampling at the run's rate.
    """
    folder = Path(folder)
    log = folder / "run.log"
    if not log.is_file():
        raise MeasureError(f"{log}: missing")
    figures = spice.parse_figures(log.read_text(), str(log))
    for name in NOISE_FIGURES:
        value = figures.get(name)
        if value is None:
            raise MeasureError(f"{log}: no {name}")
        if not (math.isfinite(value) and value > 0):
            raise MeasureError(f"{log}: {name} = {value!r} is not positive")
    summaries = {k: read_summary(folder / f) for k, f in NOISE_FILES.items()}
    c1_per_pf = figures["c1_ff"] / 1000
    white1_v2, _ = split_flicker(summaries["phase1"], NOISE_FILES["phase1"])
    white2_v2, _ = split_flicker(summaries["phase2"], NOISE_FILES["phase2"])
    _, low_v2 = split_flicker(summaries["flicker_low"], NOISE_FILES["flicker_low"])
    _, high_v2 = split_flicker(summaries["flicker_high"], NOISE_FILES["flicker_high"])
    s_1hz, ef = flicker_fit(low_v2, high_v2, figures["flicker_low_hz"])
    s_in_1hz = s_1hz / c1_per_pf ** 2
    rate_hz = figures["rate_hz"]
    flicker_v2 = dcs.residual_power(lambda f: s_in_1hz / f ** ef, 1 / rate_hz,
                                    dcs.FLICKER_LOW_HZ, rate_hz) if s_in_1hz > 0 else 0.0
    phase1_v2 = white1_v2 / c1_per_pf ** 2
    phase2_v2 = white2_v2 / figures["gain_ideal"] ** 2
    total_v2 = phase1_v2 + phase2_v2 + flicker_v2
    return {
        "noise_uv": math.sqrt(total_v2) * 1e6,
        "noise_white_uv": math.sqrt(phase1_v2 + phase2_v2) * 1e6,
        "noise_phase1_uv": math.sqrt(phase1_v2) * 1e6,
        "noise_phase2_uv": math.sqrt(phase2_v2) * 1e6,
        "noise_flicker_uv": math.sqrt(flicker_v2) * 1e6,
        "flicker_1hz_v2_hz": s_in_1hz,
        "flicker_ef": ef,
    }


def noise_main(folder=None):
    """`celvo measure noise`: the figures of run folder FOLDER, or of $SIGNOFF_DIR."""
    if folder is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise MeasureError("no run folder given and SIGNOFF_DIR is not set")
    for name, value in noise_figures(folder).items():
        print(f"{name} = {value:.6g}")
