# ---------------------------------------------------------------------------------------------
# test_datasheet_table.py: tests of benches/datasheet_table.py
# ---------------------------------------------------------------------------------------------
"""Tests of benches/datasheet_table.py on made-up rows (tests/cases/ds_*)."""
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import datasheet_table as dt  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    monkeypatch.chdir(ROOT)


def test_known_table():
    rows = dt.rows_of(os.path.join("tests", "cases", "ds_config.toml"))
    assert [n for n, _ in rows] == ["gain", "power", "offset"]   # the include comes first
    lines = dt.table(rows, dt.read_values(os.path.join(CASES, "ds_values.csv")))
    assert lines[2] == "| gain | Trimmed gain | 4.9..5.1 kHz/nA | 4.996 | 4.988 | 4.97..5.03 | met |"
    assert lines[3] == "| power | Power | <= 260 nW | 192.3 | n/a | n/a | met |"
    # a mismatch row: tt alone, its corner read past the comma of "tt, 3sigma of 30 samples"
    assert lines[4] == "| offset | Offset | -10..10 mV | -10.2..8.6 | n/a | n/a | missed |"


def test_status_takes_the_worst_value_in_either_order():
    row = {"min": -10, "max": 10}
    assert dt.status(row, {"tt": [(-10.2, ""), (8.6, "")]}, ("tt",)) == "missed"
    assert dt.status(row, {"tt": [(8.6, ""), (-10.2, "")]}, ("tt",)) == "missed"
    assert dt.status(row, {"tt": [(8.6, ""), (-9.9, "")]}, ("tt",)) == "met"
    assert dt.status({"max": 1, "stretch": True}, {"tt": [(2.0, "")]}, ("tt",)) == "missed (stretch)"
    # a value at a corner the row does not name is not judged
    assert dt.status({"max": 5}, {"tt": [(1.0, "")], "fast": [(9.0, "")]}, ("tt",)) == "met"


def test_range_is_low_to_high_in_either_order():
    assert dt.cell([(5.03, "a"), (4.97, "b")]) == "4.97..5.03"
    assert dt.cell([(4.97, "b"), (5.03, "a")]) == "4.97..5.03"


def test_missing_and_garbled_inputs_fail():
    rows = dt.rows_of(os.path.join("tests", "cases", "ds_config.toml"))
    with pytest.raises(SystemExit):
        dt.read_values(os.path.join(CASES, "ds_values_garbled.csv"))
    with pytest.raises(SystemExit):     # gain has no value at slow
        dt.table(rows, {("gain", "tt"): [(5.0, "")], ("gain", "fast"): [(5.0, "")],
                        ("power", "tt"): [(190.0, "")], ("offset", "tt"): [(1.0, "")]})
    with pytest.raises(SystemExit):     # a row with no value at all
        dt.table(rows, {("gain", c): [(5.0, "")] for c in dt.CORNERS})
