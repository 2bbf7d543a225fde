# ---------------------------------------------------------------------------------------------
# bench.py: spike edges, counter misses and power from waveforms
# ---------------------------------------------------------------------------------------------
"""Reading the soma's bench waveforms: spike edges, the counter flop's misses, whole-period averages.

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


def spike_edges(t, spike, vdd):
    """Rising edges of SPIKE (crossings of VDD/2): every rate comes from these alone.

    The counter flop on SPIKE is the bench's load, not its clock of record: whether it toggles is
    judged apart (counter_misses), so a flop that cannot toggle (the kit's hd flop at ss, 0 C,
    0.55 V) never hides the rates. Raises MeasureError when SPIKE never rises.
    """
    if not (np.isfinite(vdd) and vdd > 0):
        raise MeasureError(f"VDD must be positive, not {vdd!r}")
    every = edge_times(t, spike, vdd / 2, edge="rise")
    if every.size == 0:
        raise MeasureError("SPIKE never rises: the soma does not spike")
    return every


# a spike that rises less than this before the end of a run is not judged for the counter flop:
# the flop toggles about 0.2 us after SPIKE rises at tt, and a run may stop in between
TAIL = 2e-6


def counter_misses(t, spike, q, vdd, after=0.0):
    """Judged spikes whose interval does not hold exactly one toggle of the counter flop's Q.

    A spike's interval runs from its rising edge to the next spike's (judged or not), or to the
    end of the run. Spikes before `after` (a supply ramp, when the flop is not yet powered) and
    spikes less than TAIL before the end of the run are not judged. Returns (misses, judged);
    raises MeasureError when no spike can be judged (a count over nothing is not a pass).
    """
    level = vdd / 2
    every = spike_edges(t, spike, vdd)
    judged = (every >= after) & (every <= t[-1] - TAIL)
    if not judged.any():
        raise MeasureError(f"no spike to judge the counter flop by: {every.size} spike(s), "
                           f"none from {after * 1e6:.3g} us to {TAIL * 1e6:.3g} us before the end")
    q_edges = np.sort(np.concatenate([edge_times(t, q, level, edge="rise"),
                                      edge_times(t, q, level, edge="fall")]))
    bounds = list(every) + [t[-1]]
    misses = 0
    for k in np.flatnonzero(judged):
        n = int(np.count_nonzero((q_edges >= bounds[k]) & (q_edges < bounds[k + 1])))
        if n != 1:
            misses += 1
    return misses, int(np.count_nonzero(judged))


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
