"""Tests of measure/trim.py (design review R6): the trim search on a nonlinear divider law.

Divider: VTHR = VREF*R_lo/(R_up + R_lo), R_up = 38.75 u, R_lo = 7.75 u + the binary segments
16, 8, 4, 2, 1 u left open (a high bit shorts its segment): 0.15 V at code 0, 0.05 V at code 31.
Gain laws: g = target*dV_true/dV (the 1/dV law with a raw error e at the default code), and a
law with dead time, the 1..8 nA chord of f = I/(Cf*dV + I*T0), that the 1/dV prediction misses.
"""
import math
import os

import pytest

from measure.errors import MeasureError
from measure.spice import parse_figures
from measure.trim import trim_search, vthr_table

VREF, TARGET, DEFAULT = 0.3, 5.0, 19
CASES = os.path.join(os.path.dirname(__file__), "cases")


def divider(seg_err=None):
    """{code: VTHR}; seg_err scales each segment (bit: factor) to make the steps uneven."""
    seg_err = seg_err or {}
    table = {}
    for code in range(32):
        r_lo = 7.75 + sum((2 ** b) * seg_err.get(b, 1.0) for b in range(5) if not code >> b & 1)
        table[code] = VREF * r_lo / (38.75 + r_lo)
    return table


def law_inverse(vthr, e):
    """g = target*dV_true/dV, with g(default) = target*(1 + e)."""
    dv_true = (VREF - vthr[DEFAULT]) * (1 + e)
    return lambda c: TARGET * dv_true / (VREF - vthr[c])


def law_dead_time(vthr, e, t0=1e-6):
    """Chord (f(8 nA) - f(1 nA))/7 nA of f = I/(Cf*dV + I*T0) in kHz/nA; Cf set so g(default) = 5(1+e)."""
    def chord(cf, dv):
        f = [i / (cf * dv + i * t0) for i in (1e-9, 8e-9)]
        return (f[1] - f[0]) / 7e-9 * 1e-12
    dv0 = VREF - vthr[DEFAULT]
    lo, hi = 0.1e-12, 10e-12                 # bisection: chord falls as Cf grows
    for _ in range(200):
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if chord(mid, dv0) > TARGET * (1 + e) else (lo, mid)
    cf = (lo + hi) / 2
    return lambda c: chord(cf, VREF - vthr[c])


def counted(gain):
    """Wrap a gain law: record calls and fail on a code measured twice."""
    calls = []

    def f(c):
        assert c not in calls, f"code {c} measured twice"
        calls.append(c)
        return gain(c)
    return f, calls


def brute_best(gain, codes=range(32)):
    return min(codes, key=lambda c: abs(gain(c) - TARGET))


def test_divider_law_of_the_tests_is_the_design():
    v = divider()
    assert v[0] == pytest.approx(0.15) and v[31] == pytest.approx(0.05)
    assert v[16] == pytest.approx(0.3 * 22.75 / 61.5)        # 0.111 V: not linear in code
    steps = [v[c] - v[c + 1] for c in range(31)]
    assert 1.9e-3 < min(steps) and max(steps) < 5.4e-3


@pytest.mark.parametrize("law", [law_inverse, law_dead_time])
@pytest.mark.parametrize("e", [0.15, -0.15, 0.05, -0.05, 0.0, 0.2, -0.2, 0.24, -0.24])
def test_r6_lands_on_the_best_code_in_a_few_measurements(law, e):
    vthr = divider()
    gain = law(vthr, e)
    f, calls = counted(gain)
    code, g, trace = trim_search(f, vthr, VREF, DEFAULT, TARGET)
    assert code == brute_best(gain)
    assert g == pytest.approx(gain(code))
    assert trace[0] == (DEFAULT, pytest.approx(gain(DEFAULT)))
    assert [c for c, _ in trace] == calls
    assert len(calls) <= 5
    # one code around the target: within half the largest step (5.4 mV of 0.25 V, 1.1 %)
    assert abs(g / TARGET - 1) < 0.011


def test_r6_plus_and_minus_errors_move_the_code_opposite_ways():
    vthr = divider()
    up, _, _ = trim_search(law_inverse(vthr, 0.15), vthr, VREF, DEFAULT)
    down, _, _ = trim_search(law_inverse(vthr, -0.15), vthr, VREF, DEFAULT)
    assert up > DEFAULT > down          # high gain needs more swing: a lower VTHR, a higher code
    assert (up, down) == (27, 9)        # dV(default) * 1.15 and * 0.85 nearest, by hand


def test_r6_uneven_segments_and_a_law_the_prediction_misses():
    # MSB segment 3 % long, bit 3 2 % short; gain ~ dV^-1.6 so the 1/dV prediction lands off
    vthr = divider({4: 1.03, 3: 0.98})
    dv0 = VREF - vthr[DEFAULT]
    for e in (0.15, -0.15):
        gain = lambda c, e=e: TARGET * (1 + e) * (dv0 / (VREF - vthr[c])) ** 1.6
        f, calls = counted(gain)
        code, g, _ = trim_search(f, vthr, VREF, DEFAULT)
        assert code == brute_best(gain)
        assert len(calls) <= 8


@pytest.mark.parametrize("e, end", [(0.4, 31), (-0.4, 0)])
def test_r6_target_out_of_range_raises_with_the_best(e, end):
    vthr = divider()
    with pytest.raises(MeasureError, match="cannot bracket") as info:
        trim_search(law_inverse(vthr, e), vthr, VREF, DEFAULT)
    code, g, trace = info.value.best
    assert code == end and len(trace) <= 4


def test_failing_simulation_is_a_measure_error():
    vthr = divider()

    def broken(c):
        raise RuntimeError("ngspice: timestep too small")
    with pytest.raises(MeasureError, match="code 19 failed.*timestep") as info:
        trim_search(broken, vthr, VREF, DEFAULT)
    assert info.value.best is None

    good = law_inverse(vthr, 0.15)

    def fails_later(c):
        if c != DEFAULT:
            raise MeasureError("too few edges")
        return good(c)
    with pytest.raises(MeasureError, match="too few edges") as info:
        trim_search(fails_later, vthr, VREF, DEFAULT)
    assert info.value.best[0] == DEFAULT


@pytest.mark.parametrize("bad", [float("nan"), 0.0, -5.0, None])
def test_no_gain_is_an_error(bad):
    vthr = divider()
    with pytest.raises(MeasureError):
        trim_search(lambda c: bad, vthr, VREF, DEFAULT)


def test_bad_divider_table_fails():
    vthr = divider()
    del vthr[7]
    with pytest.raises(MeasureError, match="code 7"):
        trim_search(law_inverse(divider(), 0.1), vthr, VREF, DEFAULT)
    vthr = divider()
    vthr[3] = 0.31                                   # above VREF: a false operating point
    with pytest.raises(MeasureError, match="code 3"):
        trim_search(law_inverse(divider(), 0.1), vthr, VREF, DEFAULT)


def test_vthr_table_from_the_threshold_bench_output():
    with open(os.path.join(CASES, "threshold_tt.log")) as fh:
        figs = parse_figures(fh.read())
    vthr = vthr_table(figs)
    assert len(vthr) == 32
    assert vthr[0] == pytest.approx(0.15, abs=1e-3) and vthr[31] == pytest.approx(0.05, abs=1e-3)
    assert all(vthr[c] > vthr[c + 1] for c in range(31))
    code, g, _ = trim_search(law_inverse(vthr, 0.15), vthr, VREF, DEFAULT)
    assert code == brute_best(law_inverse(vthr, 0.15))
    del figs["vthr_c07"]
    with pytest.raises(MeasureError, match="vthr_c07"):
        vthr_table(figs)


def test_end_code_within_half_a_step_is_a_trim_not_an_error():
    # dead-time law at -24 %: code 0 reads 0.43 % low, less than half its 1.2 % step to code 1
    vthr = divider()
    code, g, trace = trim_search(law_dead_time(vthr, -0.24), vthr, VREF, DEFAULT)
    assert code == 0 and g < TARGET
    step = abs(dict(trace)[1] - g)
    assert abs(g - TARGET) < step / 2
