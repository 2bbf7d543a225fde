# ---------------------------------------------------------------------------------------------
# rate_post.py: post script of the rate bench
# ---------------------------------------------------------------------------------------------
"""Post script of benches/rate.sp: the spike rate at 1 nA over four periods from the first spike
on, from SPIKE's rising edges."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from measure.bench import load, spike_edges  # noqa: E402
from measure.rates import rate_hz  # noqa: E402


def main():
    t, (spike,) = load(os.path.join(os.environ["SIGNOFF_DIR"], "rate_1n.txt"), 1)
    f = rate_hz(spike_edges(t, spike, float(os.environ["SIGNOFF_VDD"])), periods=4, skip=0)
    print(f"rate_1na_hz = {f:.6g}")
    print(f"gain_khz_per_na = {f / 1e3:.5g}")


if __name__ == "__main__":
    main()
