# ---------------------------------------------------------------------------------------------
# trim.py: the production trim search
# ---------------------------------------------------------------------------------------------
"""The production trim: which threshold code brings the gain to its target, predicted and verified.

Gain ~ 1/dV with dV = VREF - VTHR(code). From the gain g at the default code the search predicts
the swing the target needs, dV_needed = dV(default)*g/target, and measures the code whose dV is
nearest. A neighbour is measured only if that gain misses the target by more than half a step:
half the local gain step between the code and its neighbour on the target's side, predicted from
the VTHR table by the same law through the measured gain, g*|dV(code)/dV(neighbour) - 1|. The
search goes on from a neighbour that still misses on the same side, and ends with the best code
measured. Each code is measured at most once; two measurements when the prediction holds. The
search is pure: gain_at_code runs the simulation, vthr comes from a DC run of the divider at the
same corner (benches/threshold.sp prints it).
"""
import math

from .errors import MeasureError


def vthr_table(figures, codes=range(32)):
    """{code: VTHR} from the threshold bench's figures vthr_c00 .. vthr_c31; raises if one is missing."""
    table = {}
    for c in codes:
        name = f"vthr_c{c:02d}"
        if name not in figures:
            raise MeasureError(f"threshold bench output lacks {name}")
        table[c] = float(figures[name])
    return table


def half_step(gain, dv_code, dv_other):
    """Half the predicted gain step from a code (measured gain, dV) to another code's dV (1/dV law)."""
    return abs(gain * (dv_code / dv_other - 1.0)) / 2.0


def trim_search(gain_at_code, vthr, vref, default_code, target=5.0, codes=range(32)):
    """Predict and verify the code whose gain (kHz/nA) is nearest target; returns (code, gain, trace).

    gain_at_code(code) -> gain in kHz/nA (runs the simulation); vthr {code: VTHR in V};
    vref in V. trace is the list of (code, gain) in the order measured.
    Raises MeasureError on a missing or garbled VTHR, when gain_at_code fails or returns no
    positive finite gain, or when the best code is an end of the range and misses the target,
    beyond it, by more than half a step (the range cannot bracket the target); the error's .best
    then holds (code, gain, trace) of the best code found (None if nothing was measured).
    """
    codes = list(codes)
    if not codes:
        raise MeasureError("no codes to search")
    if default_code not in codes:
        raise MeasureError(f"default code {default_code} is not among the codes")
    try:
        target = float(target)
        vref = float(vref)
    except (TypeError, ValueError):
        raise MeasureError(f"target {target!r} and VREF {vref!r} must be numbers") from None
    if not (math.isfinite(target) and target > 0):
        raise MeasureError(f"target must be positive, not {target!r}")
    dv = {}
    for c in codes:
        if c not in vthr:
            raise MeasureError(f"VTHR of code {c} is missing")
        try:
            d = vref - float(vthr[c])
        except (TypeError, ValueError):
            raise MeasureError(f"VTHR of code {c} is not a number: {vthr[c]!r}") from None
        if not (math.isfinite(d) and d > 0):
            raise MeasureError(f"code {c}: VREF - VTHR = {d!r} V, must be positive")
        dv[c] = d
    # neighbours in order of dV (code order for a monotonic divider); ties keep code order
    order = sorted(codes, key=lambda c: (dv[c], c))
    pos = {c: k for k, c in enumerate(order)}
    gains = {}
    trace = []

    def best():
        c = min(gains, key=lambda k: (abs(gains[k] - target), pos[k]))
        return c, gains[c], list(trace)

    def measure(c):
        try:
            g = float(gain_at_code(c))
        except MeasureError as e:
            raise MeasureError(f"gain at code {c} failed: {e}", best=best() if gains else None) from e
        except Exception as e:  # the simulation's own failure, reported as a measurement failure
            raise MeasureError(f"gain at code {c} failed: {type(e).__name__}: {e}",
                               best=best() if gains else None) from e
        if not (math.isfinite(g) and g > 0):
            raise MeasureError(f"gain at code {c} is {g!r} kHz/nA, not a positive number",
                               best=best() if gains else None)
        gains[c] = g
        trace.append((c, g))
        return g

    # predict from the default code, then verify
    g0 = measure(default_code)
    need = dv[default_code] * g0 / target
    predicted = min(codes, key=lambda c: (abs(dv[c] - need), pos[c]))
    if predicted not in gains:
        measure(predicted)

    while True:
        code, gain, tr = best()
        p = pos[code]
        # the neighbour on the target's side: a gain above target needs a larger dV
        toward = (order[p + 1] if p + 1 < len(order) else None) if gain > target else \
                 (order[p - 1] if p > 0 else None)
        other = (order[p - 1] if p > 0 else None) if gain > target else \
                (order[p + 1] if p + 1 < len(order) else None)
        ref = toward if toward is not None else other
        half = half_step(gain, dv[code], dv[ref]) if ref is not None else 0.0
        if abs(gain - target) <= half:
            return code, gain, tr
        if toward is None:
            raise MeasureError(f"trim range cannot bracket {target} kHz/nA: best code {code} "
                               f"(end of range) gives {gain:.4g} kHz/nA, more than half a step "
                               f"({2 * half:.3g}) away", best=(code, gain, tr))
        if toward in gains:
            # the target lies between two measured codes: the better of them is the trim
            return code, gain, tr
        measure(toward)
