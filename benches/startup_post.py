# ---------------------------------------------------------------------------------------------
# startup_post.py: post script of the start-up bench
# ---------------------------------------------------------------------------------------------
"""Post script of benches/startup.sp: time from the supply ramp to periods within 1% of an
op-started run, from SPIKE's rising edges."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from measure.bench import load, settle_time, spike_edges  # noqa: E402
from measure.rates import rate_hz  # noqa: E402


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    t, (spike,) = load(os.path.join(folder, "startup_ref.txt"), 1)
    ref_period = 1 / rate_hz(spike_edges(t, spike, vdd), periods=4, skip=0)
    t, (spike,) = load(os.path.join(folder, "startup_ramp.txt"), 1)
    # every rising edge counts, those during the 10 us ramp too: a period that starts there and
    # is off by more than 1 % only moves the settling later
    edges = spike_edges(t, spike, vdd)
    print(f"ref_period_us = {ref_period * 1e6:.5g}")
    print(f"settle_ms = {settle_time(edges, ref_period) * 1e3:.4g}")


if __name__ == "__main__":
    main()
