"""The switch compiler: refusals, netlist against layout, the command and its output."""
import re
import subprocess
import sys
from collections import Counter
from pathlib import Path

import pytest

from celvo.compiler import layers
from celvo.compiler import switch

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "designs" / "scia" / "design.toml"
MADE_UP = ROOT / "tests" / "cases" / "switch_compiler" / "design.toml"
SWITCHES = [(DESIGN, name) for name in ("sw_in", "sw_fb", "sw_s3")]
SWITCHES += [(MADE_UP, name) for name in ("n_dummy", "p_lone", "tg_four")]

GOOD = """
[switches.test]
device = "tg"
w_um = 5.0
nf = 2
l_um = 0.15
dummy = true
"""


def write_design(tmp_path, table_text):
    path = tmp_path / "design.toml"
    path.write_text(table_text)
    return path


def changed(*changes):
    text = GOOD
    for old, new in changes:
        assert old in text
        text = text.replace(old, new)
    return text


# Refusals

@pytest.mark.parametrize("text, reason", [
    (None, "no design file"),
    ("[switches.test\ndevice = 'tg'\n", "is not TOML"),
    (b"\xff\xfe[switches.test]\n", "is not TOML"),
    ("[block]\ngain = 10.0\n", "has no [switches.test] (switches: none)"),
    (GOOD.replace("switches.test", "switches.other"), "has no [switches.test] (switches: other)"),
    ("[switches]\ntest = 1\n", "[switches.test] must be a table"),
])
def test_missing_or_garbled_design(tmp_path, text, reason):
    path = tmp_path / "design.toml"
    if isinstance(text, bytes):
        path.write_bytes(text)
    elif text is not None:
        path.write_text(text)
    with pytest.raises(switch.CompileError, match=re.escape(reason)):
        switch.load(path, "test")


@pytest.mark.parametrize("changes, reason", [
    ([("dummy = true\n", "")], "lacks 'dummy'"),
    ([("w_um = 5.0\n", "")], "lacks 'w_um'"),
    ([("nf = 2", "nf = 2\nspare = 1")], "unknown keys ['spare']"),
    ([('"tg"', '"nfet_g5v0d10v5"')], "device 'nfet_g5v0d10v5' is none of nfet_01v8, pfet_01v8, "
     "tg, nfet_01v8_lvt, pfet_01v8_lvt, tg_lvt"),
    ([('"tg"', '"nokit"')], "device 'nokit' is none of"),
    ([("nf = 2", "nf = 0")], "nf must be a whole number"),
    ([("nf = 2", "nf = 2.0")], "nf must be a whole number"),
    ([("nf = 2", "nf = true")], "nf must be a whole number"),
    ([("dummy = true", "dummy = 1")], "dummy must be true or false"),
    ([("dummy = true", 'dummy = "yes"')], "dummy must be true or false"),
    ([("w_um = 5.0", 'w_um = "5.0"')], "w_um must be a number"),
    ([("w_um = 5.0", "w_um = 5.002")], "w_um = 5.002 is not on the 5 nm grid"),
    ([("l_um = 0.15", "l_um = 0.152")], "l_um = 0.152 is not on the 5 nm grid"),
    ([("w_um = 5.0", "w_um = 5.005")], "w_um = 5.005 in 2 fingers leaves a finger off"),
    ([("w_um = 5.0", "w_um = 5.01"), ("nf = 2", "nf = 4")], "in 4 fingers leaves a finger off"),
    ([("w_um = 5.0", "w_um = 7.5"), ("nf = 2", "nf = 3")], "even finger count"),
    # just past the tables' point (2.5, 0.15) each way
    ([("w_um = 5.0", "w_um = 4.99")], "fingers of 2.495 um at L = 0.15 um are no point"),
    ([("w_um = 5.0", "w_um = 5.01")], "fingers of 2.505 um at L = 0.15 um are no point"),
    ([("w_um = 5.0", "w_um = 4.9")], "fingers of 2.45 um at L = 0.15 um are no point"),
    ([("l_um = 0.15", "l_um = 0.155")], "fingers of 2.5 um at L = 0.155 um are no point"),
    ([("l_um = 0.15", "l_um = 0.16")], "fingers of 2.5 um at L = 0.16 um are no point"),
    # 1 um fingers are an NMOS point only
    ([("w_um = 5.0", "w_um = 2.0")], "pfet_01v8 fingers of 1 um at L = 0.15 um are no point"),
])
def test_refusals(tmp_path, changes, reason):
    path = write_design(tmp_path, changed(*changes))
    with pytest.raises(switch.CompileError, match=re.escape(reason)):
        switch.load(path, "test")


@pytest.mark.parametrize("changes, fingers, finger_um", [
    ([], 2, 2.5),
    ([("nf = 2", "nf = 1"), ("w_um = 5.0", "w_um = 2.5"), ("dummy = true", "dummy = false")],
     1, 2.5),
    ([("w_um = 5.0", "w_um = 7.5"), ("nf = 2", "nf = 3"), ("dummy = true", "dummy = false")],
     3, 2.5),
    ([("w_um = 5.0", "w_um = 10"), ("nf = 2", "nf = 4")], 4, 2.5),
    ([('"tg"', '"nfet_01v8"'), ("w_um = 5.0", "w_um = 2.0")], 2, 1.0),
    ([('"tg"', '"pfet_01v8"'), ("w_um = 5.0", "w_um = 24.0")], 2, 12.0),
])
def test_accepted(tmp_path, changes, fingers, finger_um):
    spec = switch.load(write_design(tmp_path, changed(*changes)), "test")
    assert spec.nf == fingers and spec.finger_um == pytest.approx(finger_um)
    assert spec.name == "test" and spec.l_nm == 150


@pytest.mark.parametrize("finger_um, reason", [(0.365, "has no room for a licon"), (0.37, None)])
def test_least_finger_holds_a_licon(tmp_path, finger_um, reason):
    grid = {"nfet_01v8": {"points": [(0.15, 0.365), (0.15, 0.37)]}}
    path = write_design(tmp_path, changed(('"tg"', '"nfet_01v8"'),
                                          ("w_um = 5.0", f"w_um = {finger_um}"),
                                          ("nf = 2", "nf = 1"), ("dummy = true", "dummy = false")))
    if reason:
        with pytest.raises(switch.CompileError, match=re.escape(reason)):
            switch.load(path, "test", grid)
    else:
        assert switch.load(path, "test", grid).finger_nm == 370


# Netlist against layout

DEVICE = re.compile(r"^x\S+ (\S+) (\S+) (\S+) (\S+) sky130_fd_pr__(\S+) L=(\S+) W=(\S+) nf=(\d+) ",
                    re.M)


def netlist_devices(text):
    """{gate net: (device, L nm, W nm, nf)} of the netlist's transistors."""
    out = {}
    for _, gate, _, _, device, length, width, fingers in DEVICE.findall(text):
        assert gate not in out
        out[gate] = (device, round(float(length) * 1000), round(float(width) * 1000),
                     int(fingers))
    return out


def region(db, layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def labels(layout, cell):
    """(text, (layer, datatype), point) of every text in CELL."""
    out = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in cell.shapes(index).each():
            if shape.is_text():
                out.append((shape.text.string, (info.layer, info.datatype),
                            shape.text.position()))
    return out


def drawn_devices(layout, name):
    """{gate label: (device, L nm, W nm, nf)} read from the poly, diff, nwell and lvtn shapes;
    the device is the PMOS when its gates sit in nwell, of low threshold when they sit in lvtn.
    Also the count of all gates drawn."""
    import klayout.db as db

    top = layout.cell(name)
    poly = region(db, layout, top, layers.POLY).merged()
    gates = (poly & region(db, layout, top, layers.DIFF)).merged()
    nwell = region(db, layout, top, layers.NWELL)
    lvtn = region(db, layout, top, layers.LVTN)
    out = {}
    for text, _, point in labels(layout, top):
        groups = [polygon for polygon in poly.each() if polygon.inside(point)]
        if not groups:
            continue
        assert len(groups) == 1, text
        own = gates.interacting(db.Region(groups[0]))
        boxes = [polygon.bbox() for polygon in own.each()]
        in_well = own.inside(nwell).count()
        assert in_well in (0, len(boxes)), text
        in_lvtn = own.inside(lvtn).count()
        assert in_lvtn in (0, len(boxes)), text
        lengths = {box.width() for box in boxes}
        assert len(lengths) == 1, text
        device = ("pfet_01v8" if in_well else "nfet_01v8") + ("_lvt" if in_lvtn else "")
        out[text] = (device, lengths.pop(),
                     sum(box.height() for box in boxes), len(boxes))
    return out, gates.count()


@pytest.fixture(scope="module")
def tiled():
    out = {}
    for path, name in SWITCHES:
        spec = switch.load(path, name)
        out[name] = (spec, switch.tile(spec), switch.netlist(spec, path))
    return out


@pytest.mark.parametrize("path, name", SWITCHES, ids=[name for _, name in SWITCHES])
def test_netlist_matches_the_drawn_gates(tiled, path, name):
    spec, layout, text = tiled[name]
    netlist = netlist_devices(text)
    drawn, count = drawn_devices(layout, name)
    assert drawn == netlist
    assert count == sum(fingers for *_, fingers in netlist.values())
    header = re.search(rf"^\.subckt {name} (.*)$", text, re.M)
    assert header and header.group(1).split() == spec.ports


@pytest.mark.parametrize("path, name", SWITCHES, ids=[name for _, name in SWITCHES])
def test_labels_nwell_and_cell_name(tiled, path, name):
    import klayout.db as db

    spec, layout, _ = tiled[name]
    assert [cell.name for cell in layout.each_cell()] == [name]
    top = layout.cell(name)
    texts = labels(layout, top)
    assert Counter(text for text, _, _ in texts) == Counter(spec.ports)
    assert {layer for _, layer, _ in texts} <= {layers.LABEL[layers.MET1],
                                                layers.LABEL[layers.MET2]}
    has_nwell = not region(db, layout, top, layers.NWELL).is_empty()
    assert has_nwell == any(half.startswith("pfet") for half in spec.halves)


def test_dummy_is_half_the_fingers(tiled):
    # nf 4: a dummy of nf fingers would draw 4 gates a half where the netlist has 2
    _, layout, text = tiled["tg_four"]
    drawn, _ = drawn_devices(layout, "tg_four")
    assert drawn["CK"] == ("nfet_01v8", 150, 10000, 4)
    assert drawn["CKB"] == ("pfet_01v8", 150, 10000, 4)
    assert drawn["CKD"] == ("nfet_01v8", 150, 5000, 2)
    assert drawn["CKDB"] == ("pfet_01v8", 150, 5000, 2)
    assert netlist_devices(text)["CKDB"] == ("pfet_01v8", 150, 5000, 2)


# Command and output

def test_command_prints_its_figures(tmp_path):
    run = subprocess.run([sys.executable, "-m", "celvo", "compile", "switch",
                          "designs/scia/design.toml", "sw_in", "--out", str(tmp_path)],
                         capture_output=True, text=True, cwd=ROOT)
    assert run.returncode == 0, run.stderr
    figures = dict(line.split(" = ") for line in run.stdout.splitlines())
    assert list(figures) == ["fingers", "w_um", "l_um", "w_dummy_um", "width_um", "height_um",
                             "area_um2"]
    assert len(run.stdout.splitlines()) == 7
    assert {key: float(figures[key]) for key in ("fingers", "w_um", "l_um", "w_dummy_um")} == \
        {"fingers": 2, "w_um": 5.0, "l_um": 0.35, "w_dummy_um": 2.5}
    width, height = float(figures["width_um"]), float(figures["height_um"])
    assert float(figures["area_um2"]) == pytest.approx(width * height, rel=1e-5)
    for suffix in ("spice", "gds", "lef"):
        assert (tmp_path / f"sw_in.{suffix}").stat().st_size > 0


def test_command_refuses_an_unknown_switch(tmp_path):
    run = subprocess.run([sys.executable, "-m", "celvo", "compile", "switch",
                          "designs/scia/design.toml", "sw_none", "--out", str(tmp_path)],
                         capture_output=True, text=True, cwd=ROOT)
    assert run.returncode == 2
    assert run.stdout == ""
    assert len(run.stderr.splitlines()) == 1 and "no [switches.sw_none]" in run.stderr
    assert not any(tmp_path.iterdir())


def test_output_is_deterministic(tmp_path):
    for folder in ("first", "second"):
        switch.compile_switch(DESIGN, "sw_in", tmp_path / folder)
    for suffix in ("gds", "spice"):
        first = (tmp_path / "first" / f"sw_in.{suffix}").read_bytes()
        assert first == (tmp_path / "second" / f"sw_in.{suffix}").read_bytes(), suffix
