# ---------------------------------------------------------------------------------------------
# test_measure.py: tests of measure/rates.py
# ---------------------------------------------------------------------------------------------
"""Tests of measure/rates.py: edges, rates and the figures of the locked rows, with known answers.

Synthetic soma law: f = I/(Q + I*T0) (Q = Cf*dV, T0 the dead time). The cases of the design
review (R3 low end, R5 INL, R7 dead time) are checked against closed-form values.
"""
import math

import numpy as np
import pytest

from measure.errors import MeasureError
from measure.rates import (dead_time_s, drift_pct, edge_times, g_trim, inl_pct, khz_per_na,
                           lowend_err_pct, rate_err_pct, rate_hz)

NA, PA = 1e-9, 1e-12


def soma(i, q, t0):
    return i / (q + i * t0)


# ---- edges and rates -----------------------------------------------------------------------------

def triangle(dt=0.3, periods=5):
    """Triangle wave of period 2: rises 0 -> 1 over [0, 1], falls over [1, 2]. Samples at dt."""
    t = np.arange(0, 2 * periods + 1e-9, dt)
    ph = np.mod(t, 2.0)
    return t, np.where(ph <= 1.0, ph, 2.0 - ph)


def test_edge_times_rise_and_fall_known_answers():
    t, v = triangle()
    rise = edge_times(t, v, 0.25, "rise")
    fall = edge_times(t, v, 0.25, "fall")
    assert np.allclose(rise, 0.25 + 2 * np.arange(len(rise)), atol=1e-12)
    assert np.allclose(fall, 1.75 + 2 * np.arange(len(fall)), atol=1e-12)
    assert len(rise) == 5 and len(fall) == 5
    # a swapped edge gives other answers: the fall is 1.5 later
    assert not np.allclose(rise, fall)


def test_edge_times_level_matters_and_bad_input_fails():
    t, v = triangle()
    assert np.allclose(edge_times(t, v, 0.75, "rise")[:2], [0.75, 2.75])
    assert np.allclose(edge_times(t, v, 0.75, "fall")[:2], [1.25, 3.25])
    with pytest.raises(MeasureError, match="edge"):
        edge_times(t, v, 0.5, "up")
    with pytest.raises(MeasureError, match="shape"):
        edge_times(t, v[:-1], 0.5)
    with pytest.raises(MeasureError, match="increase"):
        edge_times(t[::-1], v, 0.5)
    bad = v.copy()
    bad[3] = np.nan
    with pytest.raises(MeasureError, match="non-finite"):
        edge_times(t, bad, 0.5)
    assert edge_times(t, np.zeros_like(t), 0.5).size == 0


def test_rate_hz_uses_the_last_periods_after_the_skip():
    # first interval 30 us (start-up), then 8 periods of 20 us: 50 kHz exactly
    times = np.concatenate([[0.0], 30e-6 + 20e-6 * np.arange(9)])
    assert rate_hz(times, periods=8, skip=1) == pytest.approx(50e3, rel=1e-12)
    # with unequal periods the mean over the last 4 is 4 / span
    times = np.cumsum([0, 10, 10, 12, 14, 16, 18]) * 1e-6
    assert rate_hz(times, periods=4, skip=1) == pytest.approx(4 / 60e-6, rel=1e-12)


@pytest.mark.parametrize("n", [0, 1, 9])
def test_too_few_edges_is_an_error_not_a_zero(n):
    with pytest.raises(MeasureError, match="too few edges"):
        rate_hz(np.arange(n) * 1e-5, periods=8, skip=1)


def test_rate_err_pct_picks_the_worst_in_either_order():
    g = 5e12
    pts = [(100 * PA, 500 * 1.02), (1 * NA, 5000 * 0.97), (10 * NA, 50000 * 1.05)]
    assert rate_err_pct(dict(pts), g) == pytest.approx(5.0, rel=1e-9)
    assert rate_err_pct(dict(pts[::-1]), g) == pytest.approx(5.0, rel=1e-9)
    # the worst is a low reading: its magnitude counts
    pts = [(100 * PA, 500 * 0.94), (1 * NA, 5000 * 1.03), (10 * NA, 50000 * 0.99)]
    assert rate_err_pct(dict(pts)) == pytest.approx(6.0, rel=1e-9)
    assert rate_err_pct(dict(pts[::-1])) == pytest.approx(6.0, rel=1e-9)


def test_rate_err_pct_missing_rate_fails():
    with pytest.raises(MeasureError, match="missing"):
        rate_err_pct({1 * NA: 5000.0, 10 * NA: None})
    with pytest.raises(MeasureError, match="positive"):
        rate_err_pct({1 * NA: 0.0})
    with pytest.raises(MeasureError):
        rate_err_pct({})


# ---- INL (R5) ------------------------------------------------------------------------------------

def inl_by_hand(x, y):
    """Least squares with intercept from the normal equations, written out."""
    n = len(x)
    sx, sy = sum(x), sum(y)
    sxx = sum(a * a for a in x)
    sxy = sum(a * b for a, b in zip(x, y))
    slope = (n * sxy - sx * sy) / (n * sxx - sx * sx)
    icpt = (sy - slope * sx) / n
    worst = max(abs(b - (slope * a + icpt)) for a, b in zip(x, y))
    return worst / y[x.index(max(x))] * 100


def trimmed_q(t0, g=5e12):
    """Q that puts the 1..8 nA chord at g: Q/((Q + 8 nA T0)(Q + 1 nA T0)) = g, the larger root."""
    a, b, c = g, g * 9 * NA * t0 - 1.0, g * 8 * NA * NA * t0 * t0
    return (-b + math.sqrt(b * b - 4 * a * c)) / (2 * a)


def test_inl_of_a_line_with_intercept_is_zero():
    i = [100 * PA, 300 * PA, 1 * NA, 3 * NA, 10 * NA]
    assert inl_pct(i, [5e12 * x + 300.0 for x in i]) == pytest.approx(0.0, abs=1e-9)


def test_inl_of_one_bump_known_answer():
    # a bump d at point k leaves residual d*(1 - h_kk), h_kk = 1/n + (x_k - mean)^2/Sxx
    x = [1.0, 2.0, 3.0, 4.0, 5.0]
    y = [10.0 * a for a in x]
    y[2] += 0.5                            # middle point: h = 1/5
    assert inl_pct(x, y) == pytest.approx(0.5 * 0.8 / 50 * 100, rel=1e-9)
    y = [10.0 * a for a in x]
    y[0] += 0.5                            # end point: h = 1/5 + 4/10 = 0.6
    assert inl_pct(x, y) == pytest.approx(0.5 * 0.4 / 50 * 100, rel=1e-9)


@pytest.mark.parametrize("t0_us, plan", [(0.8, 0.58), (1.0, 0.73), (1.1, 0.81), (1.4, 1.04)])
def test_r5_inl_of_the_soma_law_after_trim(t0_us, plan):
    t0 = t0_us * 1e-6
    q = trimmed_q(t0)
    assert 0.18e-12 < q < 0.20e-12                      # Q ~ 0.19 pC after trim
    assert g_trim(soma(1 * NA, q, t0), soma(8 * NA, q, t0)) == pytest.approx(5e12, rel=1e-9)
    i = [100 * PA, 300 * PA, 1 * NA, 3 * NA, 10 * NA]
    f = [soma(x, q, t0) for x in i]
    got = inl_pct(i, f)
    assert got == pytest.approx(inl_by_hand(i, f), rel=1e-9)
    assert got == pytest.approx(plan, abs=0.02)


def test_inl_order_of_points_does_not_matter():
    i = [100 * PA, 300 * PA, 1 * NA, 3 * NA, 10 * NA]
    f = [soma(x, 0.19e-12, 1e-6) for x in i]
    assert inl_pct(i[::-1], f[::-1]) == pytest.approx(inl_pct(i, f), rel=1e-12)


def test_inl_needs_rates():
    with pytest.raises(MeasureError, match="missing"):
        inl_pct([1, 2, 3], [1.0, None, 3.0])
    with pytest.raises(MeasureError, match="three"):
        inl_pct([1, 2], [1.0, 2.0])


# ---- dead time (R7) ------------------------------------------------------------------------------

@pytest.mark.parametrize("t0", [0.5e-6, 1.0e-6, 1.4e-6])
def test_r7_dead_time_from_rates_is_exact(t0):
    q = 0.2e-12
    got = dead_time_s(soma(1 * NA, q, t0), soma(10 * NA, q, t0))
    assert got == pytest.approx(t0, rel=1e-9)
    # swapped rates give an answer far off (it mixes Q into T0)
    swapped = dead_time_s(soma(10 * NA, q, t0), soma(1 * NA, q, t0))
    assert abs(swapped - t0) > 0.5 * t0


@pytest.mark.parametrize("f1, f10", [(None, 4e4), (4975.0, None), (0.0, 4e4), (4975.0, -1.0),
                                     (float("nan"), 4e4)])
def test_r7_missing_rate_raises(f1, f10):
    with pytest.raises(MeasureError):
        dead_time_s(f1, f10)


# ---- trimmed gain and low end (R3) ---------------------------------------------------------------

def test_g_trim_and_units():
    f1, f8 = 5e12 * 1 * NA + 200.0, 5e12 * 8 * NA + 200.0
    assert g_trim(f1, f8) == pytest.approx(5e12, rel=1e-12)
    assert khz_per_na(g_trim(f1, f8)) == pytest.approx(5.0, rel=1e-12)
    with pytest.raises(MeasureError, match="must exceed"):
        g_trim(f8, f1)                                   # swapped: not a gain
    with pytest.raises(MeasureError, match="missing"):
        g_trim(None, f8)


def r3_closed_form(q, t0, i_lo=100 * PA):
    """f(i_lo)/(g_trim*i_lo) - 1 with g_trim = Q/((Q + 8 nA T0)(Q + 1 nA T0))."""
    return ((q + 8 * NA * t0) * (q + NA * t0) / (q * (q + i_lo * t0)) - 1) * 100


@pytest.mark.parametrize("q, t0, known", [
    # x = 1 nA*T0/Q; error = (1 + 8x)(1 + x)/(1 + x/10) - 1, exact fractions
    (0.20e-12, 1.0e-6, 2980 / 667),      # x = 1/200: 4.46777 %
    (0.19e-12, 1.0e-6, 169900 / 36119),  # x = 1/190: 4.70390 %, the plan's +4.7 %
    (0.20e-12, 0.8e-6, 8932 / 2501),     # x = 1/250: 3.57137 %
])
def test_r3_low_end_against_the_trimmed_gain(q, t0, known):
    g = g_trim(soma(1 * NA, q, t0), soma(8 * NA, q, t0))
    got = lowend_err_pct(soma(100 * PA, q, t0), g)
    assert got == pytest.approx(r3_closed_form(q, t0), rel=1e-9)
    assert got == pytest.approx(known, rel=1e-9)
    # the faulty first-plan reading (against the chord, intercept included) is far off: ~ -25 %
    f1 = soma(1 * NA, q, t0)
    chord = f1 + g * (100 * PA - 1 * NA)
    assert soma(100 * PA, q, t0) / chord - 1 < -0.15


def test_lowend_sign_is_absolute_and_rate_needed():
    assert lowend_err_pct(500 * 0.9, 5e12) == pytest.approx(10.0, rel=1e-9)
    assert lowend_err_pct(500 * 1.1, 5e12) == pytest.approx(10.0, rel=1e-9)
    with pytest.raises(MeasureError):
        lowend_err_pct(None, 5e12)
    with pytest.raises(MeasureError):
        lowend_err_pct(500.0, 0.0)


# ---- drift ---------------------------------------------------------------------------------------

def test_drift_pct_known_answers_in_both_orders():
    vals = {0: 4.9, 27: 5.0, 70: 5.1}
    assert drift_pct(vals, 27) == pytest.approx(4.0, rel=1e-9)
    assert drift_pct(dict(reversed(list(vals.items()))), 27) == pytest.approx(4.0, rel=1e-9)
    vals = {0: 5.1, 27: 5.0, 70: 4.95}
    assert drift_pct(vals, 27) == pytest.approx(3.0, rel=1e-9)
    assert drift_pct(vals, 70) == pytest.approx(0.15 / 4.95 * 100, rel=1e-9)   # reference matters


def test_drift_pct_fails_on_missing_reference_or_gain():
    with pytest.raises(MeasureError, match="reference"):
        drift_pct({0.55: 5.0, 0.65: 5.01}, 0.6)
    with pytest.raises(MeasureError, match="missing"):
        drift_pct({0.55: 5.0, 0.6: None, 0.65: 5.01}, 0.6)
