# ---------------------------------------------------------------------------------------------
# power_post.py: post script of the power bench
# ---------------------------------------------------------------------------------------------
"""Post script of benches/power.sp: mean supply plus reference power over whole spike periods."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from measure.bench import load, mean_power, spike_edges  # noqa: E402


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    vref = float(os.environ["SIGNOFF_VREF"])
    t, (spike, i_vdd, i_vref) = load(os.path.join(folder, "power_1n.txt"), 3)
    edges = spike_edges(t, spike, vdd)
    if len(edges) < 3:
        raise SystemExit(f"power: {len(edges)} spikes, need 3 for two whole periods")
    # whole periods from the second spike to the last
    p = mean_power(t, [i_vdd, i_vref], [vdd, vref], edges[1], edges[-1])
    print(f"periods_averaged = {len(edges) - 2}")
    print(f"power_nw = {p * 1e9:.4g}")


if __name__ == "__main__":
    main()
