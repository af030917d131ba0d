"""gm/ID tables: the committed excerpt, the ota's devices against lookups, and every refusal."""
import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from celvo import cli, spice, tables  # noqa: E402
from celvo.schematic import read_subckt  # noqa: E402

CASES = ROOT / "tests" / "cases"
EXCERPT = CASES / "gmid_excerpt.csv"
SIZING = json.loads((ROOT / "designs" / "scia" / "sizing.json").read_text())["ota"]["devices"]


def need_tables():
    missing = [f"{c}/{d}" for c in spice.CORNERS for d in tables.BASE_GRID
               if not (tables.BUILD / c / f"{d}.npz").is_file()]
    if missing:
        pytest.fail(f"gm/ID tables not built ({', '.join(missing)}): run make tables")


# ---------------------------------------------------------------------------------------------
# Excerpt

def test_every_build_matches_the_committed_excerpt():
    need_tables()
    diffs = tables.compare_excerpt(EXCERPT.read_text(), tables.excerpt_text())
    assert diffs == [], "\n".join(diffs[:20])


def _one_value_changed(factor):
    lines = EXCERPT.read_text().splitlines()
    fields = lines[2].split(",")
    fields[8] = repr(float(fields[8]) * factor)
    return "\n".join(lines[:2] + [",".join(fields)] + lines[3:]) + "\n"


def test_excerpt_compare_limit_in_both_directions():
    committed = EXCERPT.read_text()
    rel = tables.EXCERPT_REL
    for factor in (1 + 0.9 * rel, 1 - 0.9 * rel):
        assert tables.compare_excerpt(committed, _one_value_changed(factor)) == []
        assert tables.compare_excerpt(_one_value_changed(factor), committed) == []
    for factor in (1 + 1.1 * rel, 1 - 1.1 * rel):
        assert len(tables.compare_excerpt(committed, _one_value_changed(factor))) == 1
        assert len(tables.compare_excerpt(_one_value_changed(factor), committed)) == 1


def test_excerpt_compare_refuses_missing_and_garbled_rows():
    committed = EXCERPT.read_text()
    lines = committed.splitlines()
    dropped = "\n".join(lines[:2] + lines[3:]) + "\n"
    assert any("only in the committed" in d for d in tables.compare_excerpt(committed, dropped))
    assert any("only in the built" in d for d in tables.compare_excerpt(dropped, committed))
    garbled = committed.replace(lines[2], lines[2].rsplit(",", 1)[0] + ",abc")
    with pytest.raises(tables.TableError, match="not a number"):
        tables.compare_excerpt(committed, garbled)
    with pytest.raises(tables.TableError, match="no rows"):
        tables.compare_excerpt(committed, "# empty\n")


# ---------------------------------------------------------------------------------------------
# The ota's devices at their operating point

OTA_PINS = "vdd vss ibias inp inn outp outn vcmfb".split()


def terminal_deck(netlist):
    """ota_op.sp with the voltage of every ota net echoed after its first op."""
    ports, devices = read_subckt(netlist.read_text(), "ota")
    nets = {n for dev in devices.values() for n in dev.nodes}
    outside = dict(zip([p.lower() for p in ports], OTA_PINS))
    probes = {n: outside.get(n.lower(), f"xdut.{n.lower()}") for n in nets}
    echo = "".join(f"let v_{n.lower()} = v({probe})\necho v_{n.lower()} = $&v_{n.lower()}\n"
                   for n, probe in sorted(probes.items()))
    deck = (ROOT / "designs" / "scia" / "explore" / "ota_op.sp").read_text()
    return deck.replace("\nop\n", "\nop\n" + echo, 1), devices


@pytest.mark.parametrize("corner_name", ["tt", "ss_hot"])
def test_ota_devices_agree_with_lookup(tmp_path, ota_netlist_extracted, corner_name):
    # Terminal voltages of each device in the ota_ac circuit at balance, the devices without the
    # schematic's nrd and nrs as the tables sweep them.
    need_tables()
    netlist = ota_netlist_extracted
    deck, devices = terminal_deck(netlist)
    op = spice.run(deck, tmp_path, corner_name, includes=[netlist])
    misses = []
    for name, dev in SIZING.items():
        tag = name.lower()
        d, g, s, b = (op[f"v_{n.lower()}"] for n in devices[name].nodes)
        sign = -1 if dev["type"] in tables.PMOS else 1
        figures = tables.lookup(dev["type"], corner_name, dev["l_um"], dev["w_um"], dev["nf"],
                                vds=sign * (d - s), vsb=sign * (s - b), vgs=sign * (g - s))
        for quantity, key in (("id_a", "id_ua"), ("gm_s", "gm_us")):
            simulated = op[f"{tag}_{key}"] * 1e-6
            error = figures[quantity] / simulated - 1
            print(f"{corner_name} {name} {quantity}: lookup {figures[quantity]:.5g}, ngspice "
                  f"{simulated:.5g} ({100 * error:+.2f} %)")
            if abs(error) > 0.03:
                misses.append(f"{name} {quantity}: lookup {figures[quantity]:.4g}, "
                              f"ngspice {simulated:.4g} ({100 * error:+.2f} %)")
    assert misses == [], "\n".join(misses)


def test_sizing_points_are_grid_points():
    g = tables.grid()
    for name, dev in SIZING.items():
        assert tables.on_grid(g[dev["type"]]["points"], dev["l_um"], dev["w_um"] / dev["nf"]), name


def test_base_grid_holds_the_model_bin_edges():
    # the models bend at their bin edges, so a blend never reaches across one
    edges_l = {"nfet_01v8": [0.15, 0.18, 0.25, 0.5, 1.0, 2.0, 4.0],
               "pfet_01v8": [0.15, 0.18, 0.25, 0.5, 1.0, 2.0, 4.0],
               "nfet_01v8_lvt": [0.5, 1.0, 2.0], "pfet_01v8_lvt": [0.5, 1.0]}
    edges_w = [1.0, 3.0, 5.0, 7.0]
    for device, spec in tables.BASE_GRID.items():
        assert set(edges_l[device]) <= set(spec["l_um"]), device
        inside = [w for w in edges_w if spec["wf_um"][0] <= w <= spec["wf_um"][-1]]
        assert set(inside) <= set(spec["wf_um"]), device


# ---------------------------------------------------------------------------------------------
# Lookups: the gm/ID root and the refusals

def lookup_cli(capsys, *words):
    rc = cli.main(["lookup", *words])
    out, err = capsys.readouterr()
    return rc, out, err


def test_lookup_by_gm_id_finds_the_strong_inversion_root(capsys):
    need_tables()
    rc, out, err = lookup_cli(capsys, "nfet_01v8", "tt", "--l", "1", "--w", "4", "--gm-id", "10",
                              "--vds", "0.9", "--vsb", "0")
    assert rc == 0, err
    figures = spice.parse_figures(out)
    assert figures["gm_id"] == pytest.approx(10, rel=1e-4)
    # the peak lies below this VGS, so a root on the weak side would have less current
    table = tables.Table("nfet_01v8", "tt")
    peak_vgs = tables.VGS[np.nanargmax([table.gm_id_ratio(1, 4, 0, 0.9, v) for v in tables.VGS])]
    assert figures["vgs_v"] > peak_vgs


def test_gm_id_root_of_a_curve_with_three_crossings():
    # pfet_01v8 at L 0.15 um falls, rises and falls again in weak inversion at tt
    need_tables()
    table = tables.Table("pfet_01v8", "tt")
    curve = np.array([table.gm_id_ratio(0.15, 2.5, 0, 0.9, v) for v in tables.VGS])
    falls = np.flatnonzero((curve[:-1] >= 14.5) & (curve[1:] < 14.5))
    assert len(falls) >= 2, "the case no longer has several crossings"
    vgs = table.vgs_for_gm_id(0.15, 2.5, 14.5, 0.9, 0)
    assert vgs > tables.VGS[falls[-1]] and vgs > tables.VGS[falls[0] + 1]
    assert table.gm_id_ratio(0.15, 2.5, 0, 0.9, vgs) == pytest.approx(14.5, rel=1e-6)


@pytest.mark.parametrize("words, reason", [
    (["nfet_01v8", "tt", "--l", "0.1499", "--w", "4", "--vgs", "0.8"], "L 0.1499 um is outside"),
    (["nfet_01v8", "tt", "--l", "4.001", "--w", "4", "--vgs", "0.8"], "L 4.001 um is outside"),
    (["nfet_01v8", "tt", "--l", "1", "--w", "0.999", "--vgs", "0.8"], "finger width 0.999 um is outside"),
    (["nfet_01v8", "tt", "--l", "1", "--w", "4.001", "--vgs", "0.8"], "finger width 4.001 um is outside"),
    (["nfet_01v8", "tt", "--l", "1", "--w", "12.01", "--nf", "3", "--vgs", "0.8"], "finger width 4.00333 um"),
    (["nfet_01v8_lvt", "tt", "--l", "0.3499", "--w", "5", "--vgs", "0.8"], "L 0.3499 um is outside"),
    (["nfet_01v8_lvt", "tt", "--l", "2.001", "--w", "5", "--vgs", "0.8"], "L 2.001 um is outside"),
    (["pfet_01v8", "tt", "--l", "0.3", "--w", "2.5", "--vgs", "0.8"], "finger width 2.5 um is outside"),
    (["pfet_01v8", "tt", "--l", "1", "--w", "12.01", "--vgs", "0.8"], "finger width 12.01 um is outside"),
    (["nfet_01v8", "tt", "--l", "1", "--w", "4", "--vgs", "1.99"], "VGS 1.99 V is outside"),
    (["nfet_01v8", "tt", "--l", "1", "--w", "4", "--vgs", "-0.01"], "VGS -0.01 V is outside"),
    (["nfet_01v8", "tt", "--l", "1", "--w", "4", "--gm-id", "60"], "above the peak"),
    (["nfet_01v8", "tt", "--l", "1", "--w", "4", "--gm-id", "0.5"], "below the grid's lowest"),
    (["nokit_fet", "tt", "--l", "1", "--w", "4", "--vgs", "0.8"], "unknown device"),
    (["nfet_01v8", "ss_cold", "--l", "1", "--w", "4", "--vgs", "0.8"], "unknown corner"),
    (["nfet_01v8", "tt", "--l", "1", "--w", "4", "--nf", "0", "--vgs", "0.8"], "positive whole"),
])
def test_lookup_refusals(capsys, words, reason):
    need_tables()
    rc, out, err = lookup_cli(capsys, *words, "--vds", "0.9", "--vsb", "0")
    assert rc == 2
    assert out == ""
    assert reason in err and len(err.strip().splitlines()) == 1, err


@pytest.mark.parametrize("bias, reason", [(["--vds", "1.99", "--vsb", "0"], "VDS 1.99 V"),
                                          (["--vds", "0.9", "--vsb", "1.36"], "VSB 1.36 V")])
def test_lookup_refuses_bias_past_the_grid(capsys, bias, reason):
    need_tables()
    rc, out, err = lookup_cli(capsys, "nfet_01v8", "tt", "--l", "1", "--w", "4", "--vgs", "0.8",
                              *bias)
    assert (rc, out) == (2, "") and reason in err


def test_lookup_at_the_grid_edges_is_allowed(capsys):
    need_tables()
    rc, out, err = lookup_cli(capsys, "nfet_01v8", "tt", "--l", "1", "--w", "4", "--vgs", "1.98",
                              "--vds", "1.98", "--vsb", "1.35")
    assert rc == 0, err


@pytest.mark.parametrize("l_um, w_um", [(0.15, 1.0), (4.0, 4.0), (0.15, 4.0), (4.0, 1.0),
                                        (0.1500001, 1.0), (3.9999, 3.9999)])
def test_lookup_at_and_just_inside_the_size_ends(capsys, l_um, w_um):
    need_tables()
    rc, out, err = lookup_cli(capsys, "nfet_01v8", "tt", "--l", str(l_um), "--w", str(w_um),
                              "--vgs", "0.9", "--vds", "0.9", "--vsb", "0")
    assert rc == 0, err
    assert spice.parse_figures(out)["id_a"] > 0


def test_lookup_refuses_a_missing_or_garbled_table(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(tables, "BUILD", tmp_path)
    words = ["nfet_01v8", "tt", "--l", "1", "--w", "4", "--vgs", "0.8", "--vds", "0.9",
             "--vsb", "0"]
    rc, out, err = lookup_cli(capsys, *words)
    assert (rc, out) == (2, "") and "no table" in err
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / "nfet_01v8.npz").write_bytes(b"PK\x03\x04 not a table")
    rc, out, err = lookup_cli(capsys, *words)
    assert (rc, out) == (2, "") and "garbled table" in err


def test_lookup_refuses_a_table_of_another_grid(tmp_path, monkeypatch, capsys):
    need_tables()
    with np.load(tables.BUILD / "tt" / "nfet_01v8.npz") as data:
        content = {k: data[k] for k in data.files}
    content["gm"] = content["gm"][:, :, :, :50]
    (tmp_path / "tt").mkdir()
    np.savez(tmp_path / "tt" / "nfet_01v8.npz", **content)
    monkeypatch.setattr(tables, "BUILD", tmp_path)
    rc, out, err = lookup_cli(capsys, "nfet_01v8", "tt", "--l", "1", "--w", "4", "--vgs", "0.8",
                              "--vds", "0.9", "--vsb", "0")
    assert (rc, out) == (2, "") and "gm has shape" in err


# ---------------------------------------------------------------------------------------------
# The runner

def test_runner_reads_figures_and_refuses_failed_measures(tmp_path):
    deck = "runner case\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nlet i_ma = -i(v1)*1e3\n" \
           "echo i_ma = $&i_ma\n.endc\n.end\n"
    assert spice.run(deck, tmp_path / "good", "tt", expect=["i_ma"]) == {"i_ma": 1.0}
    with pytest.raises(spice.SpiceError, match="no value for j_ma"):
        spice.run(deck, tmp_path / "expect", "tt", expect=["j_ma"])
    broken = deck.replace("echo i_ma = $&i_ma", "meas op nothing find v(b) at=1\necho i_ma = $&nothing")
    with pytest.raises(spice.SpiceError):
        spice.run(broken, tmp_path / "broken", "tt")


def test_runner_refuses_an_unknown_corner_and_a_missing_kit(tmp_path, monkeypatch):
    with pytest.raises(spice.SpiceError, match="unknown corner 'nokit_corner'"):
        spice.run("x\n.end\n", tmp_path, "nokit_corner")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(spice.SpiceError, match="kit library not found"):
        spice.run("x\n.end\n", tmp_path, "tt")
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(spice.SpiceError, match="PDK_ROOT is not set"):
        spice.run("x\n.end\n", tmp_path, "tt")


def test_figure_lines_without_a_number_fail():
    assert spice.parse_figures("a_v = 1.5\nnoise       =  2\n") == {"a_v": 1.5}
    with pytest.raises(spice.SpiceError, match="gbw_mhz has no number"):
        spice.parse_figures("gbw_mhz =\n")
    with pytest.raises(spice.SpiceError, match="not finite"):
        spice.parse_figures("gbw_mhz = nan\n")


def test_tables_refuse_a_sizing_device_without_a_table(tmp_path):
    sizing = {"ota": {"devices": {"M1": {"type": "nfet_g5v0d10v5", "w_um": 4, "l_um": 1, "nf": 1}}}}
    (tmp_path / "sizing.json").write_text(json.dumps(sizing))
    with pytest.raises(tables.TableError, match="has no table"):
        tables.grid(tmp_path / "sizing.json")


def test_tables_command_refuses_unknown_names(capsys):
    assert cli.main(["tables", "--device", "nokit_fet"]) == 2
    assert "unknown device" in capsys.readouterr().err
    assert cli.main(["tables", "--corner", "nokit"]) == 2
    assert "unknown corner" in capsys.readouterr().err


# ---------------------------------------------------------------------------------------------
# VGS for a current

# (device, corner, L, W, nf, VDS, VSB): one swept device (the ota's M1), one blended between
# four grid devices, and a PMOS diode blended the same way
SOLVE_CASES = [("nfet_01v8_lvt", "tt", 0.5, 40.0, 8, 0.9, 0.2),
               ("nfet_01v8", "ss_hot", 0.7, 13.0, 4, 0.63, 0.2),
               ("pfet_01v8", "ff_cold", 3.0, 50.0, 9, 0.63, 0.0)]


@pytest.mark.parametrize("diode", [False, True], ids=["fixed-vds", "diode"])
@pytest.mark.parametrize("case", SOLVE_CASES, ids=["swept", "blended", "pmos-blended"])
def test_current_curve_is_the_lookups_current(case, diode):
    need_tables()
    device, corner, l_um, w_um, nf, vds_v, vsb_v = case
    table = tables.Table(device, corner)
    vgs_v = np.array([0.13, 0.41, 0.77, 1.2, 1.97, 1.98])
    curve = table.current_curve(l_um, w_um, nf, vds_v, vsb_v, diode)(vgs_v)
    one_by_one = [table.current(l_um, w_um, nf, v if diode else vds_v, vsb_v, v) for v in vgs_v]
    assert curve == pytest.approx(one_by_one, rel=1e-12, abs=0)


@pytest.mark.parametrize("id_a", [2e-7, 2e-5, 4e-4])
@pytest.mark.parametrize("diode", [False, True], ids=["fixed-vds", "diode"])
@pytest.mark.parametrize("case", SOLVE_CASES, ids=["swept", "blended", "pmos-blended"])
def test_vgs_for_current_against_brentq(case, diode, id_a):
    # the root that brentq finds on the scalar look-up, weak inversion to strong
    from scipy.optimize import brentq
    need_tables()
    device, corner, l_um, w_um, nf, vds_v, vsb_v = case
    table = tables.Table(device, corner)
    vgs_v = table.vgs_for_current(l_um, w_um, nf, id_a, vds_v, vsb_v, diode)
    reference = brentq(lambda v: table.current(l_um, w_um, nf, v if diode else vds_v, vsb_v, v)
                       - id_a, 0.0, float(tables.VGS[-1]), xtol=1e-13)
    assert vgs_v == pytest.approx(reference, rel=0, abs=1e-10)


@pytest.mark.parametrize("diode", [False, True], ids=["fixed-vds", "diode"])
def test_vgs_for_current_at_the_top_of_the_grid(diode):
    # just under the current at the grid's top VGS is found, just over it is refused
    need_tables()
    table = tables.Table("nfet_01v8", "tt")
    top_v = float(tables.VGS[-1])
    top_a = table.current(1.0, 4.0, 1, top_v if diode else 0.9, 0.0, top_v)
    assert table.vgs_for_current(1.0, 4.0, 1, top_a * (1 - 1e-6), 0.9, 0.0, diode) < top_v
    with pytest.raises(tables.TableError, match="cannot carry"):
        table.vgs_for_current(1.0, 4.0, 1, top_a * (1 + 1e-6), 0.9, 0.0, diode)


@pytest.mark.parametrize("id_a", [0.0, -1e-6])
def test_vgs_for_current_refuses_no_current(id_a):
    need_tables()
    table = tables.Table("nfet_01v8", "tt")
    with pytest.raises(tables.TableError, match="at every VGS"):
        table.vgs_for_current(1.0, 4.0, 1, id_a, 0.9, 0.0)


def test_vgs_for_current_out_of_steps(monkeypatch):
    need_tables()
    monkeypatch.setattr(tables, "ROOT_STEPS", 1)
    table = tables.Table("nfet_01v8", "tt")
    with pytest.raises(tables.TableError, match="within 1 steps"):
        table.vgs_for_current(1.0, 4.0, 1, 2e-5, 0.9, 0.0)
