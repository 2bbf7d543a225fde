"""Tests of benches/model.py: the model's parameters from block figures, its rate law, the error
figure, the block decks, and the compiled model (build/model/soma.osdi, `make model`) against the
law it states.

Known answer (tests/cases/model_blocks.log, made-up round figures): int_reset's ramps start at
VREF + 10 mV (1 nA) and + 15 mV (10 nA) with ramp capacitances 0.9 pF and 0.92 pF; with VTHR 0.1 V
and a comparator offset of +2 mV the ramps' charges are Q(1 nA) = 0.9 pF * 0.208 V = 187.2 fC and
Q(10 nA) = 0.92 pF * 0.213 V = 195.96 fC, so t0loop = 8.76 fC / 9 nA = 0.97333 us, the start at
zero current vstart = 10 mV - 1 nA * 0.97333 us / 0.9 pF = 8.91852 mV, Q = 0.9 pF * (0.3 V +
8.91852 mV - 0.102 V) = 186.2267 fC, T0 = 0.6 + 0.5 + 0.97333 = 2.07333 us and f(1 nA) = 1 nA /
188.3 fC = 5310.7 Hz (= 1 nA / (Q(1 nA) + 1 nA * (0.6 + 0.5) us)).
"""
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import model  # noqa: E402

from measure.bench import load, spike_edges  # noqa: E402
from measure.errors import MeasureError  # noqa: E402
from measure.rates import rate_hz  # noqa: E402
from measure.spice import parse_figures  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
VREF, CSYN, VTHR = 0.3, 0.2e-12, 0.1


def figures(name):
    with open(os.path.join(CASES, name)) as f:
        return parse_figures(f.read())


def test_derive_known_answer():
    p = model.derive(figures("model_blocks.log"), CSYN, VTHR, VREF)
    assert p["cf"] == pytest.approx(0.9e-12, rel=1e-9)
    assert p["csyn"] == pytest.approx(CSYN)
    assert p["voff"] == pytest.approx(0.002)          # sign kept: positive fires early
    assert p["tcmp"] == pytest.approx(0.6e-6)
    assert p["tfire_int"] == pytest.approx(0.5e-6)
    assert p["t0loop"] == pytest.approx(8.76e-15 / 9e-9, rel=1e-9)
    assert p["vstart"] == pytest.approx(0.010 - 1e-9 * (8.76e-15 / 9e-9) / 0.9e-12, rel=1e-9)
    q, t0 = model.law(p, VREF)
    assert q == pytest.approx(186.22667e-15, rel=1e-6)
    assert t0 == pytest.approx(2.073333e-6, rel=1e-6)
    assert model.law_rate(p, VREF, 1e-9) == pytest.approx(1e-9 / 188.3e-15, rel=1e-6)
    # the law holds both of int_reset's ramps: Q(I) + I*(tcmp + tfire_int) at 1 nA and 10 nA
    for current, qi in ((1e-9, 187.2e-15), (1e-8, 195.96e-15)):
        assert q + current * t0 == pytest.approx(qi + current * 1.1e-6, rel=1e-9)


def test_ramp_charges():
    q = model.ramp_charges(figures("model_blocks.log"), VREF, VTHR)
    assert q[1e-9] == pytest.approx(187.2e-15, rel=1e-9)
    assert q[1e-8] == pytest.approx(195.96e-15, rel=1e-9)


def test_offset_sign_moves_q_the_right_way():
    figs = figures("model_blocks.log")
    q_pos, t_pos = model.law(model.derive(figs, CSYN, VTHR, VREF), VREF)
    figs["cmp_offset_mv"] = -2
    q_neg, t_neg = model.law(model.derive(figs, CSYN, VTHR, VREF), VREF)
    # firing early (positive offset) leaves less swing: at 1 nA, 0.9 pF * 4 mV less charge
    assert (q_neg + 1e-9 * t_neg) - (q_pos + 1e-9 * t_pos) == pytest.approx(0.9e-12 * 0.004, rel=1e-9)


def test_start_sign_moves_q_the_right_way():
    figs = figures("model_blocks.log")
    q0, t0 = model.law(model.derive(figs, CSYN, VTHR, VREF), VREF)
    figs["ir_vext_10na_mv"] = 5           # the 10 nA ramp starts lower: T0 falls, Q rises
    q1, t1 = model.law(model.derive(figs, CSYN, VTHR, VREF), VREF)
    assert t1 - t0 == pytest.approx(-0.92e-12 * 0.010 / 9e-9, rel=1e-9)
    assert q1 > q0


@pytest.mark.parametrize("case", ["model_blocks_garbled.log", "model_blocks_missing.log"])
def test_derive_bad_input_fails(case):
    with pytest.raises(MeasureError):
        model.derive(parse_figures(open(os.path.join(CASES, case)).read()) if "missing" in case
                     else figures(case), CSYN, VTHR, VREF)


def test_derive_unphysical_fails():
    figs = figures("model_blocks.log")
    for name, bad in (("ir_cf_eff_pf", -0.9), ("ir_cf_eff_10na_pf", 0), ("cmp_delay_us", -0.1),
                      ("ir_fire_int_us", 0), ("ir_cf_eff_pf", float("nan")),
                      ("ir_vext_1na_mv", "x"), ("ir_vext_10na_mv", -250)):
        wrong = dict(figs, **{name: bad})
        with pytest.raises(MeasureError):
            model.derive(wrong, CSYN, VTHR, VREF)
    with pytest.raises(MeasureError):       # a 10 nA ramp so much shorter that the hold is negative
        model.derive(dict(figs, ir_vext_10na_mv=-40), CSYN, VTHR, VREF)
    with pytest.raises(MeasureError):       # a threshold above the start: no ramp to fire on
        model.derive(figs, CSYN, 0.35, VREF)


def test_err_pct():
    assert model.err_pct(5150.0, 5000.0) == pytest.approx(3.0)
    assert model.err_pct(4850.0, 5000.0) == pytest.approx(3.0)
    assert model.err_pct(5000.0, 4850.0) == pytest.approx(100 * (5000 / 4850 - 1))
    for bad in ((0.0, 5000.0), (5000.0, -1.0), (None, 5000.0), ("x", 5000.0)):
        with pytest.raises(MeasureError):
            model.err_pct(*bad)


def test_sweep_points():
    assert len(model.SWEEP) == 25
    assert model.SWEEP[0] == pytest.approx(1e-10) and model.SWEEP[-1] == pytest.approx(1e-8)
    assert np.allclose(np.diff(np.log(model.SWEEP)), np.log(100) / 24)


class FakeCorner:
    name = "tt"
    header = "/nowhere/header.spice"
    netlist = os.path.join(CASES, "model_netlist.spice")


def test_block_deck_as_signoff_runs_it():
    text = model.block_deck(FakeCorner(), "int_reset")
    lines = text.splitlines()
    assert lines[0].startswith("*") and "int_reset" in lines[0]
    assert lines[1] == ".include /nowhere/header.spice"
    assert lines[2] == f".include {FakeCorner.netlist}"
    assert not any(ln.lower().startswith(".include cells/") for ln in lines)
    # the OTA is written out (not in the netlist); the schematic integrator is not (the netlist's is)
    assert any(ln.lower().startswith(".subckt ota ") for ln in lines)
    assert not any(ln.lower().startswith(".subckt integrator ") for ln in lines)
    assert "echo \"ir_cf_eff_pf = $&cf1\"" in text
    # every figure the model takes from int_reset is printed by the deck
    for name in model.NEEDS["int_reset"]:
        assert f'echo "{name} = ' in text


def test_without_subckts():
    text = ".subckt a x\nr1 x 0 1\n.ends a\n.subckt b y\nr2 y 0 1\n.ends b\nv1 x 0 1"
    assert model._without_subckts(text, {"a"}) == ".subckt b y\nr2 y 0 1\n.ends b\nv1 x 0 1"


@pytest.mark.parametrize("current", [1e-9, 1e-8])
def test_compiled_model_follows_its_law(tmp_path, current):
    """The model's transient rate within 0.3 % of f = I/(Q + I*T0) from its own parameters."""
    assert os.path.exists(model.OSDI), "build/model/soma.osdi is missing: run `make model`"
    p = model.derive(figures("model_blocks.log"), CSYN, VTHR, VREF)

    class Corner:
        name, header, vref, vdd = "test", str(tmp_path / "header.spice"), VREF, 0.6

        def _folder(self, text, tag):
            (tmp_path / "run.sp").write_text(text)
            return str(tmp_path)

    (tmp_path / "header.spice").write_text(".param vdd=0.6 vref=0.3 csyn=2e-13\n")
    (tmp_path / ".spiceinit").write_text(f"set num_threads=1\nset ngbehavior=hsa\nosdi {model.OSDI}\n")
    text = model.model_deck(Corner(), p, [current])
    (tmp_path / "run.sp").write_text(text)
    subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, check=True, capture_output=True)
    t, (spike,) = load(str(tmp_path / "spike_0.txt"), 1)
    got = rate_hz(spike_edges(t, spike, 0.6), periods=model.MODEL_PERIODS, skip=1)
    assert got == pytest.approx(model.law_rate(p, VREF, current), rel=3e-3)
