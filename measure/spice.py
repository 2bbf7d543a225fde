# ---------------------------------------------------------------------------------------------
# spice.py: reading ngspice wrdata files and logs
# ---------------------------------------------------------------------------------------------
"""Reading ngspice output: wrdata waveform files and 'name = number' figures in a log."""
import math
import os
import re

import numpy as np

from .errors import MeasureError

_FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*(.*?)\s*$")


def _number(token):
    """float(token) for a finite number, else None."""
    try:
        x = float(token)
    except ValueError:
        return None
    return x if math.isfinite(x) else None


def read_wrdata(path, ncols=None):
    """Columns of an ngspice `wrdata` file as a tuple of 1-D numpy arrays.

    wrdata writes, per line, time and value for each vector: t v [t v ...] (or one time column
    with wr_singlescale); a first line of names (wr_vecnames) is skipped. ncols, if given, is
    the expected number of columns. Raises MeasureError on a missing, empty or garbled file
    (a non-number, nan or inf, ragged lines, a column count other than ncols).
    """
    if not os.path.isfile(path):
        raise MeasureError(f"wrdata file {path!r} is missing (did the simulation run?)")
    with open(path, encoding="utf-8", errors="replace") as fh:
        lines = [ln.split() for ln in fh if ln.strip()]
    if not lines:
        raise MeasureError(f"wrdata file {path!r} is empty (the simulation wrote no points)")
    if all(_number(tok) is None for tok in lines[0]):
        lines = lines[1:]  # a header of vector names
        if not lines:
            raise MeasureError(f"wrdata file {path!r} holds a header and no data")
    width = len(lines[0])
    rows = []
    for k, toks in enumerate(lines, start=1):
        if len(toks) != width:
            raise MeasureError(f"wrdata file {path!r} is garbled: data line {k} has {len(toks)} "
                               f"columns, the first has {width}")
        row = [_number(tok) for tok in toks]
        if any(x is None for x in row):
            bad = toks[row.index(None)]
            raise MeasureError(f"wrdata file {path!r} is garbled: data line {k} holds {bad!r}, "
                               "not a finite number")
        rows.append(row)
    if ncols is not None and width != ncols:
        raise MeasureError(f"wrdata file {path!r} has {width} columns, expected {ncols}")
    data = np.array(rows, dtype=float)
    return tuple(data[:, j].copy() for j in range(width))


def parse_figures(text, required=()):
    """Figures printed by a deck as lines 'name = number' in an ngspice log, as a dict.

    A line counts as a figure when its left side is one identifier (ngspice's own lines such as
    'Doing analysis at TEMP = 27' are skipped). The value is the first word after '='; trailing
    words (a .meas line's 'targ= ... trig= ...') are ignored. A figure whose value is missing or
    not a finite number ('x = ', 'x = failed', 'x = nan') raises MeasureError: a failed .meas or
    an undefined vector must never pass as a value. A name printed twice keeps its last value.
    required: names that must be present; a missing one raises MeasureError (ngspice prints no
    line at all for a failed .meas, only '.meas ... NAME ... failed!').
    """
    if text is None:
        raise MeasureError("no ngspice log to read figures from")
    figures = {}
    for k, line in enumerate(text.splitlines(), start=1):
        m = _FIGURE.match(line)
        if not m:
            continue
        name, rest = m.group(1), m.group(2)
        word = rest.split()[0] if rest.split() else ""
        x = _number(word)
        if x is None:
            raise MeasureError(f"figure {name!r} on log line {k} is garbled: {rest!r} is not a number")
        figures[name] = x
    missing = [n for n in required if n not in figures]
    if missing:
        failed = [n for n in missing if re.search(rf"\.meas\S*\s+\S+\s+{re.escape(n)}\b.*failed", text, re.I)]
        why = f" (.meas failed: {', '.join(failed)})" if failed else ""
        raise MeasureError(f"log lacks figure(s) {', '.join(missing)}{why}")
    return figures
