"""A missing tool, kit file or sizing entry stops the build by name; nothing is skipped."""
import json
import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def run(cmd, env=None, cwd=ROOT):
    return subprocess.run(cmd, cwd=cwd, env=env, capture_output=True, text=True, timeout=600)


def test_tools_pass_on_this_machine():
    r = run(["make", "--no-print-directory", "tools"])
    assert r.returncode == 0, r.stdout + r.stderr


def test_missing_tool_is_named(tmp_path):
    # a PATH with everything but magic
    bindir = tmp_path / "bin"
    bindir.mkdir()
    for tool in ["xschem", "netgen", "ngspice", "signoff", "python3", "bash", "make", "sh", "test"]:
        found = shutil.which(tool)
        if found:
            (bindir / tool).symlink_to(found)
    env = dict(os.environ, PATH=str(bindir))
    r = run([shutil.which("make"), "--no-print-directory", "tools"], env=env)
    assert r.returncode != 0
    assert "tool missing: magic" in r.stdout + r.stderr


def test_missing_kit_is_named(tmp_path):
    env = dict(os.environ, PDK_ROOT=str(tmp_path / "nokit"))
    r = run(["make", "--no-print-directory", "tools"], env=env)
    assert r.returncode != 0
    assert "kit file missing" in r.stdout + r.stderr
    assert "nokit" in r.stdout + r.stderr


def test_unset_kit_is_named():
    env = {k: v for k, v in os.environ.items() if k != "PDK_ROOT"}
    r = run(["make", "--no-print-directory", "tools"], env=env)
    assert r.returncode != 0
    assert "PDK_ROOT is not set" in r.stdout + r.stderr


def magic_ota(tmp_path, sizing):
    rc = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/magic/sky130A.magicrc"
    env = dict(os.environ, SIZING=str(sizing), GDS=str(tmp_path / "ota.gds"),
               LEF=str(tmp_path / "ota.lef"), WORK=str(tmp_path / "work"))
    return run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc),
                str(ROOT / "designs/scia/mag/ota.tcl")], env=env)


def refused_layout(tmp_path, edit):
    """Run the layout script on sizing.json changed by edit(devices); return its output."""
    sizing = json.loads((ROOT / "designs/scia/sizing.json").read_text())
    edit(sizing["ota"]["devices"])
    p = tmp_path / "sizing.json"
    p.write_text(json.dumps(sizing))
    r = magic_ota(tmp_path, p)
    assert r.returncode != 0
    assert not (tmp_path / "ota.gds").exists()
    return r.stdout + r.stderr


def test_layout_refuses_sizing_without_a_device(tmp_path):
    out = refused_layout(tmp_path, lambda devs: devs.pop("MB7"))
    assert "differ from the layout" in out


def test_layout_refuses_narrow_finger(tmp_path):
    def narrow(devs):  # just under the 1.0 um finger the bars need
        devs["MB7"]["w_um"] = 0.95 * devs["MB7"]["nf"]
    assert "below the 1.0 um" in refused_layout(tmp_path, narrow)


def tcl(script):
    # a script file (not stdin), so that an error ends tclsh with a non-zero code
    return subprocess.run(["tclsh", "/dev/stdin"], input=script, cwd=ROOT, capture_output=True,
                          text=True, timeout=60)


def test_viali_reader_reads_a_cell():
    r = tcl(f'source designs/scia/mag/lib/rows.tcl\n'
            f'puts [rows::read_viali {CASES / "device_two_fingers.mag"}]\n')
    assert r.returncode == 0, r.stderr
    rects = [tuple(map(int, x.split())) for x in r.stdout.strip().strip("{}").split("} {")]
    assert rects == [(-333, -188, -299, 188), (-17, -188, 17, 188), (-271, 238, -203, 272)]


@pytest.mark.parametrize("case", ["device_no_viali.mag", "device_garbled.mag"])
def test_viali_reader_refuses_bad_cells(case):
    r = tcl(f'source designs/scia/mag/lib/rows.tcl\n'
            f'puts [rows::read_viali {CASES / case}]\n')
    assert r.returncode != 0


def test_viali_reader_refuses_missing_file(tmp_path):
    r = tcl(f'source designs/scia/mag/lib/rows.tcl\nputs [rows::read_viali {tmp_path / "none.mag"}]\n')
    assert r.returncode != 0


def test_missing_symbol_stops_the_netlist(tmp_path):
    folder = tmp_path / "xschem"
    folder.mkdir()
    shutil.copy(ROOT / "designs" / "scia" / "xschem" / "netlist.sh", folder)
    for name in ("lost.sch", "lost.sym"):
        shutil.copy(CASES / "netlist" / name, folder)
    r = run(["bash", str(folder / "netlist.sh"), "lost", str(tmp_path / "out")])
    assert r.returncode != 0
    assert "lost.sch" in r.stderr
