"""Writes cells/oneshot.spice: the one-shot is flat and repetitive (timers, detectors, gates),
so its netlist is typed out by this script. Edit this file, then run `python3 cells/oneshot_gen.py`;
the reason for each size is written beside the device in the output.
"""
import os

SWW = 2
INBW = 4
P = dict(
  t1=dict(k=16, mim=None, m=2),    # phi1 timer: about 0.08 us at tt (k=8 gave 0.156 us); S_sh and S_ref settle IN, CO, OUT in about 20 ns at slow
  tg=8,          # gap: loads of the second detector on T1_C
  t2=dict(k=8, mim=(2.6,2.6), m=2),     # phi2 timer: about 0.2 us at tt (k=4 gave 0.41 us; phi1 now writes VREF, so phi2 only settles the trip)
  te1=2,         # FB -> REF: loads of the second detector on T2_C
  te2=6,         # REF -> INT (inverters)
)
L = []
OUT = os.path.join(os.path.dirname(os.path.abspath(__file__)), 'oneshot.spice')
def c(s): L.append('* ' + s)
def geo(w):
    a = round(0.29*w, 4); p = round(2*(w+0.29), 4)
    return f"ad={a} as={a} pd={p} ps={p}"
def pf(n, d, g, s, b, w, l, why=None):
    if why: c(why)
    L.append(f"X{n} {d} {g} {s} {b} sky130_fd_pr__pfet_01v8_lvt w={w} l={l} {geo(w)}")
def nf(n, d, g, s, b, w, l, why=None):
    if why: c(why)
    L.append(f"X{n} {d} {g} {s} {b} sky130_fd_pr__nfet_01v8_lvt w={w} l={l} {geo(w)}")
def inv(n, a, y, wp=0.5, lp=0.5, wn=0.42, ln=0.35, why=None):
    if why: c(why)
    pf(f"MP{n}", y, a, 'VDD', 'VDD', wp, lp)
    nf(f"MN{n}", y, a, 'VSS', 'VSS', wn, ln)
def nand(n, a, b, y, why=None):
    if why: c(why)
    pf(f"MP{n}A", y, a, 'VDD', 'VDD', 0.5, 0.5)
    pf(f"MP{n}B", y, b, 'VDD', 'VDD', 0.5, 0.5)
    nf(f"MN{n}A", y, a, f"{n}_m", 'VSS', 0.84, 0.35)
    nf(f"MN{n}B", f"{n}_m", b, 'VSS', 'VSS', 0.84, 0.35)
def timer(n, inp, out, k, mim, why, stack=1, m=1):
    c(f"--- timer {n}: {why}")
    c(f"{n}_INB = NOT {inp} (W={INBW} nfet: it turns on {k} switches within a few ns at either VDD);")
    c(f"{k} current sources charge {n}_C while {inp} is high; {n}_C held at VSS while low")
    inv(f"{n}I", inp, f"{n}_INB", wp=1, lp=0.5, wn=INBW, ln=0.35)
    pf(f"MP{n}W", f"{n}_U", f"{n}_INB", 'VDD', 'VDD', SWW*k, 0.5, f"source switch shared by the {k} sources: W={SWW*k} L=0.5. On the source side, so no node charged to VDD dumps into the timing node at the start (that made the duration depend on VDD); wide, since each mV it drops costs about 3 % of the current at slow; L=0.5 for its idle leakage")
    for i in range(k):
        if stack == 1:
            pf(f"MP{n}S{i}", f"{n}_C", 'PB', f"{n}_U", 'VDD', 4, 2, "charge source: one PB unit (W=4 L=2, 10 nA), repeated" if i == 0 else None)
        else:
            pf(f"MP{n}S{i}", f"{n}_V{i}", 'PB', f"{n}_U{i}", 'VDD', 4, 2, "charge source: two PB units in series (5 nA): the lower one holds the upper one's drain, so the current moves about 4x less with VDD than one unit's (2.3 %/0.1 V)" if i == 0 else None)
            pf(f"MP{n}T{i}", f"{n}_C", 'PB', f"{n}_V{i}", 'VDD', 4, 2)
    nf(f"MN{n}R", f"{n}_C", f"{n}_INB", 'VSS', 'VSS', 0.84, 0.35, "reset of the timing node: W=0.84 L=0.35 empties it in a few ns")
    if mim:
        c(f"timing capacitor {mim[0]} x {mim[1]} um: with the detector gate it sets the duration C*Vtrip/I")
        L.append(f"XC{n} {n}_C VSS sky130_fd_pr__cap_mim_m3_1 w={mim[0]} l={mim[1]}")
    c(f"detector: nfet W={m} L=0.5 (the NB unit's W/L) against {m} PB unit(s): trips as {n}_C reaches the nfet's")
    c(f"Vgs at 10 nA/um, a bias-derived level independent of VDD. The load draws through MP{n}X, gated by {out}:")
    c(f"as {out} starts to rise the load is cut, so {n}_DN snaps low (short latency)")
    nf(f"MN{n}D", f"{n}_DN", f"{n}_C", 'VSS', 'VSS', m, 0.5)
    pf(f"MP{n}X", f"{n}_DL", out, 'VDD', 'VDD', 1, 0.5)
    for i in range(m):
        pf(f"MP{n}L{i}", f"{n}_DN", 'PB', f"{n}_DL", 'VDD', 4, 2)
    pf(f"MP{n}U", f"{n}_DN", inp, 'VDD', 'VDD', 0.5, 0.5, f"fast restore of {n}_DN while {inp} is low (W=0.5 L=0.5)")
    inv(f"{n}O", f"{n}_DN", out, wp=3, lp=0.5, wn=1, ln=0.35, why=f"output: {out} rises as {n}_DN falls; pfet W=3 L=0.5 gives a rise of a few ns even at slow, so the next timer starts at once (a slow edge here made the start depend on VDD)")
    L.append(f"Cw_{n.lower()}_c {n}_C VSS 0.5f")

def detector2(n, cnode, inp, out, m, why, wd=1):
    c(f"--- second detector on {cnode}: {why}")
    c(f"nfet W={wd} L=0.5 against {m} PB units: trips n*Ut*ln({m}/{wd}) above the first detector (W=1 against one unit), so")
    c(f"{out} follows the first detector by that step over the ramp rate: bias-derived, independent of VDD")
    nf(f"MN{n}D", f"{n}_DN", cnode, 'VSS', 'VSS', wd, 0.5)
    pf(f"MP{n}X", f"{n}_DL", out, 'VDD', 'VDD', 1, 0.5)
    for i in range(m):
        pf(f"MP{n}L{i}", f"{n}_DN", 'PB', f"{n}_DL", 'VDD', 4, 2)
    pf(f"MP{n}U", f"{n}_DN", inp, 'VDD', 'VDD', 0.5, 0.5, f"fast restore of {n}_DN while {inp} is low")
    inv(f"{n}O", f"{n}_DN", out, wp=3, lp=0.5, wn=1, ln=0.35, why=f"output: {out} (pfet W=3 L=0.5 for a fast rise)")

def chain(n, inp, out, stages, why):
    c(f"--- delay {n}: {why}")
    c(f"{stages} LVT inverters, pfet W=0.5 L=1 / nfet W=0.42 L=1: a gate delay that scales over corners as the")
    c("boosters' own turn-off does (about 3 ns a stage at tt, 10 at slow, 1 at fast)")
    prev = inp
    for k in range(stages):
        nxt = out if k == stages-1 else f"{n}_{k}"
        pf(f"MP{n}{k}", nxt, prev, 'VDD', 'VDD', 0.5, 1)
        nf(f"MN{n}{k}", nxt, prev, 'VSS', 'VSS', 0.42, 1)
        prev = nxt

c("Generated by cells/oneshot_gen.py: edit the generator, not this file.")
c("oneshot: the reset sequence of the integrator (cells/README.md, Reset sequence), started by FIRE.")
c("A (the only memory) is set by FIRE and cleared by the end of the sequence. Two timers (T1, T2) charge")
c("a node from switched PB units; a detector (nfet, L=0.5, against PB units) trips as the node reaches that")
c("nfet's Vgs at 10 nA/um, so a duration is C*Vtrip/I: bias current, capacitance and a bias-derived level,")
c("not VDD. Second detectors on the same nodes (more load, so about 25..70 mV higher) make the short steps.")
c("VREF is not used by this cut: a VREF-referred trip needs a differential pair at 0.3 V common mode,")
c("which has no headroom at the slow corner (0.55 V); the bias-referred trip is as independent of VDD.")
c("Sequence (tt): A up: SH, FB, REF up (phi1). D1 (T1, about 0.15 us): SH, INT down (gap).")
c("D2 (second detector TG on T1's node, about 35 ns later): phi2 timer starts. D3 (T2, about 0.35 us): FB down.")
c("D4 (second detector TE1 on T2's node, about 30 ns later): REF down. D5 (TE2, six inverters): clears A;")
c("D1 falls: INT up last.")
c("Power-up: with FIRE low and D1 low, A has one DC solution (VSS) through its NB sink and the low keeper, and every timer")
c("then sits reset: no bistable element in the idle state, so an operating point lands in the integrate state.")
L.append(".subckt oneshot FIRE SH FB REF INT INTB SPK VREF PB NB VDD VSS")
c("--- memory node A: set by FIRE (series pfets MPS1, MPS2; MPS2 blocks the set while D5 clears A)")
inv("F", 'FIRE', 'FN', why="FN = NOT FIRE")
pf("MPS1", 'A_s', 'FN', 'VDD', 'VDD', 1, 1, "set: W=1 L=1, charges A (about 10 fF) in a few ns; L=1 keeps its leakage (about 2 nA at fast) under the sink's")
pf("MPS2", 'A', 'D5', 'A_s', 'VDD', 1, 0.5)
nf("MNR", 'A', 'D5', 'VSS', 'VSS', 1, 0.35, "clear: W=1 L=0.35, empties A in a few ns")
nf("MNK", 'A', 'NB', 'VSS', 'VSS', 1, 1, "sink, about 5 nA (W/L half the NB unit's): the one DC path that defines A at power-up")
nf("MNL", 'A', 'AN', 'A_l', 'VSS', 0.42, 0.35, "low keeper: while AN is high, A is held low by four NB units (MNLB). At fast and 70 C the set pfets' leakage beat the 5 nA sink alone and A rose to AN's trip every 4 us: the one-shot ran free (docs/design-notes.md). A gate-driven keeper (L=4, no bias) lost to the set at slow; this one is bias-limited, about 40 nA at every corner: 6x the leakage at fast, and well under the set path's current at slow. It draws nothing in the idle state (A at VSS)")
nf("MNLB", 'A_l', 'NB', 'VSS', 'VSS', 4, 0.5, "keeper's current limit: four NB units (W=4 L=0.5), about 40 nA")
pf("MPK1", 'A_k', 'AN', 'VDD', 'VDD', 0.5, 0.5, "keeper: holds A high against the sink once D1 is up (FIRE holds it before); off while D1 is low, so the idle state has no bistable")
pf("MPK2", 'A', 'D1N', 'A_k', 'VDD', 0.5, 0.5)
inv("A1", 'A', 'AN', why="AN = NOT A, AB = A buffered")
inv("A2", 'AN', 'AB', wp=3, lp=0.5, wn=1, ln=0.35)
timer("T1", 'AB', 'D1', why="phi1 length", **P['t1'])
detector2("TG", 'T1_C', 'AB', 'D2', P['tg'], why="gap length (about 70 mV on T1's ramp)", wd=0.5)
timer("T2", 'D2', 'D3', why="phi2 length", **P['t2'])
detector2("TE1", 'T2_C', 'D2', 'D4', P['te1'], why="REF falls after FB (about 25 mV on T2's ramp, about 35 ns)")
chain("TE2", 'D4', 'D5', P['te2'], why="REF falls before INT rises")
c("--- outputs")
inv("D1N", 'D1', 'D1N', why="D1N = NOT D1")
inv("D3N", 'D3', 'D3N', why="D3N = NOT D3")
inv("D4N", 'D4', 'D4N', why="D4N = NOT D4")
nand("GSH", 'AB', 'D1N', 'SHN', why="SH = A AND NOT D1")
inv("OSH", 'SHN', 'SH', wp=2, lp=0.5, wn=1, ln=0.35, why="SH driver: pfet W=2 L=0.5 / nfet W=1 L=0.35 for a booster input (about 45 fF) in about 10 ns at slow")
nand("GFB", 'AB', 'D3N', 'FBN', why="FB = A AND NOT D3")
inv("OFB", 'FBN', 'FB', wp=2, lp=0.5, wn=1, ln=0.35, why="FB driver, as SH's")
nand("GRF", 'AB', 'D4N', 'REFN', why="REF = A AND NOT D4: S_ref closes in phi1 with S_sh, so IN, CO and OUT are written to VREF through switches, not slewed there by the OTA (docs/design-notes.md)")
inv("ORF", 'REFN', 'REF', wp=2, lp=0.5, wn=1, ln=0.35, why="REF driver, as SH's")
inv("OIT", 'D1', 'INT', wp=1, lp=0.5, wn=0.84, ln=0.35, why="INT = NOT D1, drives S_int (about 10 fF)")
inv("OIB", 'D1N', 'INTB', wp=1, lp=0.5, wn=0.84, ln=0.35, why="INTB = D1")
inv("OSP", 'AN', 'SPK', wp=1, lp=0.5, wn=0.84, ln=0.35, why="SPK = A: one pulse a spike, to the spike buffer")
c("wire loads (0.1 fF/um): A 10 um; outputs 30 um each to the boosters / switch / buffer")
L.append("Cw_a A VSS 1f")
for o in ['SH','FB','REF','INT','INTB','SPK']:
    L.append(f"Cw_{o.lower()} {o} VSS 3f")
L.append(".ends oneshot")
with open(OUT, 'w') as f:
    f.write('\n'.join(L) + '\n')
