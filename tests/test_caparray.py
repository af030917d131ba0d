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
rows = [["T1"], ["T1"]]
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


# Pairs of side-by-side units of one capacitor, worked out from each floor plan:
#   scia_caps, 11 x 4, C3 in the centre column, C1 around it, each row one summing node:
#     C1P fills rows 1 and 2 but the centre, two runs of five a row (4 + 4 pairs a row) and ten
#     units above one another (10), 26; C1N the same in rows 0 and 3 without the vertical, 16;
#     C3P the two centre units, one above the other, 1; C3N at the top and bottom, 0
#   cmfb_caps, 5 x 4: CSP and CSN alternate like a chessboard, 0 each; CRP the centre column's
#     middle pair, 1; CRN its ends, 0
LIKE_NEIGHBOURS = {
    "scia_caps": {"C1P": 26, "C1N": 16, "C3P": 1, "C3N": 0},
    "cmfb_caps": {"CSP": 0, "CSN": 0, "CRP": 1, "CRN": 0},
}


@pytest.mark.parametrize("name", ARRAYS)
def test_like_neighbours_as_the_floor_plan_has_them(name):
    spec = caparray.load(DESIGN, name)
    placement = caparray.place(spec)
    pairs = {cap.name: 0 for cap in spec.caps}
    for (column, row), cap in placement.items():
        for other in ((column + 1, row), (column, row + 1)):
            pairs[cap] += placement.get(other) == cap
    assert pairs == LIKE_NEIGHBOURS[name]


# Each row of scia_caps carries one summing node (no SUMP track beside a SUMN one), so C3N sits at
# the centre of the outer rows, 1.5 pitches from the array centre, where C1P units sit at 1.1.
# In cmfb_caps the rows that hold CRP cannot also hold CRN, which goes to the outer rows likewise.
NEAREST_MISSES = {"scia_caps", "cmfb_caps"}


def distance_to_centre(spec, position):
    return ((position[0] - (spec.columns - 1) / 2) ** 2
            + (position[1] - (spec.rows - 1) / 2) ** 2)


@pytest.mark.parametrize("name", [
    pytest.param(name, marks=pytest.mark.xfail(strict=True, reason="listed miss: the smallest "
                                               "capacitor of one side sits in the outer rows"))
    if name in NEAREST_MISSES else name for name in ARRAYS])
def test_smallest_capacitors_sit_nearest_the_centre(name):
    spec = caparray.load(DESIGN, name)
    placement = caparray.place(spec)
    smallest = min(cap.units for cap in spec.caps)
    small = [p for p, cap in placement.items() if spec.cap(cap).units == smallest]
    large = [p for p, cap in placement.items() if spec.cap(cap).units > smallest]
    assert (max(distance_to_centre(spec, p) for p in small)
            <= min(distance_to_centre(spec, p) for p in large))


@pytest.mark.parametrize("name", ARRAYS)
def test_smallest_capacitors_sit_nearest_the_centre_of_their_rows(name):
    spec = caparray.load(DESIGN, name)
    placement = caparray.place(spec)
    smallest = min(cap.units for cap in spec.caps)
    for cap in (cap for cap in spec.caps if cap.units == smallest):
        own = [p for p, name in placement.items() if name == cap.name]
        rows = {p[1] for p in own}
        others = [p for p, name in placement.items()
                  if p[1] in rows and spec.cap(name).units > smallest]
        assert (max(distance_to_centre(spec, p) for p in own)
                <= min(distance_to_centre(spec, p) for p in others)), cap.name


@pytest.mark.parametrize("name", ARRAYS)
def test_every_unit_sits_in_a_row_of_its_top_pin(name):
    spec = caparray.load(DESIGN, name)
    for (column, row), cap in caparray.place(spec).items():
        assert spec.cap(cap).top in spec.row_pins[row]


def test_scia_rows_keep_the_summing_nodes_apart():
    spec = caparray.load(DESIGN, "scia_caps")
    turns = caparray.directions(spec)
    # the gap above row j is shared with row j + 1; no gap holds tracks of both nodes
    for row in range(spec.rows - 1):
        lower = {pin for pin, turn in turns[row].items() if turn == "up"}
        upper = {pin for pin, turn in turns[row + 1].items() if turn == "down"}
        assert len(lower | upper) <= 1


# each row's stubs turn towards the gap it shares with a row of the same pin, else away from the
# middle; the two-row case is GOOD, whose rows share T1
TURNS = {
    "good": (GOOD, "test", {0: {"T1": "up"}, 1: {"T1": "down"}}),
    "scia_caps": (None, "scia_caps", {0: {"SUMN": "down"}, 1: {"SUMP": "up"},
                                      2: {"SUMP": "down"}, 3: {"SUMN": "up"}}),
    "cmfb_caps": (None, "cmfb_caps", {0: {"CM": "up", "RTN": "down"},
                                      1: {"CM": "up", "RTP": "down"},
                                      2: {"CM": "up", "RTP": "down"},
                                      3: {"CM": "up", "RTN": "down"}}),
}


@pytest.mark.parametrize("case", TURNS)
def test_each_row_turns_towards_its_partner(tmp_path, case):
    text, name, expected = TURNS[case]
    path = write_design(tmp_path, text) if text else DESIGN
    assert caparray.directions(caparray.load(path, name)) == expected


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
    (('rows = [["T1"], ["T1"]]', 'rows = [["T1"], ["T1"], ["T1"]]'), "do not fill 3 rows"),
    (('rows = [["T1"], ["T1"]]', 'rows = 2'), "rows must list"),
    (('rows = [["T1"], ["T1"]]', 'rows = []'), "rows must list"),
    (('rows = [["T1"], ["T1"]]', 'rows = [["T1", "T1"], ["T1"]]'), "names T1 twice"),
    (('rows = [["T1"], ["T1"]]', 'rows = [["T1"], ["B1"]]'), "carries ['B1'], which is no top"),
    (('rows = [["T1"], ["T1"]]', 'rows = [["T1", "T1", "T1"], ["T1"]]'), "rows must list"),
    (('left = ["T1"]', 'left = ["B1"]'), "no top pins"),
    (('dummy = "D"', 'dummy = "B2"'), "also a capacitor's pin"),
    (('bottom = "B1"', 'bottom = "T1"'), "both plates on T1"),
    (('bottom = "B2"', 'bottom = "B1"'), "share both pins"),
    (('units = 2, top = "T1"', 'units = 2, top = "B2"'), "top and bottom plates"),
    (("unit_um = 5.0", "unit_um = 5.0\nspare = 1"), "unknown keys"),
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
    text = GOOD.replace('rows = [["T1"], ["T1"]]', 'rows = [["T1"]]')
    spec = caparray.load(write_design(tmp_path, text), "test")
    placement = caparray.place(spec)
    assert spec.columns == 8 and len(placement) == 8


TWO_PINS = """
[arrays.test]
unit_um = 5.0
rows = [["T1", "T2"], ["T1", "T2"]]
dummy = "D"
left = ["T1"]

[arrays.test.caps]
A = { units = 2, top = "T2", bottom = "B1" }
C = { units = 6, top = "T1", bottom = "B3" }
"""


def test_rows_that_carry_different_pins_in_a_pair_are_refused(tmp_path):
    text = TWO_PINS.replace('rows = [["T1", "T2"], ["T1", "T2"]]', 'rows = [["T1", "T2"], ["T1"]]')
    with pytest.raises(caparray.CompileError, match="rows 0 and 1 carry different pins"):
        caparray.load(write_design(tmp_path, text), "test")


def test_a_pin_no_row_carries_is_refused(tmp_path):
    text = TWO_PINS.replace('rows = [["T1", "T2"], ["T1", "T2"]]', 'rows = [["T1"], ["T1"]]')
    with pytest.raises(caparray.CompileError, match="no row carries"):
        caparray.load(write_design(tmp_path, text), "test")


def test_a_capacitor_without_room_in_its_rows_is_refused(tmp_path):
    text = TWO_PINS.replace('rows = [["T1", "T2"], ["T1", "T2"]]',
                            'rows = [["T1"], ["T2"], ["T2"], ["T1"]]')
    spec = caparray.load(write_design(tmp_path, text), "test")
    with pytest.raises(caparray.CompileError, match="no symmetric place left for C"):
        caparray.place(spec)


def test_two_pins_leaving_one_side_in_one_gap_are_refused(tmp_path):
    text = TWO_PINS.replace('left = ["T1"]', 'left = ["T1", "T2"]')
    spec = caparray.load(write_design(tmp_path, text), "test")
    with pytest.raises(caparray.CompileError, match="via4 pads of"):
        caparray.tile(spec, caparray.place(spec))


def test_two_pins_leaving_both_sides_compile(tmp_path):
    spec = caparray.load(write_design(tmp_path, TWO_PINS), "test")
    layout = caparray.tile(spec, caparray.place(spec))
    assert layout.cell("test") is not None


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


@pytest.mark.parametrize("name", ARRAYS)
def test_abstract_matches_the_layout(compiled, name):
    import klayout.db as db

    out, figures = compiled
    spec = caparray.load(DESIGN, name)
    text = (out / f"{name}.lef").read_text()
    assert re.findall(r"^  PIN (\S+)$", text, re.M) == spec.ports
    size = re.search(r"SIZE (\S+) BY (\S+) ;", text)
    assert float(size.group(1)) == pytest.approx(figures[name]["width_um"], abs=1e-3)
    assert float(size.group(2)) == pytest.approx(figures[name]["height_um"], abs=1e-3)
    layout = db.Layout()
    layout.read(str(out / f"{name}.gds"))
    box = layout.cell(name).dbbox()
    origin = re.search(r"ORIGIN (\S+) (\S+) ;", text)
    assert (float(origin.group(1)), float(origin.group(2))) == pytest.approx((-box.left,
                                                                             -box.bottom))


BUSES = """
[arrays.test]
unit_um = 2.9
rows = [["T1", "T2"], ["T1", "T2"]]
dummy = "D"
left = ["T1"]

[arrays.test.caps]
A = { units = 2, top = "T1", bottom = "B1" }
B = { units = 2, top = "T1", bottom = "B2" }
C = { units = 4, top = "T2", bottom = "B3" }
"""


def test_two_bottom_buses_fit_under_a_ring_column_of_2_9_um(tmp_path):
    spec = caparray.load(write_design(tmp_path, BUSES), "test")
    assert caparray.tile(spec, caparray.place(spec)).cell("test") is not None


def test_a_third_bottom_bus_on_one_side_is_refused(tmp_path):
    text = BUSES.replace('C = { units = 4, top = "T2"', 'C = { units = 4, top = "T1"')
    text = text.replace('rows = [["T1", "T2"], ["T1", "T2"]]', 'rows = [["T1"], ["T1"]]')
    spec = caparray.load(write_design(tmp_path, text), "test")
    with pytest.raises(caparray.CompileError, match="3 bottom buses do not fit"):
        caparray.tile(spec, caparray.place(spec))
