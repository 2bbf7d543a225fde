# ---------------------------------------------------------------------------------------------
# dummies.py: edge dummies of a netlist, counted by kind
# ---------------------------------------------------------------------------------------------
"""Edge dummies (MOSFETs whose drain and source are one net) of a cell, flattened, by kind.

LVS sets such devices aside before it compares, so a dummy left out of a layout never shows there;
this counts them in the schematic and in the extracted netlist, kind by kind:
    kind = (model, W, L, body net, drain-source net)
Nets are named as in a flat extracted netlist: an inner net BN1A of instance XOTA is xota_bn1a,
one level further down xota_xi1a_pm; the top cell's ports keep their names; all in lower case.
Only kit MOSFETs (sky130_fd_pr__nfet_*, __pfet_*, as X or M elements) count; subcircuits are
followed down.
"""
from collections import Counter

from .errors import MeasureError

MOS = ("sky130_fd_pr__nfet_", "sky130_fd_pr__pfet_")


def read_subckts(text):
    """{name: (ports, element lines)} of every .subckt in a SPICE text, in lower case, with
    continuation lines (+) joined. A .subckt left open, or an .ends with none open, raises."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasureError("a continuation line (+) opens the netlist")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    out, open_ = {}, None
    for line in lines:
        words = line.split()
        if words[0] == ".subckt":
            if open_ or len(words) < 2:
                raise MeasureError(f"garbled .subckt line: {line!r}")
            open_ = words[1]
            out[open_] = ([w for w in words[2:] if "=" not in w], [])
        elif words[0] == ".ends":
            if not open_:
                raise MeasureError("an .ends with no .subckt open")
            open_ = None
        elif open_:
            out[open_][1].append(words)
    if open_:
        raise MeasureError(f".subckt {open_} has no .ends")
    return out


def _size(words, key, where):
    for w in words:
        if w.startswith(key + "="):
            try:
                return round(float(w[len(key) + 1:]), 4)
            except ValueError:
                break
    raise MeasureError(f"{where}: {key} is missing or not a plain number")


def dummies(cell, subckts, nets=None, prefix="", seen=()):
    """Counter of the dummy kinds in cell, through its subcircuits. nets maps the cell's ports to
    the parent's nets (None: the top cell, whose ports keep their names)."""
    if cell not in subckts:
        raise MeasureError(f"no subcircuit {cell}")
    if cell in seen:
        raise MeasureError(f"subcircuit {cell} contains itself")
    ports, body = subckts[cell]
    nets = dict(zip(ports, ports)) if nets is None else nets

    def net(n):
        return nets.get(n, prefix + n)

    found = Counter()
    for words in body:
        if words[0][0] not in "xm":
            continue                                    # C, R and the like hold no MOSFET
        names = [w for w in words[1:] if "=" not in w]
        if not names:
            raise MeasureError(f"{cell}: instance {words[0]} has no model")
        model, nodes = names[-1], [net(n) for n in names[:-1]]
        where = f"{cell}: {words[0]}"
        if model in subckts:
            child_ports = subckts[model][0]
            if len(child_ports) != len(nodes):
                raise MeasureError(f"{where} has {len(nodes)} nodes, {model} {len(child_ports)} ports")
            found += dummies(model, subckts, dict(zip(child_ports, nodes)),
                             prefix + words[0] + "_", seen + (cell,))
        elif model.startswith(MOS):
            if len(nodes) != 4:
                raise MeasureError(f"{where} has {len(nodes)} nodes, a MOSFET 4")
            d, _, s, b = nodes
            if d == s:
                found[(model, _size(words, "w", where), _size(words, "l", where), b, d)] += 1
        elif not model.startswith("sky130_fd_pr__"):
            raise MeasureError(f"{where}: {model} is neither a kit device nor a subcircuit here")
    return found


def compare(schematic, extracted):
    """(missing, extra, lines): dummies of the schematic not in the extracted netlist and the
    other way round, kind by kind, and one line of words for each kind that differs."""
    missing, extra = schematic - extracted, extracted - schematic
    lines = []
    for label, diff in (("not in the layout", missing), ("only in the layout", extra)):
        for (model, w, l, b, n), k in sorted(diff.items()):
            lines.append(f"{label}: {k} x {model} w={w:g} l={l:g} in {b}, drain and source on {n}")
    return sum(missing.values()), sum(extra.values()), lines
