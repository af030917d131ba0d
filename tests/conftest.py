"""Fixtures shared by the test files."""
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="session")
def ota_netlist(tmp_path_factory):
    """The ota's schematic netlisted by xschem into a folder of its own."""
    out = tmp_path_factory.mktemp("xschem")
    r = subprocess.run(["bash", str(ROOT / "designs/scia/xschem/netlist.sh"), "ota", str(out)],
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    return out / "ota.spice"
