"""The ota's extracted wiring on the folding nodes against what ota_xnode measures there.

ota_xnode drives x1 and x2 in antiphase and reads the capacitance of one side at the unity-gain
frequency. Run on the extracted cell and on the schematic, the difference is the wiring that
extraction adds to x1, with the x1-x2 capacitor counted twice because its far end moves the other
way. The sum of the Cw capacitors on x1 in the extracted netlist must give the same figure.
"""
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from celvo import report, spice  # noqa: E402

CONFIG = "signoff/explore.toml"
CORNER = "ss_hot"
# the two differ also by the Miller share of x1's capacitors to nodes that move at the crossing
BAND = 0.10
SYMMETRY = 0.05


def out_folder(view):
    return ROOT / "build" / "signoff" / f"layout.ota_xnode.{view}"


def simulate(view):
    command = ["signoff", "sim", CONFIG, "ota_xnode", "--corner", CORNER, "-j", "1",
               "--out", str(out_folder(view).relative_to(ROOT))]
    if view == "schematic":
        command.append("--schematic")
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)


@pytest.fixture(scope="module")
def runs():
    if shutil.which("signoff") is None:
        pytest.fail("signoff not found on PATH")
    views = ["extracted", "schematic"]
    with ThreadPoolExecutor(len(views)) as pool:
        results = dict(zip(views, pool.map(simulate, views)))
    figures = {}
    for view, r in results.items():
        assert r.returncode == 0, f"ota_xnode {view}:\n{r.stdout}{r.stderr}"
        log = out_folder(view) / "spec" / "ota_xnode" / CORNER / "run.log"
        figures[view] = spice.parse_figures(log.read_text(), str(log))
    netlist = out_folder("extracted") / "netlists" / "ota.spice"
    if not netlist.is_file():
        pytest.fail(f"signoff sim left no extracted netlist at {netlist}")
    return figures, report.read_wiring(netlist.read_text(), str(netlist))


def test_folding_node_wiring_against_ota_xnode(runs):
    figures, caps = runs
    added_ff = figures["extracted"]["c_x1_ff"] - figures["schematic"]["c_x1_ff"]
    wiring_ff = (sum(caps["x1"].values()) + caps["x1"].get("x2", 0.0)) * 1e15
    print(f"{CORNER}: ota_xnode adds {added_ff:.2f} fF on x1, the Cw sum gives {wiring_ff:.2f} fF")
    assert wiring_ff == pytest.approx(added_ff, rel=BAND)


def test_folding_nodes_carry_equal_wiring(runs):
    _, caps = runs
    for a, b in (("x1", "x2"), ("y1", "y2"), ("VOUTN", "VOUTP")):
        c_a, c_b = sum(caps[a].values()), sum(caps[b].values())
        print(f"{a} {c_a * 1e15:.2f} fF, {b} {c_b * 1e15:.2f} fF")
        assert c_a == pytest.approx(c_b, rel=SYMMETRY), (a, b)
