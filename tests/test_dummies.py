# ---------------------------------------------------------------------------------------------
# test_dummies.py: tests of measure/dummies.py
# ---------------------------------------------------------------------------------------------
"""Tests of measure/dummies.py on made-up netlists (tests/cases/dummies_*.spice).

Known answer: the schematic case holds three dummies, two (one in each inv half) of nfet w=1
l=0.35 in well bwa on net sna and one in vss on vref; the extracted case lacks one of the first two
and has the vref dummy in bwa: 2 missing, 1 extra.
"""
import os
from collections import Counter

import pytest

from measure.dummies import compare, dummies, read_subckts
from measure.errors import MeasureError

CASES = os.path.join(os.path.dirname(__file__), "cases")
N = "sky130_fd_pr__nfet_01v8"


def case(name):
    with open(os.path.join(CASES, name)) as f:
        return read_subckts(f.read())


def test_known_counts_through_the_hierarchy():
    sch = dummies("core", case("dummies_schematic.spice"))
    assert sch == Counter({(N, 1.0, 0.35, "bwa", "sna"): 2, (N, 1.0, 0.35, "vss", "vref"): 1})
    ext = dummies("core", case("dummies_extracted.spice"))
    assert ext == Counter({(N, 1.0, 0.35, "bwa", "sna"): 1, (N, 1.0, 0.35, "bwa", "vref"): 1})


def test_compare_in_both_orders():
    sch = dummies("core", case("dummies_schematic.spice"))
    ext = dummies("core", case("dummies_extracted.spice"))
    missing, extra, lines = compare(sch, ext)
    assert (missing, extra) == (2, 1)
    assert len(lines) == 3 and sum(ln.startswith("not in the layout") for ln in lines) == 2
    assert compare(ext, sch)[:2] == (1, 2)     # the other way round: the roles swap
    assert compare(sch, sch) == (0, 0, [])


def test_inner_nets_take_the_instance_path():
    text = (".subckt leaf A B\nXD A A A B sky130_fd_pr__pfet_01v8 w=2 l=0.15\n.ends\n"
            ".subckt mid P\nXL P INNER leaf\n.ends\n.subckt top T\nXM T mid\n.ends\n")
    got = dummies("top", read_subckts(text))
    assert got == Counter({("sky130_fd_pr__pfet_01v8", 2.0, 0.15, "xm_inner", "t"): 1})
    # an M element counts as an X element does
    got = dummies("a", read_subckts(".subckt a X\nM1 X X X X sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n"))
    assert got == Counter({(N, 1.0, 1.0, "x", "x"): 1})


def test_missing_and_garbled_inputs_fail():
    with pytest.raises(MeasureError):       # no such cell
        dummies("nokit_core", case("dummies_schematic.spice"))
    with pytest.raises(MeasureError):       # a .subckt never closed
        read_subckts(".subckt a X\nXD X X X X sky130_fd_pr__nfet_01v8 w=1 l=1\n")
    with pytest.raises(MeasureError):       # a dummy whose width is not a number
        dummies("a", read_subckts(".subckt a X\nXD X X X X sky130_fd_pr__nfet_01v8 w=1u2 l=1\n.ends\n"))
    with pytest.raises(MeasureError):       # a MOSFET with three nodes
        dummies("a", read_subckts(".subckt a X\nXD X X X sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n"))
    with pytest.raises(MeasureError):       # an instance of an unknown subcircuit
        dummies("a", read_subckts(".subckt a X\nXD X X nokit_device\n.ends\n"))
    with pytest.raises(MeasureError):       # an instance with the wrong number of nodes
        dummies("a", read_subckts(".subckt b P Q\n.ends\n.subckt a X\nXB X b\n.ends\n"))
