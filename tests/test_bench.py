# ---------------------------------------------------------------------------------------------
# test_bench.py: tests of measure/bench.py
# ---------------------------------------------------------------------------------------------
"""Tests of measure/bench.py: spike edges, the counter flop's misses, whole-period power, start-up."""
import os

import numpy as np
import pytest

from measure.bench import counter_misses, load, mean_power, settle_time, spike_edges
from measure.errors import MeasureError
from measure.rates import rate_hz

CASES = os.path.join(os.path.dirname(__file__), "cases")


def square_spikes(period=20e-6, n=5, toggles=None, step=0.1e-6):
    """SPIKE pulses of 1 us every period from t = period, and a flop that toggles after each."""
    t = np.arange(0, (n + 1) * period, step)
    spike = np.where(((t % period) < 1e-6) & (t >= period), 0.6, 0.0)
    toggles = toggles if toggles is not None else [1] * n
    q, state = np.zeros_like(t), 0.0
    flips = []
    for k, count in enumerate(toggles):
        flips += [(k + 1) * period + 50e-9 * (j + 1) for j in range(count)]
    for i, x in enumerate(t):
        while flips and x >= flips[0]:
            state = 0.6 - state
            flips.pop(0)
        q[i] = state
    return t, spike, q


def test_spike_edges_known_answer():
    t, spike, q = square_spikes()
    edges = spike_edges(t, spike, 0.6)
    assert np.allclose(edges, [20e-6 * k for k in range(1, 6)], atol=0.1e-6)
    # rising edges, not falling ones (1 us later), and at VDD/2 of the VDD given
    assert not np.allclose(edges, [20e-6 * k + 1e-6 for k in range(1, 6)], atol=0.5e-6)


def test_file_case_reads_spikes_and_the_flop():
    t, (spike, q) = load(os.path.join(CASES, "spikes_ok.txt"), 2)
    edges = spike_edges(t, spike, 0.6)
    assert len(edges) == 4
    assert np.allclose(np.diff(edges), 20e-6, rtol=0.01)
    assert counter_misses(t, spike, q, 0.6) == (0, 4)


def test_counter_misses_known_answers():
    t, spike, q = square_spikes()
    assert counter_misses(t, spike, q, 0.6) == (0, 5)
    t, spike, q = square_spikes(toggles=[1, 1, 0, 1, 1])
    assert counter_misses(t, spike, q, 0.6) == (1, 5)
    # a double toggle is a miss too, and misses add up
    t, spike, q = square_spikes(toggles=[1, 2, 0, 1, 3], step=0.02e-6)
    assert counter_misses(t, spike, q, 0.6) == (3, 5)


def test_a_flop_that_never_toggles_hides_no_rate():
    # the slow corner: Q stays low; every judged spike is a miss and the rate still comes out
    t, spike, q = square_spikes(toggles=[0] * 5)
    assert counter_misses(t, spike, q, 0.6) == (5, 5)
    assert rate_hz(spike_edges(t, spike, 0.6), periods=4, skip=0) == pytest.approx(50e3, rel=0.01)


def test_spikes_before_after_are_not_judged():
    # a double toggle at the first spike (t = 20 us), as the flop does while the supply ramps
    t, spike, q = square_spikes(toggles=[2, 1, 1, 1, 1], step=0.02e-6)
    assert counter_misses(t, spike, q, 0.6, after=30e-6) == (0, 4)
    assert counter_misses(t, spike, q, 0.6, after=10e-6) == (1, 5)
    # a miss after the ramp still counts
    t, spike, q = square_spikes(toggles=[1, 1, 0, 1, 1])
    assert counter_misses(t, spike, q, 0.6, after=30e-6) == (1, 4)


def test_a_spike_at_the_end_of_the_run_is_not_judged():
    # the run stops 0.5 us after the fifth spike, before the flop could toggle: not a miss
    t, spike, q = square_spikes(toggles=[1, 1, 1, 1, 0])
    keep = t <= 100.5e-6
    assert counter_misses(t[keep], spike[keep], q[keep], 0.6) == (0, 4)
    # its rising edge is still a spike for the rates
    assert len(spike_edges(t[keep], spike[keep], 0.6)) == 5
    # the dropped spike's own toggle, in the tail, is not counted against the spike before it
    t, spike, q = square_spikes(toggles=[1, 1, 1, 1, 1])
    keep = t <= 100.5e-6
    assert counter_misses(t[keep], spike[keep], q[keep], 0.6) == (0, 4)
    # the same miss 5 us before the end is judged
    t, spike, q = square_spikes(toggles=[1, 1, 1, 1, 0])
    keep = t <= 105e-6
    assert counter_misses(t[keep], spike[keep], q[keep], 0.6) == (1, 5)


def test_no_spike_is_an_error_not_a_zero():
    t = np.linspace(0, 1e-3, 100)
    with pytest.raises(MeasureError, match="never rises"):
        spike_edges(t, np.zeros_like(t), 0.6)
    with pytest.raises(MeasureError, match="never rises"):
        counter_misses(t, np.zeros_like(t), np.zeros_like(t), 0.6)
    # spikes, but none that can be judged: no count, not a zero
    t, spike, q = square_spikes()
    with pytest.raises(MeasureError, match="no spike to judge"):
        counter_misses(t, spike, q, 0.6, after=200e-6)
    with pytest.raises(MeasureError, match="VDD"):
        spike_edges(t, spike, float("nan"))


def test_garbled_and_missing_files_fail():
    with pytest.raises(MeasureError):
        load(os.path.join(CASES, "spikes_garbled.txt"), 2)
    with pytest.raises(MeasureError):
        load(os.path.join(CASES, "no_such_file.txt"), 2)


def test_mean_power_known_answer_and_sign():
    t = np.linspace(0, 1e-3, 1001)
    i_vdd = np.full_like(t, -200e-9)     # 200 nA out of the supply's + terminal: delivering
    i_ref = np.full_like(t, -30e-9)
    p = mean_power(t, [i_vdd, i_ref], [0.6, 0.3], 0.1e-3, 0.9e-3)
    assert p == pytest.approx(0.6 * 200e-9 + 0.3 * 30e-9, rel=1e-9)   # 129 nW
    # a supply that absorbs power reads negative, so a swapped sign cannot pass as a small power
    assert mean_power(t, [-i_vdd], [0.6], 0.1e-3, 0.9e-3) < 0


def test_mean_power_takes_the_window_only():
    t = np.linspace(0, 2e-3, 2001)
    i = np.where(t < 1e-3, -100e-9, -300e-9)
    assert mean_power(t, [i], [0.6], 0.0, 0.999e-3) == pytest.approx(60e-9, rel=1e-3)
    assert mean_power(t, [i], [0.6], 1.001e-3, 2e-3) == pytest.approx(180e-9, rel=1e-3)
    with pytest.raises(MeasureError):
        mean_power(t, [i], [0.6], 1e-3, 1e-3)


def test_settle_time_known_answer():
    # periods 300, 250, 210, 201, 200.5, 200, 200, 200 us against a 200 us reference
    periods = [300, 250, 210, 201, 200.5, 200, 200, 200]
    edges = np.concatenate([[0.0], np.cumsum(periods)]) * 1e-6
    # 210 is the last period off by more than 1%; settled from the edge that ends it
    assert settle_time(edges, 200e-6) == pytest.approx(edges[3])


def test_settle_time_fails_when_never_settled():
    edges = np.cumsum([300, 280, 260, 240, 230]) * 1e-6
    with pytest.raises(MeasureError, match="did not settle"):
        settle_time(edges, 200e-6)
