"""ngspice 45 in batch mode, one run folder and one thread per run, under the kit's own init."""
import math
import os
import re
import subprocess
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

KIT = "sky130A"
LIBRARY = "libs.tech/combined/sky130.lib.spice"

# The lines of the kit's combined/spinit, plus one thread a run.
INIT = ["set num_threads=1", "set ngbehavior=hsa", "set ng_nomodcheck"]

FIGURE = re.compile(r"^(\w+) =(?: (.*))?$")
# ngspice goes on after many errors and still exits 0, so its log is read for them.
ERROR = re.compile(r"^\s*(error|fatal)\b|\berror:|failed!|no such (variable|vector)|"
                   r"is not available|could not find a valid modelname|doAnalyses: |"
                   r"too many args", re.I)


class SpiceError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp_c: float
    vdd_v: float
    cap: str = "nom"


# The capacitor corner is the specification's: high with the slow devices, low with the fast.
CORNERS = {
    "tt": Corner("tt", "tt", 27.0, 1.80),
    "ss_hot": Corner("ss_hot", "ss", 125.0, 1.62, "high"),
    "ff_cold": Corner("ff_cold", "ff", -40.0, 1.98, "low"),
}
MIM_PARAMETERS = "libs.tech/combined/continuous/parameters_cap_{cap}.spice"
# .param sw_cap_mim_ca = {2e-15+corner_factor*2.3e-16} + ...
MIM_PARAM = re.compile(r"^\.param\s+(sw_cap_mim_(?:ca|dw))\s*=\s*\{\s*([-+0-9.eE]+)\s*\+\s*"
                       r"corner_factor\s*\*\s*([-+0-9.eE]+)\s*\}")


def corner(name):
    try:
        return CORNERS[name]
    except KeyError:
        raise SpiceError(f"unknown corner '{name}' (known: {', '.join(CORNERS)})") from None


def kit_library():
    """Path of the kit's combined model library; SpiceError when PDK_ROOT or the kit is missing."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set (it must name the folder that holds sky130A)")
    path = Path(root) / KIT / LIBRARY
    if not path.is_file():
        raise SpiceError(f"kit library not found: {path}")
    return path


def mim_unit_f(w_um, l_um, corner_name):
    """Capacitance of one sky130_fd_pr__cap_mim_m3_1 of W_UM by L_UM at the corner's cap corner.

    The kit's model is ca (w + dw) (l + dw), with ca and dw from its parameter file of that corner.
    """
    c = corner(corner_name)
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set (it must name the folder that holds sky130A)")
    path = Path(root) / KIT / MIM_PARAMETERS.format(cap=c.cap)
    if not path.is_file():
        raise SpiceError(f"kit parameter file not found: {path}")
    values = {}
    for line in path.read_text().splitlines():
        match = MIM_PARAM.match(line.strip())
        if match:
            try:
                values[match.group(1)] = float(match.group(2)) + float(match.group(3))
            except ValueError:
                raise SpiceError(f"{path}: {match.group(1)} is not a number") from None
    missing = [name for name in ("sw_cap_mim_ca", "sw_cap_mim_dw") if name not in values]
    if missing:
        raise SpiceError(f"{path}: no {', '.join(missing)}")
    dw_um = values["sw_cap_mim_dw"] * 1e6
    return values["sw_cap_mim_ca"] * (w_um + dw_um) * (l_um + dw_um)


def header(corner_name):
    c = corner(corner_name)
    return [f".lib {kit_library()} {c.process}", f".temp {c.temp_c:g}"]


def parse_figures(text, where="ngspice"):
    """{name: value} of every 'name = value' line; a value that is missing or no number raises."""
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.group(1), (match.group(2) or "").strip()
        try:
            figures[name] = float(value)
        except ValueError:
            raise SpiceError(f"{where}:{number}: {name} has no number ('{value}')") from None
        if not math.isfinite(figures[name]):
            raise SpiceError(f"{where}:{number}: {name} is not finite ('{value}')")
    return figures


def check_log(text, where="ngspice"):
    for number, line in enumerate(text.splitlines(), 1):
        if ERROR.search(line):
            raise SpiceError(f"{where}:{number}: {line.strip()}")


def run(deck, folder, corner_name, expect=(), includes=()):
    """Run DECK (its title line first) at a corner in FOLDER; return its figures.

    The corner's model section and temperature follow the title, then INCLUDES, then the deck's
    own lines, and last `.param vdd` of the corner, so that it wins over the deck's default.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    title, _, body = deck.partition("\n")
    c = corner(corner_name)
    lines = [title] + header(corner_name) + [f".include {Path(p).resolve()}" for p in includes]
    body = body.rstrip()
    if body.lower().endswith(".end"):
        body = body[:-4].rstrip()
    lines += [body, f".param vdd={c.vdd_v:g}", ".end", ""]
    (folder / ".spiceinit").write_text("\n".join(INIT) + "\n")
    (folder / "run.sp").write_text("\n".join(lines))
    env = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                            text=True, env=env)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    where = str(folder / "run.log")
    if result.returncode != 0:
        raise SpiceError(f"{where}: ngspice exited with {result.returncode}")
    check_log(log, where)
    figures = parse_figures(result.stdout, where)
    missing = [name for name in expect if name not in figures]
    if missing:
        raise SpiceError(f"{where}: no value for {', '.join(missing)}")
    return figures


def _run_job(job):
    return run(**job)


def run_many(jobs, workers=None):
    """Run a list of run() keyword sets side by side, at most WORKERS at a time, in order."""
    workers = workers or os.cpu_count() or 1
    if workers == 1 or len(jobs) <= 1:
        return [_run_job(job) for job in jobs]
    with ProcessPoolExecutor(max_workers=min(workers, len(jobs))) as pool:
        return list(pool.map(_run_job, jobs))
