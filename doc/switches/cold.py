"""Ron of a standard and a low-threshold TG at the crossings of signoff/crossings.toml.

`python3 doc/switches/cold.py`, run from the repository root, prints the table of doc/switches.md.
The gm/ID tables hold only the specification's three corners, so each crossing is a direct
ngspice run of the kit's models, the devices as the tables sweep them (tables.extracted_instance).
"""
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from celvo import spice, tables  # noqa: E402

# name, NMOS, PMOS, L, each half W over nf
GATES = [("standard TG, L = 0.15 µm", "nfet_01v8", "pfet_01v8", 0.15, 5.0, 2),
         ("low-threshold TG, L = 0.35 µm", "nfet_01v8_lvt", "pfet_01v8_lvt", 0.35, 5.0, 2)]
RANGES = {"input and S3, 0.875 to 0.925 V": (0.875, 0.925),
          "S_fb, 0.65 to 1.15 V": (0.65, 1.15)}
STEP_V = 0.005


def deck(corner, nmos, pmos, l_um, w_um, nf, low_v, high_v):
    n = tables.extracted_instance("n", "b vdd a 0", nmos, l_um, w_um, nf)
    p = tables.extracted_instance("p", "b 0 a vdd", pmos, l_um, w_um, nf)
    return "\n".join([
        "ron over vin",
        f".lib {spice.kit_library()} {corner['process']}",
        f".temp {corner['temp']:g}",
        f"Vdd vdd 0 {corner['vdd']:g}",
        "Va a 0 0.9", "Vd b a 1m", n, p,
        ".control",
        f"dc Va {low_v:g} {high_v:g} {STEP_V:g}",
        "let ron = 1m/abs(i(vd))/1k",
        "let worst = vecmax(ron)",
        "echo ron_kohm = $&worst",
        ".endc", ".end", ""])


def worst_ron_kohm(corner, gate, span):
    _, nmos, pmos, l_um, w_um, nf = gate
    with tempfile.TemporaryDirectory() as folder:
        folder = Path(folder)
        (folder / ".spiceinit").write_text("\n".join(spice.INIT) + "\n")
        (folder / "run.sp").write_text(deck(corner, nmos, pmos, l_um, w_um, nf, *span))
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                                text=True)
        log = result.stdout + result.stderr
        if result.returncode != 0:
            raise spice.SpiceError(f"ngspice exited with {result.returncode} at {corner['name']}")
        spice.check_log(log, corner["name"])
        return spice.parse_figures(result.stdout, corner["name"])["ron_kohm"]


def main():
    corners = tomllib.loads((ROOT / "signoff" / "crossings.toml").read_text())["corner"]
    header = ["corner", "process", "VDD (V)", "T (°C)"]
    header += [f"{gate[0]}, {where}" for gate in GATES for where in RANGES]
    print("| " + " | ".join(header) + " |")
    print("|" + "---|" * len(header))
    for corner in corners:
        cells = [corner["name"], corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}"]
        for gate in GATES:
            for span in RANGES.values():
                cells.append(f"{worst_ron_kohm(corner, gate, span):.2f}")
        print("| " + " | ".join(cells) + " |")


if __name__ == "__main__":
    main()
