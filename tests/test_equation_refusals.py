"""Noise margin solve, phase-1 kT/C and refusals, CMFB refusals, the tables' grid check."""
import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from celvo import tables  # noqa: E402
from celvo.equations import noise  # noqa: E402
from celvo.equations.cmfb import Cmfb, CmfbError  # noqa: E402

BOLTZMANN = 1.380649e-23
UV2 = 1e-12


# ---------------------------------------------------------------------------------------------
# Margin solve of the noise budget

TERMS = {"noise_phase1_v2": 100 ** 2 * UV2, "noise_sw_fb_v2": 40 ** 2 * UV2,
         "noise_sw_in_v2": 30 ** 2 * UV2, "noise_phase2_v2": 30 ** 2 * UV2,
         "noise_flicker_v2": 10 ** 2 * UV2}
LOAD_F = 4e-12


def phase1_as_one_over_load(terms):
    """Phase-1 terms whose ota share goes as 1/C of the output load, the switches' fixed."""
    def at(load_f):
        return {"noise_phase1_v2": terms["noise_phase1_v2"] * LOAD_F / load_f,
                "noise_sw_fb_v2": terms["noise_sw_fb_v2"], "noise_sw_in_v2": terms["noise_sw_in_v2"]}
    return at


def test_margin_solve_against_hand_calculation():
    # target (0.9 * 150)^2 = 18225 uV^2. Room for the ota's phase-1 share: 18225 - 1600 - 900 -
    # 900 - 100 = 14725 uV^2, which is 100^2 grown by 1.4725, so a load of 4 pF / 1.4725. Its
    # two terms may grow together from 10900 to 18225 - 2600 = 15625 uV^2
    out = noise.for_margin(TERMS, 150.0, 0.10, 3.0, LOAD_F, phase1_as_one_over_load(TERMS))
    assert out["phase1_share_uv"] == pytest.approx(math.sqrt(14725), rel=1e-9)
    assert out["phase1_out_load_for_margin_f"] == pytest.approx(LOAD_F, rel=1e-9)
    assert out["gamma_nf_for_margin"] == pytest.approx(3.0 * 15625 / 10900, rel=1e-9)
    # 160 uV of the ota in phase 1 leave 25600 uV^2 against a room of 14725: 4 pF * 25600/14725
    terms = dict(TERMS, noise_phase1_v2=160 ** 2 * UV2)
    out = noise.for_margin(terms, 150.0, 0.10, 3.0, LOAD_F, phase1_as_one_over_load(terms))
    assert out["phase1_out_load_for_margin_f"] == pytest.approx(LOAD_F * 25600 / 14725, rel=1e-6)


def test_margin_solve_with_no_room_left():
    # the switches, phase 2 and 1/f alone past the target: no phase-1 load is large enough
    terms = dict(TERMS, noise_sw_in_v2=(18225 - 1600 - 900 - 100) * UV2)
    out = noise.for_margin(terms, 150.0, 0.10, 3.0, LOAD_F, phase1_as_one_over_load(terms))
    assert out["phase1_out_load_for_margin_f"] == math.inf and out["phase1_share_uv"] == 0.0
    # just inside: 1 uV^2 of room is left, which a load of 1e4 times today's reaches
    terms = dict(TERMS, noise_sw_in_v2=(18225 - 1600 - 900 - 100 - 1) * UV2)
    out = noise.for_margin(terms, 150.0, 0.10, 3.0, LOAD_F, phase1_as_one_over_load(terms))
    assert out["phase1_share_uv"] == pytest.approx(1.0, rel=1e-6)
    # 1 uV^2 needs 1e4 times the load, past the search's 1e3
    assert out["phase1_out_load_for_margin_f"] == math.inf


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
# Phase-1 noise: kT/C and refusals

@pytest.mark.parametrize("temp_k", [300.15, 398.15])
def test_phase1_switch_noise_is_ktc_behind_a_held_summing_node(temp_k):
    # With a very fast ota and S_fb almost a short the summing node and the output stay put,
    # so the input switch leaves kT/(C1 + Cb) on each bottom plate: with C1 = 2 pF and Cb = 0.1
    # pF, sqrt(2 k T / 2.1 pF) differential, 62.83 uV at 300.15 K and 72.36 uV at 398.15 K
    terms = noise.phase1_v2(temp_k, 1e-17, 1e3, 1.3e-12, 0.2e-12, 0.27e-12, 2e-12, 0.1e-12,
                            1e-3, 2e3)
    expected_uv = math.sqrt(2 * BOLTZMANN * temp_k / 2.1e-12) * 1e6
    assert math.sqrt(terms["noise_sw_in_v2"]) * 1e6 == pytest.approx(expected_uv, rel=1e-3)


@pytest.mark.parametrize("name, value", [("temp_k", 0.0), ("r_fb_ohm", -1.0),
                                         ("c1_f", float("nan")), ("r_in_ohm", "2e3")])
def test_phase1_noise_refuses_a_value_that_is_not_positive(name, value):
    args = dict(temp_k=300.15, density_v2_hz=1e-17, gm_s=6e-4, c_out_f=1.3e-12, c3_f=0.2e-12,
                cp_f=0.27e-12, c1_f=2e-12, c_bottom_f=0.1e-12, r_fb_ohm=1.9e3, r_in_ohm=0.9e3)
    args[name] = value
    with pytest.raises(noise.NoiseError, match=name):
        noise.phase1_v2(**args)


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
