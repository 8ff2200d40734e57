"""Tests of the crossings report."""

from pathlib import Path

import pytest

from danvera import crossings

CASES = Path(__file__).parent / "cases"


def test_figures_by_corner():
    table = crossings.read_values(CASES / "crossings" / "spec" / "values.csv")
    text = crossings.figures_table(table, ["ss_lowrc_cold", "ff_highrc_cold"])
    assert "| dead_time | ps | 31.5 | -2.25 |" in text
    assert "| pout63 | dBm | 11.2 | none |" in text


def test_corner_order_follows_argument():
    table = crossings.read_values(CASES / "crossings" / "spec" / "values.csv")
    text = crossings.figures_table(table, ["ff_highrc_cold", "ss_lowrc_cold"])
    assert "| dead_time | ps | -2.25 | 31.5 |" in text


def test_report_carries_status_and_command():
    text = crossings.report(CASES / "crossings", ["ss_lowrc_cold"], "signoff sim x")
    assert "met on the schematic" in text
    assert "`signoff sim x`" in text
    assert "(signoff's netlist labels:\nschematic)" in text


def test_garbled_values_fail():
    with pytest.raises(crossings.ReportError):
        crossings.read_values(CASES / "crossings_garbled" / "spec" / "values.csv")


def test_missing_run_fails(tmp_path):
    assert crossings.main([str(tmp_path), "tt", "x", "--out", str(tmp_path / "out.md")]) == 1
    assert not (tmp_path / "out.md").exists()
