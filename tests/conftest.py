"""Fixtures shared by the test files."""
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
# modules whose fixtures run long transients, started first so that the other workers fill the
# cores meanwhile (the Makefile's --no-loadscope-reorder keeps this order)
FIRST = ["test_network_gain.py", "test_switch_step.py"]


def pytest_collection_modifyitems(config, items):
    items.sort(key=lambda item: FIRST.index(item.path.name) if item.path.name in FIRST
               else len(FIRST))


@pytest.fixture(scope="session")
def ota_netlist(tmp_path_factory):
    """The ota's schematic netlisted by xschem into a folder of its own."""
    out = tmp_path_factory.mktemp("xschem")
    r = subprocess.run(["bash", str(ROOT / "designs/scia/xschem/netlist.sh"), "ota", str(out)],
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    return out / "ota.spice"


@pytest.fixture(scope="session")
def ota_netlist_extracted(ota_netlist, tmp_path_factory):
    """The same netlist without the symbols' nrd and nrs, each device as Magic extracts it.

    The gm/ID tables sweep that instance, so the equations are compared with it.
    """
    text = ota_netlist.read_text()
    out = tmp_path_factory.mktemp("extracted") / "ota.spice"
    out.write_text(re.sub(r"\s+nr[ds]='[^']*'", "", text))
    assert "nrd" in text and "nrd" not in out.read_text()
    return out
