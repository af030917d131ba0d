"""The ota schematic netlists in batch and carries the ports and sizes of sizing.json."""
import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from celvo.schematic import read_subckt, size_mismatches  # noqa: E402

CASES = ROOT / "tests" / "cases" / "schematic_netlist_cases.spice"
OTA_PORTS = ["VDD", "VSS", "IBIAS", "VINP", "VINN", "VOUTP", "VOUTN", "VCMFB"]
CASE_SIZES = {
    "M1": {"type": "nfet_01v8", "w_um": 4.0, "l_um": 0.5, "nf": 2},
    "M3": {"type": "pfet_01v8", "w_um": 8.0, "l_um": 1.0, "nf": 4},
}


@pytest.fixture(scope="module")
def ota(tmp_path_factory):
    out = tmp_path_factory.mktemp("xschem")
    r = subprocess.run(["bash", str(ROOT / "designs/scia/xschem/netlist.sh"), "ota", str(out)],
                       capture_output=True, text=True, timeout=300)
    assert r.returncode == 0, r.stdout + r.stderr
    return read_subckt((out / "ota.spice").read_text(), "ota")


@pytest.fixture(scope="module")
def sized():
    return json.loads((ROOT / "designs/scia/sizing.json").read_text())["ota"]["devices"]


def test_ota_port_order(ota):
    assert ota[0] == OTA_PORTS


def test_ota_sizes_match_sizing_json(ota, sized):
    assert size_mismatches(ota[1], sized) == []


def test_ota_device_names_match_sizing_json(ota, sized):
    assert set(ota[1]) == set(sized)


def test_parser_reads_case():
    ports, devs = read_subckt(CASES.read_text(), "case_match")
    assert ports == ["VDD", "VSS", "A", "Y"]
    assert devs["M3"].nodes == ("Y", "A", "VDD", "VDD") and devs["M3"].nf == 4
    assert size_mismatches(devs, CASE_SIZES) == []


def test_w_one_unit_off_fails():
    _, devs = read_subckt(CASES.read_text(), "case_w_off")
    assert size_mismatches(devs, CASE_SIZES) == ["M3: W 9.0 um != 8.0 um"]


def test_missing_device_fails():
    _, devs = read_subckt(CASES.read_text(), "case_missing")
    assert size_mismatches(devs, CASE_SIZES) == ["M3: in sizing.json, not in the netlist"]


def test_garbled_line_raises():
    with pytest.raises(ValueError, match="no numeric L, W and nf"):
        read_subckt(CASES.read_text(), "case_garbled")


def test_device_line_without_a_kit_model_raises():
    netlist = (".subckt case_no_model VDD VSS A Y\n"
               "XM1 Y A VSS VSS nfet_01v8 L=0.5 W=4 nf=2\n"
               ".ends\n")
    with pytest.raises(ValueError, match="no sky130_fd_pr__\\* model"):
        read_subckt(netlist, "case_no_model")
