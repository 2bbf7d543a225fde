"""The trim search: which threshold code brings the gain to its target.

Gain ~ 1/dV with dV = VREF - VTHR(code). From the gain at the default code the search predicts
the dV the target needs, dV_needed = dV(default)*gain/target, takes the code whose dV is nearest,
then steps to neighbouring codes until both neighbours of the best code are worse. Each code is
measured at most once. The search is pure: gain_at_code runs the simulation, vthr comes from a
DC run of the divider at the same corner (benches/threshold.sp prints it).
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


def trim_search(gain_at_code, vthr, vref, default_code, target=5.0, codes=range(32)):
    """Search the code whose gain (kHz/nA) is nearest target; returns (code, gain, trace).

    gain_at_code(code) -> gain in kHz/nA (runs the simulation); vthr {code: VTHR in V};
    vref in V. trace is the list of (code, gain) in the order measured.
    Raises MeasureError when gain_at_code fails or returns no positive finite gain, or when the
    best code is an end of the range and the target lies beyond it by more than half the step to
    its neighbour (the range cannot bracket the target); the error's .best then holds
    (code, gain, trace) of the best code found (None if nothing was measured).
    """
    codes = list(codes)
    if not codes:
        raise MeasureError("no codes to search")
    if default_code not in codes:
        raise MeasureError(f"default code {default_code} is not among the codes")
    if not target > 0:
        raise MeasureError(f"target must be positive, not {target!r}")
    dv = {}
    for c in codes:
        if c not in vthr:
            raise MeasureError(f"VTHR of code {c} is missing")
        d = float(vref) - float(vthr[c])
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
            g = gain_at_code(c)
            g = float(g)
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

    g0 = measure(default_code)
    need = dv[default_code] * g0 / target
    first = min(codes, key=lambda c: (abs(dv[c] - need), pos[c]))
    if first not in gains:
        measure(first)

    while True:
        b = min(gains, key=lambda k: (abs(gains[k] - target), pos[k]))
        p = pos[b]
        lower = order[p - 1] if p > 0 else None            # smaller dV: higher gain
        upper = order[p + 1] if p + 1 < len(order) else None  # larger dV: lower gain
        # the side the 1/dV law points to first, then the other one
        sides = [upper, lower] if gains[b] > target else [lower, upper]
        todo = [c for c in sides if c is not None and c not in gains]
        if not todo:
            break
        measure(todo[0])

    code, gain, tr = best()
    p = pos[code]
    # at an end of the range with the target beyond it: still the right code if the target lies
    # within half a step (the step to its measured neighbour) of it, else the range is too short
    beyond = (gain > target and p == len(order) - 1) or (gain < target and p == 0)
    if beyond:
        nb = order[p - 1] if p > 0 else order[p + 1] if len(order) > 1 else None
        step = abs(gains[code] - gains[nb]) if nb in gains else 0.0
        if abs(gain - target) > step / 2:
            raise MeasureError(f"trim range cannot bracket {target} kHz/nA: best code {code} "
                               f"(end of range) gives {gain:.4g} kHz/nA, more than half a step "
                               f"({step:.3g}) away", best=(code, gain, tr))
    return code, gain, tr
