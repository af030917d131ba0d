"""The extracted input switch against `celvo switch`: each half's turn-off step and the gate's Ron.

The figures come from the switch_step bench, run by `signoff sim` on the netlist that Magic
extracts from the compiled sw_in, 2 pF on each side, at the three corners of the specification.
The net step of the gate is a near-cancellation of four terms (review case R6-2), so each half is
judged alone; the gate's net step and its error are printed and gate nothing.
"""
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from celvo.compiler import switch as switch_compiler  # noqa: E402
from celvo.equations.switch import switch  # noqa: E402

CORNERS = ["tt", "ss_hot", "ff_cold"]
VIN_V = 0.9
HOLD_F = 2e-12
STEP_BAND = 0.20
RON_BAND = 0.10
FIGURES = ["ron_kohm", "step_n_mv", "step_p_mv", "step_tg_mv", "step_dummy_mv"]
LINE = re.compile(r"^switch_step (\w+): (.*)$")


def parse(text):
    """{corner: {figure: value}} from the lines `signoff sim` prints for the bench."""
    runs = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match:
            continue
        figures = {}
        for item in match.group(2).split(", "):
            name, _, value = item.partition("=")
            figures[name] = float(value)
        runs[match.group(1)] = figures
    for corner in CORNERS:
        if corner not in runs:
            raise ValueError(f"no switch_step line for {corner}")
        missing = [name for name in FIGURES if name not in runs[corner]]
        if missing:
            raise ValueError(f"switch_step at {corner} printed no {', '.join(missing)}")
    return runs


@pytest.fixture(scope="module")
def measured():
    if shutil.which("signoff") is None:
        pytest.fail("signoff not found on PATH")
    if not (ROOT / "build" / "compiler" / "sw_in.gds").is_file():
        pytest.fail("build/compiler/sw_in.gds is missing: run make first")
    r = subprocess.run(["signoff", "sim", "signoff/scia.toml", "switch_step"], cwd=ROOT,
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    return parse(r.stdout)


@pytest.fixture(scope="module")
def sw_in():
    return switch_compiler.load(ROOT / "designs" / "scia" / "design.toml", "sw_in")


def predicted(spec, device, corner):
    return switch(device, corner, spec.w_um, spec.l_um, VIN_V, HOLD_F, nf=spec.nf)


def error(predicted_value, measured_value):
    return predicted_value / measured_value - 1


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("half, figure", [(0, "step_n_mv"), (1, "step_p_mv")])
def test_each_half_step_within_20_pct(measured, sw_in, corner, half, figure):
    device = sw_in.halves[half]
    step_mv = 1e3 * predicted(sw_in, device, corner)["dv_step_v"]
    got_mv = measured[corner][figure]
    print(f"{corner} {device}: celvo {step_mv:.4f} mV, extracted {got_mv:.4f} mV, "
          f"error {100 * error(step_mv, got_mv):+.1f} %")
    assert abs(error(step_mv, got_mv)) <= STEP_BAND


@pytest.mark.parametrize("corner", CORNERS)
def test_gate_ron_within_10_pct(measured, sw_in, corner):
    ron_kohm = predicted(sw_in, sw_in.device, corner)["ron_ohm"] / 1e3
    got_kohm = measured[corner]["ron_kohm"]
    print(f"{corner}: celvo {ron_kohm:.4f} kOhm, extracted {got_kohm:.4f} kOhm")
    assert abs(error(ron_kohm, got_kohm)) <= RON_BAND


@pytest.mark.parametrize("corner", CORNERS)
def test_net_step_printed(measured, sw_in, corner):
    # printed for the datasheet; a near-cancellation, so no band
    step_mv = 1e3 * predicted(sw_in, sw_in.device, corner)["dv_step_v"]
    got_mv = measured[corner]["step_tg_mv"]
    print(f"{corner} {sw_in.device}: celvo {step_mv:.4f} mV, extracted {got_mv:.4f} mV, "
          f"error {100 * error(step_mv, got_mv):+.1f} %")
    assert got_mv < 0 and step_mv < 0


def test_dummy_takes_away_the_step(measured):
    # W/2 on the capacitor side with equal capacitance on both sides cancels the half charge and
    # the overlap of the switch's B side, so what is left is under a tenth of the gate's step
    for corner in CORNERS:
        figures = measured[corner]
        assert abs(figures["step_dummy_mv"]) < 0.1 * abs(figures["step_tg_mv"])


SAMPLE = """switch_step tt: ron_kohm=1.6934, step_n_mv=-1.45, step_p_mv=0.62, step_tg_mv=-0.83, step_dummy_mv=-0.0004
switch_step ss_hot: ron_kohm=4.3, step_n_mv=-1.19, step_p_mv=0.76, step_tg_mv=-0.43, step_dummy_mv=-0.0005
switch_step ff_cold: ron_kohm=0.36, step_n_mv=-1.81, step_p_mv=0.57, step_tg_mv=-1.24, step_dummy_mv=-0.0012
"""


def test_parse_reads_every_corner():
    runs = parse(SAMPLE)
    assert runs["ss_hot"]["step_p_mv"] == 0.76 and runs["ff_cold"]["ron_kohm"] == 0.36


@pytest.mark.parametrize("text", [
    "\n".join(SAMPLE.splitlines()[:2]),                   # a corner missing
    SAMPLE.replace("step_p_mv=0.76, ", ""),               # a figure missing
    SAMPLE.replace("ron_kohm=4.3", "ron_kohm=nan?"),      # a garbled value
    "",
])
def test_parse_refuses_what_it_cannot_read(text):
    with pytest.raises(ValueError):
        parse(text)


@pytest.mark.parametrize("measured_mv, passes", [(-1.0, True), (-1.0 / 1.2, True),
                                                 (-1.0 / 1.2001, False), (-1.0 / 0.8, True),
                                                 (-1.0 / 0.7999, False)])
def test_band_edges(measured_mv, passes):
    # a prediction of -1 mV against readings just inside and just past 20 % either way
    assert (abs(error(-1.0, measured_mv)) <= STEP_BAND) == passes
