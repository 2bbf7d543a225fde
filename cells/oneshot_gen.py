"""Writes cells/oneshot.spice: the one-shot is flat and repetitive (timers, detectors, gates),
so its netlist is typed out by this script. Edit this file, then run `python3 cells/oneshot_gen.py`;
the reason for each size is written beside the device in the output.
"""
import os

# Device facts used for the sizes (single LVT devices, |Vgs| = |Vds| = VDD; runs of our own, not in the bench):
# at the slow corner (ss, 0 C, 0.55 V) nfet L=0.35 270 nA/um, pfet L=0.5 420 nA/um, L=0.35 1.3 uA/um;
# off current at tt (0.6 V): pfet L=0.5 0.17 nA/um, L=0.35 1.4 nA/um, nfet 0.5 pA/um.
P = dict(
    # phi1 timer: kch PB units into a MIM of mim um; trip n*Ut*ln(ratio) above the start
    t1=dict(kch=22, mim=(5, 5), nb=1, wr=8, wd=2, sw=64),
    # phi1 + phi2 timer (starts with T1): long sources (stack=2: W=8 L=4 each, no floating node); a second detector (W=wd2) trips a little later for REF
    t2=dict(kch=7, mim=(4.2, 4.2), nb=1, wr=8, wd=2, wd2=1.5, sw=24, stack=2, ref='T1_R'),
    refint=5,  # inverters (with CLRN's; an odd count) from REF's fall to the clear of A (INT rises after REF's booster is off)
)
L = []
OUT = os.path.join(os.path.dirname(os.path.abspath(__file__)), 'oneshot.spice')


def c(s):
    L.append('* ' + s)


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


def detector(n, tag, wd, nb, inp, inpb, cnode, ratio):
    """MD on the timing node, its load, and the second stage; output node {n}_E{tag}."""
    dn, dl, e = f"{n}_DN{tag}", f"{n}_DL{tag}", f"{n}_E{tag}"
    nf(f"MN{n}D{tag}", dn, cnode, 'VSS', 'VSS', wd, 2)
    pf(f"MP{n}DU{tag}", dn, inp, 'VDD', 'VDD', 0.5, 0.5, f"holds {dn} at VDD while idle")
    for i in range(nb):
        pf(f"MP{n}L{tag}{i}", dl, 'PB', 'VDD', 'VDD', 4, 2, "detector load: PB unit(s)" if i == 0 else None)
    pf(f"MP{n}X{tag}", dn, e, dl, 'VDD', 0.5, 0.5,
       f"load cut by {e}: once the detector trips the load falls away and {dn} snaps low")
    c(f"second stage: a pfet (W=2 L=0.5) against a NB-derived sink trips as {dn} falls one pfet Vsg")
    c(f"below VDD, a swing that does not scale with VDD, so the latency after the trip does not either")
    pf(f"MP{n}E{tag}", e, dn, 'VDD', 'VDD', 2, 0.5)
    nf(f"MN{n}E{tag}", e, 'NB', 'VSS', 'VSS', 8, 0.5,
       f"sink: W=8 L=0.5 on NB (about 80 nA): twice the pfet's leakage at ff 70 C; the pfet (W=2, 0.8 uA at the slow corner) lifts {e} in a few ns")
    nf(f"MN{n}ER{tag}", e, inpb, 'VSS', 'VSS', 0.42, 0.35, f"empties {e} at the reset")
    L.append(f"Cw_{n.lower()}_e{tag.lower()} {e} VSS 1f")


def timer(n, inp, inpb, kch, mim, nb, wr, wd, why, wd2=None, sw=6, stack=1, ref=None):
    c(f"--- timer {n}: {why}. Runs while {inp} is high ({inpb} low)")
    R = ref or f"{n}_R"
    if ref:
        c(f"start level: {ref}, shared with the first timer (the same diode, so both start from one level; a second")
        c(f"diode and its 2.4 nA feed would only pay for a copy). The zeroing switch holds {n}_C there while idle")
    else:
        c(f"start level: MR, a diode of W={wr} L=2 fed by four PB units in series (about 2.4 nA), sits at {n}_R;")
        c(f"the zeroing switch holds {n}_C there while idle")
        nf(f"MN{n}R", f"{n}_R", f"{n}_R", 'VSS', 'VSS', wr, 2)
        for i in range(4):
            a = 'VDD' if i == 0 else f"{n}_Q{i}"
            b = f"{n}_R" if i == 3 else f"{n}_Q{i+1}"
            pf(f"MP{n}Q{i}", b, 'PB', a, 'VDD', 4, 2,
               "idle source: four PB units in series act as one of L=8 (about 2.4 nA): the timers' idle current" if i == 0 else None)
    nf(f"MN{n}Z", f"{n}_C", inpb, R, 'VSS', 4, 0.35,
       "zeroing switch, nfet W=4 L=0.35 and pfet W=4 L=0.35 (a transmission gate): the pfet empties the node from near VDD")
    c(f"after a sequence (the nfet alone, with its gate 0.2 V above the node at the slow corner, left it 0.1 V high 15 us")
    c(f"later); the two gates' opposite steps at the start cancel on {n}_C")
    pf(f"MP{n}Z", f"{n}_C", inp, R, 'VDD', 4, 0.35)
    c(f"charge: {kch} sources from a source-side switch; {n}_U is held at VSS while idle,")
    c(f"so the sources are off and no leakage reaches {n}_C")
    pf(f"MP{n}W", f"{n}_U", inpb, 'VDD', 'VDD', sw, 0.5,
       f"source switch: W={sw} L=0.5 for {10*kch if stack == 1 else round(6.6*kch)} nA: a quarter of this W dropped 3..4.6 mV at 0.55 V against 0.8..1.4 mV at 0.65 V (ss, 0 C), each mV about 3 % of the sources' current: most of phi1 + phi2's supply move; about {0.022*sw:.1f} nA of leakage at tt while idle")
    nf(f"MN{n}WR", f"{n}_U", inpb, 'VSS', 'VSS', 0.42, 0.35, f"holds {n}_U at VSS while idle")
    for i in range(kch):
        if stack == 1:
            pf(f"MP{n}S{i}", f"{n}_C", 'PB', f"{n}_U", 'VDD', 4, 2, "charge source: one PB unit, repeated" if i == 0 else None)
        else:
            pf(f"MP{n}S{i}", f"{n}_C", 'PB', f"{n}_U", 'VDD', 8, 4,
               "charge source: W=8 L=4 on PB (about 6.6 nA), repeated: at L=4 the current moves 1.7 %/0.1 V of VDD against 3.1 % for a PB unit (tt, drain at 0.3 V); a series pair did as well, but its middle node, floating while idle, made a sequence 8 % shorter when it followed another within 15 us" if i == 0 else None)
    c(f"timing capacitor {mim[0]} x {mim[1]} um (about {round(2*mim[0]*mim[1])} fF)")
    L.append(f"XC{n} {n}_C VSS sky130_fd_pr__cap_mim_m3_1 w={mim[0]} l={mim[1]}")
    ratio = (nb * 10 / wd) / (2.4 / wr)
    c(f"detector MD, W={wd} L=2 (MR's length): at the start it carries MR's current density; it trips when it")
    c(f"carries the {nb} PB unit(s) of its load, {ratio:.0f}x that density, i.e. when {n}_C has risen n*Ut*ln({ratio:.0f})")
    c(f"above the start. The step is PTAT: over the corners it moves against the MIM's capacitance (high at the")
    c(f"cold slow corner, low at the hot fast one), so C*dV/I changes little; VDD enters neither the start nor")
    c(f"the trip. L=2 for a small drain-induced shift (its drain sits at VDD). MD's source is at VSS: it draws")
    c(f"W_MD/W_MR of MR's current while idle (0.6 nA), since a source switch left a state on its source that")
    c(f"shortened a sequence that followed another within 15 us by 8 %")
    detector(n, '', wd, nb, inp, inpb, f"{n}_C", ratio)
    if wd2:
        ratio2 = (nb * 10 / wd2) / (2.4 / wr)
        c(f"second detector, W={wd2}: {ratio2:.1f}x the start density, so it trips n*Ut*ln({wd}/{wd2}) later on the same ramp")
        detector(n, 'B', wd2, nb, inp, inpb, f"{n}_C", ratio2)
    L.append(f"Cw_{n.lower()}_c {n}_C VSS 1f")
    if not ref:
        L.append(f"Cw_{n.lower()}_r {n}_R VSS 1f")


def chain(n, inp, out, stages, why):
    c(f"--- delay {n}: {why}")
    c(f"{stages} LVT inverters (and CLRN's), pfet W=0.5 L=1 / nfet W=0.42 L=1: gate delays that scale over corners and")
    c("VDD about as the boosters' own turn-off does (INT must rise after GREF has fallen: about 16 ns after REF at")
    c("tt, 7 at fast, 90 at the slow corner)")
    prev = inp
    for k in range(stages):
        nxt = out if k == stages - 1 else f"{n}_{k}"
        pf(f"MP{n}{k}", nxt, prev, 'VDD', 'VDD', 0.5, 1)
        nf(f"MN{n}{k}", nxt, prev, 'VSS', 'VSS', 0.42, 1)
        prev = nxt


c("Generated by cells/oneshot_gen.py: edit the generator, not this file.")
c("oneshot: the reset sequence of the integrator (cells/README.md, Reset sequence), started by FIRE.")
c("AN (the only memory, active low) is set by FIRE and cleared by the end of the sequence. Two timers (T1")
c("for phi1, T2 for phi1 + phi2, both started by FIRE) each charge a MIM from switched PB units, starting")
c("from a bias-derived level, and trip n*Ut*ln(N) above it: a duration is C*dV/I with I the bias current,")
c("C a MIM and dV a PTAT step, so")
c("VDD does not enter, and the step's rise with temperature offsets the MIM's corner (see timer T1).")
c("Every output is one gate from the event that ends its phase, since each gate delay at the slow corner")
c("(10..30 ns) moves about 2x over 0.55..0.65 V. VREF is not used (the bias-referred step needs no reference).")
c("Sequence: FIRE: AN falls: SH, FB, REF rise (phi1), T1 and T2 start. T1 trips (E1): INT falls, SH falls")
c("(a larger load): phi2. T2 trips (E2): FB falls; its second detector (E2B) trips later:")
c("REF falls; a few inverters later (about the time a booster needs to pull its gate down) AN is cleared:")
c("INT rises, the timers reset.")
c("Power-up: with FIRE low, AN's only DC solution is high (a state with AN low runs the timers to the clear),")
c("so an operating point lands in the integrate state.")
L.append(".subckt oneshot FIRE SH FB REF INT INTB SPK VREF PB NB VDD VSS")
c("--- memory node AN (low while a sequence runs)")
nf("MNS1", 'AN', 'FIRE', 'AN_s', 'VSS', 8, 0.35, "set: FIRE pulls AN low through two nfets W=8 L=0.35 (about 1 uA at the slow corner) against about 150 fF on AN (the timers' switch gates)")
nf("MNS2", 'AN_s', 'CLRN', 'VSS', 'VSS', 8, 0.35, "blocks the set while CLRN is low (the clear)")
pf("MPC", 'AN', 'CLRN', 'VDD', 'VDD', 2, 0.5, "clear: W=2 L=0.5 lifts AN in a few ns")
pf("MPH", 'AN', 'PB', 'VDD', 'VDD', 4, 2, "one PB unit: the DC path that holds AN high while idle (10 nA only while AN is low); far above the set nfets' leakage at ff 70 C")
nf("MNK", 'AN', 'A', 'AN_k', 'VSS', 0.42, 0.35, "low keeper: holds AN low once FIRE has fallen, with four NB units (about 40 nA, beats the 10 nA of MPH)")
nf("MNKB", 'AN_k', 'NB', 'VSS', 'VSS', 4, 0.5, "keeper's current limit: four NB units (W=4 L=0.5)")
inv("A", 'AN', 'A', wp=1, lp=0.5, wn=1, ln=0.35, why="A = NOT AN")
timer("T1", 'A', 'AN', why="phi1 length", **P['t1'])
timer("T2", 'A', 'AN', why="end of phi2 (FB, REF): it starts with T1, so phi1 + phi2 is one ramp and no gate delay of T1's trip enters it", **P['t2'])
chain("TE", 'T2_EB', 'CLR', P['refint'] - 1, why="INT rises after REF's booster has opened S_ref")
inv("CLRN", 'CLR', 'CLRN', wp=2, lp=0.5, wn=1, ln=0.35, why="CLRN = NOT CLR, the chain's last stage: drives the clear pfet and the set's block")
c("--- outputs: one gate each from the event that ends the phase")
nor("OSH", 'AN', 'T1_E', 'SH', wp=4, wn=1, wnb=2, why="SH = NOT (AN OR T1_E): series pfets W=4 L=0.5 (about 0.8 uA at the slow corner) charge a booster input (about 45 fF) in about 15 ns; the nfet on T1_E W=2, weaker than INT's pull-down, so S_int opens before S_sh")
nor("OFB", 'AN', 'T2_E', 'FB', wp=4, wn=1, wnb=4, why="FB = NOT (AN OR T2_E), as SH")
nor("ORF", 'AN', 'T2_EB', 'REF', wp=4, wn=1, wnb=4, why="REF = NOT (AN OR T2_EB): S_ref closes in phi1 with S_sh, so IN, CO and OUT are written to VREF through switches (docs/design-notes.md)")
c("INT = NOT (A AND T1_E AND CLRN): falls as T1 trips, before SH (series nfets W=12 against SH's single W=2: INT drives S_int's nfet gates (W=24, about 80 fF) and INTB's inverter);")
c("rises with CLRN's fall, without waiting for AN's large swing; pfets W=2 L=0.5 for S_int's gates")
pf("MPOITA", 'INT', 'A', 'VDD', 'VDD', 2, 0.5)
pf("MPOITB", 'INT', 'T1_E', 'VDD', 'VDD', 2, 0.5)
pf("MPOITC", 'INT', 'CLRN', 'VDD', 'VDD', 2, 0.5)
nf("MNOITA", 'INT', 'T1_E', 'OIT_m1', 'VSS', 12, 0.35)
nf("MNOITB", 'OIT_m1', 'A', 'OIT_m2', 'VSS', 12, 0.35)
nf("MNOITC", 'OIT_m2', 'CLRN', 'VSS', 'VSS', 12, 0.35)
inv("OIB", 'INT', 'INTB', wp=6, lp=0.5, wn=4, ln=0.35, why="INTB = NOT INT; drives S_int's pfet gates (W=48, about 140 fF)")
inv("OSP", 'AN', 'SPK', wp=1, lp=0.5, wn=1, ln=0.35, why="SPK = A: one pulse a spike, to the spike buffer")
c("wire loads (0.1 fF/um): AN 40 um across the block; outputs 30 um each to the boosters / switch / buffer")
L.append("Cw_an AN VSS 4f")
for o in ['SH', 'FB', 'REF', 'INT', 'INTB', 'SPK']:
    L.append(f"Cw_{o.lower()} {o} VSS 3f")
L.append(".ends oneshot")
with open(OUT, 'w') as f:
    f.write('\n'.join(L) + '\n')
