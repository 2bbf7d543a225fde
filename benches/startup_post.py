"""Post script of benches/startup.sp: time from the supply ramp to periods within 1% of an op-started run."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from measure.bench import load, settle_time, spikes_and_flop  # noqa: E402
from measure.rates import rate_hz  # noqa: E402


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    t, (spike, q) = load(os.path.join(folder, "startup_ref.txt"), 2)
    ref_period = 1 / rate_hz(spikes_and_flop(t, spike, q, vdd), periods=4, skip=0)
    t, (spike, q) = load(os.path.join(folder, "startup_ramp.txt"), 2)
    # the counter flop is judged once the 10 us ramp of supply, reference and bias is over
    edges = spikes_and_flop(t, spike, q, vdd, after=10e-6)
    print(f"ref_period_us = {ref_period * 1e6:.5g}")
    print(f"settle_ms = {settle_time(edges, ref_period) * 1e3:.4g}")


if __name__ == "__main__":
    main()
