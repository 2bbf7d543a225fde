# ---------------------------------------------------------------------------------------------
# neuron_post.py: post script of the neuron bench
# ---------------------------------------------------------------------------------------------
"""Post script of benches/neuron.sp: rates at 100 pA, 1 nA, 10 nA, the untrimmed rate error, and
the counter flop's misses.

Rates come from SPIKE's rising edges alone. counter_misses counts the judged spikes, over the
three runs, whose interval does not hold exactly one toggle of the counter flop's Q (row counter,
tt and fast); it never stops the rates, so the rows on rates run at the slow corner too, where the
kit's flop does not toggle.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from measure.bench import counter_misses, load, spike_edges  # noqa: E402
from measure.rates import rate_err_pct, rate_hz  # noqa: E402

# (file, synapse current in A, periods averaged); periods are counted from the first spike on:
# the first ramp starts from the operating point, every later one from a reset
RUNS = [("neuron_100p.txt", 1e-10, 2), ("neuron_1n.txt", 1e-9, 4), ("neuron_10n.txt", 1e-8, 4)]


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    rates, misses, judged = {}, 0, 0
    for name, current, periods in RUNS:
        t, (spike, q) = load(os.path.join(folder, name), 2)
        rates[current] = rate_hz(spike_edges(t, spike, vdd), periods=periods, skip=0)
        m, n = counter_misses(t, spike, q, vdd)
        print(f"counter_misses_{current * 1e12:.0f}pa = {m}")
        misses, judged = misses + m, judged + n
    for current, f in rates.items():
        print(f"rate_{current * 1e12:.0f}pa_hz = {f:.6g}")
    print(f"counter_judged = {judged}")
    print(f"counter_misses = {misses}")
    print(f"rate_err_pct = {rate_err_pct(rates):.4g}")


if __name__ == "__main__":
    main()
