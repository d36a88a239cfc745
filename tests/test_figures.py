# ============================================================================
# test_figures.py  --  printed figures read back
# ============================================================================
from pathlib import Path

import pytest

from ilot import figures

CASES = Path(__file__).parent / "cases"


def test_reads_figures_and_later_line_wins():
    found = figures.read(CASES / "figures_run.log")
    assert found["f_ghz_400"] == pytest.approx(0.80846)
    assert found["kvco_ghz_per_v"] == pytest.approx(1.3583)
    assert found["f_ghz_350"] == pytest.approx(0.75)


def test_measure_lines_are_passed_over():
    found = figures.read(CASES / "figures_run.log")
    assert "t1" not in found


def test_need_keeps_order():
    assert figures.need({"a": 1.0, "b": 2.0}, ["b", "a"]) == [2.0, 1.0]


def test_need_missing_fails():
    with pytest.raises(figures.FigureError, match="spo_trimmed_ui"):
        figures.need({"a": 1.0}, ["spo_trimmed_ui"])


def test_garbled_value_fails():
    with pytest.raises(figures.FigureError, match="not a number"):
        figures.parse("bw_mhz = 7.5MHz\n")


def test_no_figure_fails():
    with pytest.raises(figures.FigureError):
        figures.parse("ngspice done\n")


def test_missing_log_fails(tmp_path):
    with pytest.raises(figures.FigureError):
        figures.read(tmp_path / "run.log")


def test_columns_in_asked_order():
    charge, theta = figures.read_columns(CASES / "figures_charges.csv", ["charge_fc", "theta_ui"])
    assert theta == pytest.approx([0.27347, 0.26379, 0.25411])
    assert charge[2] == pytest.approx(-12.0)


def test_missing_column_fails():
    with pytest.raises(figures.FigureError, match="wrap_ui"):
        figures.read_columns(CASES / "figures_charges.csv", ["wrap_ui"])


def test_short_row_fails(tmp_path):
    table = tmp_path / "q.csv"
    table.write_text("theta_ui,charge_fc\n0.5\n")
    with pytest.raises(figures.FigureError, match="cells"):
        figures.read_columns(table, ["theta_ui"])


def test_garbled_cell_fails(tmp_path):
    table = tmp_path / "q.csv"
    table.write_text("theta_ui,charge_fc\n0.5,nope\n")
    with pytest.raises(figures.FigureError, match="not a number"):
        figures.read_columns(table, ["charge_fc"])


def test_header_alone_fails(tmp_path):
    table = tmp_path / "q.csv"
    table.write_text("theta_ui,charge_fc\n")
    with pytest.raises(figures.FigureError, match="no rows"):
        figures.read_columns(table, ["theta_ui"])


def test_need_non_finite_fails():
    with pytest.raises(figures.FigureError, match="not finite"):
        figures.need(figures.parse("gain = nan\n"), ["gain"])
