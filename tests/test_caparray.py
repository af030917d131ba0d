"""The capacitor-array compiler: placement, netlist, layout and its refusals."""
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from celvo.compiler import caparray
from celvo.compiler import layers

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "designs" / "scia" / "design.toml"
ARRAYS = ["scia_caps", "cmfb_caps"]


def write_design(tmp_path, table_text):
    path = tmp_path / "design.toml"
    path.write_text(table_text)
    return path


GOOD = """
[arrays.test]
unit_um = 5.0
rows = 2
dummy = "D"
left = ["T1"]

[arrays.test.caps]
A = { units = 2, top = "T1", bottom = "B1" }
B = { units = 6, top = "T1", bottom = "B2" }
"""


@pytest.mark.parametrize("name", ARRAYS)
def test_every_capacitor_is_point_symmetric(name):
    spec = caparray.load(DESIGN, name)
    placement = caparray.place(spec)
    assert len(placement) == spec.columns * spec.rows == spec.active
    for (column, row), cap in placement.items():
        assert placement[(spec.columns - 1 - column, spec.rows - 1 - row)] == cap
    for cap in spec.caps:
        assert sum(1 for value in placement.values() if value == cap.name) == cap.units


# A row gap carries one top-plate track a side, so the rows that hold CRP cannot also hold CRN:
# CRN sits 1.5 pitches from the centre, where CSP and CSN units sit at 1.1.
NEAREST_MISSES = {"cmfb_caps"}


@pytest.mark.parametrize("name", [
    pytest.param(name, marks=pytest.mark.xfail(strict=True, reason="listed miss: CRN is placed "
                                               "in the outer rows")) if name in NEAREST_MISSES
    else name for name in ARRAYS])
def test_smallest_capacitors_sit_nearest_the_centre(name):
    spec = caparray.load(DESIGN, name)
    placement = caparray.place(spec)
    centre = ((spec.columns - 1) / 2, (spec.rows - 1) / 2)

    def distance(position):
        return (position[0] - centre[0]) ** 2 + (position[1] - centre[1]) ** 2

    smallest = min(cap.units for cap in spec.caps)
    small = [p for p, cap in placement.items() if spec.cap(cap).units == smallest]
    large = [p for p, cap in placement.items() if spec.cap(cap).units > smallest]
    assert max(map(distance, small)) <= min(map(distance, large))


@pytest.mark.parametrize("name", ARRAYS)
def test_a_row_holds_one_top_pin_a_side(name):
    spec = caparray.load(DESIGN, name)
    placement = caparray.place(spec)
    for row in range(spec.rows):
        for side in ("left", "right"):
            pins = {spec.cap(placement[(column, row)]).top for column in range(spec.columns)
                    if spec.side(spec.cap(placement[(column, row)])) == side}
            assert len(pins) <= 1


def test_scia_array_holds_the_block_capacitors():
    design = tomllib.loads(DESIGN.read_text())
    spec = caparray.load(DESIGN, "scia_caps")
    c1_f = design["block"]["c1_f"]
    c3_f = c1_f / design["block"]["gain"]
    for name, wanted_f in (("C1P", c1_f), ("C1N", c1_f), ("C3P", c3_f), ("C3N", c3_f)):
        got_f = caparray.mim_nominal_f(spec.unit_um, spec.cap(name).units)
        assert got_f == pytest.approx(wanted_f, rel=0.005), name


def test_cmfb_array_holds_the_cmfb_capacitors():
    design = tomllib.loads(DESIGN.read_text())
    spec = caparray.load(DESIGN, "cmfb_caps")
    for name, key in (("CSP", "cs_f"), ("CSN", "cs_f"), ("CRP", "cr_f"), ("CRN", "cr_f")):
        got_f = caparray.mim_nominal_f(spec.unit_um, spec.cap(name).units)
        assert got_f == pytest.approx(design["cmfb"][key], rel=0.005), name


def test_nominal_capacitance_by_hand():
    # 2 fF/um^2 on (6.92 + 0.15)^2 um^2 = 99.97 fF
    assert caparray.mim_nominal_f(6.92) == pytest.approx(99.9698e-15, rel=1e-6)
    assert caparray.mim_nominal_f(6.92, 20) == pytest.approx(1.999396e-12, rel=1e-6)


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    out = tmp_path_factory.mktemp("compiler")
    figures = {name: caparray.compile_array(DESIGN, name, out) for name in ARRAYS}
    return out, figures


@pytest.mark.parametrize("name", ARRAYS)
def test_netlist_has_every_unit_as_its_own_instance(compiled, name):
    out, figures = compiled
    spec = caparray.load(DESIGN, name)
    text = (out / f"{name}.spice").read_text()
    header = re.search(rf"^\.subckt {name} (.*)$", text, re.M)
    assert header and header.group(1).split() == spec.ports
    devices = re.findall(r"^X\S+ (\S+) (\S+) sky130_fd_pr__cap_mim_m3_1 W=(\S+) L=(\S+)$",
                         text, re.M)
    assert len(devices) == figures[name]["units"]
    assert not re.search(r"\bm\s*=", text, re.I)
    size = f"{spec.unit_um:g}"
    assert all(w == size and length == size for _, _, w, length in devices)
    for cap in spec.caps:
        assert devices.count((cap.top, cap.bottom, size, size)) == cap.units
    dummies = devices.count((spec.dummy, spec.dummy, size, size))
    assert dummies == figures[name]["units_dummy"] == figures[name]["units"] - spec.active
    assert dummies == caparray.ring_positions(spec)
    assert text.startswith(f"* {name}: capacitor array, generated by")


@pytest.mark.parametrize("name", ARRAYS)
def test_layout_units_labels_and_size(compiled, name):
    import klayout.db as db

    out, figures = compiled
    spec = caparray.load(DESIGN, name)
    layout = db.Layout()
    layout.read(str(out / f"{name}.gds"))
    top = layout.cell(name)
    capm = db.Region(top.begin_shapes_rec(layout.layer(*layers.CAPM))).merged()
    assert capm.count() == figures[name]["units"]
    side_nm = spec.unit_nm
    assert all(p.bbox().width() == side_nm and p.bbox().height() == side_nm for p in capm.each())
    texts = []
    for metal, label in layers.LABEL.items():
        index = layout.find_layer(*label)
        if index is not None:
            texts += [shape.text.string for shape in top.shapes(index).each()]
    assert sorted(texts) == sorted(spec.ports)
    box = top.dbbox()
    assert box.width() == pytest.approx(figures[name]["width_um"])
    assert box.height() == pytest.approx(figures[name]["height_um"])
    unit = layout.cell(f"{name}_unit")
    assert unit is not None and (out / f"{name}_unit.gds").stat().st_size > 0
    assert (out / f"{name}_unit.spice").read_text().count("sky130_fd_pr__cap_mim_m3_1") == 1


def test_command_prints_its_figures(tmp_path):
    run = subprocess.run([sys.executable, "-m", "celvo", "compile", "caparray", str(DESIGN),
                          "cmfb_caps", "--out", str(tmp_path)], capture_output=True, text=True,
                         cwd=ROOT)
    assert run.returncode == 0, run.stderr
    names = [line.split(" = ")[0] for line in run.stdout.splitlines()]
    assert names == ["units", "width_um", "height_um", "area_um2"]
    assert "units = 42" in run.stdout
    assert (tmp_path / "cmfb_caps.gds").exists() and (tmp_path / "cmfb_caps.spice").exists()


def test_command_refuses_an_unknown_array(tmp_path):
    run = subprocess.run([sys.executable, "-m", "celvo", "compile", "caparray", str(DESIGN),
                          "nokit_caps", "--out", str(tmp_path)], capture_output=True, text=True,
                         cwd=ROOT)
    assert run.returncode == 2
    assert "no [arrays.nokit_caps]" in run.stderr and run.stdout == ""


def test_small_table_compiles(tmp_path):
    path = write_design(tmp_path, GOOD)
    figures = caparray.compile_array(path, "test", tmp_path)
    assert figures["units"] == 6 * 4


@pytest.mark.parametrize("change, reason", [
    (("units = 2, top", "units = 3, top"), "even count"),
    (("units = 2, top", "units = 0, top"), "even count"),
    (("unit_um = 5.0", "unit_um = 5.002"), "5 nm grid"),
    (("unit_um = 5.0", "unit_um = 0.995"), "least width"),
    (("rows = 2", "rows = 3"), "do not fill 3 rows"),
    (("rows = 2", "rows = 0"), "rows must be"),
    (('left = ["T1"]', 'left = ["B1"]'), "no top pins"),
    (('dummy = "D"', 'dummy = "B2"'), "also a capacitor's pin"),
    (('bottom = "B1"', 'bottom = "T1"'), "both plates on T1"),
    (('bottom = "B2"', 'bottom = "B1"'), "share both pins"),
    (('units = 2, top = "T1"', 'units = 2, top = "B2"'), "top and bottom plates"),
    (("rows = 2", "rows = 2\nspare = 1"), "unknown keys"),
    (('dummy = "D"\n', ""), "lacks 'dummy'"),
    (("A = { units = 2, top", "A = { units = 2, side = 1, top"), "exactly units, top and bottom"),
])
def test_refusals(tmp_path, change, reason):
    text = GOOD.replace(*change)
    assert text != GOOD
    path = write_design(tmp_path, text)
    with pytest.raises(caparray.CompileError, match=re.escape(reason)):
        spec = caparray.load(path, "test")
        caparray.tile(spec, caparray.place(spec))


def test_least_unit_is_taken(tmp_path):
    path = write_design(tmp_path, GOOD.replace("unit_um = 5.0", "unit_um = 1.0")
                        .replace("B = { units = 6, top = \"T1\", bottom = \"B2\" }",
                                 "B = { units = 6, top = \"T1\", bottom = \"B1x\" }"))
    spec = caparray.load(path, "test")
    assert spec.unit_nm == 1000
    # a 1 um unit has no room for two met1 tracks and the dummy line
    with pytest.raises(caparray.CompileError, match="do not fit under a 1.0 um unit"):
        caparray.tile(spec, caparray.place(spec))


def test_one_row_places(tmp_path):
    # even counts always fill an even number of positions, so no centre position is left over
    text = GOOD.replace("rows = 2", "rows = 1")
    spec = caparray.load(write_design(tmp_path, text), "test")
    placement = caparray.place(spec)
    assert spec.columns == 8 and len(placement) == 8


def test_three_right_side_pins_in_two_rows_are_refused(tmp_path):
    text = """
[arrays.test]
unit_um = 5.0
rows = 2
dummy = "D"
left = ["T1"]

[arrays.test.caps]
A = { units = 2, top = "T2", bottom = "B1" }
B = { units = 2, top = "T3", bottom = "B2" }
C = { units = 4, top = "T1", bottom = "B3" }
"""
    spec = caparray.load(write_design(tmp_path, text), "test")
    with pytest.raises(caparray.CompileError, match="no symmetric place is left for B"):
        caparray.place(spec)


@pytest.mark.parametrize("text, reason", [
    (None, "no design file"),
    ("[arrays.test\nunit_um = 5", "is not TOML"),
    ("[block]\ngain = 10.0\n", "has no [arrays.test]"),
])
def test_missing_or_garbled_design(tmp_path, text, reason):
    path = tmp_path / "design.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(caparray.CompileError, match=re.escape(reason)):
        caparray.load(path, "test")
