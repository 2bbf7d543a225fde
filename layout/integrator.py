# ---------------------------------------------------------------------------------------------
# integrator.py: GDS of the drawn integrator core
# ---------------------------------------------------------------------------------------------
"""The drawn integrator core (ota + intnet, cells/integrator.spice) in klayout.db.

Run: $PYTHON_EXE layout/integrator.py [out.gds [out.png]]  (or `make layout`).
Devices are drawn as plain shapes on the kit's layers (the kit's KLayout PCells do not load here).
Floor plan, top to bottom: the tails (PB sources) in a VDD n-well; the OTA's pfet halves, in each
column MP2 (source side) in its BP2 n-well beside MP1 (drain side) in its BP1 n-well for the input
pair (fed wells, A), both in one VDD n-well for the load pair (B); a channel of horizontal met2
tracks; the input pair's nfets, in each column MN1 in a BN1A p-well beside MN2a, MN2b in a BN2A
p-well, over a deep n-well with its VDD ring, the load pair's nfets in the substrate beside them;
the NB sink; S_int's transmission gate. Every cinv device is two fingers (pfets 32 um, nfets 40 um,
poly vertical). The eight cinv halves stand in columns D I1a I4a I4b I1b D | D I2a I3a I3b I2b D
(ABBA for each pair), D being a dummy column: the same wells and taps, and one finger at each
device's place with every terminal on its well (the OTA's XDM*). The wells' current feeds (XFN*,
XFP*) sit beside their taps at the array's left end. Cf (2x2 MIM) sits above the channel on the
right, the switch row (with its edge dummies XDM1, XDM2) below it.
Wires: met1 inside devices, met2 horizontal (tracks, channel), met3 vertical (column lines);
PB (met4) and NB (met3) come down spines at the left edge; PB reaches the load pair's tail in met4.
"""
import sys
import klayout.db as db

LY = dict(nwell=(64, 20), dnwell=(64, 18), diff=(65, 20), tap=(65, 44), poly=(66, 20), licon=(66,
44),
          li=(67, 20), mcon=(67, 44), m1=(68, 20), via=(68, 44), m2=(69, 20), via2=(69, 44), m3=(70,
20),
          via3=(70, 44), m4=(71, 20), capm=(89, 44), nsdm=(93, 44), psdm=(94, 20), npc=(95, 20),
          lvtn=(125, 44))
LABEL = dict(m1=(68, 5), m2=(69, 5), m3=(70, 5), m4=(71, 5))
lay = db.Layout()
lay.dbu = 0.001
top = lay.create_cell("integrator")
T = [False, 0.0, 0.0]  # current frame: swap x and y (a device turned on its side), offset


def g(v):
    return int(round(v * 200)) * 5  # um to dbu on the 5 nm grid


def box(layer, x1, y1, x2, y2):
    if T[0]:
        x1, y1, x2, y2 = y1, x1, y2, x2
    x1, x2 = sorted((x1 + T[1], x2 + T[1]))
    y1, y2 = sorted((y1 + T[2], y2 + T[2]))
    top.shapes(lay.layer(*LY[layer])).insert(db.Box(g(x1), g(y1), g(x2), g(y2)))
    return x1, y1, x2, y2


def label(layer, text, x, y):
    top.shapes(lay.layer(*LABEL[layer])).insert(db.Text(text, g(x), g(y)))


def v1(x, y):  # via1 with its met1 and met2 pads
    box("via", x - .075, y - .075, x + .075, y + .075)
    box("m1", x - .13, y - .17, x + .13, y + .17)
    box("m2", x - .13, y - .17, x + .13, y + .17)


def v2(x, y):  # via2 with its met2 and met3 pads
    box("via2", x - .1, y - .1, x + .1, y + .1)
    box("m2", x - .185, y - .185, x + .185, y + .185)
    box("m3", x - .2, y - .2, x + .2, y + .2)


def v3(x, y):  # via3 with its met3 and met4 pads
    box("via3", x - .1, y - .1, x + .1, y + .1)
    box("m3", x - .19, y - .19, x + .19, y + .19)
    box("m4", x - .2, y - .2, x + .2, y + .2)


def v12(x, y):  # met1 up to met3
    v1(x, y)
    v2(x, y)


def row(n, pitch, length, first):  # lower edges of up to n cuts of 0.17 um centred in length
    n = max(1, min(n, int((length - 0.17) // pitch) + 1))
    span = (n - 1) * pitch + 0.17
    return [first + (length - span) / 2 + k * pitch for k in range(n)]


def mos(x0, y0, w, l, nf, p, lvt=False, inner="D", side=False, to=None, via=True):
    """A transistor of nf fingers of width w, length l: poly vertical, source/drain strips alternate
    (S first). Gates joined by a poly bar below, contacted to a met1 bar; strips of the inner net
    end on a met2 bus at w+0.55, the others on one at w+1.25 (met1 up, via1). side=True turns it
    on its side (x and y swapped): buses on the right, gate bar on the left. to = {"S": y, "D": y}
    takes each net's strips up to a met2 track at that height instead of the buses (via=False: in
    met1 only, without the via). Returns the global boxes of the two buses, the gate bar and the
    diffusion."""
    sd, old = 0.29, T[:]
    pitch, T[:] = l + sd, [side, x0, y0]
    X = nf * pitch + sd
    box("diff", 0, 0, X, w)
    box("psdm" if p else "nsdm", -.13, -.13, X + .13, w + .13)
    if lvt:
        box("lvtn", -.2, -.2, X + .2, w + .2)
    for i in range(nf):
        box("poly", sd + i * pitch, -.66, sd + i * pitch + l, w + .13)
    gx1, gx2 = sd, sd + (nf - 1) * pitch + l
    if gx2 - gx1 < .45:
        c = (gx1 + gx2) / 2
        gx1, gx2 = c - .225, c + .225
    box("poly", gx1, -.66, gx2, -.30)
    cuts = row(999, .36, gx2 - gx1 - .1, gx1 + .05)
    for c in cuts:
        box("licon", c, -.565, c + .17, -.395)
        box("mcon", c, -.565, c + .17, -.395)
    box("npc", cuts[0] - .1, -.67, cuts[-1] + .27, -.29)
    box("li", cuts[0] - .09, -.565, cuts[-1] + .26, -.395)
    gate = box("m1", cuts[0] - .06, -.625, cuts[-1] + .23, -.335)
    ends = {}
    for j in range(nf + 1):
        xc, net = j * pitch + sd / 2, "SD"[j % 2]
        ys = row(int((w - .12 + .17) // .34) + 1, .34, w - .12, .06)
        for y in ys:
            box("licon", xc - .085, y, xc + .085, y + .17)
        lo, hi = ys[0] - .09, ys[-1] + .17 + .09
        box("li", xc - .085, lo, xc + .085, hi)
        for y in row(99, .36, hi - lo, lo):
            box("mcon", xc - .085, y, xc + .085, y + .17)
        yb = to[net] - y0 if to else w + (.55 if net == inner else 1.25)
        box("m1", xc - .13, min(lo - .06, yb - .2), xc + .13, max(hi + .06, yb + .2))
        if via:
            box("via", xc - .075, yb - .075, xc + .075, yb + .075)
        ends.setdefault(net, []).append(xc)
    buses = {}
    for net, xs in ends.items() if not to else ():
        yb = w + (.55 if net == inner else 1.25)
        buses[net] = box("m2", xs[0] - .2, yb - .2, xs[-1] + .2, yb + .2)
    diff = box("diff", 0, 0, X, w)
    T[:] = old
    return dict(S=buses.get("S"), D=buses.get("D"), G=gate, diff=diff, X=X, xs=ends)


def tap(x1, y1, x2, y2, n, side=False):
    """A tap strip (n: n+ tap in an n-well, else p+ tap) with licons, li, mcons and a met1 strip.
    side=True draws a vertical strip from (x1, y1) to (x2, y2). Returns the met1 strip."""
    old = T[:]
    T[:] = [side, 0, 0]
    if side:
        x1, y1, x2, y2 = y1, x1, y2, x2
    box("tap", x1, y1, x2, y2)
    box("nsdm" if n else "psdm", x1 - .13, y1 - .13, x2 + .13, y2 + .13)
    yc = (y1 + y2) / 2
    cuts = row(9999, .36, x2 - x1 - .24, x1 + .12)
    for c in cuts:
        box("licon", c, yc - .085, c + .17, yc + .085)
        box("mcon", c, yc - .085, c + .17, yc + .085)
    box("li", cuts[0] - .09, yc - .085, cuts[-1] + .26, yc + .085)
    strip = box("m1", cuts[0] - .06, yc - .145, cuts[-1] + .23, yc + .145)
    T[:] = old
    return strip


def hbar(layer, x1, x2, y, h=.4):  # a horizontal wire centred on y
    return box(layer, min(x1, x2), y - h / 2, max(x1, x2), y + h / 2)


def vbar(layer, x, y1, y2, h=.4):  # a vertical wire centred on x
    return box(layer, x - h / 2, min(y1, y2), x + h / 2, max(y1, y2))


def tap_rows(ta, ya, tb, yb, n):  # two rows of well taps in the input pair's slots, each joined in met2
    for x in SA:
        for t, y in ((ta, ya), (tb, yb)):
            tap(x + t[0], y - .225, x + t[1], y + .225, n)
            v1(x + sum(t) / 2, y)
    for t, y in ((ta, ya), (tb, yb)):
        hbar("m2", SA[0] + sum(t) / 2, SA[-1] + sum(t) / 2, y)


def vtap(x, k, y0, h, n, yr):  # the tap strip along device k's fingers in the column at x, to its row
    tap(x + VT[k][0], y0, x + VT[k][1], y0 + h, n, side=True)
    vbar("m1", x + sum(VT[k]) / 2, y0 + (h if yr > y0 else 0), yr, .26)


def cx(b):
    return (b[0] + b[2]) / 2


def cy(b):
    return (b[1] + b[3]) / 2


# ---- OTA: eight cinv halves in columns -----------------------------------------------------------
# Every cinv device is drawn as two fingers (MP1a and MP1b as one diffusion of four), poly vertical:
# pfet fingers 32 um (the kit's widest pfet_01v8 bin, as the schematic's W=64), nfet fingers 40 um.
# In each column the two stack devices of a side stand next to each other in their own wells:
# pfets [MP2 in BP2 | MP1 in BP1], nfets [MN1 in BN1A | MN2a MN2b in BN2A] (input pair); the
# load pair draws the same devices in one VDD n-well and in the substrate. Each pair's four columns
# stand between two dummy columns (slots SA[0], SA[5], SB[0], SB[5]): see "edge dummies" below.
P, GAP = 10.0, 6.0                       # column pitch; room for the deep n-well's ring between pairs
ORDER = ["I1a", "I4a", "I4b", "I1b", "I2a", "I3a", "I3b", "I2b"]
A_NET = dict(I1="VREF", I4="IN", I2="X", I3="X")    # each inverter's input
Y_NET = dict(I1="X", I4="OUT", I2="X", I3="OUT")    # and output
SA = [c * P for c in range(6)]                      # input pair's slots: dummy, I1a .. I1b, dummy
SB = [SA[-1] + P + GAP + c * P for c in range(6)]   # load pair's slots: dummy, I2a .. I2b, dummy
XC = SA[1:5] + SB[1:5]                  # the eight columns in ORDER
XE = SB[-1] + P                         # right end of the array
XBL = SB[0] - 1.2                       # the load pair's pfet n-well starts here
WP, WN = 32.0, 40.0                     # finger widths: pfets (W=64, 2 fingers), nfets (W=80, 2 fingers)
# column offsets (x from the column's left edge): devices, wells, met3 lines
OX = dict(MP2=.6, MP1=4.4, MN1=1.45, MN2a=4.66, MN2b=6.66)
LN = dict(Y=3.0, A=3.8, SN=8.9)         # met3 lines: output, input (gates), nfet source rail
NW2, NW1 = (.3, 2.8), (4.1, 7.5)        # BP2 and BP1 n-wells of the input pair's columns
NS1, NS2 = (3.42, 4.26), (9.33, 10.35)  # n-well strips between the p-wells BN1A | BN2A | next BN1A
TP2, TP1 = (.5, 2.6), (4.4, 7.3)        # n-taps: BP2 (top row), BP1 (bottom row)
TN1, TN2 = (.65, 3.1), (4.6, 9.03)      # p-taps: BN1A (top row), BN2A (bottom row)
# taps along the fingers (latch-up: no diffusion 15 um or more from a tap): x ranges in the column
VT = dict(MP2=(2.15, 2.57), MP1=(6.83, 7.25), MN1=(.65, 1.07), MN2=(8.61, 9.03))

# y from the top down: VDD rail, tails, pfet n-wells (BP2 taps, met2 tracks, MP2 | MP1, BP1 taps),
# channel, deep n-well (BN1A taps, tracks, MN1 | MN2a MN2b, BN2A taps), SNA, sink, VSS
Y_VDD = 0.0
Y_TAIL = Y_VDD - 1.0 - 0.7 - 9.45       # tails' diffusion bottom (4 fingers of L=2 on their side)
NW_VDD = (Y_TAIL - .5, Y_VDD - .3)
NW_PB_TOP = NW_VDD[0] - 1.6
Y_PBTAP = NW_PB_TOP - .6                # BP2 taps' centre
TP = [Y_PBTAP - .8 - .7 * k for k in range(3)]   # pfet tracks: SP (pair-wide), Y, PM
Y_MP = TP[2] - .55 - WP                 # pfets' diffusion bottom
Y_BP1TAP = Y_MP - 1.3
NW_PF = (Y_BP1TAP - .45, NW_PB_TOP)     # the pfet n-wells' extent
NW_BP1 = NW_PF
TRACKS = ["VREF", "IN", "X", "OUT", "CO", "MSH", "MFB", "MRF"]
Y_TR = {n: NW_PF[0] - .8 - 1.0 * i for i, n in enumerate(TRACKS)}  # 0.34 um wide, 0.66 apart
# deep n-well of the input pair: ring (VDD), p-wells BN1A (MN1) and BN2A (MN2a, MN2b) in each
# column, split by n-well strips from the ring's top to its bottom
DNW_TOP = NW_PF[0] - 8.6
Y_BN1TAP = DNW_TOP - 1.5 - .7
TN = [Y_BN1TAP - .8 - .7 * k for k in range(3)]  # nfet tracks: Y and SN, NM, NM2
Y_MN = TN[2] - .55 - WN                 # nfets' diffusion bottom
Y_NBTAP = Y_MN - 1.3                    # BN2A taps
DNW_BOT = Y_NBTAP - .6 - 1.5
DNW_X = (SA[0] - 7.0, SA[-1] + P + 1.8)
Y_SNA = DNW_BOT - 1.5                   # SNA track under the deep n-well
Y_SINK = Y_SNA - 1.5 - 9.45             # the NB sink (XMKA) on its side
Y_VSSTAP = Y_SINK - 1.2
Y_VSS = Y_VSSTAP - 1.0                  # VSS rail

XL = DNW_X[0] - 3.0                     # left edge: VDD line
X_VDDL = XL + 1.0
X_NB, X_PB = XL - 1.0, XL - 2.0        # bias spines: NB (met3), PB (met4), stubs in met3/met4
X_VSSL = XL - .2                        # VSS line (met2) of the pfet wells' feeds


def v123(x, y):  # met1 up to met4
    v12(x, y)
    v3(x, y)
    box("m3", x - .25, y - .25, x + .25, y + .25)


def feeder(x0, ytie, top_tie, p, bias, tie_x, rail_x):
    """A well feed (XFN*/XFP*: W=0.84 L=4 LVT on its side, left of the array): the strip at ytie
    goes in met1 to the well tap starting at tie_x, the other to a tap of the rail beside it (p:
    n-tap, VDD well; else p-tap, substrate) and on to the rail's line at rail_x; gate up to the
    bias spine."""
    y0 = ytie - (4.435 if top_tie else .145)
    m = mos(x0, y0, .84, 4, 1, p, lvt=True, inner="S", side=True)
    ry = y0 + (.145 if top_tie else 4.435)
    ty = (y0, y0 + 2.0) if top_tie else (y0 + 2.58, y0 + 4.58)
    tap(x0 + 2.6, ty[0], x0 + 3.05, ty[1], p, side=True)
    hbar("m1", x0 + 1.3, x0 + 2.9, ry, .26)
    v12(x0 + 2.83, ry)                                  # the rail in met3 to its met2 line
    hbar("m3", rail_x, x0 + 2.83, ry)
    v2(rail_x, ry)
    hbar("m1", x0 + 1.3, tie_x, ytie, .26)
    gx, gy = cx(m["G"]), cy(m["G"])
    if bias == "PB":
        v123(gx, gy)
        hbar("m4", X_PB - .2, gx, gy)
        vbar("m4", X_PB, gy, Y_PBS)
    else:
        v12(gx, gy)
        hbar("m3", X_NB - .2, gx, gy)
    return gy


# ---- VDD n-well with the tails -------------------------------------------------------------------
# XMSA: input pair source, 4 x 36 = 144; XMSB: load pair source, 24
box("nwell", XL + 2.0, NW_VDD[0], XE + .5, NW_VDD[1])
tap(XL + 2.5, Y_VDD - 1.0, XE, Y_VDD - .55, True)
for x in row(400, 1.0, XE - XL - 3.0, XL + 2.6):
    v1(x + .085, Y_VDD - .775)
hbar("m2", X_VDDL - .4, XE + 30, Y_VDD - .775, .6)
tails = {}
for name, x0, w, nf in (("XMSA", SA[0] + 2.5, 36, 4), ("XMSB", XC[4] + 2.5, 24, 1)):
    t = mos(x0, Y_TAIL, w, 2, nf, True, lvt=True, inner="D", side=True)
    tails[name] = t
    vbar("m2", cx(t["S"]), t["S"][1], Y_VDD - .775)            # source up to the VDD rail
    v123(cx(t["G"]), cy(t["G"]))                               # gate to the PB spine in met4
    hbar("m4", X_PB - .2, cx(t["G"]), cy(t["G"]))
Y_PBS = cy(tails["XMSA"]["G"])
label("m4", "PB", X_PB, Y_PBS)

# ---- pfet n-wells --------------------------------------------------------------------------------
# input pair (columns 0-3) BP2A around each MP2 and BP1A around each MP1, fed wells; load pair
# (columns 4-7) one n-well on VDD. Taps: BP2 in the top row, BP1 in the bottom row;
# each row's tap pieces joined by a met2 line
box("nwell", XBL, NW_PF[0], XE + .5, NW_PF[1])
tap(XBL + .3, Y_PBTAP - .225, XE, Y_PBTAP + .225, True)
tap(XBL + .3, Y_BP1TAP - .225, XE, Y_BP1TAP + .225, True)
for x in SA:
    box("nwell", x + NW2[0], NW_PF[0], x + NW2[1], NW_PF[1])
    box("nwell", x + NW1[0], NW_PF[0], x + NW1[1], NW_PF[1])
tap_rows(TP2, Y_PBTAP, TP1, Y_BP1TAP, True)                             # BP2A, BP1A
X_TD = {}
for name, t in tails.items():  # the tails' drains come down in met3 to the SP tracks (SPA, SPB)
    X_TD[name] = cx(t["D"])
    v2(cx(t["D"]), t["D"][1] + .3)
    vbar("m3", cx(t["D"]), t["D"][1] + .3, TP[0])
    v2(cx(t["D"]), TP[0])

col = {}
for c, inst in enumerate(ORDER):
    x = XC[c]
    gx = lambda v: x + v  # noqa: E731
    mp2 = mos(gx(OX["MP2"]), Y_MP, WP, .15, 2, True, to={"S": TP[0], "D": TP[2]})   # S=SP, D=PM
    mp1 = mos(gx(OX["MP1"]), Y_MP, WP, .15, 4, True, to={"S": TP[2], "D": TP[1]})   # S=PM, D=Y
    xs2 = {n: [gx(OX["MP2"]) + v for v in xs] for n, xs in mp2["xs"].items()}
    xs1 = {n: [gx(OX["MP1"]) + v for v in xs] for n, xs in mp1["xs"].items()}
    hbar("m2", xs2["D"][0] - .2, xs1["S"][-1] + .2, TP[2])                   # PM
    hbar("m2", gx(LN["Y"]) - .2, xs1["D"][-1] + .2, TP[1])                   # Y
    v2(gx(LN["Y"]), TP[1])
    hbar("m1", cx(mp2["G"]), cx(mp1["G"]), cy(mp2["G"]), .29)               # gates to the A line
    v12(gx(LN["A"]), cy(mp2["G"]))
    for k, yr in (("MP2", Y_PBTAP), ("MP1", Y_BP1TAP)):   # n-taps along the fingers, to their row
        vtap(x, k, Y_MP, WP, True, yr)
    col[c] = dict(sp=xs2["S"], gy=cy(mp2["G"]))
# the SP tracks run across each pair: SPA (columns 0-3, to XMSA's drain), SPB (columns 4-7)
hbar("m2", col[0]["sp"][0] - .2, max(col[3]["sp"][-1], X_TD["XMSA"]) + .2, TP[0])
hbar("m2", col[4]["sp"][0] - .2, max(col[7]["sp"][-1], X_TD["XMSB"]) + .2, TP[0])
# well feeds of the input pair's pfet wells (XFP*: nfet LVT on NB, in the substrate beside the
# BP2A, BP1A taps); the load pair's pfets sit in VDD: their well's taps go up to the VDD rail
Y_NBS = feeder(XL + 6.0, Y_PBTAP, True, False, "NB", SA[0] + sum(TP2) / 2, X_VSSL)   # top of the NB spine
feeder(XL + 6.0, Y_BP1TAP, False, False, "NB", SA[0] + sum(TP1) / 2, X_VSSL)
for y in (Y_PBTAP, Y_BP1TAP):
    hbar("m1", XE - .5, XE + 1.0, y, .29)
    v12(XE + 1.0, y)
vbar("m3", XE + 1.0, Y_BP1TAP, Y_VDD - .775)
v2(XE + 1.0, Y_VDD - .775)

# ---- channel: horizontal met2 tracks -------------------------------------------------------------
# VREF IN X OUT through the OTA; CO MSH MFB MRF on the right
X_SW = XE + 16.0                        # start of the switch region
X_I1 = XC[4] + 57.5 + 2.7 + 24.0          # S_int's nfet (its diffusion's right end): CO and OUT reach its lines
TR_X = dict(VREF=(XC[0] + .5, X_SW + 16.0), IN=(XC[1] + .5, X_SW + 8.0), X=(XC[0] + 2.2, XC[7] + P),
            OUT=(XC[1] + 2.2, max(X_SW + 10.0, X_I1 + 1.8)),
            CO=(XC[6] + 14.0, max(X_SW + 12.0, X_I1 + 1.2)), MSH=(X_SW - 4.5, X_SW + 6.0),
            MFB=(X_SW - 4.5, X_SW + 10.0), MRF=(X_SW + 10.0, X_SW + 14.0))   # each as far as its users
for n in TRACKS:
    hbar("m2", TR_X[n][0], TR_X[n][1], Y_TR[n], .34)
    label("m2", n, TR_X[n][1] - .5, Y_TR[n]) if n in ("VREF", "IN", "OUT", "CO") else None

# ---- deep n-well of the input pair, its VDD ring and the p-wells ---------------------------------
# BN1A | BN2A in each column
box("dnwell", DNW_X[0], DNW_BOT, DNW_X[1], DNW_TOP)
box("nwell", DNW_X[0] - .5, DNW_TOP - 1.5, DNW_X[1] + .5, DNW_TOP + .5)
box("nwell", DNW_X[0] - .5, DNW_BOT - .5, DNW_X[1] + .5, DNW_BOT + 1.5)
box("nwell", DNW_X[0] - .5, DNW_BOT, SA[0] - .5, DNW_TOP)       # left side (holds XFN1A, XFN2A)
box("nwell", DNW_X[1] - 1.5, DNW_BOT, DNW_X[1] + .5, DNW_TOP)    # right side
for x in SA:                                                     # strips between the p-wells
    for s in ((NS1, NS2) if x < SA[-1] else (NS1,)):
        box("nwell", x + s[0], DNW_BOT + 1.0, x + s[1], DNW_TOP - 1.0)
rt = tap(DNW_X[0] + .6, DNW_TOP - .725, DNW_X[1] - .6, DNW_TOP - .275, True)
rb = tap(DNW_X[0] + .6, DNW_BOT + .275, DNW_X[1] - .6, DNW_BOT + .725, True)
for y in (cy(rt), cy(rb)):
    hbar("m1", X_VDDL, DNW_X[0] + 1.0, y, .26)
    v1(X_VDDL, y)
vbar("m2", X_VDDL, Y_VDD - .775, DNW_BOT, .6)                      # VDD line on the left
label("m2", "VDD", X_VDDL, Y_VDD - .775)
tap_rows(TN1, Y_BN1TAP, TN2, Y_NBTAP, False)     # p-taps: BN1A top row, BN2A bottom row
# the p-wells' feeds (XFN1A, XFN2A: pfet LVT on PB from VDD) in the ring's left side
feeder(DNW_X[0] + 3.0, Y_BN1TAP, True, True, "PB", SA[0] + sum(TN1) / 2, X_VDDL)
feeder(DNW_X[0] + 3.0, Y_NBTAP, False, True, "PB", SA[0] + sum(TN2) / 2, X_VDDL)
# the load pair's substrate ties (VSS), in the same rows
lt1 = tap(SB[0] + .3, Y_BN1TAP - .225, XE + 1.5, Y_BN1TAP + .225, False)
lt2 = tap(SB[0] + .3, Y_NBTAP - .225, XE + 4.0, Y_NBTAP + .225, False)
box("m1", XE + .6, Y_NBTAP, XE + .9, Y_BN1TAP)                    # join the two

for c, inst in enumerate(ORDER):
    x, inv = XC[c], inst[:2]
    gx = lambda v: x + v  # noqa: E731
    mn1 = mos(gx(OX["MN1"]), Y_MN, WN, .35, 2, False, to={"S": TN[1], "D": TN[0]})    # S=NM, D=Y
    mn2a = mos(gx(OX["MN2a"]), Y_MN, WN, .35, 2, False, to={"S": TN[2], "D": TN[1]})  # S=NM2, D=NM
    mn2b = mos(gx(OX["MN2b"]), Y_MN, WN, .35, 2, False, to={"S": TN[0], "D": TN[2]})  # S=SN, D=NM2
    xs = {k: {n: [gx(OX[k]) + v for v in s] for n, s in m["xs"].items()}
          for k, m in (("MN1", mn1), ("MN2a", mn2a), ("MN2b", mn2b))}
    hbar("m2", xs["MN1"]["D"][0] - .2, gx(LN["Y"]) + .2, TN[0])              # Y
    v2(gx(LN["Y"]), TN[0])
    hbar("m2", xs["MN1"]["S"][0] - .2, xs["MN2a"]["D"][-1] + .2, TN[1])      # NM
    hbar("m2", xs["MN2a"]["S"][0] - .2, xs["MN2b"]["D"][-1] + .2, TN[2])     # NM2
    hbar("m2", xs["MN2b"]["S"][0] - .2, gx(LN["SN"]) + .2, TN[0])            # SN
    v2(gx(LN["SN"]), TN[0])
    box("nsdm", gx(OX["MN2a"]), Y_MN - .13, gx(OX["MN2b"]) + .1, Y_MN + WN + .13)   # one implant
    for k, yr in (("MN1", Y_BN1TAP), ("MN2", Y_NBTAP)):   # p-taps along the fingers, to their row
        vtap(x, k, Y_MN, WN, False, yr)
    hbar("m1", cx(mn1["G"]), cx(mn2b["G"]), cy(mn1["G"]), .29)              # gates to the A line
    v12(gx(LN["A"]), cy(mn1["G"]))
    vbar("m3", gx(LN["A"]), col[c]["gy"], cy(mn1["G"]))                     # A: pfet to nfet gates
    vbar("m3", gx(LN["Y"]), TP[1], TN[0])                                   # Y: MP1 to MN1 drains
    v2(gx(LN["A"]), Y_TR[A_NET[inv]])
    v2(gx(LN["Y"]), Y_TR[Y_NET[inv]])
    # SN: input pair to the SNA track under the deep n-well, load pair to the VSS rail
    vbar("m3", gx(LN["SN"]), TN[0], Y_SNA if c < 4 else Y_VSS)
    v2(gx(LN["SN"]), Y_SNA if c < 4 else Y_VSS)

# ---- edge dummies: a dummy column at each end of each pair's array --------------------------------
# The same wells, taps and pitch as a real column, so that the outer columns (I1a, I1b, I2a, I2b)
# see the same neighbours as the inner ones; at each device's place one finger of its W and L, on
# the side facing the array, its gate, drain and source joined in met1 under the diffusion and taken
# to the well's tap (cells/ota.spice, XDM*: every terminal on the well, off and with no junction
# bias). Input pair: in BP2A, BP1A, BN1A, BN2A; load pair: in its VDD n-well and in the substrate.
def span(start, nf, l):  # the x range of a device of nf fingers starting at start
    return start, start + nf * (l + .29) + .29


SPAN = dict(MP2=span(OX["MP2"], 2, .15), MP1=span(OX["MP1"], 4, .15), MN1=span(OX["MN1"], 2, .35),
            MN2=(OX["MN2a"], span(OX["MN2b"], 2, .35)[1]))
ROW = dict(MP2=Y_PBTAP, MP1=Y_BP1TAP, MN1=Y_BN1TAP, MN2=Y_NBTAP)


def dummy(x, k, faces_right):
    p = k[1] == "P"
    y0, w, l = (Y_MP, WP, .15) if p else (Y_MN, WN, .35)
    vtap(x, k, y0, w, p, ROW[k])
    fw = span(0, 1, l)[1]                                    # one finger's width
    x0 = x + (SPAN[k][1] - fw if faces_right else SPAN[k][0])
    m = mos(x0, y0, w, l, 1, p, to={"S": y0 - .5, "D": y0 - .5}, via=False)   # strips down to the gate
    tx, yg = x + sum(VT[k]) / 2, cy(m["G"])
    hbar("m1", min(x0, tx), max(x0 + fw, tx), yg, .29)                          # gate, strips, tap
    if ROW[k] > y0:                                          # this tap's met1 goes up: bring it down
        vbar("m1", tx, yg - .145, y0 + .5, .26)


for x, faces_right in ((SA[0], True), (SA[-1], False), (SB[0], True), (SB[-1], False)):
    for k in ("MP2", "MP1", "MN1", "MN2"):
        dummy(x, k, faces_right)

# ---- NB sink -------------------------------------------------------------------------------------
# XMKA, 4 x 36 = 144, under the deep n-well, on its side
mk = mos(SA[0] + 2.8, Y_SINK, 36, 2, 4, False, lvt=True, inner="D", side=True)
hbar("m2", SA[0], max(XC[3] + P, cx(mk["D"]) + .2), Y_SNA)          # SNA
vbar("m2", cx(mk["D"]), mk["D"][3], Y_SNA)                          # drain to SNA
vbar("m2", cx(mk["S"]), mk["S"][1], Y_VSS)                          # source to VSS
v12(cx(mk["G"]), cy(mk["G"]))
hbar("m3", X_NB - .2, cx(mk["G"]), cy(mk["G"]))                     # gate to the NB spine
vbar("m3", X_NB, Y_NBS, cy(mk["G"]))
label("m3", "NB", X_NB, cy(mk["G"]))
vt = tap(XL + 2.5, Y_VSSTAP - .225, X_SW + 26.0, Y_VSSTAP + .225, False)
hbar("m2", X_VSSL - .3, X_SW + 26.0, Y_VSS, .6)
vbar("m2", X_VSSL, Y_VSS, Y_PBTAP - 4.09)                            # VSS line of the pfet wells' feeds
for x in row(400, 1.0, X_SW + 26.0 - XL - 3.0, XL + 2.6):
    box("m1", x - .13, Y_VSS, x + .13, Y_VSSTAP)
    v1(x, Y_VSS)
label("m2", "VSS", XL + 3.0, Y_VSS)
# ---- intnet: Cf, switches, S_int -----------------------------------------------------------------
X_VDDR = X_SW - 6.5                     # VDD line (met3) down the right side of the OTA
v2(X_VDDR, Y_VDD - .775)

# ---- Cf: four cap_mim_m3_1 units -----------------------------------------------------------------
# 9.62 um in 2x2, bottom plates (met3) on CO, tops (met4) on IN
U, UP = 9.62, 10.82
X_CAP, Y_CAP = X_SW, Y_TR["VREF"] + 2.0
box("m3", X_CAP - .3, Y_CAP - .3, X_CAP + UP + U + .3, Y_CAP + UP + U + .3)
vbar("m3", X_CAP + 5.0, Y_CAP, Y_TR["CO"])                       # bottom plate down to CO
v2(X_CAP + 5.0, Y_TR["CO"])
for i in range(2):
    for j in range(2):
        x, y = X_CAP + i * UP, Y_CAP + j * UP
        box("capm", x, y, x + U, y + U)
        # met4 only over a 3.4 um square of via3 in the middle: the capm plate spreads the charge,
        # and met4 over the whole unit adds a met4-met3 overlap to Cf in the extraction
        box("m4", x + U / 2 - 1.7, y + U / 2 - 1.7, x + U / 2 + 1.7, y + U / 2 + 1.7)
        for a in row(99, .8, 3.2, x + U / 2 - 1.6):
            for b in row(99, .8, 3.2, y + U / 2 - 1.6):
                box("via3", a - .015, b - .015, a + .185, b + .185)
    hbar("m4", X_CAP - 2.2, X_CAP + UP + U / 2, Y_CAP + i * UP + U / 2, .6)
vbar("m4", X_CAP + U / 2, Y_CAP + U / 2, Y_CAP + UP + U / 2, .6)
v3(X_CAP - 2.0, Y_CAP + U / 2)                                     # top plates down to IN
vbar("m3", X_CAP - 2.0, Y_CAP + U / 2, Y_TR["IN"])
v2(X_CAP - 2.0, Y_TR["IN"])

# ---- switch row under the channel ----------------------------------------------------------------
# nfets in the substrate, the T-switches' pfet shunts in a VDD n-well at its left; each strip goes
# up to its net's track, each gate down to its gate track
Y_ST = Y_TR["MRF"] - 1.0                # top of the switch row's diffusion
Y_G = dict(GSH=Y_ST - 11.4, GFB=Y_ST - 12.2, GREF=Y_ST - 13.0)
Y_SWTAP = Y_ST - 14.2
SW = [("XDM1", 1, "VREF", "VREF", "VSS"), ("XSS1", 10, "IN", "MSH", "GSH"), ("XSS2", 10, "MSH", "CO", "GSH"),
      ("XSF1", .42, "IN", "MFB", "GFB"), ("XSF2", 4, "MFB", "OUT", "GFB"), ("XSR1", 8, "CO", "MRF", "GREF"),
      ("XSR2", 8, "MRF", "VREF", "GREF"), ("XDM2", 1, "VREF", "VREF", "VSS")]
LVT_SW = ("XSS1", "XSS2", "XSR1", "XSR2")  # S_sh and S_ref: nfet_01v8_lvt; S_fb and the dummies nfet_01v8
PSW = [("XSST", X_SW - 3.9, "MSH", "VREF", "GSH"), ("XSFT", X_SW - 2.6, "MFB", "VREF", "GFB")]
for n, yy in Y_G.items():
    hbar("m2", X_SW - 4.5, X_SW + 16.5, yy)
    label("m2", n, X_SW + 16.0, yy)
sw_tap = tap(X_SW + .5, Y_SWTAP - .225, X_SW + 16.5, Y_SWTAP + .225, False)
vbar("m2", X_SW + 8.0, Y_SWTAP, Y_VSS, .6)                         # substrate tie to the VSS rail
v1(X_SW + 8.0, Y_SWTAP)


def switch(x0, w, d, s_, gnet, p=False, lvt=False):
    m = mos(x0, Y_ST - w, w, .35, 1, p, lvt=p or lvt, to={"D": Y_TR[d], "S": Y_TR[s_]})
    gx, yg = cx(m["G"]), (Y_SWTAP if gnet == "VSS" else Y_G[gnet])
    vbar("m1", gx, m["G"][1], yg, .26)
    v1(gx, yg)
    return m


for k, (name, w, d, s_, gnet) in enumerate(SW):
    switch(X_SW + 1.0 + 2.0 * k, w, d, s_, gnet, lvt=name in LVT_SW)
box("nwell", X_SW - 5.5, Y_ST - 1.5, X_SW - .8, Y_ST + .4)
for name, x0, d, s_, gnet in PSW:
    switch(x0, 1, d, s_, gnet, p=True)
box("psdm", X_SW - 4.03, Y_ST - 1.13, X_SW - 1.54, Y_ST + .13)      # one implant over both
box("lvtn", X_SW - 4.1, Y_ST - 1.2, X_SW - 1.47, Y_ST + .2)
st = tap(X_SW - 4.9, Y_ST - 1.0, X_SW - 4.45, Y_ST, True, side=True)
hbar("m1", X_VDDR, cx(st), cy(st), .3)
v12(X_VDDR, cy(st))
hbar("m2", X_SW - 4.5, X_SW, Y_TR["VREF"], .34)                    # VREF for the pfet shunts

# ---- S_int ---------------------------------------------------------------------------------------
# pfet LVT (W=48) in an n-well on CO, nfet LVT (W=24) in a p-well on CO over a deep n-well with
# its VDD ring; both on their sides under the load pair; INT, INTB on their gate bars
Y_I2 = Y_NBTAP - 2.9
i2 = mos(XC[4] + 2.0, Y_I2, 48, .35, 1, True, lvt=True, inner="D", side=True)   # D=CO, S=OUT
box("nwell", XC[4] + 1.0, Y_I2 - .5, XC[4] + 2.0 + 50.5, Y_I2 + 2.23)
i2t = tap(XC[4] + 2.0, Y_I2 + 1.45, XC[4] + 2.0 + 48.9, Y_I2 + 1.9, True)
label("m1", "INTB", cx(i2["G"]), cy(i2["G"]))
D2 = (XC[4] + 57.5, Y_NBTAP - 9.5, XC[4] + 88.5, Y_NBTAP - 1.5)
box("dnwell", *D2)
box("nwell", D2[0] - .5, D2[3] - 1.5, D2[2] + .5, D2[3] + .5)
box("nwell", D2[0] - .5, D2[1] - .5, D2[2] + .5, D2[1] + 1.5)
box("nwell", D2[0] - .5, D2[1], D2[0] + 1.5, D2[3])
box("nwell", D2[2] - 1.5, D2[1], D2[2] + .5, D2[3])
d2t = tap(D2[0] + .6, D2[3] - .725, D2[2] - .6, D2[3] - .275, True)
hbar("m1", d2t[0], X_VDDR, cy(d2t), .29)
v12(X_VDDR, cy(d2t))
i1 = mos(D2[0] + 2.7, D2[1] + 2.2, 24, .35, 1, False, lvt=True, inner="D", side=True)  # D=CO, S=OUT
i1t = tap(D2[0] + 2.7, D2[1] + 3.63, D2[0] + 2.7 + 24.9, D2[1] + 4.08, False)
label("m1", "INT", cx(i1["G"]), cy(i1["G"]))
for m, t in ((i2, i2t), (i1, i1t)):
    v2(cx(m["D"]), cy(m["D"]))
    v2(cx(m["S"]), cy(m["S"]))
    vbar("m3", cx(m["D"]), cy(m["D"]), Y_TR["CO"])
    vbar("m3", cx(m["S"]), cy(m["S"]), Y_TR["OUT"])
    v2(cx(m["D"]), Y_TR["CO"])
    v2(cx(m["S"]), Y_TR["OUT"])
    v12(cx(m["D"]), cy(t))                                          # well tie to CO
vbar("m3", X_VDDR, Y_VDD - .775, cy(d2t))

if __name__ == "__main__":
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/integrator.gds"
    lay.write(out)
    if len(sys.argv) > 2:  # a picture of the layout, in the kit's colours
        import os
        import klayout.lay as klay
        view = klay.LayoutView()
        view.load_layout(out)
        view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
        view.max_hier()
        view.zoom_fit()
        bbox = top.dbbox()
        view.save_image(sys.argv[2], 1200, int(1200 * bbox.height() / bbox.width()) + 40)
