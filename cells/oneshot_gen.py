# ---------------------------------------------------------------------------------------------
# oneshot_gen.py: writes cells/oneshot.spice, the reset one-shot
# ---------------------------------------------------------------------------------------------
"""Writes cells/oneshot.spice: the one-shot is flat and repetitive (timers, detectors, gates),
so its netlist is typed out by this script. Edit this file, then run `python3 cells/oneshot_gen.py`;
the reason for each size is written beside the device in the output.
"""
import os
import re

# ---- sizes ---------------------------------------------------------------------------------------
# Device facts used for the sizes (single LVT devices, |Vgs| = |Vds| = VDD; runs of our own, not in the bench):
# at the slow corner (ss, 0 C, 0.55 V) nfet L=0.35 270 nA/um, pfet L=0.5 420 nA/um, L=0.35 1.3 uA/um;
# off current at tt (0.6 V): pfet L=0.5 0.17 nA/um, L=0.35 1.4 nA/um, nfet 0.5 pA/um.
P = dict(
    # phi1 timer: kch PB units into a MIM of mim um; trip n*Ut*ln(ratio) above the start
    t1=dict(kch=22, mim=(5, 5), nb=1, wr=8, wd=2, sw=64),
    # phi1 + phi2 timer (starts with T1): long sources (stack=2: W=8 L=4 each, no floating node);
    # a second detector (W=wd2) trips a little later for REF
    t2=dict(kch=7, mim=(4.2, 4.2), nb=1, wr=8, wd=2, wd2=1.5, sw=24, stack=2, ref='T1_R'),
    refint=5,  # inverters (CLRN's included; an odd count) from REF's fall to the clear of A
)
L = []
OUT = os.path.join(os.path.dirname(os.path.abspath(__file__)), 'oneshot.spice')
RULE = '* ' + '-' * 93


# ---- text and device writers ---------------------------------------------------------------------
def c(s):
    L.append('* ' + s)


def title(s):
    """A ruled section title, padded with dashes to column 100."""
    head = f"* ---- {s} "
    L.append(head + '-' * max(3, 100 - len(head)))


def geo(w):
    a = round(0.29 * w, 4)
    p = round(2 * (w + 0.29), 4)
    return f"ad={a} as={a} pd={p} ps={p}"


def pf(n, d, g, s, b, w, l, why=None):
    if why:
        c(why)
    L.append(f"X{n} {d} {g} {s} {b} sky130_fd_pr__pfet_01v8_lvt w={w} l={l} {geo(w)}")


def nf(n, d, g, s, b, w, l, why=None):
    if why:
        c(why)
    L.append(f"X{n} {d} {g} {s} {b} sky130_fd_pr__nfet_01v8_lvt w={w} l={l} {geo(w)}")


# ---- gates ---------------------------------------------------------------------------------------
def inv(n, a, y, wp=1, lp=0.5, wn=1, ln=0.35, why=None):
    if why:
        c(why)
    pf(f"MP{n}", y, a, 'VDD', 'VDD', wp, lp)
    nf(f"MN{n}", y, a, 'VSS', 'VSS', wn, ln)


def nor(n, a, b, y, wp, wn, wnb=None, wpb=None, why=None):
    """y = NOT (a OR b); pfet a at VDD, pfet b at y."""
    if why:
        c(why)
    pf(f"MP{n}A", f"{n}_m", a, 'VDD', 'VDD', wp, 0.5)
    pf(f"MP{n}B", y, b, f"{n}_m", 'VDD', wpb or wp, 0.5)
    nf(f"MN{n}A", y, a, 'VSS', 'VSS', wn, 0.35)
    nf(f"MN{n}B", y, b, 'VSS', 'VSS', wnb or wn, 0.35)


def nand(n, a, b, y, wp, wn, why=None):
    if why:
        c(why)
    pf(f"MP{n}A", y, a, 'VDD', 'VDD', wp, 0.5)
    pf(f"MP{n}B", y, b, 'VDD', 'VDD', wp, 0.5)
    nf(f"MN{n}A", y, a, f"{n}_m", 'VSS', wn, 0.35)
    nf(f"MN{n}B", f"{n}_m", b, 'VSS', 'VSS', wn, 0.35)


# ---- timer, detector, delay chain ----------------------------------------------------------------
def detector(n, tag, wd, nb, inp, inpb, cnode, ratio):
    """MD on the timing node, its load, and the second stage; output node {n}_E{tag}."""
    dn, dl, e = f"{n}_DN{tag}", f"{n}_DL{tag}", f"{n}_E{tag}"
    nf(f"MN{n}D{tag}", dn, cnode, 'VSS', 'VSS', wd, 2)
    pf(f"MP{n}DU{tag}", dn, inp, 'VDD', 'VDD', 0.5, 0.5, f"holds {dn} at VDD while idle")
    for i in range(nb):
        pf(f"MP{n}L{tag}{i}", dl, 'PB', 'VDD', 'VDD', 4, 2, "detector load: PB unit(s)" if i == 0 else None)
    pf(f"MP{n}X{tag}", dn, e, dl, 'VDD', 0.5, 0.5,
       f"load cut by {e}: once tripped, {dn} snaps low")
    c(f"second stage, pfet W=2 L=0.5: trips as {dn} falls one pfet Vsg below VDD, not VDD-scaled")
    pf(f"MP{n}E{tag}", e, dn, 'VDD', 'VDD', 2, 0.5)
    nf(f"MN{n}E{tag}", e, 'NB', 'VSS', 'VSS', 8, 0.5,
       "sink W=8 L=0.5 on NB, about 80 nA: twice the pfet's leakage at ff 70 C")
    nf(f"MN{n}ER{tag}", e, inpb, 'VSS', 'VSS', 0.42, 0.35, f"empties {e} at the reset")
    L.append(f"Cw_{n.lower()}_e{tag.lower()} {e} VSS 1f")


def timer(n, inp, inpb, kch, mim, nb, wr, wd, why, wd2=None, sw=6, stack=1, ref=None):
    title(f"timer {n}: {why}")
    c(f"runs while {inp} is high ({inpb} low)")
    R = ref or f"{n}_R"
    if ref:
        c(f"start level: {ref}, the first timer's diode (one level for both); zeroing switch holds {n}_C there")
    else:
        c(f"start level: MR, diode W={wr} L=2 on about 2.4 nA, at {n}_R; zeroing switch holds {n}_C there")
        nf(f"MN{n}R", f"{n}_R", f"{n}_R", 'VSS', 'VSS', wr, 2)
        for i in range(4):
            a = 'VDD' if i == 0 else f"{n}_Q{i}"
            b = f"{n}_R" if i == 3 else f"{n}_Q{i+1}"
            pf(f"MP{n}Q{i}", b, 'PB', a, 'VDD', 4, 2,
               "idle source: four PB units in series, as one of L=8 (about 2.4 nA)" if i == 0 else None)
    nf(f"MN{n}Z", f"{n}_C", inpb, R, 'VSS', 4, 0.35,
       "zeroing transmission gate, W=4 L=0.35 each: the pfet empties the node from near VDD")
    c(f"(an nfet alone left it 0.1 V high at slow); opposite gate steps cancel on {n}_C")
    pf(f"MP{n}Z", f"{n}_C", inp, R, 'VDD', 4, 0.35)
    c(f"charge: {kch} sources behind a source-side switch; {n}_U at VSS while idle, no leakage to {n}_C")
    pf(f"MP{n}W", f"{n}_U", inpb, 'VDD', 'VDD', sw, 0.5,
       f"source switch W={sw} L=0.5 for {10*kch if stack == 1 else round(6.6*kch)} nA: wide, as its drop moves with VDD (design notes)")
    nf(f"MN{n}WR", f"{n}_U", inpb, 'VSS', 'VSS', 0.42, 0.35, f"holds {n}_U at VSS while idle")
    for i in range(kch):
        if stack == 1:
            pf(f"MP{n}S{i}", f"{n}_C", 'PB', f"{n}_U", 'VDD', 4, 2, "charge source: one PB unit, repeated" if i == 0 else None)
        else:
            pf(f"MP{n}S{i}", f"{n}_C", 'PB', f"{n}_U", 'VDD', 8, 4,
               "charge source W=8 L=4 on PB (about 6.6 nA), repeated: less supply move than a PB unit" if i == 0 else None)
    c(f"timing capacitor {mim[0]} x {mim[1]} um (about {round(2*mim[0]*mim[1])} fF)")
    L.append(f"XC{n} {n}_C VSS sky130_fd_pr__cap_mim_m3_1 w={mim[0]} l={mim[1]}")
    ratio = (nb * 10 / wd) / (2.4 / wr)
    c(f"detector MD W={wd} L=2 (MR's L): trips at {ratio:.0f}x MR's density, n*Ut*ln({ratio:.0f}) above the start;")
    c(f"the PTAT step offsets the MIM's corner and VDD enters neither level (design notes).")
    c(f"Source at VSS: it draws 0.6 nA while idle, since a source switch shortened a following sequence.")
    detector(n, '', wd, nb, inp, inpb, f"{n}_C", ratio)
    if wd2:
        ratio2 = (nb * 10 / wd2) / (2.4 / wr)
        c(f"second detector W={wd2}: {ratio2:.1f}x the start density, trips n*Ut*ln({wd}/{wd2}) later")
        detector(n, 'B', wd2, nb, inp, inpb, f"{n}_C", ratio2)
    L.append(f"Cw_{n.lower()}_c {n}_C VSS 1f")
    if not ref:
        L.append(f"Cw_{n.lower()}_r {n}_R VSS 1f")


def chain(n, inp, out, stages, why):
    title(f"delay {n}: {why}")
    c(f"{stages} LVT inverters (and CLRN's), pfet W=0.5 L=1 / nfet W=0.42 L=1: gate delays that track the")
    c("boosters' own turn-off over corners and VDD (design notes)")
    prev = inp
    for k in range(stages):
        nxt = out if k == stages - 1 else f"{n}_{k}"
        pf(f"MP{n}{k}", nxt, prev, 'VDD', 'VDD', 0.5, 1)
        nf(f"MN{n}{k}", nxt, prev, 'VSS', 'VSS', 0.42, 1)
        prev = nxt


def align(lines):
    """Device lines aligned in columns within each section (comments and other lines untouched)."""
    out, block = [], []

    def flush():
        groups = {}
        for i, s in enumerate(block):
            if s[:1] in ('X', 'C'):
                groups.setdefault((s[0], len(s.split())), []).append(i)
        for idx in groups.values():
            rows = [block[i].split() for i in idx]
            w = [max(len(r[k]) for r in rows) for k in range(len(rows[0]))]
            for i, r in zip(idx, rows):
                block[i] = ' '.join(t.ljust(w[k]) for k, t in enumerate(r)).rstrip()
        out.extend(block)
        block.clear()

    for s in lines:
        if re.match(r'\* ---- |\.subckt|\.ends', s):
            flush()
            out.append(s)
        else:
            block.append(s)
    flush()
    return out


# ---- the netlist ---------------------------------------------------------------------------------
c("Generated by cells/oneshot_gen.py: edit the generator, not this file.")
L.append(RULE)
c("oneshot.spice: the integrator's reset sequence, started by FIRE")
L.append(RULE)
c("Sequence: cells/README.md (Reset sequence). AN (the only memory, active low) is set by FIRE and")
c("cleared at the sequence's end. Timers T1 (phi1) and T2 (phi1 + phi2), both started by FIRE, charge")
c("a MIM from switched PB units and trip a PTAT step above a bias-derived level: C*dV/I, VDD-free.")
c("FIRE: AN falls: SH, FB, REF rise (phi1). T1 trips (T1_E): INT falls, then SH: phi2.")
c("T2 trips (T2_E): FB falls; its second detector (T2_EB): REF falls; after the delay chain AN is")
c("cleared: INT rises, the timers reset. Every output is one gate from the event that ends its phase.")
c("VREF is not used. Power-up: AN's only DC solution with FIRE low is high (integrate state).")
L.append(".subckt oneshot FIRE SH FB REF INT INTB SPK VREF PB NB VDD VSS")
title("memory node AN (low while a sequence runs)")
nf("MNS1", 'AN', 'FIRE', 'AN_s', 'VSS', 8, 0.35, "set, two nfets W=8 L=0.35: about 1 uA at slow into about 150 fF on AN")
nf("MNS2", 'AN_s', 'CLRN', 'VSS', 'VSS', 8, 0.35, "blocks the set while CLRN is low (the clear)")
pf("MPC", 'AN', 'CLRN', 'VDD', 'VDD', 2, 0.5, "clear, W=2 L=0.5: lifts AN in a few ns")
pf("MPH", 'AN', 'PB', 'VDD', 'VDD', 4, 2, "one PB unit: holds AN high while idle; far above the set's leakage at ff 70 C")
nf("MNK", 'AN', 'A', 'AN_k', 'VSS', 0.42, 0.35, "low keeper: holds AN low once FIRE has fallen (40 nA beats MPH's 10 nA)")
nf("MNKB", 'AN_k', 'NB', 'VSS', 'VSS', 4, 0.5, "keeper's current limit: four NB units (W=4 L=0.5)")
inv("A", 'AN', 'A', wp=1, lp=0.5, wn=1, ln=0.35, why="A = NOT AN")
timer("T1", 'A', 'AN', why="phi1 length", **P['t1'])
timer("T2", 'A', 'AN', why="end of phi2 (FB, REF), on T1's start", **P['t2'])
chain("TE", 'T2_EB', 'CLR', P['refint'] - 1, why="INT rises after REF's booster has opened S_ref")
inv("CLRN", 'CLR', 'CLRN', wp=2, lp=0.5, wn=1, ln=0.35, why="CLRN = NOT CLR, the chain's last stage: drives the clear pfet and the set's block")
title("outputs: one gate each from the event that ends the phase")
nor("OSH", 'AN', 'T1_E', 'SH', wp=4, wn=1, wnb=2, why="SH = NOT (AN OR T1_E): pfets W=4 L=0.5, a booster input in 15 ns; nfet on T1_E W=2 (notes)")
nor("OFB", 'AN', 'T2_E', 'FB', wp=4, wn=1, wnb=4, why="FB = NOT (AN OR T2_E), as SH")
nor("ORF", 'AN', 'T2_EB', 'REF', wp=4, wn=1, wnb=4, why="REF = NOT (AN OR T2_EB): S_ref closes in phi1 with S_sh (cells/README.md)")
c("INT = NOT (A AND T1_E AND CLRN): falls as T1 trips, before SH; rises with CLRN's fall")
c("series nfets W=12: S_int's nfet gates (about 80 fF) and INTB's inverter; pfets W=2 L=0.5")
pf("MPOITA", 'INT', 'A', 'VDD', 'VDD', 2, 0.5)
pf("MPOITB", 'INT', 'T1_E', 'VDD', 'VDD', 2, 0.5)
pf("MPOITC", 'INT', 'CLRN', 'VDD', 'VDD', 2, 0.5)
nf("MNOITA", 'INT', 'T1_E', 'OIT_m1', 'VSS', 12, 0.35)
nf("MNOITB", 'OIT_m1', 'A', 'OIT_m2', 'VSS', 12, 0.35)
nf("MNOITC", 'OIT_m2', 'CLRN', 'VSS', 'VSS', 12, 0.35)
inv("OIB", 'INT', 'INTB', wp=6, lp=0.5, wn=4, ln=0.35, why="INTB = NOT INT: S_int's pfet gates (W=48, about 140 fF)")
inv("OSP", 'AN', 'SPK', wp=1, lp=0.5, wn=1, ln=0.35, why="SPK = A: one pulse a spike, to the spike buffer")
title("wire loads (0.1 fF/um): AN 40 um, outputs 30 um each")
L.append("Cw_an AN VSS 4f")
for o in ['SH', 'FB', 'REF', 'INT', 'INTB', 'SPK']:
    L.append(f"Cw_{o.lower()} {o} VSS 3f")
L.append(".ends oneshot")
with open(OUT, 'w') as f:
    f.write('\n'.join(align(L)) + '\n')
