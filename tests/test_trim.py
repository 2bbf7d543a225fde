# ---------------------------------------------------------------------------------------------
# test_trim.py: tests of measure/trim.py
# ---------------------------------------------------------------------------------------------
"""Tests of measure/trim.py (design review R6, L5, L7): the predict-and-verify trim on a nonlinear
divider law.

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
from measure.trim import half_step, trim_search, vthr_table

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


def table_law(values):
    """A gain law given as a table {code: gain}; a code outside it is a test failure."""
    def f(c):
        assert c in values, f"code {c} was not expected to be measured"
        return values[c]
    return f


# ---- predict and verify --------------------------------------------------------------------------

def test_known_answer_in_two_measurements():
    # 1/dV law, raw error +15 %: dV needed = 0.198718 V * 1.15 = 0.228526 V; code 27 (R_lo 11.75 u,
    # VTHR 0.069802 V, dV 0.230198 V) is nearest, and gives 5 * 0.228526/0.230198 = 4.96368
    vthr = divider()
    f, calls = counted(law_inverse(vthr, 0.15))
    code, g, trace = trim_search(f, vthr, VREF, DEFAULT, TARGET)
    assert calls == [19, 27]
    assert code == 27 and g == pytest.approx(4.96368, abs=2e-5)
    assert trace == [(19, pytest.approx(5.75)), (27, pytest.approx(4.96368, abs=2e-5))]
    # raw error -15 %: dV needed 0.168910 V; code 9 (dV 0.169708 V) gives 4.97650, the other way
    f, calls = counted(law_inverse(vthr, -0.15))
    code, g, _ = trim_search(f, vthr, VREF, DEFAULT, TARGET)
    assert calls == [19, 9]
    assert code == 9 and g == pytest.approx(4.97650, abs=2e-5)


def test_default_code_within_half_a_step_is_one_measurement():
    vthr = divider()
    f, calls = counted(law_inverse(vthr, 0.002))
    code, g, _ = trim_search(f, vthr, VREF, DEFAULT, TARGET)
    assert calls == [DEFAULT] and code == DEFAULT and g == pytest.approx(5.01)


def test_prediction_missing_by_more_than_half_a_step_measures_the_neighbour():
    # dead-time law at -15 %: the 1/dV prediction picks code 9, whose gain misses the target by
    # more than half its predicted step; the neighbour on the target's side (code 8) is measured
    vthr = divider()
    gain = law_dead_time(vthr, -0.15)
    f, calls = counted(gain)
    code, g, _ = trim_search(f, vthr, VREF, DEFAULT, TARGET)
    assert calls == [19, 9, 8]
    dv = {c: VREF - vthr[c] for c in (8, 9)}
    assert abs(gain(9) - TARGET) > half_step(gain(9), dv[9], dv[8])
    assert code == 8 == brute_best(gain)
    assert g == pytest.approx(gain(8)) and abs(g / TARGET - 1) < 0.005


def test_half_step_known_answer():
    # 5 kHz/nA at dV 0.2 V, neighbour at 0.204 V: the next gain is 5*0.2/0.204 = 4.90196
    assert half_step(5.0, 0.2, 0.204) == pytest.approx((5.0 - 5.0 * 0.2 / 0.204) / 2, rel=1e-12)
    assert half_step(5.0, 0.2, 0.204) == pytest.approx(0.04902, abs=1e-5)
    assert half_step(5.0, 0.2, 0.196) == pytest.approx(0.05102, abs=1e-5)   # either side, positive


@pytest.mark.parametrize("values, calls, want", [
    # gain 5.5 at the default: dV needed 0.218590 V, code 24 predicted (half a step about 0.05)
    ({19: 5.5, 24: 5.20, 25: 5.04}, [19, 24, 25], 25),     # the neighbour is the better
    ({19: 5.5, 24: 5.08, 25: 4.90}, [19, 24, 25], 24),     # the predicted code is the better
    # gain 4.5: code 12 predicted; below target the neighbour is the next smaller dV, code 11
    ({19: 4.5, 12: 4.80, 11: 4.97}, [19, 12, 11], 11),
    ({19: 4.5, 12: 4.93, 11: 5.09}, [19, 12, 11], 12),
])
def test_unequal_values_in_both_orders_take_the_best_measured(values, calls, want):
    vthr = divider()
    f, got = counted(table_law(values))
    code, g, trace = trim_search(f, vthr, VREF, DEFAULT, TARGET)
    assert got == calls
    assert code == want and g == values[want]
    assert [c for c, _ in trace] == calls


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
    assert len(calls) <= (2 if law is law_inverse else 3)
    # one code around the target: within half the largest step (5.4 mV of 0.25 V, 1.1 %)
    assert abs(g / TARGET - 1) < 0.011


def test_r6_plus_and_minus_errors_move_the_code_opposite_ways():
    vthr = divider()
    up, _, _ = trim_search(law_inverse(vthr, 0.15), vthr, VREF, DEFAULT)
    down, _, _ = trim_search(law_inverse(vthr, -0.15), vthr, VREF, DEFAULT)
    assert up > DEFAULT > down          # high gain needs more swing: a lower VTHR, a higher code
    assert (up, down) == (27, 9)        # dV(default) * 1.15 and * 0.85 nearest, by hand


def test_r6_uneven_segments_and_a_law_the_prediction_misses():
    # MSB segment 3 % long, bit 3 2 % short; gain ~ dV^-1.6 so the 1/dV prediction lands several
    # codes off and the search walks back one neighbour a measurement: slow, but still the best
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
    assert code == end and len(trace) <= 3


def test_end_code_within_half_a_step_is_a_trim_not_an_error():
    # dead-time law at -24 %: code 0 reads 0.43 % low, less than half its predicted step to code 1
    vthr = divider()
    code, g, trace = trim_search(law_dead_time(vthr, -0.24), vthr, VREF, DEFAULT)
    assert code == 0 and g < TARGET
    assert abs(g - TARGET) < half_step(g, VREF - vthr[0], VREF - vthr[1])


# ---- missing or garbled input fails --------------------------------------------------------------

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


@pytest.mark.parametrize("bad", [float("nan"), float("inf"), 0.0, -5.0, None, "5.0 kHz", "abc"])
def test_no_gain_is_an_error(bad):
    vthr = divider()
    with pytest.raises(MeasureError, match="code 19"):
        trim_search(lambda c: bad, vthr, VREF, DEFAULT)


@pytest.mark.parametrize("code, value, words", [
    (7, None, "code 7 is missing"),            # deleted below
    (3, 0.31, "code 3"),                       # above VREF: a false operating point
    (3, 0.3, "code 3"),                        # no swing at all
    (5, float("nan"), "code 5"),
    (5, "0.1x", "code 5 is not a number"),
    (5, None, "code 5 is not a number"),       # kept as None
])
def test_bad_divider_table_fails(code, value, words):
    vthr = divider()
    if words.endswith("missing"):
        del vthr[code]
    else:
        vthr[code] = value
    with pytest.raises(MeasureError, match=words):
        trim_search(law_inverse(divider(), 0.1), vthr, VREF, DEFAULT)


def test_bad_arguments_fail():
    vthr = divider()
    gain = law_inverse(vthr, 0.1)
    with pytest.raises(MeasureError, match="default code"):
        trim_search(gain, vthr, VREF, 40)
    with pytest.raises(MeasureError, match="no codes"):
        trim_search(gain, vthr, VREF, DEFAULT, codes=[])
    for target in (0.0, -5.0, float("nan"), "five"):
        with pytest.raises(MeasureError):
            trim_search(gain, vthr, VREF, DEFAULT, target=target)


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
