"""The datasheet tables of celvo.report on committed logs and values files."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from celvo.report import (ReportError, main, markdown, read_log, read_runs, read_values,  # noqa: E402
                          read_wiring, wiring_markdown)

CASES = ROOT / "tests" / "cases" / "report"


def test_values_table_keeps_the_corner_order():
    table, units, corners = read_values(CASES / "values_good.csv")
    assert corners == ["tt", "ss_cold"]
    assert table["gain_db"] == {"tt": 75.82181, "ss_cold": 75.99702}
    assert units == {"gain_db": "dB", "pm_deg": "deg"}
    text = markdown(table, corners, units)
    assert "| gain_db | dB | 75.82 | 76.00 |" in text
    assert "| pm_deg | deg | 64.25 | 62.35 |" in text


def test_the_same_figure_at_two_print_precisions_is_one_value():
    table, _, _ = read_values(CASES / "values_within_print.csv")
    assert table["gain_db"]["tt"] == 100.0


@pytest.mark.parametrize("case", ["values_past_print.csv", "values_unequal.csv",
                                  "values_unequal_reversed.csv"])
def test_two_different_values_for_one_corner_fail(case):
    with pytest.raises(ReportError, match="printed twice"):
        read_values(CASES / case)


@pytest.mark.parametrize("case, reason", [
    ("values_mixed_netlist.csv", "more than one kind of netlist"),
    ("values_garbled.csv", "not a number"),
    ("values_no_header.csv", "header"),
    ("values_short_line.csv", "number of fields"),
    ("values_absent.csv", "missing"),
])
def test_bad_values_files_fail(case, reason):
    with pytest.raises(ReportError, match=reason):
        read_values(CASES / case)


def test_a_row_missing_at_a_corner_fails():
    table, units, corners = read_values(CASES / "values_missing_corner.csv")
    with pytest.raises(ReportError, match="pm_deg: no value at ss_cold"):
        markdown(table, corners, units)


def test_runs_read_only_the_echoed_figures():
    table = read_runs(CASES / "runs", ["tt", "ss_hot"])
    assert table == {"gbw_mhz": {"tt": 79.073, "ss_hot": 66.489},
                     "pm_deg": {"tt": 67.895, "ss_hot": 68.652}}


def test_a_failed_measure_fails_the_log():
    with pytest.raises(ReportError, match="run.log:4: '' is not a number"):
        read_runs(CASES / "runs_failed", ["tt"])


def test_a_missing_corner_log_fails():
    with pytest.raises(ReportError, match="missing"):
        read_runs(CASES / "runs", ["tt", "ff_cold"])


def test_a_log_without_figures_fails():
    with pytest.raises(ReportError, match="no 'name = value' line"):
        read_log("Doing analysis at TEMP = 27\n")


def test_command_exit_codes(capsys):
    assert main(["values", str(CASES / "values_good.csv")]) == 0
    assert main(["values", str(CASES / "values_garbled.csv")]) == 1
    assert "not a number" in capsys.readouterr().err
    assert main(["tables"]) == 2


@pytest.mark.parametrize("first, second", [(1.0, 1.0 + 1.00005e-4), (1.0 + 1.00005e-4, 1.0)])
def test_tolerance_scales_with_the_larger_value(first, second):
    # the difference is within 1e-4 of the larger value and past 1e-4 of the smaller one
    log = f"gain_db = {first!r}\ngain_db = {second!r}\n"
    assert read_log(log)["gain_db"] == first


@pytest.mark.parametrize("first, second", [(1.0, 1.0 + 1.0002e-4), (1.0 + 1.0002e-4, 1.0)])
def test_just_past_the_tolerance_of_the_larger_value_fails(first, second):
    with pytest.raises(ReportError, match="printed twice with different values"):
        read_log(f"gain_db = {first!r}\ngain_db = {second!r}\n")


def test_rows_over_samples_get_a_table_of_their_own():
    samples = {}
    table, units, corners = read_values(CASES / "values_samples.csv", samples)
    assert corners == ["tt", "ss_hot"] and list(table) == ["ratio_error_p"]
    # printed high first in the file, the low end comes first
    assert samples == {"ratio_mismatch_p": ("tt", "3sigma", "40", [-0.2517, 0.0652])}


def test_rows_over_samples_are_refused_where_not_asked_for():
    with pytest.raises(ReportError, match="row over mismatch samples"):
        read_values(CASES / "values_samples.csv")


@pytest.mark.parametrize("case, reason", [
    ("values_samples_three.csv", "more than one pair"),
    ("values_samples_one.csv", "has one sample value"),
])
def test_bad_sample_rows_fail(case, reason):
    with pytest.raises(ReportError, match=reason):
        read_values(CASES / case, {})


def test_values_command_prints_both_tables(capsys):
    assert main(["values", str(CASES / "values_samples.csv")]) == 0
    text = capsys.readouterr().out
    assert "| ratio_error_p | % | -0.09150 | -0.08040 |" in text
    assert "| ratio_mismatch_p | % | tt | 3sigma | 40 | -0.2517 | 0.06520 |" in text


# ---------------------------------------------------------------------------------------------
# Wiring capacitance of an extracted netlist

@pytest.mark.parametrize("case", ["wiring_good.spice", "wiring_reversed.spice"])
def test_wiring_sums_each_net_and_ranks_its_neighbours(case):
    caps = read_wiring((CASES / case).read_text(), case)
    assert sum(caps["x1"].values()) == pytest.approx(7.5e-15, rel=1e-12, abs=0)
    assert sum(caps["x2"].values()) == pytest.approx(4e-15, rel=1e-12, abs=0)
    assert caps["x2"]["x1"] == caps["x1"]["x2"] == 1e-15
    text = wiring_markdown(caps, ["x1", "x2"])
    assert "| x1 | 7.50 | VDD 4.00, VSS 2.50, x2 1.00 |" in text
    assert "| x2 | 4.00 | VDD 3.00, x1 1.00 |" in text


def test_wiring_keeps_only_the_largest_neighbours():
    caps = read_wiring((CASES / "wiring_good.spice").read_text())
    assert "| x1 | 7.50 | VDD 4.00, VSS 2.50 |" in wiring_markdown(caps, ["x1"], neighbours=2)


@pytest.mark.parametrize("case, reason", [
    ("wiring_garbled.spice", "unreadable wiring capacitor"),
    ("wiring_not_number.spice", "not a number"),
    ("wiring_negative.spice", "not a capacitor between two nets"),
    ("wiring_none.spice", "no Cw wiring capacitor"),
])
def test_bad_wiring_is_refused(case, reason):
    with pytest.raises(ReportError, match=reason):
        read_wiring((CASES / case).read_text(), case)


def test_a_net_without_wiring_is_refused():
    caps = read_wiring((CASES / "wiring_good.spice").read_text())
    with pytest.raises(ReportError, match="net y1 has no wiring"):
        wiring_markdown(caps, ["x1", "y1"])


def test_wiring_command_fails_on_a_missing_netlist(tmp_path, capsys):
    assert main(["wiring", str(tmp_path / "none.spice"), "x1"]) == 1
    assert "no such netlist" in capsys.readouterr().err
