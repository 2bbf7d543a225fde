#!/usr/bin/env python3
# ---------------------------------------------------------------------------------------------
# crossings_report.py: record of the block benches at the crossings
# ---------------------------------------------------------------------------------------------
"""Record of the block benches at the corners' crossings (make crossings).

Reads the figures that `signoff sim runs/crossings.toml BENCH --corner C1,C2,C3,C4` printed
(OUT/BENCH.log, one line "BENCH CORNER: name=value, ..." a crossing, or signoff's reason where a
run was voided) and judges them against the rows of the sign-off configuration (signoff/soma.toml).
Which rows bear on a crossing: a row without corners at every crossing; a row named for the slow
corner at the crossings with ss transistors (C1, C3), one named for the fast corner at those with
ff transistors (C2, C4); a row named for tt alone is printed, not judged. The booster has no row:
its figures are read against the plan's booster budget (PLAN below), marked as such.
A bench whose log is missing, a crossing with no line, or a judged figure that is absent fails:
such a case is written down as broken, never as a pass. Exit status 1 if anything broke.
"""
import argparse
import re
import sys
import tomllib
from pathlib import Path

CROSSINGS = ["C1", "C2", "C3", "C4"]
PROCESS = {"C1": "slow", "C2": "fast", "C3": "slow", "C4": "fast"}
# the plan's booster budget (architecture, Blocks and ports): not rows of signoff/soma.toml
PLAN = {
    "bst_high_ratio": (1.8, None, "VDD"),
    "bst_high_ratio_20ff": (1.8, None, "VDD"),
    "bst_high_ratio_10us": (1.8, None, "VDD"),
    "bst_low_mv": (None, 10, "mV"),
    "bst_idd_static_na": (None, 2, "nA"),
}
# figures that say whether a block works at all, with the bench's own meaning (not rows)
FUNCTION = {
    "sb_toggle": (0.9, None, "the counter flop toggles once on the pulse (1 = toggled)"),
    "thr_step_min_mv": (0.0, None, "VTHR falls with every code step (monotonic)"),
}
NUM = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


def parse_log(out, bench):
    """{crossing: {name: text}} from each run's ngspice log (every "name = value" line; a name
    printed more than once with different values reads as "first..last", not one figure), and
    {crossing: reason} for the runs that signoff voided (from its own log, OUT/BENCH.log)."""
    figs, voided = {}, {}
    slog = Path(out) / f"{bench}.log"
    if not slog.exists():
        return None, voided
    head = re.compile(rf"^{re.escape(bench)} (C\d): (.*)$")
    for line in slog.read_text().splitlines():
        m = head.match(line)
        if m and not re.match(r"^\w+=", m.group(2)):
            voided[m.group(1)] = m.group(2)
    line_re = re.compile(r"^\s*(\w+)\s*=\s*(\S*)\s*$")
    for cr in CROSSINGS:
        log = Path(out) / bench / "spec" / bench / cr / "run.log"
        if not log.exists():
            continue
        seen = {}
        for line in log.read_text().splitlines():
            m = line_re.match(line)
            if m:
                seen.setdefault(m.group(1), []).append(m.group(2))
        figs[cr] = {k: (v[0] if len(set(v)) == 1 else f"{v[0]}..{v[-1]}") for k, v in seen.items()}
    return figs, voided


def load_locked(config):
    """The corners of the files the config includes (the locked ones), by name."""
    conf = tomllib.loads(Path(config).read_text())
    inc = conf.get("include", [])
    out = {c["name"]: c for c in conf.get("corner", [])}
    for f in [inc] if isinstance(inc, str) else inc:
        out.update(load_locked(f))
    return out


def same_corner(a, b):
    keys = ("process", "vdd", "temp", "res", "cap", "params")
    return all(a.get(k) == b.get(k) for k in keys)


def pending_names(config):
    """Row names listed in signoff/pending (NAME:spec:ROW or a bare item)."""
    p = Path(config).parent / "pending"
    if not p.exists():
        return set()
    names = set()
    for line in p.read_text().splitlines():
        if line.strip():
            names.add(line.split()[0].rsplit(":", 1)[-1])
    return names


def load_rows(config):
    """The config's rows and those of the files it includes."""
    conf = tomllib.loads(Path(config).read_text())
    rows = list(conf.get("spec", []))
    inc = conf.get("include", [])
    for f in [inc] if isinstance(inc, str) else inc:
        rows = load_rows(f) + rows
    return rows


def value(text):
    """A single number, or None (a range a..b printed over repeated runs is not one figure)."""
    if text is None or not NUM.match(text):
        return None
    return float(text)


def judge(v, lo, hi):
    if v is None:
        return False
    return (lo is None or v >= lo) and (hi is None or v <= hi)


def fmt(v):
    return f"{v:.4g}"


def limits(lo, hi):
    if lo is not None and hi is not None:
        return f"{lo:g}..{hi:g}"
    return f">= {lo:g}" if lo is not None else f"<= {hi:g}"


def report(out_dir, config, benches, crossings="runs/crossings.toml"):
    """The record's lines and the list of what broke."""
    a = argparse.Namespace(out=out_dir, config=config)
    rows = load_rows(config)
    cross = tomllib.loads(Path(crossings).read_text())["corner"]
    locked = load_locked(config)
    pending = pending_names(config)
    missed = {}   # crossing -> set of row names missed there

    out = []
    broken = []
    w = out.append
    w("# Block benches at the corners' crossings (schematic figures)")
    w("")
    w(f"Made by `make crossings` ({crossings}, one `signoff sim runs/crossings.toml BENCH "
      "--corner C1,C2,C3,C4` a bench; logs in build/crossings/). Every figure below is a "
      "schematic figure of that run at the crossing named in its column. The rows are those of "
      f"{a.config}: a row without corners is judged at every crossing, a row named for the slow "
      "corner at C1 and C3 (ss), one named for the fast corner at C2 and C4 (ff); a row named for "
      "tt alone is printed and marked `tt row`, not judged. The booster has no row: its figures "
      "are read against the plan's booster budget (architecture, Blocks and ports) and marked `plan`.")
    w("")
    w("| Crossing | process | VDD | temp | res | cap | params |")
    w("|---|---|---|---|---|---|---|")
    for c in cross:
        p = ", ".join(f"{k} {v:g}" for k, v in c["params"].items())
        w(f"| {c['name']} | {c['process']} | {c['vdd']:g} V | {c['temp']:g} C | {c['res']} | "
          f"{c['cap']} | {p} |")
    w("")
    w("Marks: `ok` meets the row; **MISS** misses it; **NONE** the figure was not printed "
      "(its measure failed); **VOID** signoff voided the run (a measure that other figures rest "
      "on failed), with what ngspice printed in brackets; `-` the row does not bear on this "
      "crossing. Values are as the decks printed them (in the row's unit).")

    for b in benches:
        figs, voided = parse_log(a.out, b)
        w("")
        w(f"## {b}")
        w("")
        if figs is None:
            w(f"**No log** ({a.out}/{b}.log missing or without a line for any crossing): not run.")
            broken.append(f"{b}: not run")
            continue
        for cr in CROSSINGS:
            if cr in voided:
                w(f"- **{cr} voided by signoff**: {voided[cr]}")
                broken.append(f"{b} {cr}: run voided ({voided[cr]})")
            elif cr not in figs:
                w(f"- **{cr}: no ngspice log** (not run)")
                broken.append(f"{b} {cr}: not run")
        w("")
        w("| Figure | Row | Limit | " + " | ".join(CROSSINGS) + " |")
        w("|---|---|---|" + "---|" * len(CROSSINGS))
        judged = set()
        for r in rows:
            bench, _, name = r["figure"].partition(".")
            if bench != b:
                continue
            judged.add(name)
            lo, hi = r.get("min"), r.get("max")
            corners = r.get("corners")
            cells = []
            for cr in CROSSINGS:
                text = figs.get(cr, {}).get(name)
                v = value(text)
                if corners is None or PROCESS[cr] in corners:
                    if cr in voided:
                        cells.append(f"**VOID** ({text or 'none'})")
                    elif v is None:
                        cells.append(f"**NONE** ({text})" if text else "**NONE**")
                        broken.append(f"{b} {cr}: {name} not printed (row {r['name']})")
                    elif judge(v, lo, hi):
                        cells.append(f"{fmt(v)} ok")
                    else:
                        cells.append(f"{fmt(v)} **MISS**")
                        broken.append(f"{b} {cr}: {name} = {fmt(v)} misses row {r['name']} "
                                      f"({limits(lo, hi)} {r.get('unit', '')})")
                        missed.setdefault(cr, set()).add(r["name"])
                else:
                    mark = "tt row" if corners == ["tt"] else "-"
                    cells.append(f"{fmt(v)} {mark}" if v is not None else (text or mark))
            where = f" ({', '.join(corners)})" if corners else ""
            w(f"| {name} | {r['name']}{where} | {limits(lo, hi)} {r.get('unit', '')} | "
              + " | ".join(cells) + " |")
        for name, (lo, hi, what) in {**PLAN, **FUNCTION}.items():
            if not any(name in figs.get(cr, {}) for cr in CROSSINGS):
                continue
            judged.add(name)
            kind = "plan" if name in PLAN else "works"
            cells = []
            for cr in CROSSINGS:
                v = value(figs.get(cr, {}).get(name))
                if cr in voided:
                    cells.append(f"**VOID** ({fmt(v) if v is not None else 'none'})")
                elif v is None:
                    cells.append("**NONE**")
                    broken.append(f"{b} {cr}: {name} not printed")
                elif judge(v, lo, hi):
                    cells.append(f"{fmt(v)} ok")
                else:
                    cells.append(f"{fmt(v)} **MISS**")
                    broken.append(f"{b} {cr}: {name} = {fmt(v)} misses the {kind} bound "
                                  f"({limits(lo, hi)} {what if kind == 'plan' else ''})".rstrip())
            unit = what if kind == "plan" else ""
            w(f"| {name} | {kind}" + (f": {what}" if kind == "works" else "") + f" | "
              f"{limits(lo, hi)} {unit} | " + " | ".join(cells) + " |")
        # the rest of what the deck printed, for the reader (not judged)
        rest = {}
        for cr in CROSSINGS:
            for k, t in figs.get(cr, {}).items():
                if k not in judged and value(t) is not None and not k.startswith("vthr_c"):
                    rest.setdefault(k, {})[cr] = t
        if rest:
            w("")
            w("Other figures the deck prints (not judged): " + "; ".join(
                f"{k} " + " / ".join(rest[k].get(cr, "-") for cr in CROSSINGS) for k in rest)
              + " (C1 / C2 / C3 / C4).")

    for c in cross:
        twins = [n for n, lc in locked.items() if same_corner(c, lc)]
        if twins and c["name"] in missed:
            open_rows = sorted(missed[c["name"]] - pending)
            w("")
            w(f"## {c['name']} is the locked corner {twins[0]}")
            w("")
            w(f"Rows missed at {c['name']}: " + ", ".join(sorted(missed[c["name"]])) + ". "
              + ("Of these, signoff/pending does not list: " + ", ".join(open_rows) + "."
                 if open_rows else "signoff/pending lists every one."))
    w("")
    w("## What breaks")
    w("")
    if broken:
        for x in broken:
            w(f"- {x}")
    else:
        w("Nothing: every judged figure was printed and met its row.")
    return out, broken


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--out", required=True)
    ap.add_argument("--config", required=True)
    ap.add_argument("--benches", required=True)
    ap.add_argument("--crossings", default="runs/crossings.toml")
    a = ap.parse_args()
    lines, broken = report(a.out, a.config, a.benches.split(), a.crossings)
    print("\n".join(lines))
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
