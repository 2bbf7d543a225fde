# ---------------------------------------------------------------------------------------------
# mismatch_report.py: report of the mismatch samples' trimmed gain
# ---------------------------------------------------------------------------------------------
"""Report of `make mismatch`: the trimmed gain of each fixed-seed mismatch sample at tt.

Reads the folder of `signoff sim signoff/soma.toml trim --corner tt --samples N` (each sample's
command.log, where benches/trim.py printed code and gain) and signoff's own output, and writes a
Markdown report: each sample's code, untrimmed and trimmed gain, the spread of the trimmed gain,
and every failure (a sample whose log lacks a figure, a sample with no folder, signoff's exit
status). signoff's own verdict lines on the rows are quoted, not judged again here.

    python3 benches/mismatch_report.py --out build/mismatch --log build/mismatch.log \
        --status 0 --samples 30 --command "..." > runs/mismatch.md
Exits 1 when any sample failed or signoff's status is not 0, after writing the whole report.
"""
import argparse
import datetime
import glob
import math
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from measure.errors import MeasureError  # noqa: E402
from measure.spice import parse_figures  # noqa: E402

FIGURES = ("code", "gain_untrimmed_khz_per_na", "gain_khz_per_na")


def sample_folders(out, bench="trim"):
    """({sample number: folder}, nominal folder or None) of the runs under a signoff sim folder."""
    found, nominal = {}, []
    for folder in glob.glob(os.path.join(out, "spec", bench, "tt*")):
        m = re.search(r"sample_(\d+)$", folder)
        if not os.path.isdir(folder):
            continue
        if m:
            found[int(m.group(1))] = folder
        else:
            nominal.append(folder)
    return found, (nominal[0] if len(nominal) == 1 else None)


def read_sample(folder):
    """(figures, None) from a sample's command.log, or (None, why) when the log cannot give them."""
    log = os.path.join(folder, "command.log")
    if not os.path.isfile(log):
        return None, f"no command.log in {folder}"
    with open(log, encoding="utf-8", errors="replace") as f:
        text = f.read()
    try:
        return parse_figures(text, required=FIGURES), None
    except MeasureError as err:
        last = [ln.strip() for ln in text.splitlines() if ln.strip()][-1:] or ["(empty log)"]
        return None, f"{err}; last line: {last[0][:200]}"


def spread(values):
    """n, least, greatest, mean, sigma (n - 1) and mean - 3 sigma, mean + 3 sigma."""
    n = len(values)
    mean = sum(values) / n
    sigma = math.sqrt(sum((v - mean) ** 2 for v in values) / (n - 1)) if n > 1 else float("nan")
    return n, min(values), max(values), mean, sigma, mean - 3 * sigma, mean + 3 * sigma


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
        return head + (" with uncommitted changes" if dirty else "")
    except (OSError, subprocess.CalledProcessError):
        return "unknown (not a git checkout)"


# what the run's decks read while it goes (the report script itself is read after it)
INPUTS = ["cells", "benches", "measure", "layout", "signoff/soma.toml", "signoff/soma.limits.toml",
          ":(exclude)benches/mismatch_report.py"]


def changed_inputs(started):
    """Files the run reads that differ now from the commit it started on (working tree included)."""
    base = started.split()[0]
    try:
        out = subprocess.run(["git", "diff", "--name-only", base, "--"] + INPUTS, cwd=ROOT,
                             capture_output=True, text=True, check=True).stdout.split()
    except (OSError, subprocess.CalledProcessError) as err:
        return [f"(git could not compare with {base}: {err})"]
    return out


def report(out, log, status, samples, command, started=None, changed=None):
    """The report's lines and whether anything failed.

    started is the checkout's commit (commit()) before the run; changed lists the files the run
    reads that differ from it at the end (changed_inputs). The decks read cells/ and benches/ as
    they stand when each ngspice run begins, so a run whose inputs changed may hold samples of two
    circuits, and fails.
    """
    started = commit() if started is None else started
    changed = changed_inputs(started) if changed is None else changed
    lines = ["# Trimmed gain under mismatch at tt (make mismatch)", "",
             f"Run ended {datetime.datetime.now().strftime('%Y-%m-%d %H:%M')}, started on commit {started}: "
             f"`{command}` (exit status {status}). Figures at tt (27 C, 0.6 V) on the netlists of "
             f"signoff/soma.toml, {samples} fixed-seed mismatch samples, each trimmed by benches/trim.py.", ""]
    failed = status != 0
    if "uncommitted" in started:
        lines += ["The checkout had uncommitted changes when the run started.", ""]
    if changed:
        failed = True
        lines += [f"**The run's inputs changed while it went**: {', '.join(changed)} differ from commit "
                  f"{started.split()[0]}, so the samples need not share one circuit. This run does not count.", ""]
    folders, nominal = sample_folders(out)
    rows, gains, problems = [], [], []
    if nominal:
        figs, why = read_sample(nominal)
        rows.append(f"| nominal (no mismatch) | {figs['code']:.0f} | {figs['gain_untrimmed_khz_per_na']:.5g} | "
                    f"{figs['gain_khz_per_na']:.5g} | {figs.get('codes_measured', float('nan')):.0f} |"
                    if figs else f"| nominal (no mismatch) | failed: {why} | | | |")
    for k in range(1, samples + 1):
        if k not in folders:
            problems.append(f"sample {k}: no run folder (signoff did not run it)")
            continue
        figs, why = read_sample(folders[k])
        if why:
            problems.append(f"sample {k}: {why}")
            continue
        gains.append(figs["gain_khz_per_na"])
        rows.append(f"| {k} | {figs['code']:.0f} | {figs['gain_untrimmed_khz_per_na']:.5g} | "
                    f"{figs['gain_khz_per_na']:.5g} | {figs.get('codes_measured', float('nan')):.0f} |")
    extra = sorted(set(folders) - set(range(1, samples + 1)))
    if extra:
        problems.append(f"samples {extra} found beyond the {samples} asked for (a stale folder?)")
    lines += ["| sample | code | untrimmed kHz/nA | trimmed kHz/nA | codes measured |",
              "|---|---|---|---|---|"] + rows + [""]
    if gains:
        n, lo, hi, mean, sigma, m3, p3 = spread(gains)
        lines += [f"Trimmed gain over {n} of {samples} samples: {lo:.5g} .. {hi:.5g} kHz/nA, mean "
                  f"{mean:.5g}, sigma {sigma:.3g} (n - 1), mean - 3 sigma {m3:.5g}, mean + 3 sigma "
                  f"{p3:.5g} kHz/nA.", ""]
    else:
        lines += ["No sample gave a trimmed gain.", ""]
    if problems:
        failed = True
        lines += ["## Failures", ""] + [f"- {p}" for p in problems] + [""]
    if status != 0:
        lines += [f"signoff sim exited with status {status}.", ""]
    quoted = []
    if log and os.path.isfile(log):
        with open(log, encoding="utf-8", errors="replace") as f:
            # the trim_mim row's line is left out: with --at mim=1 it judges the nominal run
            quoted = [ln.rstrip() for ln in f
                      if ln.startswith(("row gain,", "row gain_mismatch,", "trim ", "Not a sign-off"))]
    else:
        failed = True
        lines += [f"signoff's output {log!r} is missing.", ""]
    if quoted:
        lines += ["signoff's own lines (quoted from its output):", "", "```"] + quoted + ["```", ""]
    return lines, failed or not gains


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", help="the folder given to signoff sim --out")
    ap.add_argument("--log", help="signoff sim's output")
    ap.add_argument("--status", type=int, help="signoff sim's exit status")
    ap.add_argument("--samples", type=int)
    ap.add_argument("--command", default="signoff sim signoff/soma.toml trim --corner tt")
    ap.add_argument("--started", help="the checkout's commit before the run (--commit printed it)")
    ap.add_argument("--commit", action="store_true", help="print the checkout's commit and stop")
    args = ap.parse_args(argv)
    if args.commit:
        print(commit())
        return 0
    missing = [k for k in ("out", "log", "status", "samples") if getattr(args, k) is None]
    if missing:
        ap.error("missing " + ", ".join("--" + k for k in missing))
    lines, failed = report(args.out, args.log, args.status, args.samples, args.command, args.started)
    print("\n".join(lines))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
