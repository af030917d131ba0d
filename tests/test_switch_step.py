"""The extracted switches against `celvo switch`: each half's turn-off step and the gate's Ron.

The figures come from the switch_step bench, run by `signoff sim` on the netlists that Magic
extracts from the compiled sw_in, sw_fb and sw_s3, 2 pF on each side, at the three corners of
the specification.
The net step of the gate is a near-cancellation of four terms (review case R6-2), so each half is
judged alone; the gate's net step and its error are printed and gate nothing.
"""
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from celvo import spice  # noqa: E402
from celvo.compiler import switch as switch_compiler  # noqa: E402
from celvo.equations.switch import switch  # noqa: E402

CORNERS = ["tt", "ss_hot", "ff_cold"]
VIN_V = 0.9
HOLD_F = 2e-12
STEP_BAND = 0.20
RON_BAND = 0.10
CELLS = {"in": "sw_in", "fb": "sw_fb", "s3": "sw_s3"}
DUMMIES = ["in", "fb"]
RUNS = ROOT / "build" / "signoff" / "scia.sim.switch_step" / "spec" / "switch_step"
# signoff sim writes build/signoff/scia.sim.switch_step, which no other module touches; pytest's
# --dist loadscope (Makefile) keeps this module, and so its fixture, in one worker


def figure_names(short):
    names = [f"ron_{short}_kohm"] + [f"step_{case}_{short}_mv" for case in ("n", "p", "tg")]
    if short in DUMMIES:
        names.append(f"step_dummy_{short}_mv")
    return names


def read_runs(folder):
    """{corner: {figure: value}} from the run log of each corner."""
    runs = {}
    for corner in CORNERS:
        log = Path(folder) / corner / "run.log"
        if not log.is_file():
            raise ValueError(f"no run log {log}")
        runs[corner] = spice.parse_figures(log.read_text(), str(log))
        missing = [name for short in CELLS for name in figure_names(short)
                   if name not in runs[corner]]
        if missing:
            raise ValueError(f"{log} has no {', '.join(missing)}")
    return runs


@pytest.fixture(scope="module")
def measured():
    if shutil.which("signoff") is None:
        pytest.fail("signoff not found on PATH")
    for cell in CELLS.values():
        if not (ROOT / "build" / "compiler" / f"{cell}.gds").is_file():
            pytest.fail(f"build/compiler/{cell}.gds is missing: run make first")
    r = subprocess.run(["signoff", "sim", "signoff/scia.toml", "switch_step"], cwd=ROOT,
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    return read_runs(RUNS)


@pytest.fixture(scope="module")
def specs():
    design = ROOT / "designs" / "scia" / "design.toml"
    return {short: switch_compiler.load(design, cell) for short, cell in CELLS.items()}


def predicted(spec, device, corner):
    return switch(device, corner, spec.w_um, spec.l_um, VIN_V, HOLD_F, nf=spec.nf)


def error(predicted_value, measured_value):
    return predicted_value / measured_value - 1


# Listed misses. The tables give pfet_01v8_lvt an overlap (cgdo) of 0.02 fF/um, a twelfth of the
# NMOS's, and celvo reads every PMOS half's step 10 to 23 % low, most on sw_fb's 1.25 um fingers.
MISSES = {("fb", "p", "tt"): "-20.4 %", ("fb", "p", "ff_cold"): "-23.1 %"}


def half_cases():
    for short in CELLS:
        for half, case in ((0, "n"), (1, "p")):
            for corner in CORNERS:
                miss = MISSES.get((short, case, corner))
                marks = [pytest.mark.xfail(strict=True, reason=f"listed miss: the PMOS half of "
                                           f"{CELLS[short]} at {corner} reads {miss}")] if miss else []
                yield pytest.param(short, half, case, corner, marks=marks,
                                   id=f"{short}-{case}-{corner}")


@pytest.mark.parametrize("short, half, case, corner", list(half_cases()))
def test_each_half_step_within_20_pct(measured, specs, short, half, case, corner):
    spec = specs[short]
    device = spec.halves[half]
    step_mv = 1e3 * predicted(spec, device, corner)["dv_step_v"]
    got_mv = measured[corner][f"step_{case}_{short}_mv"]
    print(f"{spec.name} {corner} {device}: celvo {step_mv:.4f} mV, extracted {got_mv:.4f} mV, "
          f"error {100 * error(step_mv, got_mv):+.1f} %")
    assert abs(error(step_mv, got_mv)) <= STEP_BAND


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("short", list(CELLS))
def test_gate_ron_within_10_pct(measured, specs, corner, short):
    spec = specs[short]
    ron_kohm = predicted(spec, spec.device, corner)["ron_ohm"] / 1e3
    got_kohm = measured[corner][f"ron_{short}_kohm"]
    print(f"{spec.name} {corner}: celvo {ron_kohm:.4f} kOhm, extracted {got_kohm:.4f} kOhm, "
          f"error {100 * error(ron_kohm, got_kohm):+.1f} %")
    assert abs(error(ron_kohm, got_kohm)) <= RON_BAND


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("short", list(CELLS))
def test_net_step_printed(measured, specs, corner, short):
    # printed for the datasheet; a near-cancellation, so no band
    spec = specs[short]
    step_mv = 1e3 * predicted(spec, spec.device, corner)["dv_step_v"]
    got_mv = measured[corner][f"step_tg_{short}_mv"]
    print(f"{spec.name} {corner} {spec.device}: celvo {step_mv:.4f} mV, "
          f"extracted {got_mv:.4f} mV, error {100 * error(step_mv, got_mv):+.1f} %")
    assert got_mv < 0 and step_mv < 0


@pytest.mark.parametrize("short", DUMMIES)
def test_dummy_takes_away_the_step(measured, short):
    # W/2 on the capacitor side with equal capacitance on both sides cancels the half charge and
    # the overlap of the switch's B side, so what is left is under a tenth of the gate's step
    for corner in CORNERS:
        figures = measured[corner]
        assert abs(figures[f"step_dummy_{short}_mv"]) < 0.1 * abs(figures[f"step_tg_{short}_mv"])


def write_logs(folder, text_of_corner):
    for corner, text in text_of_corner.items():
        (folder / corner).mkdir(parents=True)
        (folder / corner / "run.log").write_text(text)


def full_log(skip=None, garble=None):
    lines = []
    for short in CELLS:
        for name in figure_names(short):
            if name == skip:
                continue
            lines.append(f"{name} = {'x1.2' if name == garble else '-0.5'}")
    return "\n".join(lines) + "\n"


def test_read_runs_reads_every_corner(tmp_path):
    write_logs(tmp_path, {corner: full_log() for corner in CORNERS})
    runs = read_runs(tmp_path)
    assert runs["ss_hot"]["step_p_fb_mv"] == -0.5 and len(runs) == 3


@pytest.mark.parametrize("logs", [
    {corner: full_log() for corner in CORNERS[:2]},                        # a corner missing
    {corner: full_log(skip="step_dummy_fb_mv") for corner in CORNERS},     # a figure missing
    {corner: full_log(garble="ron_s3_kohm") for corner in CORNERS},        # a garbled value
    {corner: "" for corner in CORNERS},
])
def test_read_runs_refuses_what_it_cannot_read(tmp_path, logs):
    write_logs(tmp_path, logs)
    with pytest.raises((ValueError, spice.SpiceError)):
        read_runs(tmp_path)


@pytest.mark.parametrize("measured_mv, passes", [(-1.0, True), (-1.0 / 1.2, True),
                                                 (-1.0 / 1.2001, False), (-1.0 / 0.8, True),
                                                 (-1.0 / 0.7999, False)])
def test_band_edges(measured_mv, passes):
    # a prediction of -1 mV against readings just inside and just past 20 % either way
    assert (abs(error(-1.0, measured_mv)) <= STEP_BAND) == passes
