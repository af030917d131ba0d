"""Follower noise of the ota: the equations against the ota_noise bench on the schematic.

The schematic runs without the symbols' nrd and nrs, as the tables sweep each device.
"""
import json
import math
import shutil
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from celvo import spice, tables  # noqa: E402
from celvo.equations import noise  # noqa: E402
from celvo.equations.ota import Ota  # noqa: E402

DECK = ROOT / "designs" / "scia" / "benches" / "ota_noise.sp"
DESIGN = ROOT / "designs" / "scia" / "design.toml"
SIZING = json.loads((ROOT / "designs" / "scia" / "sizing.json").read_text())
CORNERS = ["tt", "ss_hot", "ff_cold"]
LOADS_F = {"noise_12_uv": 1.2e-12, "noise_35_uv": 3.5e-12}
TOLERANCE = 0.20


def need_tables():
    missing = [f"{c}/{d}" for c in spice.CORNERS for d in tables.BASE_GRID
               if not (tables.BUILD / c / f"{d}.npz").is_file()]
    if missing:
        pytest.fail(f"gm/ID tables not built ({', '.join(missing)}): run make tables")


@pytest.fixture(scope="module")
def bench(tmp_path_factory, ota_netlist_extracted):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice not found on PATH")
    deck = DECK.read_text()

    def one(corner_name):
        folder = tmp_path_factory.mktemp(f"ota_noise_{corner_name}")
        return spice.run(deck, folder, corner_name, includes=[ota_netlist_extracted],
                         expect=list(LOADS_F))

    # one ngspice run a corner, each in its own folder
    with ThreadPoolExecutor(max_workers=len(CORNERS)) as pool:
        return dict(zip(CORNERS, pool.map(one, CORNERS)))


def predicted_uv(corner_name, load_f):
    # the bench runs at the design's output common mode
    vcm_v = tomllib.loads(DESIGN.read_text())["block"]["vcm_v"]
    ota = Ota(SIZING["ota"], corner_name, vcm_v)
    fig = ota.figures(load_f)
    density_v2_hz = ota.input_noise_density(fig["side"])[0]
    return math.sqrt(noise.follower_v2(density_v2_hz, fig["gm_eff_s"], fig["c_out_f"])) * 1e6


@pytest.mark.parametrize("figure", list(LOADS_F))
@pytest.mark.parametrize("corner_name", CORNERS)
def test_follower_noise_against_bench(bench, corner_name, figure):
    need_tables()
    simulated = bench[corner_name][figure]
    predicted = predicted_uv(corner_name, LOADS_F[figure])
    print(f"{corner_name} {figure}: equations {predicted:.2f} uV, ngspice {simulated:.2f} uV "
          f"({100 * (predicted / simulated - 1):+.1f} %)")
    assert predicted == pytest.approx(simulated, rel=TOLERANCE, abs=0)
