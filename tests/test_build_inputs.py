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


def pair_fingers(width_um, nf=8):
    def edit(devs):
        for name in ("M1", "M2"):
            devs[name]["w_um"] = width_um * nf
            devs[name]["nf"] = nf
    return edit


@pytest.mark.parametrize("nf", [4, 12])
def test_layout_refuses_a_pair_without_abba_units_on_each_half(tmp_path, nf):
    out = refused_layout(tmp_path, pair_fingers(5.0, nf=nf))
    assert f"nf {nf} is not a multiple of 8" in out


def test_layout_refuses_unequal_pair_halves(tmp_path):
    def longer(devs):
        devs["M2"]["l_um"] = devs["M1"]["l_um"] + 0.1
    assert "M1 and M2 differ in l_um" in refused_layout(tmp_path, longer)


def test_layout_refuses_more_rows_than_fingers(tmp_path):
    def few(devs):  # M9 stands in four rows
        devs["M9"]["w_um"] = 4.0 * 3
        devs["M9"]["nf"] = 3
    assert "M9 has 3 fingers for 4 rows" in refused_layout(tmp_path, few)


def test_layout_refuses_pair_fingers_too_short_for_its_bars(tmp_path):
    # four bars need 5 x 0.45 um of strip, which a 2.37 um finger gives
    assert "too short for four bars" in refused_layout(tmp_path, pair_fingers(2.3))


def test_layout_takes_pair_fingers_just_long_enough(tmp_path):
    sizing = json.loads((ROOT / "designs/scia/sizing.json").read_text())
    pair_fingers(2.5)(sizing["ota"]["devices"])
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(sizing))
    r = magic_ota(tmp_path, path)
    out = r.stdout + r.stderr
    assert "too short" not in out
    assert r.returncode == 0, out[-2000:]
    assert "magic drc errors: 0" in out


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


# Bars of two nets must keep metal2's 0.14 um apart: 0.30 um bars, so centres 88 units apart.
STUB = "proc box {args} {}\nproc paint {args} {}\n"


def trunks(bars):
    lines = "".join(f"rows::bar {net} {y} {x0} {x1}\n" for net, y, x0, x1 in bars)
    return tcl(f"source designs/scia/mag/lib/rows.tcl\n{STUB}"
               "set rows::trunk_x(a) -400\nset rows::trunk_x(b) 400\n"
               f"{lines}rows::trunks\n")


@pytest.mark.parametrize("bars", [
    [("a", 0, -400, 100), ("b", 87, -100, 400)],
    [("b", 87, -100, 400), ("a", 0, -400, 100)],
    [("a", 0, -400, 100), ("b", 0, 127, 400)],
])
def test_trunks_refuse_bars_of_two_nets_that_touch(bars):
    r = trunks(bars)
    assert r.returncode != 0
    assert "overlap" in r.stderr


@pytest.mark.parametrize("bars", [
    [("a", 0, -400, 100), ("b", 88, -100, 400)],
    [("b", 88, -100, 400), ("a", 0, -400, 100)],
    [("a", 0, -400, 100), ("a", 20, -400, 400)],
    [("a", 0, -400, 100), ("b", 0, 128, 400)],
])
def test_trunks_take_bars_apart_or_of_one_net(bars):
    r = trunks(bars)
    assert r.returncode == 0, r.stderr


def test_trunks_refuse_a_net_without_trunk():
    r = trunks([("c", 0, 0, 100)])
    assert r.returncode != 0
    assert "net c has no trunk" in r.stderr
