# ---------------------------------------------------------------------------------------------
# datasheet_table.py: the datasheet's table of rows from a sign-off run
# ---------------------------------------------------------------------------------------------
"""Prints the rows of signoff/soma.toml (and the files it includes) with their limits and the
figures of one sign-off run at tt, slow and fast, as a Markdown table for docs/datasheet.md.

    python3 benches/datasheet_table.py VALUES_CSV [CONFIG]

VALUES_CSV is spec/values.csv of the run (columns row, where, value, unit, netlist; `where` is
the corner, then any conditions). A row with several values at one corner (conditions, samples)
shows their range; a mismatch row (samples) is judged at tt alone. A row of the configuration with no value in the file, or a line that cannot be
read, stops the script: the table never shows a blank for a row that was not run.
"""
import csv
import os
import sys
import tomllib

CORNERS = ("tt", "slow", "fast")


def rows_of(config):
    """[(name, row dict)] of a configuration and its includes, in file order (includes first)."""
    with open(config, "rb") as f:
        data = tomllib.load(f)
    out = []
    inc = data.get("include")
    for path in ([inc] if isinstance(inc, str) else inc or []):
        out += rows_of(path)
    return out + [(r["name"], r) for r in data.get("spec", [])]


def read_values(path):
    """{(row, corner): [(value, conditions)]} of a values.csv; a garbled line raises SystemExit."""
    out = {}
    with open(path, newline="", encoding="utf-8") as f:
        for n, rec in enumerate(csv.DictReader(f), start=2):
            try:
                where = rec["where"].replace(",", " ").split()
                value = float(rec["value"])
                out.setdefault((rec["row"], where[0]), []).append((value, " ".join(where[1:])))
            except (KeyError, IndexError, ValueError, AttributeError):
                raise SystemExit(f"{path}:{n}: cannot read {rec!r}") from None
    return out


def limit(row):
    """The row's bound as text: 'a..b', '<= b' or '>= a', with its unit."""
    lo, hi, unit = row.get("min"), row.get("max"), row.get("unit", "")
    text = f"{lo:g}..{hi:g}" if lo is not None and hi is not None else \
        (f"<= {hi:g}" if hi is not None else f">= {lo:g}")
    return f"{text} {unit}".strip()


def cell(values):
    """One corner's figure: the value, or the range of several."""
    vs = sorted(v for v, _ in values)
    return f"{vs[0]:.4g}" if len(vs) == 1 or vs[0] == vs[-1] else f"{vs[0]:.4g}..{vs[-1]:.4g}"


def status(row, got, named):
    """'met' when every value at the row's corners lies within its bounds, else 'missed'; a stretch
    row (printed, gating nothing) says so."""
    lo, hi = row.get("min"), row.get("max")
    vals = [v for c in named if got.get(c) for v, _ in got[c]]
    ok = all((lo is None or v >= lo) and (hi is None or v <= hi) for v in vals)
    word = "met" if ok else "missed"
    return f"{word} (stretch)" if row.get("stretch") else word


def table(rows, values):
    """The Markdown lines of the table."""
    lines = ["| row | what | limit | tt | slow | fast | status |", "|---|---|---|---|---|---|---|"]
    for name, row in rows:
        got = {c: values.get((name, c)) for c in CORNERS}
        if not any(got.values()):
            raise SystemExit(f"row {name} has no value in the run")
        # a mismatch row (samples) is judged at the typical corner alone
        named = row.get("corners") or (("tt",) if "samples" in row else CORNERS)
        cols = [cell(got[c]) if got[c] else ("n/a" if c not in named else "missing")
                for c in CORNERS]
        if "missing" in cols:
            raise SystemExit(f"row {name} has no value at {CORNERS[cols.index('missing')]}")
        what = row.get("about", "")
        if row.get("stretch") and "stretch" not in what:
            what += " (stretch)"
        lines.append(f"| {name} | {what} | {limit(row)} | " + " | ".join(cols) + f" | {status(row, got, named)} |")
    return lines


def main(argv):
    if len(argv) not in (2, 3):
        raise SystemExit(__doc__)
    config = argv[2] if len(argv) == 3 else os.path.join("signoff", "soma.toml")
    print("\n".join(table(rows_of(config), read_values(argv[1]))))


if __name__ == "__main__":
    main(sys.argv)
