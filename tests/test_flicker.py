"""The ota's input-referred 1/f density from the tables against a .noise run of the ota."""
import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from celvo import spice  # noqa: E402
from celvo.equations.ota import Ota  # noqa: E402

SIZING = json.loads((ROOT / "designs" / "scia" / "sizing.json").read_text())["ota"]


@pytest.mark.parametrize("corner_name", ["tt", "ss_hot"])
def test_flicker_density_against_noise_run(tmp_path, ota_netlist_extracted, corner_name):
    # S(f) = 2 sum(sfl_k(1 Hz) / f^ef_k) / gm1^2 over M1, M3 and M9, plus the white density;
    # the cascodes, the tail and the bias branch are left out, so the run reads a little more
    deck = (ROOT / "tests" / "cases" / "ota_inoise.sp").read_text()
    run = spice.run(deck, tmp_path, corner_name, includes=[ota_netlist_extracted],
                    expect=["in100_v2", "in10k_v2", "f100_hz", "f10k_hz"])
    assert (run["f100_hz"], run["f10k_hz"]) == pytest.approx((100.0, 1e4), rel=1e-6)
    ota = Ota(SIZING, corner_name)
    side = ota.solve()
    white_v2_hz = ota.input_noise_density(side)[0]
    for f_hz, name in ((100.0, "in100_v2"), (1e4, "in10k_v2")):
        predicted = white_v2_hz + sum(s / f_hz ** ef for s, ef in ota.flicker_terms(side))
        print(f"{corner_name} {f_hz:g} Hz: tables {predicted:.4g}, .noise {run[name]:.4g} V^2/Hz")
        assert predicted == pytest.approx(run[name], rel=0.20, abs=0)
