# ---------------------------------------------------------------------------------------------
# test_area.py: tests of measure/area.py
# ---------------------------------------------------------------------------------------------
"""Tests of measure/area.py: footprints and the soma's area estimate (tests/cases/area_cells.spice)."""
import os

import pytest

from measure.area import estimate, footprint, read_cells, subcircuits
from measure.errors import MeasureError

CASES = os.path.join(os.path.dirname(__file__), "cases")
CELLS = read_cells([os.path.join(CASES, "area_cells.spice")])


def test_known_footprints():
    # leaf at its defaults: (2 + 0.5) * (1 + 1.1) = 5.25; with wn=7.5 ln=0.9: 8 * 2 = 16
    assert footprint("leaf", CELLS) == pytest.approx(5.25)
    # core: MIM (9 + 1) * (4 + 1) = 50
    assert footprint("core", CELLS) == pytest.approx(50.0)
    # top: 50 + 5.25 + 16 + resistor (16 + 4) * 1.4 = 28; the wire load and the diode add nothing
    assert footprint("top", CELLS) == pytest.approx(99.25)


def test_estimate_scales_the_rest_by_the_drawn_ratio():
    # core drawn at 200 um2: factor 4, rest 49.25 -> 200 + 197 = 397
    area, factor, rest = estimate("top", "core", 200.0, CELLS)
    assert (factor, rest) == (pytest.approx(4.0), pytest.approx(49.25))
    assert area == pytest.approx(397.0)
    # not the other way round: a larger drawn area gives a larger total
    assert estimate("top", "core", 400.0, CELLS)[0] > area


def test_missing_and_garbled_inputs_fail():
    with pytest.raises(MeasureError):
        footprint("nokit_cell", CELLS)
    with pytest.raises(MeasureError):   # a MOSFET without l
        footprint("x", subcircuits(".subckt x A\nXM1 A A A A sky130_fd_pr__nfet_01v8 w=1\n.ends\n"))
    with pytest.raises(MeasureError):   # a garbled width
        footprint("x", subcircuits(".subckt x A\nXM1 A A A A sky130_fd_pr__nfet_01v8 w=1u2 l=1\n.ends\n"))
    with pytest.raises(MeasureError):   # a device of no known kind
        footprint("x", subcircuits(".subckt x A\nX1 A A nokit_device w=1 l=1\n.ends\n"))
    with pytest.raises(MeasureError):   # an expression that is not arithmetic
        footprint("x", subcircuits(".subckt x A w=1\nXM1 A A A A sky130_fd_pr__nfet_01v8 w={open} l=1\n.ends\n"))
    with pytest.raises(MeasureError):
        estimate("top", "core", 0.0, CELLS)
