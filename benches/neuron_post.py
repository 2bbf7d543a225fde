"""Post script of benches/neuron.sp: rates at 100 pA, 1 nA, 10 nA and the untrimmed rate error."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from measure.bench import load, spikes_and_flop  # noqa: E402
from measure.rates import rate_err_pct, rate_hz  # noqa: E402

# (file, synapse current in A, periods averaged); periods are counted from the first spike on:
# the first ramp starts from the operating point, every later one from a reset
RUNS = [("neuron_100p.txt", 1e-10, 2), ("neuron_1n.txt", 1e-9, 4), ("neuron_10n.txt", 1e-8, 4)]


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    rates = {}
    for name, current, periods in RUNS:
        t, (spike, q) = load(os.path.join(folder, name), 2)
        edges = spikes_and_flop(t, spike, q, vdd)
        rates[current] = rate_hz(edges, periods=periods, skip=0)
    for current, f in rates.items():
        print(f"rate_{current * 1e12:.0f}pa_hz = {f:.6g}")
    print(f"rate_err_pct = {rate_err_pct(rates):.4g}")


if __name__ == "__main__":
    main()
