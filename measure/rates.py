# ---------------------------------------------------------------------------------------------
# rates.py: spike rates and the figures built from them
# ---------------------------------------------------------------------------------------------
"""Spike rates and the figures built from them (rate error, INL, dead time, trimmed gain, drift).

Units: currents in A, rates in Hz, times in s; percentages as numbers of percent.
The soma's law is f = I/(Q + I*T0): Q = Cf*dV, T0 the dead time of each spike.
"""
import math

import numpy as np

from .errors import MeasureError

NA = 1e-9  # one nanoampere


def _rate(name, f, what="rate", unit="Hz"):
    """A rate (or gain) that must exist and be positive and finite: 'never spikes' is an error, not 0."""
    if f is None:
        raise MeasureError(f"{what} {name} is missing (no spikes measured)")
    try:
        x = float(f)
    except (TypeError, ValueError):
        raise MeasureError(f"{what} {name} is not a number: {f!r}") from None
    if not math.isfinite(x) or x <= 0:
        raise MeasureError(f"{what} {name} is {x!r} {unit}; it must be positive and finite")
    return x


def edge_times(t, v, level, edge="rise"):
    """Times at which v crosses level, by linear interpolation between samples.

    edge "rise": v goes from below level to at or above it; "fall": from above to at or below.
    Returns a numpy array (empty when there is no crossing). Raises MeasureError on unequal
    lengths, non-finite samples, time that does not increase, or an unknown edge.
    """
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasureError(f"time and value differ in shape: {t.shape} and {v.shape}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("waveform holds a non-finite sample")
    if t.size >= 2 and np.any(np.diff(t) <= 0):
        raise MeasureError("waveform time does not increase")
    if t.size < 2:
        return np.array([])
    a, b = v[:-1], v[1:]
    if edge == "rise":
        idx = np.nonzero((a < level) & (b >= level))[0]
    else:
        idx = np.nonzero((a > level) & (b <= level))[0]
    frac = (level - v[idx]) / (v[idx + 1] - v[idx])
    return t[idx] + frac * (t[idx + 1] - t[idx])


def rate_hz(times, periods=8, skip=1):
    """Mean rate over the last `periods` full periods, after dropping the first `skip` edges.

    Needs at least skip + periods + 1 edges; fewer (a neuron that never or seldom spikes)
    raises MeasureError.
    """
    if periods < 1 or skip < 0:
        raise MeasureError(f"periods must be >= 1 and skip >= 0, not {periods}, {skip}")
    times = np.asarray([] if times is None else times, dtype=float)
    need = skip + periods + 1
    if times.size < need:
        raise MeasureError(f"too few edges for a rate: {times.size}, need {need} "
                           f"({skip} skipped + {periods} periods)")
    used = times[-(periods + 1):]
    span = used[-1] - used[0]
    if not math.isfinite(span) or span <= 0 or np.any(np.diff(used) <= 0):
        raise MeasureError("edge times do not increase")
    return periods / span


def rate_err_pct(rates, gain_hz_per_a=5e12):
    """Worst |f/(g*I) - 1|*100 over the points of rates {current_A: rate_Hz}."""
    if not rates:
        raise MeasureError("no rates to judge")
    if not gain_hz_per_a > 0:
        raise MeasureError(f"gain must be positive, not {gain_hz_per_a!r}")
    worst = None
    for current, f in rates.items():
        if not (current is not None and float(current) > 0):
            raise MeasureError(f"current {current!r} must be positive")
        err = abs(_rate(f"at {current} A", f) / (gain_hz_per_a * float(current)) - 1.0) * 100.0
        worst = err if worst is None else max(worst, err)
    return worst


def line_residuals_pct(currents, rates):
    """Each rate's residual from a least-squares line with intercept, as % of the rate at the
    largest current (an array, in the order given)."""
    currents = np.asarray(currents, dtype=float)
    if currents.ndim != 1 or currents.size != len(rates):
        raise MeasureError(f"{currents.size} currents for {len(rates)} rates")
    if currents.size < 3:
        raise MeasureError("INL needs at least three points")
    f = np.array([_rate(f"at {i} A", r) for i, r in zip(currents, rates)])
    if len(set(currents.tolist())) < 2:
        raise MeasureError("INL needs at least two different currents")
    a = np.vstack([currents, np.ones_like(currents)]).T
    coef, *_ = np.linalg.lstsq(a, f, rcond=None)
    return (f - a @ coef) / f[np.argmax(currents)] * 100.0


def inl_pct(currents, rates):
    """Max |residual| from a least-squares line with intercept, as % of the rate at the largest current."""
    return float(np.max(np.abs(line_residuals_pct(currents, rates))))


def dead_time_s(f1, f10):
    """Dead time T0 = (10/f(10 nA) - 1/f(1 nA))/9 from f = I/(Q + I*T0); raises on a missing rate."""
    return (10.0 / _rate("at 10 nA", f10) - 1.0 / _rate("at 1 nA", f1)) / 9.0


def g_trim(f1, f8):
    """Trimmed gain, the chord (f(8 nA) - f(1 nA))/7 nA, in Hz/A; raises unless it is positive."""
    g = (_rate("at 8 nA", f8) - _rate("at 1 nA", f1)) / (7 * NA)
    if g <= 0:
        raise MeasureError(f"gain from 1 and 8 nA is {g:.4g} Hz/A: f(8 nA) must exceed f(1 nA)")
    return g


def khz_per_na(g_hz_per_a):
    """Hz/A to kHz/nA (5e12 Hz/A is 5 kHz/nA)."""
    return float(g_hz_per_a) * NA / 1e3


def lowend_err_pct(f100p, g):
    """|f(100 pA)/(g*100 pA) - 1|*100 against the trimmed gain g (Hz/A); no intercept."""
    if not (g is not None and math.isfinite(float(g)) and float(g) > 0):
        raise MeasureError(f"gain must be positive, not {g!r}")
    return abs(_rate("at 100 pA", f100p) / (float(g) * 100e-12) - 1.0) * 100.0


def drift_pct(values, ref_key):
    """(max - min)/values[ref_key]*100 over values {key: gain}."""
    if not values:
        raise MeasureError("no values for a drift")
    if ref_key not in values:
        raise MeasureError(f"reference {ref_key!r} is not among {sorted(map(str, values))}")
    vals = {k: _rate(f"at {k}", v, what="gain", unit="") for k, v in values.items()}
    return (max(vals.values()) - min(vals.values())) / vals[ref_key] * 100.0
