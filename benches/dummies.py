# ---------------------------------------------------------------------------------------------
# dummies.py: command bench: the drawn core's edge dummies against the schematic's
# ---------------------------------------------------------------------------------------------
"""dummies: edge dummies of the integrator core, extracted against schematic (row int_dummies).

Counts the MOSFETs whose drain and source are one net in $SIGNOFF_NETLIST (the core as extracted
from the layout, or the schematic under --schematic) and in the schematic, cells/integrator.spice
with the ota and cinv under it, kind by kind (measure/dummies.py). LVS sets such devices aside, so
this is the check that sees a dummy missing from the layout or drawn in another well or on
another net. Prints the two counts and dummy_mismatch, the number of dummies that differ.
"""
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from measure.dummies import compare, dummies, read_subckts  # noqa: E402
from measure.errors import MeasureError  # noqa: E402

CELL = "integrator"
SCHEMATIC = ("integrator", "ota", "cinv")


def read(paths):
    text = ""
    for p in paths:
        with open(p, encoding="utf-8") as f:
            text += f.read() + "\n"
    return read_subckts(text)


def main():
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        raise SystemExit("SIGNOFF_NETLIST is not set: run this bench through signoff")
    try:
        sch = dummies(CELL, read([os.path.join(ROOT, "cells", c + ".spice") for c in SCHEMATIC]))
        ext = dummies(CELL, read([netlist]))
    except (MeasureError, OSError) as err:
        raise SystemExit(f"dummies: {err}") from None
    missing, extra, lines = compare(sch, ext)
    for line in lines:
        print(line)
    print(f"dummies_schematic = {sum(sch.values())}")
    print(f"dummies_extracted = {sum(ext.values())}")
    print(f"dummy_mismatch = {missing + extra}")


if __name__ == "__main__":
    main()
