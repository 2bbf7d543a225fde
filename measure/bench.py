"""Reading the soma's bench waveforms: spike edges, the counter flop, whole-period averages.

Used by the post scripts of the neuron decks and by the command benches. The waveform files
are ngspice `wrdata` output: pairs of columns (time, value) for each saved vector, in the order
the deck saved them.
"""
import numpy as np

from measure.errors import MeasureError
from measure.rates import edge_times
from measure.spice import read_wrdata


def load(path, nvec):
    """Time and the nvec saved vectors of a wrdata file, as (t, [v1, v2, ...])."""
    cols = read_wrdata(path, ncols=2 * nvec)
    t = cols[0]
    for k in range(1, nvec):
        if not np.array_equal(cols[2 * k], t):
            raise MeasureError(f"{path}: column {2 * k + 1} is not the same time axis")
    return t, [cols[2 * k + 1] for k in range(nvec)]


# a spike that rises less than this before the end of a run is dropped: the flop toggles about
# 0.2 us after SPIKE rises at tt, and a run may stop in between
TAIL = 2e-6


def spikes_and_flop(t, spike, q, vdd, after=0.0):
    """Rising edges of SPIKE from `after` on, after checking that the flop toggles once per spike.

    Each interval from one spike's rising edge to the next (and after the last one) must hold
    exactly one transition of the toggle flop's Q; Q is not judged before the first spike.
    Spikes before `after` (the start-up bench's supply ramp, when the flop is not yet powered)
    are neither judged nor returned, nor is a spike less than TAIL before the end of the run.
    """
    level = vdd / 2
    every = edge_times(t, spike, level, edge="rise")
    judged = (every >= after) & (every <= t[-1] - TAIL)
    if not judged.any():
        raise MeasureError("SPIKE never rises: the soma does not spike")
    q_edges = np.sort(np.concatenate([edge_times(t, q, level, edge="rise"),
                                      edge_times(t, q, level, edge="fall")]))
    # each judged spike's interval ends at the next spike, judged or not
    bounds = list(every) + [t[-1]]
    for k in np.flatnonzero(judged):
        n = int(np.count_nonzero((q_edges >= bounds[k]) & (q_edges < bounds[k + 1])))
        if n != 1:
            raise MeasureError(f"the counter flop toggled {n} times after the spike at "
                               f"{every[k] * 1e6:.3f} us (expected once per spike)")
    return every[judged]


def mean_power(t, currents, volts, start, stop):
    """Mean power delivered by sources between start and stop.

    currents: ngspice source currents (positive into the + terminal, so a source that delivers
    power has a negative current); volts: the sources' voltages. Trapezoidal integration on the
    simulator's own time points.
    """
    if not start < stop:
        raise MeasureError(f"no whole period to average over ({start} .. {stop})")
    keep = (t >= start) & (t <= stop)
    if np.count_nonzero(keep) < 3:
        raise MeasureError("too few time points inside the averaging window")
    tk = t[keep]
    total = np.zeros_like(tk)
    for i, v in zip(currents, volts):
        total = total - np.asarray(i)[keep] * v
    energy = float(np.sum(0.5 * (total[1:] + total[:-1]) * np.diff(tk)))
    return energy / (tk[-1] - tk[0])


def settle_time(edges, ref_period, tol=0.01, need=3):
    """Start-up: the time of the spike from which every later period lies within tol of ref_period.

    Raises MeasureError when fewer than `need` good periods follow it (the run was too short,
    or the soma never settled).
    """
    if ref_period <= 0:
        raise MeasureError("reference period must be positive")
    periods = np.diff(edges)
    good = np.abs(periods / ref_period - 1) <= tol
    # the last bad period ends at edges[i+1]; settling starts there
    bad = np.nonzero(~good)[0]
    first = 0 if len(bad) == 0 else int(bad[-1]) + 1
    if len(periods) - first < need:
        raise MeasureError(f"only {len(periods) - first} settled periods at the end of the run "
                           f"(need {need}): the soma did not settle")
    return float(edges[first])
