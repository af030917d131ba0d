"""Switch equations against ngspice benches of one switch at the corners."""
import os
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from celvo import cli, spice, tables  # noqa: E402
from celvo.equations.switch import SwitchError, switch  # noqa: E402

BENCHES = ROOT / "tests" / "cases" / "switch"
NFET = ("nfet_01v8", 2.5, 0.15)
PFET = ("pfet_01v8", 6.0, 0.15)
HOLD_F = 2e-12
# the nfet is off at 0.9 V at ss_hot, so it is switched at 0.65 V there
VIN_V = {"tt": 0.9, "ff_cold": 0.9, "ss_hot": 0.65}
WEAK_HOLD_F = 1e-12
# feedthrough gate swing, from VGS = 0 down by the clock swing
GATE_START_V, GATE_STOP_V = 0.9, -0.9

# name: deck, corner, parameters, figures
CASES = {
    "ron_nfet_tt": ("ron_nfet.sp", "tt", {"vin_v": 0.9}, ["ron_ohm"]),
    "ron_nfet_ss_hot": ("ron_nfet.sp", "ss_hot", {"vin_v": 0.65}, ["ron_ohm"]),
    "ron_pfet_ss_hot": ("ron_pfet.sp", "ss_hot", {"vin_v": 0.9}, ["ron_ohm"]),
    "ktc_tt": ("ktc.sp", "tt", {"vin_v": VIN_V["tt"]}, ["ktc_uv"]),
    "ktc_ss_hot": ("ktc.sp", "ss_hot", {"vin_v": VIN_V["ss_hot"]}, ["ktc_uv"]),
    **{f"injection_{c}": ("injection.sp", c, {"vin_v": v}, ["step_v"]) for c, v in VIN_V.items()},
    "dummy_tt": ("dummy.sp", "tt", {"vin_v": VIN_V["tt"]}, ["step_v"]),
    "feedthrough_tt": ("feedthrough.sp", "tt", {"vin_v": 0.9, "gate_start_v": GATE_START_V,
                                                "gate_stop_v": GATE_STOP_V}, ["step_v"]),
    # below threshold: 2.5/0.15 um at 0.9 V, ss_hot, 1 pF a side (review case R5-3)
    "ron_nfet_ss_hot_weak": ("ron_nfet.sp", "ss_hot", {"vin_v": 0.9}, ["ron_ohm"]),
    "injection_ss_hot_weak": ("injection.sp", "ss_hot", {"vin_v": 0.9, "ch_f": WEAK_HOLD_F},
                              ["step_v"]),
}


def nfet(corner, vin_v, **keywords):
    device, w_um, l_um = NFET
    return switch(device, corner, w_um, l_um, vin_v, HOLD_F, **keywords)


def deck_text(name, parameters):
    # a later .param wins, so the case's values follow the deck's defaults
    text = (BENCHES / name).read_text()
    return text + "".join(f".param {key} = {value:g}\n" for key, value in parameters.items())


@pytest.fixture(scope="module")
def benches(tmp_path_factory):
    """Every bench started at once, one ngspice process a case; each test waits for its own."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice not found on PATH")
    pool = ThreadPoolExecutor(max_workers=os.cpu_count() or 1)
    runs = {name: pool.submit(spice.run, deck_text(deck, parameters),
                              tmp_path_factory.mktemp(name), corner, expect)
            for name, (deck, corner, parameters, expect) in CASES.items()}
    yield runs
    pool.shutdown()


# ---------------------------------------------------------------------------------------------
# On-resistance

@pytest.mark.parametrize("case, size, vin_v", [
    pytest.param("ron_nfet_tt", NFET, 0.9, id="nfet_tt"),
    pytest.param("ron_pfet_ss_hot", PFET, 0.9, id="pfet_ss_hot"),
    pytest.param("ron_nfet_ss_hot", NFET, 0.65, id="nfet_ss_hot"),
])
def test_on_resistance_against_dc_run(benches, case, size, vin_v):
    # ron = 5 mV over the table's current at VDS = 5 mV; the run gives 10 mV over the current
    # change from -5 mV to +5 mV on the hold side
    device, w_um, l_um = size
    corner = CASES[case][1]
    simulated = benches[case].result()["ron_ohm"]
    expected = switch(device, corner, w_um, l_um, vin_v, HOLD_F)["ron_ohm"]
    print(f"{case}: equations {expected:.1f} ohm, DC run {simulated:.1f} ohm")

    # The cubic through the 45 mV VDS steps is good to about 1.5 % here, so 3 %
    assert simulated == pytest.approx(expected, rel=0.03, abs=0)


# ---------------------------------------------------------------------------------------------
# kT/C

@pytest.mark.xfail(strict=True, reason=(
    "kT/C 45.52 uV at tt and 52.43 uV at ss_hot, integrated noise 41.41 and 48.76 uV (-9 %, -7 %); "
    "the kit's channel noise (tnoimod 1) at VDS = 0 is 0.83 of 4kT gds, while a resistor in its "
    "place gives 45.50 uV"))
@pytest.mark.parametrize("corner", ["tt", "ss_hot"])
def test_ktc_against_integrated_noise(benches, corner):
    # sqrt(k T / C_H) at the corner's temperature; the run integrates v(b) noise from 1 Hz to
    # 100 GHz, onoise_total being rms volts
    simulated = benches[f"ktc_{corner}"].result()["ktc_uv"]
    expected = nfet(corner, VIN_V[corner])["ktc_uv"]
    print(f"ktc {corner}: equations {expected:.2f} uV, noise run {simulated:.2f} uV")

    # the hold node carries a few femtofarads of junction and overlap besides C_H, so 3 %
    assert simulated == pytest.approx(expected, rel=0.03, abs=0)


# ---------------------------------------------------------------------------------------------
# Turn-off step

@pytest.mark.parametrize("corner", list(VIN_V))
def test_turn_off_step_against_transient(benches, corner):
    # dv_step = -Q_ch/(2 C_H) - VDD Cov/(Cov + C_H); the run opens the switch between two equal
    # capacitors with a 300 ps gate fall, so half the channel charge lands on b
    simulated = benches[f"injection_{corner}"].result()["step_v"]
    expected = nfet(corner, VIN_V[corner])["dv_step_v"]
    print(f"step {corner} at {VIN_V[corner]:g} V: equations {expected * 1e6:.1f} uV, "
          f"transient {simulated * 1e6:.1f} uV")

    assert simulated < 0
    assert simulated == pytest.approx(expected, rel=0.20, abs=0)


def test_feedthrough_against_gate_step_of_a_switch_held_off(benches):
    # dv_feedthrough = -VCK Cov/(Cov + C_H), Cov at VGS = 0; the run moves the gate of the off
    # switch from VGS = 0 to -1.8 V with the input on a source
    simulated = benches["feedthrough_tt"].result()["step_v"]
    swing_v = GATE_START_V - GATE_STOP_V
    expected = nfet("tt", 0.9, vck_v=swing_v)["dv_feedthrough_v"]
    print(f"feedthrough tt: equations {expected * 1e6:.1f} uV, transient {simulated * 1e6:.1f} uV")

    # Cov is read at one bias while the swing reaches accumulation, so 10 %
    assert simulated == pytest.approx(expected, rel=0.10, abs=0)


def test_dummy_removes_the_step(benches):
    # a W/2 dummy on b, its gate on the opposite edge, takes back Q_ch/2 and 2 x Cov(W/2)
    plain = benches["injection_tt"].result()["step_v"]
    residue = benches["dummy_tt"].result()["step_v"]
    size = nfet("tt", VIN_V["tt"])
    assert (size["w_dummy_um"], size["l_dummy_um"]) == (NFET[1] / 2, NFET[2])
    fraction = abs(residue) / abs(plain)
    print(f"dummy tt: step {plain * 1e6:.1f} uV without, {residue * 1e6:.2f} uV with "
          f"({fraction:.1%})")

    assert fraction < 0.30


# ---------------------------------------------------------------------------------------------
# Below threshold

def test_switch_below_threshold_against_ngspice(benches):
    # the nfet at 0.9 V at ss_hot sits under its threshold, yet conducts and has a step
    device, w_um, l_um = NFET
    figures = switch(device, "ss_hot", w_um, l_um, 0.9, WEAK_HOLD_F)
    ron = benches["ron_nfet_ss_hot_weak"].result()["ron_ohm"]
    step = benches["injection_ss_hot_weak"].result()["step_v"]
    print(f"below threshold ss_hot: overdrive {figures['overdrive_v']:.3f} V, ron equations "
          f"{figures['ron_ohm']:.0f} ohm, DC run {ron:.0f} ohm; step equations "
          f"{figures['dv_step_v'] * 1e3:.3f} mV, transient {step * 1e3:.3f} mV")

    assert figures["overdrive_v"] < 0
    assert figures["ron_ohm"] == pytest.approx(ron, rel=0.10, abs=0)
    assert step < 0
    assert figures["dv_step_v"] == pytest.approx(step, rel=0.20, abs=0)


def crossing_vin_v():
    """Vin at which the nfet's overdrive crosses zero at tt, to 10 uV."""
    on_v, off_v = 0.9, 1.0
    assert nfet("tt", on_v)["overdrive_v"] > 0 > nfet("tt", off_v)["overdrive_v"]
    for _ in range(14):
        middle_v = (on_v + off_v) / 2
        if nfet("tt", middle_v)["overdrive_v"] > 0:
            on_v = middle_v
        else:
            off_v = middle_v
    return on_v


def test_figures_run_on_through_the_threshold():
    # 5 mV either side of the crossing the figures differ by a few percent, not a jump
    vin_v = crossing_vin_v()
    below, above = nfet("tt", vin_v - 0.005), nfet("tt", vin_v + 0.005)
    assert 0 < below["overdrive_v"] < 0.02 and -0.02 < above["overdrive_v"] < 0
    assert above["ron_ohm"] == pytest.approx(below["ron_ohm"], rel=0.2)
    assert above["dv_step_v"] == pytest.approx(below["dv_step_v"], rel=0.2)


def test_gate_at_the_source_is_refused_and_just_above_it_is_not():
    device, w_um, l_um = NFET
    figures = switch(device, "tt", w_um, l_um, 0.9, HOLD_F, vck_v=0.905)
    assert figures["ron_ohm"] > 0 and figures["overdrive_v"] < -0.3
    with pytest.raises(SwitchError, match="does not conduct"):
        switch(device, "tt", w_um, l_um, 0.9, HOLD_F, vck_v=0.9)


def test_gate_of_a_half_that_is_off_still_couples():
    # with the clock swing at Vin the nfet of a TG has its gate on its source, yet its
    # overlap still takes part of the clock
    _, w_um, l_um = NFET
    gate = switch("tg", "tt", w_um, l_um, 1.2, HOLD_F, vck_v=1.2)
    pfet_alone = switch("pfet_01v8", "tt", w_um, l_um, 1.2, HOLD_F, vck_v=1.2)
    assert gate["ron_ohm"] == pytest.approx(pfet_alone["ron_ohm"], rel=1e-9)
    assert gate["dv_feedthrough_v"] < pfet_alone["dv_feedthrough_v"]


# ---------------------------------------------------------------------------------------------
# kT/C at the corner's temperature

@pytest.mark.parametrize("corner, temp_k", [("tt", 300.15), ("ss_hot", 398.15),
                                            ("ff_cold", 233.15)])
def test_ktc_follows_the_corner_temperature(corner, temp_k):
    # sqrt(k T / C) by hand: 45.52, 52.43 and 40.12 uV on 2 pF
    expected_uv = (1.380649e-23 * temp_k / HOLD_F) ** 0.5 * 1e6
    vin_v = 0.9 if corner != "ss_hot" else 0.65
    assert nfet(corner, vin_v)["ktc_uv"] == pytest.approx(expected_uv, rel=1e-9)


# ---------------------------------------------------------------------------------------------
# Refusals and limits

def run_cli(capsys, *words):
    code = cli.main(["switch", *words])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


NFET_WORDS = ["--device", "nfet_01v8", "--corner", "tt", "--w", "2.5", "--vin", "0.9"]


def test_shortest_length_works(capsys):
    code, out, err = run_cli(capsys, *NFET_WORDS, "--l", "0.15", "--ch", "2e-12")
    assert code == 0, err
    assert [line.split(" = ")[0] for line in out.splitlines()] == [
        "ron_ohm", "ktc_uv", "q_channel_c", "dv_injection_v", "dv_feedthrough_v", "dv_step_v",
        "w_dummy_um", "l_dummy_um", "overdrive_v", "q_square_law_c"]


@pytest.mark.parametrize("words, reason", [
    (["--l", "0.1499", "--ch", "2e-12"], "L 0.1499 um is outside the grid"),
    (["--l", "4.001", "--ch", "2e-12"], "L 4.001 um is outside the grid"),
    (["--l", "0.15", "--ch", "abc"], "invalid float value: 'abc'"),
    (["--l", "0.15", "--ch", "-1e-12"], "hold capacitance -1e-12 F is not positive"),
    (["--l", "0.15", "--ch=-1e-12"], "hold capacitance -1e-12 F is not positive"),
    (["--l", "0.15", "--ch", "2e-12", "--device", "nfet"], "invalid choice: 'nfet'"),
])
def test_refusals(capsys, words, reason):
    code, out, err = run_cli(capsys, *NFET_WORDS, *words)
    assert code == 2
    assert out == ""
    assert len(err.splitlines()) == 1 and reason in err, err


def test_missing_table(tmp_path, monkeypatch):
    monkeypatch.setattr(tables, "BUILD", tmp_path)
    with pytest.raises(tables.TableError, match="no table"):
        nfet("tt", 0.9)


def test_unknown_kit(tmp_path, monkeypatch):
    # the equations read tables only; a bench run under a kit named nokit is refused
    kit = tmp_path / "nokit"
    kit.mkdir()
    monkeypatch.setenv("PDK_ROOT", str(kit))
    assert nfet("tt", 0.9)["ron_ohm"] > 0
    with pytest.raises(spice.SpiceError, match="kit library not found"):
        spice.run(deck_text("injection.sp", {}), tmp_path / "run", "tt", expect=["step_v"])
