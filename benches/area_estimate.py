# ---------------------------------------------------------------------------------------------
# area_estimate.py: the soma's area, drawn core plus undrawn blocks
# ---------------------------------------------------------------------------------------------
"""Prints the soma's estimated area for the datasheet (measure/area.py says how).

    python3 benches/area_estimate.py DRAWN_AREA_UM2

DRAWN_AREA_UM2 is the drawn integrator core's area as signoff reports it (integrator.area_um2 of
`signoff run signoff/integrator.toml`). Every block's footprint comes from cells/*.spice; the
undrawn blocks' area is their footprint times the drawn core's ratio of area to footprint.
"""
import glob
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from measure.area import estimate, footprint, read_cells  # noqa: E402
from measure.errors import MeasureError  # noqa: E402

BLOCKS = ("integrator", "threshold", "oneshot", "comparator", "booster", "boostsh", "spikebuf", "bias")


def main(argv):
    if len(argv) != 2:
        raise SystemExit(__doc__)
    try:
        drawn = float(argv[1])
        cells = read_cells(sorted(glob.glob(os.path.join(ROOT, "cells", "*.spice"))))
        area, factor, rest = estimate("soma", "integrator", drawn, cells)
        print("| block | device footprint, um2 | area, um2 |")
        print("|---|---|---|")
        for b in BLOCKS:
            fp = footprint(b, cells)
            how = f"{drawn:.0f} (drawn)" if b == "integrator" else f"{fp * factor:.0f} (estimate)"
            print(f"| {b}{' (two in the soma)' if b == 'booster' else ''} | {fp:.0f} | {how} |")
    except (MeasureError, OSError, ValueError) as err:
        raise SystemExit(f"area estimate: {err}") from None
    print(f"area_factor = {factor:.3f}")
    print(f"undrawn_footprint_um2 = {rest:.0f}")
    print(f"soma_area_um2 = {area:.0f}")


if __name__ == "__main__":
    main(sys.argv)
