"""gm/ID table figures against separate ngspice runs of the same device at biases off the grid."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from celvo import spice, tables  # noqa: E402

NFET = ("nfet_01v8", 1.0, 4.0, 1)
NFET_FINGERS = ("nfet_01v8", 2.0, 32.0, 8)
PFET = ("pfet_01v8", 1.0, 12.0, 1)

# VGS, VDS, VSB magnitudes in strong inversion, off the 20 mV VGS and 45 mV VDS grid points
BIAS = {"nfet_01v8": (0.71, 0.6, 0.0), "pfet_01v8": (1.21, 0.6, 0.2)}
DELTA_V = 0.005
FREQUENCY_HZ = 1e6
PMOS_SOURCE_V = 1.8
# Threshold criterion of the constant-current run, per square
I0_A = 100e-9
VTH_VDS_V = 0.1


def device_line(device, l_um, w_um, nf, name="m", nodes="d g s b"):
    """Instance with the diffusion of nf fingers and no nrd or nrs, as Magic extracts it."""
    finger_um = w_um / nf
    drains, sources = (nf + 1) // 2, (nf + 2) // 2
    return (f"x{name} {nodes} sky130_fd_pr__{device} L={l_um:g} W={w_um:g} nf={nf} "
            f"ad={drains * finger_um * 0.29:g} as={sources * finger_um * 0.29:g} "
            f"pd={2 * drains * (finger_um + 0.29):g} ps={2 * sources * (finger_um + 0.29):g} "
            f"sa=0 sb=0 sd=0 mult=1")


def sign(device):
    return -1 if device in tables.PMOS else 1


def node_voltages(device, vgs_v, vds_v, vsb_v):
    """Gate, drain and bulk voltages; a PMOS has its source at 1.8 V."""
    source_v = PMOS_SOURCE_V if device in tables.PMOS else 0.0
    s = sign(device)
    return source_v, source_v + s * vgs_v, source_v + s * vds_v, source_v - s * vsb_v


def simulate(folder, size, bias, control, expect, extra=()):
    device = size[0]
    source_v, gate_v, drain_v, bulk_v = node_voltages(device, *bias)
    lines = [f"gmid check of {device}",
             f"Vs s 0 {source_v:g}", f"Vg g 0 dc {gate_v:g} ac 1", f"Vd d 0 {drain_v:g}",
             f"Vb b 0 {bulk_v:g}", *extra, device_line(*size),
             ".control", *control, ".endc", ".end"]
    return spice.run("\n".join(lines), folder, "tt", expect=expect)


def drain_current(device):
    # i(Vd) is -id for an NMOS and +|id| for a PMOS
    return f"let id_a = {-sign(device)}*i(vd)"


def lookup(size, bias):
    device, l_um, w_um, nf = size
    vgs_v, vds_v, vsb_v = bias
    return tables.lookup(device, "tt", l_um, w_um, nf, vds=vds_v, vsb=vsb_v, vgs=vgs_v)


def probe(device, name):
    return f"@m.xm.msky130_fd_pr__{device}[{name}]"


# ---------------------------------------------------------------------------------------------
# Small-signal figures

@pytest.mark.parametrize("size", [NFET, PFET], ids=["nfet", "pfet"])
def test_gm_gds_against_central_differences(tmp_path, size):
    # gm = (id(VGS + 5 mV) - id(VGS - 5 mV)) / 10 mV, gds likewise on VDS
    device = size[0]
    _, gate_v, drain_v, _ = node_voltages(device, *BIAS[device])
    step_v = sign(device) * 2 * DELTA_V
    control = []
    for name, source, node_v in (("gm_fd", "vg", gate_v), ("gds_fd", "vd", drain_v)):
        start_v = node_v - step_v / 2
        control += [f"dc {source} {start_v:g} {start_v + step_v:g} {step_v:g}",
                    drain_current(device),
                    f"let {name} = (id_a[1] - id_a[0]) / {2 * DELTA_V:g}",
                    f"echo {name} = $&{name}"]
    figures = simulate(tmp_path, size, BIAS[device], control, ["gm_fd", "gds_fd"])
    table = lookup(size, BIAS[device])

    # The model's own derivatives sit about 0.5 % from the numeric ones, so 2 %
    assert table["gm_s"] == pytest.approx(figures["gm_fd"], rel=0.02, abs=0)
    assert table["gds_s"] == pytest.approx(figures["gds_fd"], rel=0.02, abs=0)


@pytest.mark.parametrize("size", [NFET, PFET], ids=["nfet", "pfet"])
def test_cgg_against_ac_gate_current(tmp_path, size):
    # cgg = |Im i(Vg)| / (2 pi f), gate driven with ac 1, every other node on a DC source
    device = size[0]
    control = [f"ac lin 1 {FREQUENCY_HZ:g} {FREQUENCY_HZ:g}",
               f"let cgg_ac = abs(imag(i(vg))) / (2 * pi * {FREQUENCY_HZ:g})",
               "echo cgg_ac = $&cgg_ac"]
    figures = simulate(tmp_path, size, BIAS[device], control, ["cgg_ac"])
    table = lookup(size, BIAS[device])

    # Interpolation alone is good to 0.1 %, so 2 %. The abs=0 of every approx here is needed
    # because its default absolute slack of 1e-12 would pass any femtofarad figure.
    assert table["cgg_f"] == pytest.approx(figures["cgg_ac"], rel=0.02, abs=0)


# ---------------------------------------------------------------------------------------------
# Noise of the one device, its source current through a 1-ohm transresistance

@pytest.fixture(scope="module")
def noise_figures(tmp_path_factory):
    device = NFET[0]
    contribution = f"onoise.m.xm.msky130_fd_pr__{device}.1overf"
    control = []
    # The trailing 1 asks for the summary, which holds the device's own 1/f share
    for tag, frequency_hz in (("low", 1.0), ("high", FREQUENCY_HZ)):
        control += [f"noise v(out) vg lin 1 {frequency_hz:g} {frequency_hz:g} 1",
                    f"let total_{tag} = onoise_spectrum^2",
                    f"echo total_{tag} = $&total_{tag}"]
    control += [f"let flicker_high = {contribution}^2", "echo flicker_high = $&flicker_high"]
    names = ["total_low", "total_high", "flicker_high"]
    folder = tmp_path_factory.mktemp("noise")
    figures = simulate(folder, NFET, BIAS[device], control, names,
                       extra=["Hout out 0 Vs 1"])
    return figures, lookup(NFET, BIAS[device])


def test_thermal_noise_against_noise_run(noise_figures):
    # sid = onoise^2 - (the device's 1/f share)^2 at 1 MHz, onoise in V/sqrt(Hz) over 1 ohm
    figures, table = noise_figures
    thermal = figures["total_high"] - figures["flicker_high"]

    # The table scales gamma, interpolated linearly on its coarse noise grid, so 10 %
    assert table["sid_a2_hz"] == pytest.approx(thermal, rel=0.10, abs=0)


def test_flicker_noise_at_1hz_against_noise_run(noise_figures):
    # sfl at 1 Hz = onoise^2 - sid, the thermal part being 1e-5 of it
    figures, table = noise_figures
    flicker = figures["total_low"] - table["sid_a2_hz"]

    # kf = sfl/gm^2 is interpolated linearly on the coarse noise grid, so 10 %
    assert table["sfl_1hz_a2_hz"] == pytest.approx(flicker, rel=0.10, abs=0)


def test_flicker_noise_slope(noise_figures):
    # onoise^2 at 1 MHz = sid + sfl_1hz / f^ef, the kit's flicker slope ef being under 1
    figures, table = noise_figures
    assert 0.5 < table["sfl_ef"] < 1.2
    expected = table["sid_a2_hz"] + table["sfl_1hz_a2_hz"] / FREQUENCY_HZ ** table["sfl_ef"]

    assert expected == pytest.approx(figures["total_high"], rel=0.10, abs=0)


# ---------------------------------------------------------------------------------------------
# Threshold

def test_vth_against_constant_current_threshold(tmp_path):
    # VGS at id = I0 W/L from a 1 mV DC sweep at VDS 0.1 V, at VSB 0 and 0.6 V
    device, l_um, w_um, _ = NFET
    current_a = I0_A * w_um / l_um
    lower_vsb_v, upper_vsb_v = 0.0, 0.6
    control = []
    for tag, vsb_v in (("lower", lower_vsb_v), ("upper", upper_vsb_v)):
        control += [f"alter vb dc = {-vsb_v:g}",
                    "dc vg 0 1.2 0.001",
                    drain_current(device),
                    f"meas dc vgs_{tag} when id_a={current_a:g}",
                    f"echo vgs_{tag} = $&vgs_{tag}"]
    figures = simulate(tmp_path, NFET, (0.0, VTH_VDS_V, 0.0), control,
                       ["vgs_lower", "vgs_upper"])
    lower = lookup(NFET, (figures["vgs_lower"], VTH_VDS_V, lower_vsb_v))["vth_v"]
    upper = lookup(NFET, (figures["vgs_upper"], VTH_VDS_V, upper_vsb_v))["vth_v"]

    # The constant-current point sits some 50 mV under BSIM4's vth, so 80 mV
    assert lower == pytest.approx(figures["vgs_lower"], abs=0.08)
    assert upper == pytest.approx(figures["vgs_upper"], abs=0.08)

    # body effect
    simulated_rise_v = figures["vgs_upper"] - figures["vgs_lower"]
    assert simulated_rise_v > 0.05
    assert upper - lower == pytest.approx(simulated_rise_v, abs=0.025)


@pytest.mark.parametrize("size", [NFET_FINGERS, PFET], ids=["nfet-nf8", "pfet"])
def test_overlaps_against_op(tmp_path, size):
    # the model's own overlap capacitances of the whole device, read from one op; the table
    # holds one finger's and the lookup multiplies by nf
    device = size[0]
    control = ["op"]
    for name in ("cgso", "cgdo"):
        control += [f"let {name}_op = {probe(device, name)}", f"echo {name}_op = $&{name}_op"]
    figures = simulate(tmp_path, size, BIAS[device], control, ["cgso_op", "cgdo_op"])
    table = lookup(size, BIAS[device])

    assert table["cgso_f"] == pytest.approx(figures["cgso_op"], rel=0.01, abs=0)
    assert table["cgdo_f"] == pytest.approx(figures["cgdo_op"], rel=0.01, abs=0)


# ---------------------------------------------------------------------------------------------
# Drain current

def test_id_of_eight_fingers_against_op(tmp_path):
    # id of the W = 32 um, nf = 8 device in one op
    device = NFET_FINGERS[0]
    bias = BIAS[device]
    figures = simulate(tmp_path, NFET_FINGERS, bias,
                       ["op", drain_current(device), "echo id_a = $&id_a"], ["id_a"])

    assert lookup(NFET_FINGERS, bias)["id_a"] == pytest.approx(figures["id_a"], rel=0.01, abs=0)


@pytest.mark.parametrize("bias", [
    # weak inversion, where id grows exponentially with VBS between the 0.15 V steps
    pytest.param((0.9, 0.6, 0.2), id="weak"),
    pytest.param(BIAS["pfet_01v8"], id="strong"),
])
def test_pfet_id_gm_against_op(tmp_path, bias):
    # |id| = i(Vd) and gm in one op, source at 1.8 V and the other nodes below it, bulk above
    device = PFET[0]
    control = ["op", drain_current(device), f"let gm_s = {probe(device, 'gm')}",
               "echo id_a = $&id_a", "echo gm_s = $&gm_s"]
    figures = simulate(tmp_path, PFET, bias, control, ["id_a", "gm_s"])
    table = lookup(PFET, bias)

    assert figures["id_a"] > 0
    assert table["id_a"] == pytest.approx(figures["id_a"], rel=0.01, abs=0)
    assert table["gm_s"] == pytest.approx(figures["gm_s"], rel=0.01, abs=0)


# ---------------------------------------------------------------------------------------------
# Lengths and finger widths between grid points (review case R5-2)

# (device, L, W, nf): a length between grid lengths at a grid finger width, and a finger width
# between grid widths at a grid length, of each device type
OFF_GRID = [
    ("nfet_01v8", 0.35, 1.0, 1), ("nfet_01v8", 1.0, 6.5, 2), ("nfet_01v8", 0.7, 3.5, 1),
    ("pfet_01v8", 0.17, 3.0, 1), ("pfet_01v8", 1.5, 9.0, 1), ("pfet_01v8", 0.35, 32.0, 8),
    ("nfet_01v8_lvt", 0.8, 5.0, 1), ("nfet_01v8_lvt", 1.0, 12.0, 2),
    ("pfet_01v8_lvt", 0.42, 3.0, 1), ("pfet_01v8_lvt", 0.5, 4.0, 1),
]
# VGS, VDS, VSB magnitudes: saturation about 0.2 V over the threshold, and triode
OFF_GRID_BIAS = {
    "saturation": {"nfet_01v8": (0.85, 0.9, 0.0), "pfet_01v8": (1.2, 0.9, 0.0),
                   "nfet_01v8_lvt": (0.62, 0.9, 0.0), "pfet_01v8_lvt": (0.75, 0.9, 0.0)},
    "triode": {"nfet_01v8": (1.3, 0.1, 0.3), "pfet_01v8": (1.5, 0.1, 0.0),
               "nfet_01v8_lvt": (1.2, 0.1, 0.0), "pfet_01v8_lvt": (1.5, 0.1, 0.0)},
}
OFF_GRID_REL = 0.03


def off_grid_deck(device, region, cases=None):
    vgs_v, vds_v, vsb_v = OFF_GRID_BIAS[region][device]
    source_v, gate_v, drain_v, bulk_v = node_voltages(device, vgs_v, vds_v, vsb_v)
    lines = [f"off-grid sizes of {device}, {region}", f"Vs s 0 {source_v:g}",
             f"Vg g 0 {gate_v:g}", f"Vb b 0 {bulk_v:g}"]
    control = ["op"]
    for k, (name, l_um, w_um, nf) in enumerate(cases or OFF_GRID):
        if name != device:
            continue
        lines += [f"Vd{k} d{k} 0 {drain_v:g}",
                  device_line(device, l_um, w_um, nf, f"m{k}", f"d{k} g s b")]
        control += [f"let id{k} = {-sign(device)}*i(vd{k})", f"echo id{k} = $&id{k}",
                    f"let gm{k} = @m.xm{k}.msky130_fd_pr__{device}[gm]", f"echo gm{k} = $&gm{k}"]
    return "\n".join(lines + [".control", *control, ".endc", ".end"])


@pytest.mark.parametrize("corner", list(spice.CORNERS))
@pytest.mark.parametrize("region", list(OFF_GRID_BIAS))
@pytest.mark.parametrize("device", list(tables.BASE_GRID))
def test_off_grid_sizes_against_op(tmp_path, device, region, corner):
    # the extracted instance at each size in one op, against the lookup blended from the grid
    figures = spice.run(off_grid_deck(device, region), tmp_path, corner)
    vgs_v, vds_v, vsb_v = OFF_GRID_BIAS[region][device]
    misses, checked = [], 0
    g = tables.grid()[device]
    for k, (name, l_um, w_um, nf) in enumerate(OFF_GRID):
        if name != device:
            continue
        assert not tables.on_grid(g["points"], l_um, w_um / nf), "a case sits on the grid"
        table = tables.lookup(device, corner, l_um, w_um, nf, vds=vds_v, vsb=vsb_v, vgs=vgs_v)
        for quantity, key in (("id_a", "id"), ("gm_s", "gm")):
            simulated = figures[f"{key}{k}"]
            error = table[quantity] / simulated - 1
            checked += 1
            print(f"{corner} {device} L {l_um:g} W {w_um:g} nf {nf} {region} {quantity}: lookup "
                  f"{table[quantity]:.5g}, op {simulated:.5g} ({100 * error:+.2f} %)")
            if abs(error) > OFF_GRID_REL:
                misses.append(f"L {l_um:g} W {w_um:g} nf {nf} {quantity} {100 * error:+.2f} %")
    assert checked >= 4
    assert misses == [], "; ".join(misses)


# Listed misses: sizes and biases where the study of doc/gmid.md finds the blend more than 3 %
# off in strong inversion, each against a direct run. They are kept as expected failures until
# the grid holds more points there.
# (corner, device, L, W, (VGS, VDS, VSB) magnitudes)
BLEND_MISSES = [
    ("ff_cold", "pfet_01v8", 0.17, 3.0, (1.02, 1.35, 0.6)),
    ("ff_cold", "nfet_01v8", 0.15, 3.5, (0.96, 0.63, 0.9)),
    ("ss_hot", "nfet_01v8", 0.235, 1.0, (0.96, 0.36, 0.9)),
]


@pytest.mark.xfail(strict=True, reason=(
    "the threshold moves by up to 0.12 V between neighbouring short lengths and its blend is "
    "some mV off, which 0.1 V over the threshold is 6 to 17 % of the current (doc/gmid.md)"))
@pytest.mark.parametrize("corner, device, l_um, w_um, bias", BLEND_MISSES,
                         ids=[f"{c}-{d}-{l:g}-{w:g}" for c, d, l, w, _ in BLEND_MISSES])
def test_blend_near_threshold_at_short_lengths(tmp_path, corner, device, l_um, w_um, bias):
    vgs_v, vds_v, vsb_v = bias
    source_v, gate_v, drain_v, bulk_v = node_voltages(device, vgs_v, vds_v, vsb_v)
    deck = "\n".join([f"blend miss of {device}", f"Vs s 0 {source_v:g}", f"Vg g 0 {gate_v:g}",
                      f"Vb b 0 {bulk_v:g}", f"Vd d 0 {drain_v:g}",
                      device_line(device, l_um, w_um, 1), ".control", "op",
                      drain_current(device), "echo id_a = $&id_a", ".endc", ".end"])
    simulated = spice.run(deck, tmp_path, corner, expect=["id_a"])["id_a"]
    table = tables.lookup(device, corner, l_um, w_um, 1, vds=vds_v, vsb=vsb_v, vgs=vgs_v)
    print(f"{corner} {device} L {l_um:g} W {w_um:g}: lookup {table['id_a']:.5g}, op "
          f"{simulated:.5g} ({100 * (table['id_a'] / simulated - 1):+.2f} %)")

    assert table["id_a"] == pytest.approx(simulated, rel=OFF_GRID_REL, abs=0)
