"""Noise margin solve, CMFB refusals, the budget's temperature and the tables' grid check."""
import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from celvo import tables  # noqa: E402
from celvo.budget import budget  # noqa: E402
from celvo.equations import noise  # noqa: E402
from celvo.equations.cmfb import Cmfb, CmfbError  # noqa: E402

BOLTZMANN = 1.380649e-23
DESIGN = ROOT / "designs" / "scia" / "design.toml"
SIZING = ROOT / "designs" / "scia" / "sizing.json"
UV2 = 1e-12


# ---------------------------------------------------------------------------------------------
# Margin solve of the noise budget

TERMS = {"noise_ktc_c1_v2": 50 ** 2 * UV2, "noise_phase1_v2": 100 ** 2 * UV2,
         "noise_phase2_v2": 30 ** 2 * UV2, "noise_flicker_v2": 10 ** 2 * UV2}


def test_margin_solve_against_hand_calculation():
    # target (0.9 * 150)^2 = 18225 uV^2; room 18225 - 2500 - 900 - 100 = 14725 uV^2, so the
    # phase-1 term may grow by 1.4725 and the noise factor by 15625 / 10900 = 1.43349
    out = noise.for_margin(TERMS, 150.0, 0.10, 4e-12, 3.0)
    assert out["phase1_share_uv"] == pytest.approx(math.sqrt(14725), rel=1e-9)
    assert out["phase1_load_for_margin_f"] == pytest.approx(4e-12 / 1.4725, rel=1e-9)
    assert out["gamma_nf_for_margin"] == pytest.approx(3.0 * 15625 / 10900, rel=1e-9)


def test_margin_solve_with_no_room_left():
    # kT/C, phase 2 and 1/f alone past the target: no phase-1 load is large enough
    terms = dict(TERMS, noise_ktc_c1_v2=18225 * UV2)
    out = noise.for_margin(terms, 150.0, 0.10, 4e-12, 3.0)
    assert out["phase1_load_for_margin_f"] == math.inf and out["phase1_share_uv"] == 0.0
    # just inside: 1 uV^2 of room is left
    terms = dict(TERMS, noise_ktc_c1_v2=(18225 - 1000 - 1) * UV2)
    assert noise.for_margin(terms, 150.0, 0.10, 4e-12, 3.0)["phase1_share_uv"] == \
        pytest.approx(1.0, rel=1e-6)


# ---------------------------------------------------------------------------------------------
# CMFB capacitors

@pytest.mark.parametrize("cs_f, cr_f", [(0.0, 5e-14), (2e-13, 0.0), (-2e-13, 5e-14),
                                        (2e-13, float("nan")), (2e-13, "5e-14")])
def test_cmfb_refuses_a_capacitance_that_is_not_positive(cs_f, cr_f):
    with pytest.raises(CmfbError, match="is not a positive capacitance"):
        Cmfb(cs_f, cr_f)


def test_cmfb_takes_the_smallest_positive_capacitance():
    assert Cmfb(1e-18, 1e-18).decay_per_period() == 0.5


# ---------------------------------------------------------------------------------------------
# The budget's temperature

def test_budget_ktc_follows_the_corner_temperature():
    # kT/C of C1 on each side, differential: sqrt(2 k T / C1). At tt C1 is 2 pF at 300.15 K,
    # 64.4 uV. At ss_hot the MIM sits at its high corner. The kit's unit is ca (w + dw)^2, with
    # ca = 2.00 fF/um2 and dw = 0.15 um typical and 2.23 fF/um2 and 0.245 um high, so a 6.92 um
    # unit is 99.97 fF typical and 114.48 fF high. C1 = 2.290 pF at 398.15 K gives 69.3 uV,
    # where the typical 2 pF would give 74.1 uV.
    results = budget(DESIGN, SIZING, ["tt", "ss_hot"])
    for corner, temp_k, c1_f in (("tt", 300.15, 2e-12), ("ss_hot", 398.15, 2e-12 * 114.48 / 99.97)):
        expected_uv = math.sqrt(2 * BOLTZMANN * temp_k / c1_f) * 1e6
        assert results[corner]["noise_ktc_c1_uv"] == pytest.approx(expected_uv, rel=2e-4)


# ---------------------------------------------------------------------------------------------
# A table whose bias grid is not celvo's

def small_table(folder, header_change=None):
    """A one-device table of the right shape, in FOLDER/tt/nfet_01v8.npz."""
    shape = (1, len(tables.VSB), len(tables.VDS), len(tables.VGS))
    nshape = (1, len(tables.NOISE_VSB), len(tables.NOISE_VDS), len(tables.NOISE_VGS))
    grid = {"l_um": [1.0], "wf_um": [1.0], "points": [[1.0, 1.0]], "vsb_v": tables.VSB.tolist(),
            "vds_v": tables.VDS.tolist(), "vgs_v": tables.VGS.tolist(),
            "noise_vsb_v": tables.NOISE_VSB.tolist(), "noise_vds_v": tables.NOISE_VDS.tolist(),
            "noise_vgs_v": tables.NOISE_VGS.tolist()}
    if header_change:
        grid.update(header_change)
    head = {"device": "nfet_01v8", "corner": "tt", "grid": grid}
    arrays = {p: np.ones(shape, dtype=np.float32) for p in tables.PARAMS + ["qch"]}
    (folder / "tt").mkdir(parents=True, exist_ok=True)
    np.savez(folder / "tt" / "nfet_01v8.npz", header=json.dumps(head), temp_k=300.15,
             sid=np.ones(nshape), sfl=np.ones(nshape), ef=np.ones(nshape), **arrays)


def test_a_table_of_the_right_shape_loads(tmp_path):
    small_table(tmp_path)
    assert tables.Table("nfet_01v8", "tt", tmp_path).l_um.tolist() == [1.0]


@pytest.mark.parametrize("axis", ["vgs_v", "vds_v", "vsb_v"])
def test_a_table_of_another_bias_grid_of_the_same_shape_is_refused(tmp_path, axis):
    values = {"vgs_v": tables.VGS, "vds_v": tables.VDS, "vsb_v": tables.VSB}[axis]
    moved = (values + 0.001).tolist()
    small_table(tmp_path, {axis: moved})
    with pytest.raises(tables.TableError, match="bias grid differs"):
        tables.Table("nfet_01v8", "tt", tmp_path)
