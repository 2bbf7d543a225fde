# ---------------------------------------------------------------------------------------------
# model.py: the Verilog-A model against the transistors
# ---------------------------------------------------------------------------------------------
"""model: the Verilog-A model of the soma against the transistors (row model_match), and the
model's 25-point linearity sweep (stretch row inl25).

At this corner it runs the block benches itself (benches/int_reset.sp, the integrator reset by
the real one-shot and boosters, and benches/comparator.sp, each on this corner's header and
netlist, as signoff runs a deck; the divider's VTHR from Corner.vthr_table), derives the model's parameters from their figures (derive, printed as
model_NAME = value), and runs the compiled model (build/model/soma.osdi, `make model`):
- at 1 nA at the default code, against the transistor soma's rate at 1 nA at the default code,
  at the corner's own temperature and supply: rate_model_hz, rate_tran_hz, rate_err_pct;
- 25 currents from 100 pA to 10 nA, log-spaced, at the trimmed code (the shared production trim,
  Corner.trim): inl25_pct, as the linearity bench defines INL (measure.rates.inl_pct).
The block decks and the transistor rate run side by side, at most two at once, one thread each;
the model's points run in one ngspice process, limited by simulated time. A failed simulation or
measurement stops the bench with a non-zero exit. The transistor rate at 1 nA is never used to
set a model parameter: the parameters come from the block benches alone.
"""
import math
import os
import re
import sys

import numpy as np

from somarun import PERIODS, ROOT, SPICEINIT, Corner, default_code, run_side_by_side

from measure.bench import load, spike_edges
from measure.errors import MeasureError
from measure.rates import inl_pct, rate_hz
from measure.spice import parse_figures

OSDI = os.path.join(ROOT, "build", "model", "soma.osdi")
# the synapse currents of the int_reset bench's two copies (benches/int_reset.sp)
IR_CURRENTS = (1e-9, 1e-8)
# the sweep: 25 currents, 100 pA to 10 nA, log-spaced
SWEEP = [float(c) for c in np.logspace(-10, -8, 25)]
# periods of a model rate, after one skipped (the first ramp starts from the operating point)
MODEL_PERIODS = 4

# figures of the block benches that the model takes (bench: names)
NEEDS = {
    "int_reset": ("ir_fire_int_us", "ir_vext_1na_mv", "ir_vext_10na_mv", "ir_cf_eff_pf",
                  "ir_cf_eff_10na_pf"),
    "comparator": ("cmp_delay_us", "cmp_offset_mv"),
}


def _finite(name, x):
    try:
        x = float(x)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not a number: {x!r}") from None
    if not math.isfinite(x):
        raise MeasureError(f"{name} is {x!r}")
    return x


def ramp_charges(figs, vref, vthr):
    """{current: Q} in C: the ramp's charge from INT's rise to the comparator's trip at each of
    int_reset's currents, Q(I) = Cf_eff(I) * (VREF + V_ext(I) - VTHR - V_off)."""
    need = [n for names in NEEDS.values() for n in names]
    missing = [n for n in need if n not in figs]
    if missing:
        raise MeasureError(f"the model needs block figure(s) {', '.join(missing)}")
    f = {n: _finite(n, figs[n]) for n in need}
    vref, vthr = _finite("vref", vref), _finite("vthr", vthr)
    out = {}
    for current, cfn, vn in zip(IR_CURRENTS, ("ir_cf_eff_pf", "ir_cf_eff_10na_pf"),
                                ("ir_vext_1na_mv", "ir_vext_10na_mv")):
        cf = f[cfn] * 1e-12
        if not 0 < cf < 1e-10:
            raise MeasureError(f"{cfn} = {f[cfn]:g} pF: the ramp's capacitance must be positive "
                               f"and below 100 pF (a fall of CO at 1 nA)")
        q = cf * (vref + f[vn] * 1e-3 - vthr - f["cmp_offset_mv"] * 1e-3)
        if not q > 0:
            raise MeasureError(f"the ramp's charge at {current:g} A is {q:g} C: its start lies "
                               f"below the threshold")
        out[current] = q
    return out


def derive(figs, csyn, vthr, vref):
    """The model's parameters (SI units) from the block benches' figures.

    figs: {name: value} as the benches print them (pF, mV, us); csyn the bench's synapse
    capacitance (F); vthr the threshold at the code of the run (V); vref the bench's VREF (V).
    int_reset gives, at 1 nA and 10 nA, the ramp's capacitance Cf_eff(I) and its start V_ext(I)
    (a line over the ramp's last 50 mV before the threshold, back to INT's rise) and FIRE to INT;
    the comparator bench its delay and offset. The ramp's charge Q(I) = Cf_eff(I)*(VREF + V_ext(I)
    - VTHR - V_off) is taken as a line in I: t0loop = (Q(10 nA) - Q(1 nA))/9 nA, and the model's
    start at zero current vstart = V_ext(1 nA) - 1 nA*t0loop/cf, cf = Cf_eff(1 nA), so that the
    law f = I/(Q + I*T0) holds both of int_reset's ramps. Raises MeasureError on a missing,
    garbled or unphysical figure.
    """
    q = ramp_charges(figs, vref, vthr)
    csyn = _finite("csyn", csyn)
    f = {n: _finite(n, figs[n]) for names in NEEDS.values() for n in names}
    if not 0 < vthr < vref:
        raise MeasureError(f"VTHR is {vthr:g} V, VREF {vref:g} V")
    cf = f["ir_cf_eff_pf"] * 1e-12
    i1, i2 = IR_CURRENTS
    t0loop = (q[i2] - q[i1]) / (i2 - i1)
    p = {"cf": cf, "csyn": csyn,
         "vstart": f["ir_vext_1na_mv"] * 1e-3 - i1 * t0loop / cf, "t0loop": t0loop,
         "vthr": vthr, "voff": f["cmp_offset_mv"] * 1e-3, "tcmp": f["cmp_delay_us"] * 1e-6,
         "tfire_int": f["ir_fire_int_us"] * 1e-6}
    for name in ("tcmp", "tfire_int"):
        if not p[name] > 0:
            raise MeasureError(f"{name} is {p[name]:g} s; a delay must be positive")
    if not p["tfire_int"] + p["t0loop"] > 0:
        raise MeasureError(f"the reset's hold, tfire_int + t0loop = "
                           f"{(p['tfire_int'] + p['t0loop']) * 1e6:g} us, must be positive")
    return p


def law(p, vref):
    """(Q in C, T0 in s) of the rate law f = I/(Q + I*T0) that the model reproduces."""
    q = p["cf"] * (vref + p["vstart"] - p["vthr"] - p["voff"])
    t0 = p["tcmp"] + p["tfire_int"] + p["t0loop"]
    if not q > 0:
        raise MeasureError(f"the ramp's charge Q is {q:g} C: the start lies below the threshold")
    return q, t0


def law_rate(p, vref, current):
    """f = I/(Q + I*T0) in Hz."""
    q, t0 = law(p, vref)
    return current / (q + current * t0)


def err_pct(model, tran):
    """|model/tran - 1|*100; both rates must be positive and finite."""
    m, t = _finite("model rate", model), _finite("transistor rate", tran)
    if not (m > 0 and t > 0):
        raise MeasureError(f"rates must be positive: model {m:g} Hz, transistors {t:g} Hz")
    return abs(m / t - 1.0) * 100.0


# ---- the block decks, as signoff runs a deck -----------------------------------------------------
def _subckts(text):
    return {m.group(1).lower() for m in re.finditer(r"^\s*\.subckt\s+(\S+)", text, re.I | re.M)}


def _without_subckts(text, names):
    """The text less the .subckt ... .ends blocks of the given names."""
    out, skip = [], False
    for line in text.splitlines():
        m = re.match(r"\s*\.subckt\s+(\S+)", line, re.I)
        if m and m.group(1).lower() in names:
            skip = True
        if not skip:
            out.append(line)
        if skip and re.match(r"\s*\.ends\b", line, re.I):
            skip = False
    return "\n".join(out)


def block_deck(corner, bench):
    """benches/BENCH.sp on this corner: the corner's header and netlist, then the deck less its
    title line; its .include of a cell file is dropped for the cells that the netlist holds (the
    drawn core comes extracted from there) and written out for the others (the OTA), as signoff
    does with a deck."""
    with open(corner.netlist, encoding="utf-8") as f:
        have = _subckts(f.read())
    with open(os.path.join(ROOT, "benches", f"{bench}.sp"), encoding="utf-8") as f:
        lines = f.read().splitlines()
    if not lines or not lines[0].startswith("*"):
        raise SystemExit(f"benches/{bench}.sp has no title line")
    body = []
    for line in lines[1:]:
        m = re.match(r"\s*\.inc(?:lude)?\s+(\S+)", line, re.I)
        if m and m.group(1).strip("'\"").startswith("cells/"):
            with open(os.path.join(ROOT, m.group(1).strip("'\"")), encoding="utf-8") as f:
                body.append(_without_subckts(f.read(), have))
            continue
        body.append(line)
    head = [f"* block bench {bench} for the model at {corner.name}", f".include {corner.header}",
            f".include {corner.netlist}"]
    return "\n".join(head + body) + "\n"


# ---- the model's decks ---------------------------------------------------------------------------
def model_deck(corner, p, currents, periods=MODEL_PERIODS):
    """One ngspice deck that runs the model at each current in turn (spike_K.txt for point K)."""
    params = " ".join(f"{k}={v:.10g}" for k, v in p.items())
    lines = [f"* soma model at {corner.name}", f".include {corner.header}",
             "vdd vdd 0 {vdd}", "vref_s vref_s 0 {vref}", "rvref vref_s vref 10k",
             ".param isyn = 1e-9", "isyn 0 in {isyn}", "csyn in 0 {csyn}",
             "nsoma in spike vref vdd 0 co fire rst somamod",
             f".model somamod soma {params}",
             f".ic v(in)={{vref+{p['vstart']:.10g}}} v(co)={{vref+{p['vstart']:.10g}}} v(rst)=0",
             # Gear: the trapezoidal rule rang on the latch's edges
             ".options method=gear",
             ".control", "save v(spike) v(in) v(co) v(fire) v(rst)"]
    q, t0 = law(p, corner.vref)
    for k, current in enumerate(currents):
        period = q / current + t0
        stop = period * (periods + 2.2)
        lines += [f"alterparam isyn={current:.10g}", "reset",
                  f"tran {period / 500:.4g} {stop:.4g} 0 {period / 500:.4g}",
                  f"wrdata spike_{k}.txt v(spike)"]
        if k == 0:
            lines.append("wrdata wave_0.txt v(in) v(co) v(fire) v(rst) v(spike)")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def model_rates(corner, p, currents, tag):
    """The model's rate (Hz) at each current, from SPIKE's rising edges: {current: rate}."""
    if not os.path.exists(OSDI):
        raise SystemExit(f"{OSDI} is missing: `make model` compiles model/soma.va")
    where = corner._folder(model_deck(corner, p, currents), tag)
    with open(os.path.join(where, ".spiceinit"), "a") as f:
        f.write(f"osdi {OSDI}\n")
    run_side_by_side([(["ngspice", "-b", "run.sp"], where)])
    out = {}
    for k, current in enumerate(currents):
        try:
            t, (spike,) = load(os.path.join(where, f"spike_{k}.txt"), 1)
            out[current] = rate_hz(spike_edges(t, spike, corner.vdd), periods=MODEL_PERIODS, skip=1)
        except MeasureError as err:
            raise SystemExit(f"model rate at {current:g} A in {where}: {err}") from None
    return out


def main():
    corner = Corner()
    code0 = default_code()
    # block benches and the transistor rate at 1 nA (default code), side by side
    blocks = ("int_reset", "comparator")
    decks = [(block_deck(corner, b), b) for b in blocks]
    decks.append((corner.rate_deck(code0, 1e-9, PERIODS[1e-9]), f"c{code0}_1000pa"))
    got = corner.run_many(decks)
    figs = {}
    for (where, log), (_, tag) in zip(got[:len(blocks)], decks[:len(blocks)]):
        try:
            figs.update(parse_figures(log, required=NEEDS[tag]))
        except MeasureError as err:
            raise SystemExit(f"block bench {tag} in {where}: {err}") from None
    where, _ = got[len(blocks)]
    try:
        t, (spike,) = load(os.path.join(where, "spike.txt"), 1)
        rate_tran = rate_hz(spike_edges(t, spike, corner.vdd), periods=PERIODS[1e-9], skip=0)
    except MeasureError as err:
        raise SystemExit(f"transistor rate at 1 nA in {where}: {err}") from None
    vthr = corner.vthr_table()
    code, _, _, _ = corner.trim(code0)
    try:
        csyn = float(os.environ["SIGNOFF_CSYN"])
    except (KeyError, ValueError):
        raise SystemExit("SIGNOFF_CSYN is not set or not a number: run this bench through signoff") from None
    try:
        p0 = derive(figs, csyn, vthr[code0], corner.vref)
        p1 = derive(figs, csyn, vthr[code], corner.vref)
        q, t0 = law(p0, corner.vref)
        q1 = ramp_charges(figs, corner.vref, vthr[code0])[IR_CURRENTS[0]]
    except MeasureError as err:
        raise SystemExit(f"model parameters: {err}") from None
    units = {"cf": ("pf", 1e12), "csyn": ("pf", 1e12),
             "vstart": ("mv", 1e3), "t0loop": ("us", 1e6), "vthr": ("mv", 1e3),
             "voff": ("mv", 1e3), "tcmp": ("us", 1e6), "tfire_int": ("us", 1e6)}
    for name, value in p0.items():
        unit, scale = units[name]
        print(f"model_{name}{'_' + unit if unit else ''} = {value * scale:.6g}")
    print(f"model_vthr_trim_mv = {p1['vthr'] * 1e3:.6g}")
    print(f"model_q_fc = {q * 1e15:.6g}")
    print(f"model_t0_us = {t0 * 1e6:.6g}")
    # the pair at 1 nA: Q there and T0 = tcmp + tfire_int (the same period at 1 nA)
    print(f"model_q_1na_fc = {q1 * 1e15:.6g}")
    print(f"model_t0_1na_us = {(p0['tcmp'] + p0['tfire_int']) * 1e6:.6g}")
    rate_model = model_rates(corner, p0, [1e-9], "model_1na")[1e-9]
    print(f"rate_law_hz = {law_rate(p0, corner.vref, 1e-9):.6g}")
    print(f"rate_model_hz = {rate_model:.6g}")
    print(f"rate_tran_hz = {rate_tran:.6g}")
    print(f"rate_err_pct = {err_pct(rate_model, rate_tran):.4g}")
    sweep = model_rates(corner, p1, SWEEP, "model_sweep")
    for k, current in enumerate(SWEEP):
        print(f"sweep_{k:02d}_hz = {sweep[current]:.6g}")
    print(f"code = {code}")
    try:
        print(f"inl25_pct = {inl_pct(SWEEP, [sweep[c] for c in SWEEP]):.4g}")
    except MeasureError as err:
        raise SystemExit(f"inl25: {err}") from None


if __name__ == "__main__":
    sys.exit(main())
