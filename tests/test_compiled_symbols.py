"""xschem symbols of the compiled cells, against their generator and the compiler's SPICE."""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FOLDER = ROOT / "designs" / "scia" / "xschem"
SCRIPT = FOLDER / "compiled_symbols.py"
DESIGN = "designs/scia/design.toml"
CELLS = ["scia_caps", "cmfb_caps", "sw_in", "sw_fb", "sw_s3"]


def generate(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *args], cwd=ROOT, capture_output=True,
                          text=True)


def test_committed_symbols_match_the_script(tmp_path):
    r = generate("--out", str(tmp_path))
    assert r.returncode == 0, r.stderr
    assert sorted(path.name for path in tmp_path.iterdir()) == sorted(f"{c}.sym" for c in CELLS)
    for cell in CELLS:
        assert (tmp_path / f"{cell}.sym").read_bytes() == (FOLDER / f"{cell}.sym").read_bytes(), \
            f"{cell}.sym is stale: run python3 designs/scia/xschem/compiled_symbols.py"


@pytest.mark.parametrize("kind, cell", [("caparray", "scia_caps"), ("switch", "sw_in")])
def test_instance_nodes_follow_the_subckt(kind, cell, tmp_path):
    if shutil.which("xschem") is None:
        pytest.fail("xschem not found on PATH")
    rc = Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.tech/xschem/xschemrc"
    assert rc.is_file(), f"no sky130A xschemrc at {rc} (PDK_ROOT)"

    r = subprocess.run([sys.executable, "-m", "celvo", "compile", kind, DESIGN, cell, "--out",
                        str(tmp_path)], cwd=ROOT, capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    ports = re.search(rf"^\.subckt {cell} (.*)$", (tmp_path / f"{cell}.spice").read_text(),
                      re.M | re.I)[1].split()

    # a label named after each pin, on the pin
    symbol = FOLDER / f"{cell}.sym"
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             f"C {{{symbol}}} 0 0 0 0 {{name=x1}}"]
    pins = re.findall(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\S+) ", symbol.read_text(), re.M)
    for k, (x0, y0, x1, y1, pin) in enumerate(pins):
        x, y = (float(x0) + float(x1)) / 2, (float(y0) + float(y1)) / 2
        lines.append(f"C {{devices/lab_pin.sym}} {x:g} {y:g} 0 0 {{name=p{k} lab={pin}}}")
    (tmp_path / "place.sch").write_text("\n".join(lines) + "\n")

    home = tmp_path / "home"
    (home / ".xschem").mkdir(parents=True)
    r = subprocess.run(["xschem", "--rcfile", str(rc), "--tcl", "set undo_type memory", "-n",
                        "-s", "-q", "-x", "-o", str(tmp_path), "-N", "place.spice",
                        str(tmp_path / "place.sch")], cwd=tmp_path, capture_output=True,
                       text=True, env={**os.environ, "HOME": str(home)}, timeout=60)
    assert r.returncode == 0, r.stdout + r.stderr
    netlist = (tmp_path / "place.spice").read_text()
    instance = re.search(rf"^x1 (.*) {cell}$", netlist, re.M)
    assert instance, netlist
    assert instance[1].split() == ports
    assert not re.search(rf"^\.subckt {cell}\b", netlist, re.M | re.I), netlist


def test_missing_design_is_refused(tmp_path):
    r = generate(str(tmp_path / "none.toml"), "--out", str(tmp_path))
    assert r.returncode != 0
    assert "none.toml" in r.stderr and len(r.stderr.strip().splitlines()) == 1
    assert not list(tmp_path.glob("*.sym"))
