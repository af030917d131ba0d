"""The caps_scia bench on the compiled schematic of scia_caps against the kit's MIM area model."""
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from celvo import spice  # noqa: E402
from celvo.compiler.caparray import compile_array, load  # noqa: E402

DESIGN = ROOT / "designs" / "scia" / "design.toml"
DECK = ROOT / "designs" / "scia" / "benches" / "caps_scia.sp"
# sky130_fd_pr__cap_mim_m3_1 at the typical corner
CA_F_UM2 = 2e-15
DW_UM = 0.15


def hand_ff(spec, name):
    return spec.cap(name).units * CA_F_UM2 * (spec.unit_um + DW_UM) ** 2 * 1e15


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice not found on PATH")
    out = tmp_path_factory.mktemp("caps_scia")
    compile_array(DESIGN, "scia_caps", out / "cell")
    netlist = out / "cell" / "scia_caps.spice"
    return spice.run(DECK.read_text(), out / "run", "tt", includes=[netlist])


@pytest.mark.parametrize("side", ["p", "n"])
def test_capacitors_against_area_model(figures, side):
    spec = load(DESIGN, "scia_caps")
    c1_ff, c3_ff = hand_ff(spec, f"C1{side.upper()}"), hand_ff(spec, f"C3{side.upper()}")
    print(f"{side}: C1 {figures[f'c1{side}_ff']:.2f} fF (hand {c1_ff:.2f}), "
          f"C3 {figures[f'c3{side}_ff']:.2f} fF (hand {c3_ff:.2f})")

    # 0.5 % catches a unit lost or doubled in C3 and a capacitor on the wrong pin
    assert figures[f"c1{side}_ff"] == pytest.approx(c1_ff, rel=0.005)
    assert figures[f"c3{side}_ff"] == pytest.approx(c3_ff, rel=0.005)
    assert figures[f"ratio_{side}"] == pytest.approx(c1_ff / c3_ff, rel=0.005)
    assert abs(figures[f"ratio_error_{side}_pct"]) < 0.01
    assert abs(figures[f"cp_top_{side}_ff"]) < 0.1


@pytest.fixture(scope="module")
def cmfb_figures(tmp_path_factory):
    out = tmp_path_factory.mktemp("caps_cmfb")
    compile_array(DESIGN, "cmfb_caps", out / "cell")
    deck = DECK.with_name("caps_cmfb.sp").read_text()
    return spice.run(deck, out / "run", "tt", includes=[out / "cell" / "cmfb_caps.spice"])


@pytest.mark.parametrize("side", ["p", "n"])
def test_cmfb_capacitors_against_area_model(cmfb_figures, side):
    spec = load(DESIGN, "cmfb_caps")
    cs_ff, cr_ff = hand_ff(spec, f"CS{side.upper()}"), hand_ff(spec, f"CR{side.upper()}")
    assert cmfb_figures[f"cs{side}_ff"] == pytest.approx(cs_ff, rel=0.005)
    assert cmfb_figures[f"cr{side}_ff"] == pytest.approx(cr_ff, rel=0.005)
    assert cmfb_figures[f"ratio_{side}"] == pytest.approx(0.25, rel=0.005)
    assert abs(cmfb_figures[f"cp_rt{side}_ff"]) < 0.1
    assert abs(cmfb_figures["cp_cm_ff"]) < 0.1
