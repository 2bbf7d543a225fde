# ---------------------------------------------------------------------------------------------
# sweep.py: the record of make sweep
# ---------------------------------------------------------------------------------------------
"""The record of `make sweep`: the model's 25-point sweep beside the transistors' 5 points.

Reads the logs of `signoff sim signoff/soma.toml model linearity --corner tt,slow,fast` in
--out (spec/BENCH/CORNER/command.log: the model bench's sweep_KK_hz, inl25_pct, code and
rate_err_pct; the linearity bench's rate_NNNpa_hz, inl_pct and code), writes runs/sweep.md to
stdout (a table per corner, the commit and command, and every failure) and draws --png (rate
against current, log-log, model and transistors). Exits non-zero when a corner's figures are
missing or the simulation's status is not zero; what could be read is still written.
"""
import argparse
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))
from measure.errors import MeasureError  # noqa: E402
from measure.spice import parse_figures  # noqa: E402
from mismatch_report import commit  # noqa: E402
from model import SWEEP  # noqa: E402

CORNERS = ("tt", "slow", "fast")
TRAN = (1e-10, 3e-10, 1e-9, 3e-9, 1e-8)


def read(out, bench, corner, required):
    """Figures of one bench at one corner; (figures, None) or (None, why)."""
    path = os.path.join(out, "spec", bench, corner, "command.log")
    try:
        with open(path, encoding="utf-8", errors="replace") as f:
            return parse_figures(f.read(), required=required), None
    except OSError as err:
        return None, f"{path}: {err}"
    except MeasureError as err:
        return None, f"{path}: {err}"


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--out", required=True)
    ap.add_argument("--log", required=True)
    ap.add_argument("--status", type=int, required=True)
    ap.add_argument("--command", required=True)
    ap.add_argument("--png", required=True)
    ap.add_argument("--started", help="the commit the simulations ran on (default: now)")
    a = ap.parse_args()
    model_names = [f"sweep_{k:02d}_hz" for k in range(len(SWEEP))] + ["inl25_pct", "code",
                                                                       "rate_err_pct"]
    tran_names = [f"rate_{c * 1e12:.0f}pa_hz" for c in TRAN] + ["inl_pct", "code"]
    lines = ["# The model's 25-point sweep beside the transistors", "",
             f"Commit {a.started or commit()}; command `{a.command}` (exit {a.status}); its log is {a.log}.",
             "Model: benches/model.py at each corner, its parameters from the block benches at that "
             "corner, swept at the trimmed code (the shared production trim). Transistors: the "
             "linearity bench's 5 points at the same trimmed code, schematic with the extracted "
             "core. Rates in Hz; INL as the linearity bench defines it (least-squares line with "
             "intercept, % of the 10 nA rate).", ""]
    failures = []
    got = {}
    for corner in CORNERS:
        m, why_m = read(a.out, "model", corner, model_names)
        t, why_t = read(a.out, "linearity", corner, tran_names)
        for why in (why_m, why_t):
            if why:
                failures.append(f"{corner}: {why}")
        got[corner] = (m, t)
        lines += [f"## {corner}", ""]
        if m:
            lines.append(f"model: code {m['code']:.0f}, inl25_pct = {m['inl25_pct']:.4g}, "
                         f"rate_err_pct at 1 nA (default code) = {m['rate_err_pct']:.4g}")
        if t:
            lines.append(f"transistors: code {t['code']:.0f}, inl_pct = {t['inl_pct']:.4g}")
        if m and t and m["code"] != t["code"]:
            failures.append(f"{corner}: the model's code {m['code']:.0f} is not the linearity "
                            f"bench's {t['code']:.0f}")
        lines += ["", "| current (nA) | model (Hz) | transistors (Hz) | model/transistors - 1 (%) |",
                  "|---|---|---|---|"]
        for k, current in enumerate(SWEEP):
            fm = m[f"sweep_{k:02d}_hz"] if m else None
            ft = None
            for c in TRAN:
                if t and abs(current / c - 1) < 1e-6:
                    ft = t[f"rate_{c * 1e12:.0f}pa_hz"]
            cells = [f"{current * 1e9:.4g}", f"{fm:.6g}" if fm else "failed",
                     f"{ft:.6g}" if ft else "", f"{(fm / ft - 1) * 100:+.3f}" if fm and ft else ""]
            lines.append("| " + " | ".join(cells) + " |")
        lines.append("")
    if a.status != 0:
        # signoff sim also exits non-zero when a row it prints is missed: name those rows
        try:
            with open(a.log, encoding="utf-8", errors="replace") as f:
                missed = sorted({m.group(1) for m in re.finditer(r"^row (\S+), missed", f.read(), re.M)})
        except OSError as err:
            missed, failures = [], failures + [f"its log {a.log} is unreadable: {err}"]
        why = f" (rows missed in it: {', '.join(missed)})" if missed else ""
        failures.append(f"the command exited with {a.status}{why}")
    lines += ["## Failures", ""] + ([f"- {f}" for f in failures] or ["none"]) + [""]
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
        fig, ax = plt.subplots(figsize=(5, 3.6), dpi=110)
        for corner, colour in zip(CORNERS, ("k", "b", "r")):
            m, t = got[corner]
            if m:
                ax.loglog([c * 1e9 for c in SWEEP], [m[f"sweep_{k:02d}_hz"] for k in range(len(SWEEP))],
                          "-", color=colour, lw=1, label=f"model, {corner}")
            if t:
                ax.loglog([c * 1e9 for c in TRAN], [t[f"rate_{c * 1e12:.0f}pa_hz"] for c in TRAN],
                          "o", color=colour, mfc="none", label=f"transistors, {corner}")
        ax.loglog([0.1, 10], [500, 50000], ":", color="grey", lw=1, label="5.00 kHz/nA")
        ax.set_xlabel("synapse current (nA)")
        ax.set_ylabel("spike rate (Hz)")
        ax.set_title("sopifn rate at the trimmed code: transistors (core extracted), model", fontsize=9)
        ax.grid(True, which="both", lw=0.3)
        ax.legend(fontsize=6)
        fig.tight_layout()
        fig.savefig(a.png)
        lines.append(f"Drawn as {os.path.relpath(a.png, ROOT)}.")
    except Exception as err:  # the record says so; the exit below fails
        failures.append(f"the plot failed: {err}")
        lines.append(f"The plot failed: {err}")
    print("\n".join(lines))
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
