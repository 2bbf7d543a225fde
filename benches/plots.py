# ---------------------------------------------------------------------------------------------
# plots.py: the datasheet's gain and INL curves
# ---------------------------------------------------------------------------------------------
"""Draws two of the datasheet's curves from a sign-off run of signoff/soma.toml:

    python3 benches/plots.py [SPEC_FOLDER [OUT_FOLDER]]

SPEC_FOLDER (default build/signoff/soma/spec) holds the run's command benches, each corner's
figures in BENCH/CORNER/command.log. Writes OUT_FOLDER (default docs)/gain_vs_temp.png, the
trimmed gain at 0, 27 and 70 C per corner (tempco bench), and inl.png, each linearity point's
residual from the least-squares line, % of the 10 nA rate (linearity bench). A missing log or
figure stops the script.
"""
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from measure.errors import MeasureError  # noqa: E402
from measure.rates import line_residuals_pct  # noqa: E402
from measure.spice import parse_figures  # noqa: E402

CORNERS = ("tt", "slow", "fast")
TEMPS = (0, 27, 70)
POINTS = (1e-10, 3e-10, 1e-9, 3e-9, 1e-8)


def figures(spec, bench, corner, names):
    """The named figures of one bench at one corner."""
    path = os.path.join(spec, bench, corner, "command.log")
    try:
        with open(path, encoding="utf-8") as f:
            return parse_figures(f.read(), required=names)
    except (OSError, MeasureError) as err:
        raise SystemExit(f"plots: {path}: {err}") from None


def draw(path, series, title, xlabel, ylabel, band, logx=False):
    """One small plot: series [(label, x, y)] as marked lines over a grey band (the row's limits)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(4.6, 3.2), dpi=100)
    for label, x, y in series:
        (ax.semilogx if logx else ax.plot)(x, y, "o-", label=label)
    ax.axhspan(*band, color="0.9", zorder=0)
    ax.set_xlabel(xlabel)
    ax.set_ylabel(ylabel)
    ax.set_title(title, fontsize=9)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def main(argv):
    spec = argv[1] if len(argv) > 1 else os.path.join("build", "signoff", "soma", "spec")
    out = argv[2] if len(argv) > 2 else "docs"
    gains, rates = [], []
    for c in CORNERS:
        names = [f"gain_{t}c_khz_per_na" for t in TEMPS]
        got = figures(spec, "tempco", c, names)
        gains.append((c, TEMPS, [got[n] for n in names]))
        names = [f"rate_{p * 1e12:.0f}pa_hz" for p in POINTS]
        got = figures(spec, "linearity", c, names)
        rates.append((c, np.array(POINTS) * 1e9, line_residuals_pct(POINTS, [got[n] for n in names])))
    draw(os.path.join(out, "gain_vs_temp.png"), gains, "Gain over temperature, trim at 27 C",
         "temperature (C)", "trimmed gain (kHz/nA)", (4.9, 5.1))
    draw(os.path.join(out, "inl.png"), rates, "Nonlinearity at the trimmed code",
         "synaptic current (nA)", "residual (% of 10 nA rate)", (-1, 1), logx=True)
    print(f"wrote {os.path.join(out, 'gain_vs_temp.png')} and {os.path.join(out, 'inl.png')}")


if __name__ == "__main__":
    main(sys.argv)
