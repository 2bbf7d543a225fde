# Supply drift at the fast corner: decomposition and three recorded attempts

Row supply: the trimmed gain (trim at 27 C, 0.6 V) may move at most 1 % over 0.55..0.65 V at
every corner. Bench: `signoff sim signoff/soma.toml supply --corner fast` (ff, res and cap low,
70 C; the integrator core as drawn and extracted, capacitance only; every other cell schematic).
Every figure here comes from that bench, from the comparator bench, or from scratch decks of our
own on the same netlists (the bench's header.spice and cells.spice, benches/fixture.spice, a
.control block of our own, one thread a run, ngbehavior hsa); all are simulation figures of
2026-12-25 (extracted core, schematic other cells), and each names its corner.

## Baseline at fast (b3f3592, run again here)
`signoff sim signoff/soma.toml supply --corner fast`: 4.8072 / 4.7692 / 4.7249 kHz/nA at
0.55 / 0.60 / 0.65 V and 70 C, code 22, drift_pct 1.726 (the CI figure of 1da2636, reproduced).

### Decomposition: 1/f = Q/I + T0
Q and T0 from the bench's own rates (8 periods at 1 nA and 8 nA, its run folders' spike.txt);
"alone" is the gain change against 0.6 V with the other term held at its 0.6 V value.

| fast, 70 C | f(1 nA) Hz | f(8 nA) Hz | Q fC | T0 us | g kHz/nA | Q alone % | T0 alone % |
|---|---|---|---|---|---|---|---|
| 0.55 V | 5022.5 | 38673 | 197.99 | 1.109 | 4.8072 | +0.64 | +0.15 |
| 0.60 V | 4988.1 | 38372 | 199.33 | 1.144 | 4.7692 | 0 | 0 |
| 0.65 V | 4944.6 | 38019 | 201.07 | 1.168 | 4.7249 | -0.82 | -0.11 |

Q carries 1.46 of the 1.73 %: it grows by 3.08 fC (1.6 %) from 0.55 to 0.65 V, monotonic. T0
grows by 0.06 us (0.26 % of g, the same sign).

### Waveforms (own decks, fast, 70 C, code 22; last reset of each run)
Saved IN, OUT, CO, VTHR, VREF, FIRE, SH, FB, REF, INT, GSH, GFB, GREF, SPIKE; 8 nA over 110 us,
1 nA over 620 us (two and three periods after the first). Times in ns after FIRE rises through
VDD/2; levels minus VREF in mV.

| point | 1 nA 0.55 V | 1 nA 0.65 V | 8 nA 0.55 V | 8 nA 0.65 V |
|---|---|---|---|---|
| SH falls / FB falls / REF falls / INT rises | 165 / 469 / 495 / 520 | 153 / 464 / 489 / 504 | 155 / 451 / 476 / 502 | 147 / 449 / 474 / 489 |
| boosted GSH / GFB / GREF (V) | 0.916 / 1.004 / 0.949 | 1.076 / 1.184 / 1.113 | as 1 nA | as 1 nA |
| GSH at 0.75 V / 0.1 V | 207 / 222 | 191 / 195 | 197 / 211 | 184 / 188 |
| IN 10 ns before SH falls | -1.87 | -1.09 | -1.18 | -0.75 |
| IN 50 ns after SH falls (S_sh open) | -7.69 | -10.79 | -7.10 | -10.04 |
| IN 10 ns before FB falls (end of phi2) | -11.88 | -10.98 | -8.89 | -8.77 |
| IN 20 ns after FB falls (S_fb open: IN floats) | -13.74 | -13.03 | -10.60 | -10.72 |
| IN at FIRE (end of the ramp) | +3.84 | +5.09 | +8.53 | +9.30 |
| CO at FIRE / VTHR | -209.94 / -209.27 | -212.18 / -209.33 | -211.64 / -209.28 | -213.85 / -209.34 |
| CO crossing VTHR to FIRE | 831 | 3533 | 359 | 692 |
| FIRE to INT rising | 520 | 504 | 502 | 489 |

Periods of these runs: 199.10 / 202.24 us at 1 nA, 25.85 / 26.30 us at 8 nA (0.55 / 0.65 V; the
bench's 8-period rates give 199.10 / 202.24 and 25.86 / 26.30 us). CO's slope at 1 nA gives
Cf,eff 0.894 / 0.873 pF.

Reading. Once S_fb is open IN floats; the charge a spike costs is Cf times CO's swing from VREF
to its level at FIRE plus (Cf + C_IN) times IN's change from its level after S_fb's opening to
its level at FIRE (the charges S_ref and S_int put on CO afterwards do not change the charge on
IN's node). Between 0.55 and 0.65 V (1 nA):
- CO at FIRE goes 2.24 mV further down (VTHR itself -0.06 mV): the comparator. The two currents
  give its overdrive at firing as offset plus slope times delay: at 0.55 V 0.43 mV and 0.21 us,
  at 0.65 V 2.61 mV and 0.21 us. So its static offset moves 2.18 mV (the comparator bench at fast:
  row cmp_offset_vmove 1.91 mV) and its delay not at all: about +1.9 fC on Cf,eff 0.88 pF, about
  60 % of Q's move. The largest single term.
- IN at FIRE is 1.25 mV higher (the OTA's balance level over supply at fast; the core), IN's start
  0.71 mV higher: IN's start follows the OTA's trip only in part, through phi2's partial settling
  (phi2 0.3 us against tau2 about 1 us). Net 0.54 mV on about 2.2 pF: about +1.2 fC.
  IN's start is made of S_sh's opening (3.1 mV more negative at 0.65 V, GSH 0.92 against 1.08 V),
  phi2's settling towards the trip (which at 1 nA takes back all of it: -4.2 mV at 0.55 V,
  -0.2 mV at 0.65 V) and S_fb's opening (-1.86 / -2.05 mV: 0.19 mV more at 0.65 V, about 0.4 fC;
  row int_qinj_move at fast 0.69 fC in the integrator bench).
- Sum about 3.1 fC against 3.14 fC from the 1 nA periods.
- The one-shot: FIRE to INT 16 ns shorter at 0.65 V; T0's +0.06 us is not the one-shot's or the
  comparator's delay (both flat or falling); it is not taken apart further here.

Terms outside the drawn core, in order: (1) the comparator's static offset over supply at ff
70 C, +1.9 fC; (2) S_fb's opening charge, +0.4 fC (S_fb's booster); (3) S_sh's opening, which at
fast is taken back by phi2's settling and, if anything, helps (a smaller S_sh charge at 0.65 V
would leave IN's start lower there and raise Q). The OTA's balance level (about 1.2 fC net) is
in the core and is left alone here.

## Comparator at the balance, ff 70 C (own operating points, bias cell and comparator alone)
INP = INN = 0.1 V, the supply bench's fast header at 0.55 and 0.65 V. Committed cell: S - X
0.060 / 0.075 V (the pair and the clamp XMC with 2..2.5 kT/q of drain), H 2 / 19 mV below VDD (its
PB unit is in triode, so the clamp's gate, and its current, follow VDD), X - G -0.26 / -2.15 mV,
P5 0.388 / 0.482 V, Y 0.392 / 0.514 V. This is the mechanism of runs/cmp_offset.md (the clamp's
twin XMR and XMC at different drains, carrying a current that grows with VDD; stage 1's low gain
at 70 C; inverter 1's trip moving half as much as P5 with VDD). Its three attempts there (the
clamp's twin on one drain with a replica gate, a replica-referenced inverter 1, shorter stage-2
and stage-3 devices) are not repeated here; the attempts below change other devices.

Comparator bench decks (nominal, the bench's own deck copied with a variant cell; `cmp_` figures
as the bench prints them; delay td in us, offsets and moves in mV; schematic):

| variant | corner | td | offset | 0.55 V / 0.65 V offset | tmove | vmove | idd nA |
|---|---|---|---|---|---|---|---|
| committed (bench run, `signoff sim signoff/soma.toml comparator --corner tt,slow,fast -j 2`) | tt | 0.615 | -0.010 | 0.261 / -0.181 | 0.011 | 0.442 | 72.4 |
| | slow | 1.047 | -0.460 | -0.460 / -0.561 | 0.440 | 0.101 | 49.4 |
| | fast | 0.274 | -2.324 | -0.416 / -2.324 | 2.247 | 1.908 | 128.2 |
| a: mirror load XN1/XN2 W=8 L=5 (X lower) | fast | 0.377 | -3.574 | -1.169 / -3.574 | 3.067 | 2.405 | 121.9 |
| b: pair W=6 L=8 (S higher) | fast | 0.288 | -1.845 | -0.312 / -1.845 | 1.649 | 1.533 | 127.6 |
| c: mirror load W=2 L=10 | fast | 0.180 | 0.700 | 7.959 / 0.700 | 0.813 | 7.259 | 168.0 |
| d: pair W=4 L=12 | fast | 0.317 | -1.777 | -0.293 / -1.777 | 1.559 | 1.483 | 126.8 |
| e: H fed by a quarter PB unit (XMPR W=1 L=2) | fast | 0.282 | -1.812 | -0.409 / -1.812 | 1.734 | 1.404 | 125.2 |
| f: d + stage 2 (XM5, XR5, XP5, XP5D) L=2 | fast | 0.432 | -1.450 | -0.303 / -1.450 | 1.083 | 1.147 | 118.2 |
| g: clamp pair XMR/XMC W=4 L=2 | fast | 0.302 | -3.369 | -0.669 / -3.369 | 3.234 | 2.700 | 136.6 |
| h: d + e | tt | 0.663 | -0.261 | -0.201 / -0.288 | 0.142 | 0.087 | 66.3 |
| | slow | 1.242 | -1.168 | -1.168 / -0.681 | 0.769 | 0.486 | 29.2 |
| | fast | 0.331 | -1.326 | -0.288 / -1.326 | 1.108 | 1.038 | 123.6 |
| i: b + e (attempt 1) | tt | 0.637 | -0.223 | -0.074 / -0.287 | 0.137 | 0.213 | 70.4 |
| | slow | 1.105 | -0.852 | -0.852 / -0.678 | 0.552 | 0.174 | 41.0 |
| | fast | 0.300 | -1.398 | -0.306 / -1.398 | 1.200 | 1.092 | 124.5 |

h's pair at W=4 L=12 leaves the tail without headroom at slow (idd 49 -> 29 nA, td 1.05 -> 1.24 us);
i keeps most of h's gain at fast with less of that cost. With i at ff 70 C: S - X 0.083 / 0.100 V,
H 4 / 35 mV below VDD, X - G -0.31 / -1.76 mV.

## Attempt 1: comparator pair W=6 L=8 and H on a quarter PB unit (variant i)
Change (cells/comparator.spice): XM1/XM2 W=8 L=6 -> W=6 L=8 (the same 48 um2); XMPR W=4 L=2 ->
W=1 L=2. Why: term 1; a higher S gives the pair and XMC more drain (stage 1's gain, XMC closer to
its twin), and a smaller feed on H lets XMR pull H off VDD at high supply, so the clamp's current
grows less with VDD.
Supply bench (`signoff sim signoff/soma.toml supply --corner fast`): 4.9082 / 4.8826 / 4.8564
kHz/nA at 0.55 / 0.60 / 0.65 V, code 21, drift_pct 1.059 (was 1.726). Decomposition:

| fast, 70 C | f(1 nA) Hz | f(8 nA) Hz | Q fC | T0 us | g kHz/nA | Q alone % | T0 alone % |
|---|---|---|---|---|---|---|---|
| 0.55 V | 5141.6 | 39499 | 193.34 | 1.150 | 4.9082 | +0.38 | +0.14 |
| 0.60 V | 5120.2 | 39298 | 194.13 | 1.181 | 4.8826 | 0 | 0 |
| 0.65 V | 5095.4 | 39091 | 195.05 | 1.200 | 4.8564 | -0.45 | -0.08 |

Q's move falls from 3.08 to 1.71 fC; T0's stays (+0.05 us).
`signoff sim signoff/soma.toml supply --corner tt`: 5.0014 / 4.9818 / 4.9759 kHz/nA, code 15,
drift_pct 0.5126 (was 0.764): met.

## Attempt 2: attempt 1 and stage 2's replica pfets XP5/XP5D at L=2 (variant j, kept)
Change (cells/comparator.spice, on attempt 1): XP5D and XP5 W=0.42 L=1 -> L=2. Why: what is left of
term 1 after attempt 1 is mostly inverter 1's trip against P5 (P5 moves with VDD one for one, the
trip about half), which reaches the input divided by stage 1's and stage 2's gains; a longer
pfet load raises stage 2's gain without more gate on X (a longer XM5 would load X: variant l).
Comparator bench decks (nominal; as the table above):

| variant | corner | td | offset | 0.55 V / 0.65 V offset | tmove | vmove | idd nA |
|---|---|---|---|---|---|---|---|
| j: i + XP5/XP5D L=2 (attempt 2) | tt | 0.640 | -0.243 | -0.101 / -0.301 | 0.205 | 0.201 | 70.2 |
| | slow | 1.106 | -0.847 | -0.847 / -0.699 | 0.525 | 0.148 | 40.8 |
| | fast | 0.314 | -0.724 | 0.173 / -0.724 | 0.541 | 0.897 | 124.4 |
| k: i + XP5/XP5D W=0.84 L=2 | fast | 0.324 | -0.955 | -0.058 / -0.955 | 0.744 | 0.898 | 124.2 |

Supply bench (`signoff sim signoff/soma.toml supply --corner fast`): 4.9205 / 4.8959 / 4.8728
kHz/nA at 0.55 / 0.60 / 0.65 V, code 21, drift_pct 0.9735: met at fast (1 %), with little margin.

| fast, 70 C | f(1 nA) Hz | f(8 nA) Hz | Q fC | T0 us | g kHz/nA | Q alone % | T0 alone % |
|---|---|---|---|---|---|---|---|
| 0.55 V | 5158.8 | 39602 | 192.68 | 1.166 | 4.9205 | +0.36 | +0.14 |
| 0.60 V | 5138.5 | 39410 | 193.41 | 1.198 | 4.8959 | 0 | 0 |
| 0.65 V | 5117.9 | 39228 | 194.17 | 1.221 | 4.8728 | -0.37 | -0.10 |

Q's move is now 1.49 fC (baseline 3.08), about the OTA's net balance-level term and S_fb's
opening; T0's +0.055 us (0.24 % of g) is unchanged by the comparator.

## Attempt 3: more stage-2 gain or a longer pair on top of attempt 2 (comparator decks only)
Variants l (XM5/XR5 L=1 -> 1.5) and m (pair W=5 L=9.6, 48 um2), fast corner of the comparator
bench deck: l td 0.365 us, offset -0.980 mV, tmove 0.702, vmove 0.883 mV; m td 0.325 us, offset
-0.703 mV, tmove 0.530, vmove 0.835 mV (j: 0.314 us, 0.897 mV). About 0.01..0.06 mV of vmove
(about 0.05 fC of Q, some 0.03 % of g) for 11..51 ns more delay at fast and, for m, less of the
tail's headroom at slow (h above): not taken to the supply bench, not kept.

## Rows checked with attempt 2
- `signoff sim signoff/soma.toml supply --corner tt`: 5.0005 / 4.9810 / 4.9748 kHz/nA at 0.55 /
  0.60 / 0.65 V, code 15, drift_pct 0.5165: met (baseline 0.764).
- `signoff sim signoff/soma.toml comparator --corner tt -j 2` (nominal and 30 mismatch samples):
  td 0.640 us (row cmp_delay 0.15 us, missed before and after; committed 0.615), offset -0.243 mV
  (cmp_sysoff met), tmove 0.205 mV, vmove 0.201 mV (both met), idd 70.2 nA (met);
  **cmp_offset: 3-sigma about the mean -10.13 / +8.45 mV (sigma 3.10 mV about a mean of -0.84 mV):
  row broken by 0.13 mV.** The committed cell's tt samples in this worktree, same command with
  all three corners: sigma 3.13 mV, range -5.45..+6.95 mV (that run left the row "not measured":
  13 of 30 fast samples did not fire on the bench's slow ramp); runs/cmp_offset.md quotes 8.58 mV
  for it. The spread is the same; the mean moved about -1.3 mV with the systematic offset.
- Comparator decks at slow and fast (nominal, table above): cmp_sysoff -0.85 / -0.72 mV (met);
  at fast tmove 0.54 and vmove 0.90 mV (cmp_offset_tmove now met at fast, vmove still missed,
  1.91 before); td at slow 1.106 us (1.047), at fast 0.314 us (0.274).
- `signoff sim signoff/soma.toml tempco --corner tt`: 4.9615 / 4.9810 / 5.0191 kHz/nA at 0 / 27 /
  70 C, code 15, drift_pct 1.156: met (runs/supply_slow.md quotes 1.154 % before).
- Not run: the supply bench at slow (the slow offset move goes -0.46/-0.56 -> -0.85/-0.70 mV
  and the slow delay is longer at 0.55 V; both should lower the slow drift a little, not
  verified), tempco at slow and fast, neuron, deadtime, the comparator's mismatch at slow/fast,
  signoff's faults check with the refreshed comparator_mirror_nf2 patch.

## Summary
- Decomposition (fast, 70 C): Q carries the drift (+3.08 fC over 0.55..0.65 V, -1.46 % of g),
  T0 +0.06 us (-0.26 %). Largest term: the comparator's static offset over supply at ff 70 C
  (2.18 mV in the soma, about 1.9 fC); then the OTA's balance level net of phi2's partial
  settling (core, about 1.2 fC) and S_fb's opening (about 0.4 fC).
- Attempt 1 (comparator i): fast 1.059 %, tt 0.513 %. Attempt 2 (comparator j): fast 0.9735 %
  (met), tt 0.5165 %, tempco tt 1.156 %; but cmp_offset at tt reads -10.13 mV (3-sigma about a
  mean of -0.84 mV), 0.13 mV over its row. Attempt 3 (l, m): comparator decks only, no gain worth a
  bench run.
- Not kept: attempt 2 breaks the met row cmp_offset; cells/comparator.spice and the fault patch
  are restored to the committed text in the commit after attempt 2's (attempt 2's commit stays in
  the branch's history). Supply at fast stays missed on the committed cells (1.726 %); best
  figure 0.9735 % (attempt 2). What it needs: the mean offset brought back near zero (or the
  spread cut by about 2 %) with j's devices, checked on 30 samples.
