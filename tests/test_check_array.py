"""The array check against honest arrays and against arrays broken one way at a time."""
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from celvo import cli  # noqa: E402
from celvo.check import array  # noqa: E402
from celvo.check.array import CheckError  # noqa: E402
from celvo.compiler import caparray  # noqa: E402
from celvo.compiler import layers as L  # noqa: E402

DESIGN = ROOT / "designs" / "scia" / "design.toml"
ARRAYS = ["scia_caps", "cmfb_caps"]


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    out = tmp_path_factory.mktemp("arrays")
    for name in ARRAYS:
        caparray.compile_array(DESIGN, name, out)
    return out


def spec_of(name):
    return caparray.load(DESIGN, name)


def grid_positions(name, cap):
    """Grid positions (ring included) of a capacitor's units, in placement order."""
    placement = caparray.place(spec_of(name))
    return sorted((column + 1, row + 1) for (column, row), held in placement.items()
                  if held == cap)


def edited(compiled, tmp_path, name, change):
    """A copy of the compiled array after change(layout, top cell, spec)."""
    layout = db.Layout()
    layout.read(str(compiled / f"{name}.gds"))
    change(layout, layout.cell(name), spec_of(name))
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return path


def instance_at(top, spec, column, row):
    pitch_x_nm = spec.unit_nm + caparray.GAP_X_NM
    pitch_y_nm = spec.unit_nm + caparray.GAP_Y_NM
    for instance in top.each_inst():
        if (instance.trans.disp.x, instance.trans.disp.y) == (column * pitch_x_nm,
                                                              row * pitch_y_nm):
            return instance
    raise AssertionError(f"no unit instance at column {column} row {row}")


def move(moves):
    """Change that shifts the instance at each (column, row) by its x step in nm."""
    def change(layout, top, spec):
        for (column, row), step_nm in moves.items():
            instance_at(top, spec, column, row).transform(db.Trans(step_nm, 0))
    return change


def delete(*positions):
    def change(layout, top, spec):
        for column, row in positions:
            instance_at(top, spec, column, row).delete()
    return change


def run(gds, name):
    return array.check(gds, DESIGN, name)


# Honest arrays

@pytest.mark.parametrize("name", ARRAYS)
def test_honest_array_passes(compiled, name):
    figures, problems = run(compiled / f"{name}.gds", name)
    assert problems == []
    for cap in spec_of(name).caps:
        assert figures[f"units_{cap.name}"] == cap.units
    assert abs(figures["centroid_error_um"]) < 1e-6
    assert figures["ring_missing"] == 0
    spec = spec_of(name)
    assert figures["ring_positions"] == caparray.ring_positions(spec)
    assert figures["units_dummy"] == figures["ring_positions"]


# Centroids

def test_unit_moved_past_tolerance_fails(compiled, tmp_path):
    c3p = grid_positions("scia_caps", "C3P")[0]
    gds = edited(compiled, tmp_path, "scia_caps", move({c3p: 22}))
    figures, problems = run(gds, "scia_caps")
    assert figures["centroid_error_um"] == pytest.approx(0.011)
    assert figures["centroid_worst"] == "C3P"
    assert problems == ["C3P centroid is 0.0110 um off the array centre "
                        "(dx = 0.0110 um, dy = 0.0000 um), over the 0.01 um allowed"]


def test_unit_moved_inside_tolerance_passes(compiled, tmp_path):
    c3p = grid_positions("scia_caps", "C3P")[0]
    gds = edited(compiled, tmp_path, "scia_caps", move({c3p: 18}))
    figures, problems = run(gds, "scia_caps")
    assert problems == []
    assert figures["centroid_dx_um_C3P"] == pytest.approx(0.009)


def test_unit_swapped_a_pitch_fails(tmp_path):
    # the wiring decides a unit's capacitor, so the swap is made in the placement
    spec = spec_of("scia_caps")
    placement = caparray.place(spec)
    column, row = next(position for position, cap in sorted(placement.items()) if cap == "C3P")
    neighbour = (column + 1, row)
    assert placement[neighbour] == "C1P"
    placement[(column, row)], placement[neighbour] = "C1P", "C3P"
    caparray.write_gds(caparray.tile(spec, placement), spec, tmp_path)

    figures, problems = run(tmp_path / "scia_caps.gds", "scia_caps")
    half_pitch_um = (spec.unit_nm + caparray.GAP_X_NM) / 2000
    assert figures["centroid_dx_um_C3P"] == pytest.approx(half_pitch_um)
    assert figures["centroid_worst"] == "C3P"
    assert f"C3P centroid is {half_pitch_um:.4f} um off the array centre" in problems[0]
    assert all("C3P" in problem or "C1P" in problem for problem in problems)


@pytest.mark.parametrize("c3p_nm, c3n_nm, worst", [(30, 50, "C3N"), (50, 30, "C3P")])
def test_worst_centroid_is_reported(compiled, tmp_path, c3p_nm, c3n_nm, worst):
    c3p = grid_positions("scia_caps", "C3P")[0]
    c3n = grid_positions("scia_caps", "C3N")[0]
    gds = edited(compiled, tmp_path, "scia_caps", move({c3p: c3p_nm, c3n: c3n_nm}))
    figures, problems = run(gds, "scia_caps")
    assert figures["centroid_error_um"] == pytest.approx(0.025)
    assert figures["centroid_worst"] == worst
    assert figures["centroid_dx_um_C3P"] == pytest.approx(c3p_nm / 2000)
    assert figures["centroid_dx_um_C3N"] == pytest.approx(c3n_nm / 2000)
    assert len(problems) == 2
    assert any(problem.startswith(f"{worst} centroid is 0.0250 um") for problem in problems)


# Counts and the ring

def test_unit_missing_fails_its_count(compiled, tmp_path):
    c1p = grid_positions("scia_caps", "C1P")[0]
    gds = edited(compiled, tmp_path, "scia_caps", delete(c1p))
    figures, problems = run(gds, "scia_caps")
    assert figures["units_C1P"] == 19
    assert "C1P has 19 units where the design gives 20" in problems
    assert figures["ring_missing"] == 0


@pytest.mark.parametrize("position, where", [
    ((0, 0), "column 0 row 0 (x = 3.460 um, y = 3.460 um)"),
    ((4, 0), "column 4 row 0 (x = 38.740 um, y = 3.460 um)"),
    ((12, 3), "column 12 row 3 (x = 109.300 um, y = 29.620 um)"),
])
def test_ring_dummy_missing_fails(compiled, tmp_path, position, where):
    gds = edited(compiled, tmp_path, "scia_caps", delete(position))
    figures, problems = run(gds, "scia_caps")
    assert figures["ring_missing"] == 1
    assert figures["ring_positions"] == 34
    assert problems == [f"ring position {where} holds no dummy"]


# Wiring

def test_top_plate_cut_off_fails(compiled, tmp_path):
    spec = spec_of("scia_caps")
    column, row = grid_positions("scia_caps", "C1N")[0]
    pitch_x_nm = spec.unit_nm + caparray.GAP_X_NM
    pitch_y_nm = spec.unit_nm + caparray.GAP_Y_NM

    def cut(layout, top, spec):
        x0, y0 = column * pitch_x_nm, row * pitch_y_nm
        unit = db.Box(x0, y0, x0 + spec.unit_nm, y0 + spec.unit_nm)
        shapes = top.shapes(layout.layer(*L.MET4))
        stubs = list(shapes.each_overlapping(unit))
        assert len(stubs) == 1
        shapes.erase(stubs[0])

    figures, problems = run(edited(compiled, tmp_path, "scia_caps", cut), "scia_caps")
    x_um = (column * pitch_x_nm + spec.unit_nm / 2) / 1000
    y_um = (row * pitch_y_nm + spec.unit_nm / 2) / 1000
    assert problems[0] == (f"unit at column {column} row {row} (x = {x_um:.3f} um, "
                           f"y = {y_um:.3f} um): its top plate reaches no pin")
    assert figures["units_C1N"] == 19


def test_labels_inside_the_unit_cell_are_no_pins(compiled, tmp_path):
    def relabel(layout, top, spec):
        unit = layout.cell(f"{spec.name}_unit")
        for purpose in L.LABEL.values():
            index = layout.layer(*purpose)
            top.shapes(index).clear()
            unit.shapes(index).insert(db.Text("SUMP", 100, 100))

    gds = edited(compiled, tmp_path, "scia_caps", relabel)
    with pytest.raises(CheckError, match="has no pin label on its metal"):
        run(gds, "scia_caps")


# Refused inputs

def junk(compiled, tmp_path):
    path = tmp_path / "scia_caps.gds"
    path.write_bytes(b"\x13\x37 not a stream " * 16)
    return path


def truncated(compiled, tmp_path):
    data = (compiled / "scia_caps.gds").read_bytes()
    path = tmp_path / "scia_caps.gds"
    path.write_bytes(data[:len(data) // 2])
    return path


def no_mim(compiled, tmp_path):
    return edited(compiled, tmp_path, "scia_caps",
                  lambda layout, top, spec: layout.clear_layer(layout.layer(*L.CAPM)))


def missing(compiled, tmp_path):
    return tmp_path / "absent.gds"


def other_array(compiled, tmp_path):
    return compiled / "cmfb_caps.gds"


REFUSALS = [
    (missing, "no GDS file .*absent.gds"),
    (junk, "is not a GDS file: it does not begin with a GDS header"),
    (truncated, "cannot be read as GDS: Unexpected end-of-file"),
    (no_mim, "cell scia_caps of .* has no MIM unit: nothing on capm 89/44"),
    (other_array, r"has no cell scia_caps \(cells: cmfb_caps, cmfb_caps_unit\)"),
]


@pytest.mark.parametrize("make, reason", REFUSALS, ids=[make.__name__ for make, _ in REFUSALS])
def test_bad_gds_is_refused(compiled, tmp_path, capsys, make, reason):
    gds = make(compiled, tmp_path)
    with pytest.raises(CheckError, match=reason):
        run(gds, "scia_caps")
    assert cli.main(["check", "array", str(gds), str(DESIGN), "scia_caps"]) == 2
    err = capsys.readouterr().err
    assert err.startswith("celvo: ") and len(err.strip().splitlines()) == 1


def test_bad_design_is_refused(compiled):
    with pytest.raises(CheckError, match=r"has no \[arrays.no_such_caps\]"):
        array.check(compiled / "scia_caps.gds", DESIGN, "no_such_caps")


# Command line

def test_cli_prints_figures_and_failures(compiled, tmp_path, capsys):
    honest = compiled / "scia_caps.gds"
    assert cli.main(["check", "array", str(honest), str(DESIGN), "scia_caps"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "units_C1P = 20" in lines
    assert "centroid_error_um = 0" in lines
    assert "ring_missing = 0" in lines
    assert not any(line.startswith("fail:") for line in lines)

    broken = edited(compiled, tmp_path, "scia_caps", delete((0, 0)))
    assert cli.main(["check", "array", str(broken), str(DESIGN), "scia_caps"]) == 1
    captured = capsys.readouterr()
    assert "ring_missing = 1" in captured.out.splitlines()
    assert ("fail: ring position column 0 row 0 (x = 3.460 um, y = 3.460 um) holds no dummy"
            in captured.out.splitlines())
    assert "1 failed" in captured.err
