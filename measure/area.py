# ---------------------------------------------------------------------------------------------
# area.py: device footprints of the soma's blocks, for an area estimate
# ---------------------------------------------------------------------------------------------
"""Drawn-device footprints of a hand-written SPICE block, summed through its subcircuits.

The soma's undrawn blocks have no layout, so the datasheet estimates their area: each block's
device footprint (below) times the ratio of area to footprint that the drawn integrator core
shows (its area as signoff reports it over its own footprint). An estimate, not a layout.

Footprint of one device, um2 (the kit's scale: W, L, l in um):
    MOSFET          (W + 0.5) * (L + 1.1)     gate plus contacted diffusion each side
    cap_mim_m3_1    (w + 1.0) * (l + 1.0)     plate plus the capm enclosure
    res_*_po_0p35   (l + 4.0) * 1.4           a 0.35 um strip at 1.4 um pitch, heads 2 um each
Estimated wire loads (Cw_*), plain C and the parasitic well diodes hold no area of their own.
"""
import re

from measure.errors import MeasureError

MOS = ("nfet_", "pfet_")
MIM = "cap_mim_m3_1"
RES = "_po_0p35"


def _value(text, env):
    """A parameter's value: a number, or {expression} of the subcircuit's parameters env."""
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        expr = text[1:-1]
        if not re.fullmatch(r"[\w\s.+\-*/()]+", expr):
            raise MeasureError(f"expression {text!r} is not plain arithmetic")
        try:
            return float(eval(expr, {"__builtins__": {}}, dict(env)))  # noqa: S307 (own cells)
        except (NameError, SyntaxError, ZeroDivisionError) as err:
            raise MeasureError(f"expression {text!r}: {err}") from None
    try:
        return float(text)
    except ValueError:
        raise MeasureError(f"parameter value {text!r} is not a number") from None


def _params(words, env):
    """{name: float} of the key=value words of a line, expressions taken in env."""
    out = {}
    for w in words:
        if "=" in w:
            k, v = w.split("=", 1)
            out[k.lower()] = _value(v, env)
    return out


def device_footprint(model, params):
    """Footprint in um2 of one kit device, or None when the model holds no area (diodes)."""
    def need(*keys):
        missing = [k for k in keys if k not in params]
        if missing:
            raise MeasureError(f"{model} lacks {', '.join(missing)}")
        return [params[k] for k in keys]
    if any(m in model for m in MOS):
        w, l = need("w", "l")
        return (w + 0.5) * (l + 1.1)
    if MIM in model:
        w, l = need("w", "l")
        return (w + 1.0) * (l + 1.0)
    if RES in model:
        (l,) = need("l")
        return (l + 4.0) * 1.4
    if "parasitic__diode" in model:
        return None
    raise MeasureError(f"no footprint rule for the device model {model}")


def subcircuits(text):
    """{name: (default parameters, [device or instance lines])} of every .subckt in a SPICE text."""
    out, name = {}, None
    for raw in text.splitlines():
        line = raw.strip()
        low = line.lower()
        if low.startswith(".subckt"):
            words = line.split()
            name = words[1].lower()
            out[name] = (_params(words[2:], {}), [])
        elif low.startswith(".ends"):
            name = None
        elif name and line and not line.startswith("*"):
            out[name][1].append(line)
    return out


def footprint(cell, subckts, given=None, seen=()):
    """Summed device footprint (um2) of cell, through the subcircuits of subckts; given holds the
    instance's parameters over the subcircuit's defaults."""
    cell = cell.lower()
    if cell not in subckts:
        raise MeasureError(f"no subcircuit {cell}")
    if cell in seen:
        raise MeasureError(f"subcircuit {cell} contains itself")
    defaults, lines = subckts[cell]
    env = {**defaults, **(given or {})}
    total = 0.0
    for line in lines:
        head = line[0].upper()
        if head in "CR":
            continue                                   # wire loads (Cw_*) and plain elements
        if head != "X":
            raise MeasureError(f"unexpected element in {cell}: {line!r}")
        words = line.split()
        names = [w for w in words[1:] if "=" not in w]
        model = names[-1].lower()
        params = _params(words, env)
        if model in subckts:
            total += footprint(model, subckts, params, seen + (cell,))
            continue
        if not model.startswith("sky130_fd_pr__"):
            raise MeasureError(f"{cell}: {model} is neither a kit device nor a known subcircuit")
        total += device_footprint(model, params) or 0.0
    return total


def read_cells(paths):
    """The subcircuits of every file in paths, merged; a subcircuit defined twice raises."""
    out = {}
    for p in paths:
        with open(p, encoding="utf-8") as f:
            got = subcircuits(f.read())
        twice = sorted(set(got) & set(out))
        if twice:
            raise MeasureError(f"{p} defines {', '.join(twice)} again")
        out.update(got)
    return out


def estimate(top, drawn_cell, drawn_area_um2, subckts):
    """The top cell's area (um2) as the drawn cell's area plus the rest of its footprint times
    the drawn cell's ratio of area to footprint; returns (area, factor, rest's footprint)."""
    core = footprint(drawn_cell, subckts)
    if not (drawn_area_um2 > 0 and core > 0):
        raise MeasureError(f"drawn area {drawn_area_um2!r} and footprint {core!r} must be positive")
    factor = drawn_area_um2 / core
    rest = footprint(top, subckts) - core
    return drawn_area_um2 + rest * factor, factor, rest
