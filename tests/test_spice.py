# ---------------------------------------------------------------------------------------------
# test_spice.py: tests of measure/spice.py
# ---------------------------------------------------------------------------------------------
"""Tests of measure/spice.py: ngspice wrdata files and figures in logs; bad output must fail loudly."""
import os

import numpy as np
import pytest

from measure.errors import MeasureError
from measure.spice import parse_figures, read_wrdata

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    return os.path.join(CASES, name)


def test_wrdata_two_vectors_known_values():
    t1, v, t2, i = read_wrdata(case("wrdata_two_vectors.txt"), ncols=4)
    assert np.allclose(t1, [0, 1e-6, 2e-6]) and np.allclose(t2, t1)
    assert np.allclose(v, [0, 0.3, 0.15])
    assert np.allclose(i, [1e-9, 2e-9, 3e-9])


def test_wrdata_header_of_names_is_skipped():
    cols = read_wrdata(case("wrdata_names.txt"))
    assert len(cols) == 4
    assert np.allclose(cols[1], [0.3, 0.25]) and np.allclose(cols[3], [-1e-7, -2e-7])


@pytest.mark.parametrize("name, words", [
    ("no_such_file.txt", "missing"),
    ("wrdata_empty.txt", "empty"),
    ("wrdata_garbled.txt", "garbled"),
    ("wrdata_nan.txt", "garbled"),
    ("wrdata_ragged.txt", "garbled"),
])
def test_wrdata_bad_files_fail_with_a_clear_message(name, words):
    with pytest.raises(MeasureError, match=words):
        read_wrdata(case(name))


def test_wrdata_wrong_column_count_fails():
    with pytest.raises(MeasureError, match="expected 2"):
        read_wrdata(case("wrdata_two_vectors.txt"), ncols=2)


def test_figures_from_a_log_skip_ngspice_lines():
    with open(case("log_ok.log")) as fh:
        figs = parse_figures(fh.read())
    # 'Doing analysis at TEMP = 27' and 'Reference value : 0' are not figures
    assert set(figs) == {"tdel", "trise", "rate_1n", "thr_iref_na", "vthr_c19"}
    assert figs["tdel"] == pytest.approx(1.0005e-6)
    assert figs["trise"] == pytest.approx(8e-10)     # first word; targ= trig= ignored
    assert figs["vthr_c19"] == pytest.approx(0.10135)


def test_figure_of_an_undefined_vector_fails():
    with open(case("log_missing_vector.log")) as fh:
        text = fh.read()
    with pytest.raises(MeasureError, match="thr_step_min_mv.*garbled"):
        parse_figures(text)


@pytest.mark.parametrize("text", ["x = failed", "x = 1.2.3", "x = nan", "x = inf", "x = 0x12q"])
def test_garbled_numbers_fail(text):
    with pytest.raises(MeasureError, match="garbled"):
        parse_figures("ok = 1\n" + text + "\n")


def test_failed_meas_is_missing_and_named():
    with open(case("log_failed_meas.log")) as fh:
        text = fh.read()
    assert parse_figures(text) == {"t1": pytest.approx(2.01e-4)}
    with pytest.raises(MeasureError, match=r"t10 .*\.meas failed: t10"):
        parse_figures(text, required=["t1", "t10"])


def test_nan_figure_in_a_log_fails():
    with open(case("log_nan.log")) as fh:
        with pytest.raises(MeasureError, match="power_nw"):
            parse_figures(fh.read())
