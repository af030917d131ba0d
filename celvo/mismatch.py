"""Input-referred offset of the ota: statistics of mismatch samples and a Pelgrom estimate."""
import json
import math
import numbers
import os
import re
import sys
import tomllib
from pathlib import Path

from celvo import spice
from celvo.equations.ota import Ota

ROOT = Path(__file__).resolve().parents[1]
SIZING = ROOT / "designs" / "scia" / "sizing.json"
DESIGN = ROOT / "designs" / "scia" / "design.toml"
SAMPLES = 40
FIGURE = "offset_mv"
BENCH = "ota_offset"
INVARIANT = "libs.tech/ngspice/parameters/invariant.spice"
# + sky130_fd_pr__nfet_01v8_lvt__vth0_slope = 0.005456
PARAMETER = re.compile(r"^\+\s*(\w+)\s*=\s*(\S+)\s*$")
# (device, its mate, device whose gm refers it to the input)
PAIRS = {"pair_v": ("M1", "M2", "M1"), "sources_v": ("M3", "M4", "M3"),
         "sinks_v": ("M9", "M10", "M9")}


class MismatchError(ValueError):
    pass


def sample_stats(values, count=SAMPLES):
    """Mean, sample standard deviation (n - 1) and mean -+ 3 sigma of COUNT values."""
    values = list(values)
    if not values:
        raise MismatchError("no values")
    if count < 2:
        raise MismatchError(f"a sigma needs at least 2 samples, not {count}")
    if len(values) != count:
        raise MismatchError(f"{len(values)} values where {count} samples were run")
    for index, value in enumerate(values):
        if isinstance(value, bool) or not isinstance(value, numbers.Real) \
                or not math.isfinite(value):
            raise MismatchError(f"value {index + 1} is not a finite number ({value!r})")

    mean = math.fsum(values) / count
    sigma = math.sqrt(math.fsum((v - mean) ** 2 for v in values) / (count - 1))
    return {"count": count, "mean": mean, "sigma": sigma,
            "low": mean - 3 * sigma, "high": mean + 3 * sigma}


def read_offsets(folder, bench=BENCH, corner_name="tt"):
    """offset_mv of every sample that `signoff sim --out FOLDER` ran, in sample order."""
    folder = Path(folder)
    if not folder.is_dir():
        raise MismatchError(f"{folder}: no such folder")
    runs = folder / "spec" / bench
    name = re.compile(rf"{re.escape(corner_name)}_sample_(\d+)")
    samples = {}
    for path in runs.glob(f"{corner_name}_sample_*"):
        match = name.fullmatch(path.name)
        if match:
            samples[int(match.group(1))] = path
    if not samples:
        raise MismatchError(f"{runs}: no {corner_name} samples of {bench}")
    absent = sorted(set(range(1, max(samples) + 1)) - set(samples))
    if absent:
        raise MismatchError(f"{runs}: samples {', '.join(map(str, absent))} are missing")

    offsets = []
    for number in sorted(samples):
        log = samples[number] / "run.log"
        if not log.is_file():
            raise MismatchError(f"{log}: missing")
        text = log.read_text()
        try:
            spice.check_log(text, str(log))
            figures = spice.parse_figures(text, str(log))
        except spice.SpiceError as e:
            raise MismatchError(str(e)) from None
        if FIGURE not in figures:
            raise MismatchError(f"{log}: no {FIGURE}")
        offsets.append(figures[FIGURE])
    return offsets


def kit_slopes(types):
    """{device type: vth0_slope in V um} from the kit's invariant parameters.

    The continuous models that the benches run take the same constants as sw_mm_vth0_TYPE,
    and the binned models use vth0_slope at the ota's sizes, not slope1 or slope2.
    """
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise MismatchError("PDK_ROOT is not set (it must name the folder that holds sky130A)")
    path = Path(root) / spice.KIT / INVARIANT
    if not path.is_file():
        raise MismatchError(f"kit parameter file not found: {path}")
    wanted = {f"sky130_fd_pr__{t}__vth0_slope": t for t in types}
    slopes = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        match = PARAMETER.match(line.strip())
        if match and match.group(1) in wanted:
            try:
                slopes[wanted[match.group(1)]] = float(match.group(2))
            except ValueError:
                raise MismatchError(f"{path}:{number}: {match.group(1)} is not a number "
                                    f"('{match.group(2)}')") from None
    missing = [name for name, t in wanted.items() if t not in slopes]
    if missing:
        raise MismatchError(f"{path}: no {', '.join(missing)}")
    return slopes


def pelgrom_offset(sizing, corner_name, vcm_v, table_dir=None):
    """Sigma of the input-referred offset from threshold mismatch of the pair, M3/M4 and M9/M10.

    Each pair's sigma of delta VT is the quadrature of AVT / sqrt(W L) of its two devices. The
    sources and sinks feed their current error into the folding nodes, so gm3/gm1 and gm9/gm1
    refer it to the input. Every term is in volts.
    """
    try:
        devices = sizing["ota"]["devices"]
    except (KeyError, TypeError):
        raise MismatchError("sizing has no ota devices") from None
    names = [name for pair in PAIRS.values() for name in pair[:2]]
    missing = [name for name in names if name not in devices]
    if missing:
        raise MismatchError(f"sizing has no {', '.join(missing)}")
    slopes = kit_slopes(sorted({devices[name]["type"] for name in names}))

    side = Ota(sizing["ota"], corner_name, vcm_v, table_dir).solve()
    gm_s = {name: side.devices[name]["gm_s"] for name in ("M1", "M3", "M9")}

    out = {}
    for key, (first, second, reference) in PAIRS.items():
        variance_v2 = 0.0
        for name in (first, second):
            device = devices[name]
            variance_v2 += slopes[device["type"]] ** 2 / (device["w_um"] * device["l_um"])
        out[key] = math.sqrt(variance_v2) * gm_s[reference] / gm_s["M1"]
    out["sigma_v"] = math.sqrt(sum(out[key] ** 2 for key in PAIRS))
    out.update({"gm1_s": gm_s["M1"], "gm3_s": gm_s["M3"], "gm9_s": gm_s["M9"],
                "avt_v_um": slopes})
    return out


def main(argv):
    usage = "usage: python3 -m celvo.mismatch FOLDER (the --out folder of signoff sim ota_offset)"
    if len(argv) != 1:
        print(usage, file=sys.stderr)
        return 2
    try:
        stats = sample_stats(read_offsets(argv[0]))
        sizing = json.loads(SIZING.read_text())
        vcm_v = tomllib.loads(DESIGN.read_text())["block"]["vcm_v"]
        estimate = pelgrom_offset(sizing, "tt", vcm_v)
    except (MismatchError, spice.SpiceError, OSError) as e:
        print(f"celvo mismatch: {e}", file=sys.stderr)
        return 1
    for key in ("mean", "sigma", "low", "high"):
        print(f"offset_{key}_mv = {stats[key]:.4f}")
    for key in ("pair_v", "sources_v", "sinks_v", "sigma_v"):
        print(f"pelgrom_{key[:-2]}_mv = {estimate[key] * 1e3:.4f}")
    print(f"sigma_over_pelgrom = {stats['sigma'] / (estimate['sigma_v'] * 1e3):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
