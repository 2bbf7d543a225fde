# ---------------------------------------------------------------------------------------------
# deadtime_post.py: post script of the dead-time bench
# ---------------------------------------------------------------------------------------------
"""Post script of benches/deadtime.sp: T0 = (10/f(10 nA) - 1/f(1 nA))/9 from three periods each,
rates from SPIKE's rising edges."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from measure.bench import load, spike_edges  # noqa: E402
from measure.rates import dead_time_s, rate_hz  # noqa: E402


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    f = {}
    for name, key in (("dead_1n.txt", 1), ("dead_10n.txt", 10)):
        t, (spike,) = load(os.path.join(folder, name), 1)
        f[key] = rate_hz(spike_edges(t, spike, vdd), periods=3, skip=0)
    print(f"rate_1na_hz = {f[1]:.6g}")
    print(f"rate_10na_hz = {f[10]:.6g}")
    print(f"dead_us = {dead_time_s(f[1], f[10]) * 1e6:.4g}")


if __name__ == "__main__":
    main()
