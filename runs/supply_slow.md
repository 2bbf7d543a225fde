# Supply drift at the slow corner: analysis and three recorded attempts

Row supply: the trimmed gain (trim at 27 C, 0.6 V) may move at most 1 % over 0.55..0.65 V at
every corner. Start (the sign-off run of 01c1bb0, core extracted): tt 0.837 % (met), slow 4.708 %,
fast 1.805 %. Bench: `signoff sim signoff/soma.toml supply --corner C` (the integrator core as
drawn and extracted, capacitance only; every other cell schematic). Every figure here comes
from that bench or from our own scratch decks on the same netlists (the bench's run.sp and
cells.spice, a .control block of our own, one thread a run); all are figures of these simulations
(extracted core, schematic other cells) of 2026-12-25, and each names its corner.

## Baseline at slow (commit aaf02b7, run again here)
`signoff sim signoff/soma.toml supply --corner slow`: 5.1079 / 4.8782 / 4.9153 kHz/nA at
0.55 / 0.60 / 0.65 V and 0 C, code 7, drift_pct 4.708. The gain is not monotonic: 0.55 V is the
outlier (+4.71 % over 0.6 V); 0.65 V reads +0.76 %.

### Decomposition: f = I/(Q + I*T0)
Q and T0 from the bench's own rates (8 periods, 1 nA and 8 nA, the runs of the bench above):

| slow, 0 C | f(1 nA) Hz | f(8 nA) Hz | Q fC | T0 us | g kHz/nA |
|---|---|---|---|---|---|
| 0.55 V | 6335.7 | 42091 | 153.23 | 4.604 | 5.1079 |
| 0.60 V | 5639.5 | 39787 | 173.93 | 3.393 | 4.8782 |
| 0.65 V | 5537.6 | 39945 | 177.77 | 2.813 | 4.9153 |

Against 0.6 V, with the other term held: at 0.55 V the Q move alone (-11.9 %) gives +11.19 % of g,
the T0 move alone (+1.21 us) -5.25 %; at 0.65 V Q alone -1.83 %, T0 alone +2.70 %. So Q moves the
gain, and mostly between 0.55 and 0.6 V; T0 takes back about half of it.

### Waveforms (own decks, slow, 0 C, code 7; last reset of each run)
Saved IN, OUT, CO, VTHR, FIRE, SH, FB, REF, INT, GSH, GFB, GREF. Times in ns after FIRE rises
through VDD/2; levels are minus VREF, in mV.

| 8 nA | 0.55 V | 0.60 V | 0.65 V |
|---|---|---|---|
| SH falls / FB falls / REF falls / INT rises | 282 / 580 / 619 / 931 | 212 / 519 / 555 / 698 | 184 / 494 / 529 / 604 |
| GSH at 0.75 V / at 0.1 V | 664 / 941 | 454 / 550 | 350 / 377 |
| GSH when FB falls (V) | 0.832 | 0.691 | 0.000 |
| IN 10 ns before FB falls | -1.37 | -1.50 | -3.50 |
| IN 10 ns before INT rises | -6.20 | -4.32 | -7.92 |
| IN at FIRE | +0.61 | +8.52 | +8.58 |
| CO at FIRE | -175.18 | -173.39 | -172.38 |
| CO crossing VTHR to FIRE | 1348 | 1095 | 951 |

| 1 nA | 0.55 V | 0.60 V |
|---|---|---|
| IN 10 ns before INT rises | -8.70 | -5.60 |
| IN over the ramp (OUT from about -22 to -167 mV) | -15.3 .. -9.4 | -7.0 .. +1.5 |
| IN at FIRE / CO at FIRE | -9.35 / -166.85 | +1.61 / -166.48 |
| CO crossing VTHR to FIRE | 2096 | 1695 |

Reading. Over the ramp IN follows the OTA's balance level (its gain at OUT near 0.1..0.3 V is
about 13 dB at slow): at 0.55 V that level is about 11 mV (1 nA) and 8 mV (8 nA) lower than at 0.6 V,
while at 0.6 and 0.65 V it is the same within 1 mV (the OTA's trip moves 14 mV over supply at slow,
row ota_trip_vmove, and the move sits between 0.55 and 0.6 V, where its starved stacks lose their
headroom). The reset, though, writes IN to about VREF at every supply (phi1's switches; phi2 in
unity feedback settles only a little with tau2 2.1 us against 0.3 us), so the ramp's start does
not follow that level. The charge a spike takes is Cf times Cf's swing plus IN's capacitance to
ground times IN's swing, both from the reset to FIRE: with IN 11 mV lower at FIRE and its start
about 3 mV lower (1 nA), Cf's swing is 10.6 mV smaller (about 9 fC with Cf's 0.87 pF effective) and
IN's swing about 8 mV smaller (about 10 fC on about 1.2 pF): about 19 fC of the 20.7 fC by which Q
falls. The comparator fires 1.8..2.8 mV further down at 0.55 V (its delay, 1348 against 1095 ns at
8 nA): about +2 fC the other way. T0 grows 1.2 us at 0.55 V (the comparator's delay +0.25..0.4 us,
FIRE to INT +0.23 us, the rest the loop's slower return of IN after S_int closes) and hides half.

S_sh's slow turn-off (ssh_turnoff) enters through IN's start: at 0.55 V GSH is still 0.83 V when
FB falls and above S_sh's cut-off until after REF has fallen, so IN is held at CO (VREF) through
phi2 and does not drift towards the OTA's lower level at all; at 0.65 V S_sh is open 110 ns
after SH falls and IN drifts 2 mV in phi2. That makes IN's start differ least from VREF exactly
where the OTA's level is lowest, and adds to the Q move.

Largest terms, in order: (1) the OTA's balance level at 0.55 V (core; about +10 % of g through Q),
(2) IN's start level, held at VREF by S_sh's late opening at 0.55 V (ssh_turnoff), (3) T0's growth
at 0.55 V (comparator delay, one-shot, loop; -5 %, it hides part of (1)), (4) the comparator's
overshoot at FIRE (about -1 %).

## Attempt 1: S_sh's booster with a bias-limited turn-off (300 nA), not kept
Change: a new cell cells/boostsh.spice (the booster with PB as a fifth port) for S_sh only
(cells/soma.spice: `Xbsh SH GSH PB VDD VSS boostsh`; boostsh added to the cell lists of
signoff/soma.toml). The booster's MPD (VDD-driven pull-down) is left out; MN6 (W=2 L=0.35) and
MNP take B and G to VSS through one sink, nfet_01v8_lvt W=60 L=0.5, a 30:1 mirror of a local
diode (W=2 L=0.5) fed by one PB unit (10 nA). Why: a turn-off whose slope follows IBIAS, not VDD
or the corner, opens S_sh well before FB falls at every corner (ssh_turnoff) and lets IN drift
in phi2 at every supply (term 2). The FB and REF boosters and every block bench are unchanged.
Booster alone (own deck: S_sh's booster as committed against boostsh, each loading two
nfet_01v8_lvt W=10 L=0.35 gates at VREF and 2 fF; IN falls through 10 kOhm; ns from IN's fall
to G at 0.75 V / 0.1 V):

| corner, VDD | committed (wpd=0.42 wn6=0.42 ln6=4 wp0=0.42 lp0=0.5) | attempt 1 (sink 300 nA) | attempt 2 (sink 200 nA, MNP to VSS, INB pfets W=2) |
|---|---|---|---|
| ss 0 C, 0.55 V | 389 / 654 | 78 / 230 | 95 / 224 |
| ss 0 C, 0.65 V | 161 / 187 | 53 / 104 | 83 / 104 |
| tt 27 C, 0.55 V | 93 / 165 | 39 / 117 | 54 / 103 |
| tt 27 C, 0.60 V | 90 / 104 | 41 / 93 | not run |
| tt 27 C, 0.65 V | 66 / 72 | 48 / 82 | 58 / 64 |
| ff 70 C, 0.55 V | 29 / 45 | 28 / 83 | 38 / 51 |
| ff 70 C, 0.65 V | 25 / 29 | 36 / 74 | 33 / 37 |

(A sink of 150 nA, W=30, with the sink on MNP as well: ss 0.55 V 111 / 321 ns, G at 0.1 V after
FB's fall; at W=80 the ss 0.55 V tail stays about 210 ns, set by INB's rise: not taken.)
In the soma (own deck, slow, 8 nA): GSH at 0.75 V 91 ns and at 0.1 V 262 ns after SH falls at
0.55 V, 36 ns before FB falls (was 382 and 659 ns, after INT's rise); at 0.65 V 56 / 113 ns. IN 10 ns
before FB falls at 0.55 V: -6.05 mV (was -1.37). The order SH, FB, REF, INT now holds with S_sh
open before FB falls.
Figures (supply bench):

| corner | gain 0.55 / 0.60 / 0.65 V (kHz/nA) | code | drift_pct | before |
|---|---|---|---|---|
| slow | 5.0154 / 4.8965 / 4.9062 | 7 | 2.428 | 4.708 |
| tt | 5.0158 / 4.9798 / 4.9622 | 15 | **1.078 (row broken)** | 0.837 |
| fast | 4.8000 / 4.7629 / 4.7212 | 22 | 1.654 | 1.805 |

Slow decomposition: Q 158.40 / 174.10 / 178.49 fC, T0 4.444 / 3.292 / 2.777 us; against 0.6 V at
0.55 V Q alone +8.30 %, T0 alone -5.01 %. Not kept: it breaks the met row at tt. At tt the edge is
about twice as fast through S_sh's cut-off (41 against 90 ns at 0.6 V) and the charge S_sh leaves
on IN follows VDD more (own decks, tt, code 15, 8 nA: the period moves +1.30 % from 0.55 to
0.65 V against +1.06 % as committed). Not run for it: tempco, oneshot, integrator, booster (see
attempt 2 for why the block benches do not see this cell).

## Attempt 2: the bias-limited turn-off at 200 nA, MNP to VSS, faster INB (kept)
Change (cells/boostsh.spice as committed): the sink W=40 L=0.5 (20:1, about 200 nA) takes B alone
(through MN6); MNP returns to VSS as in the booster, since at ss and tt S_sh is cut off by the time
INB rises; INB's series pfets W=2 (booster: 1), so INB's rise, which ends G's fall at ss 0 C 0.55 V,
comes sooner. Why: attempt 1 met slow's aim but made the edge through S_sh's cut-off at tt twice
as fast as the committed one; a sink of two thirds brings tt's edge back near the committed one
(table above: tt 54..58 ns to 0.75 V against 66..93) while it still ends before FB falls at
ss 0 C 0.55 V.
Own decks first (8 nA; period change from 0.55 to 0.65 V): tt, code 15: +1.01 % (committed +1.06,
attempt 1 +1.30); slow, code 7: -3.38 % (committed -5.10, attempt 1 -3.37).
Phase order in the soma (own decks, 8 nA, last reset; ns after SH falls):

| corner, VDD | GSH at 0.75 V | GSH at 0.1 V | FB falls | REF falls | GREF at 0.35 V | INT rises |
|---|---|---|---|---|---|---|
| slow 0 C, 0.55 V (committed) | 382 | 659 | 298 | 337 | 436 | 649 |
| slow 0 C, 0.55 V | 111 | 255 | 297 | 336 | 435 | 647 |
| slow 0 C, 0.65 V | 96 | 111 | 310 | 344 | 375 | 420 |
| tt 27 C, 0.55 V | 56 | 111 | 303 | 333 | 363 | 398 |
| tt 27 C, 0.65 V | 60 | 67 | 307 | 336 | 349 | 362 |
| fast 70 C, 0.65 V | 35 | 40 | 302 | 326 | 335 | 341 |

GSH is at 0 V when FB falls in every row of attempt 2 (slow 0.55 V: 0.1 V reached 42 ns before FB's
fall, the least margin); SH, FB, REF, INT keep their order and GREF is below 0.35 V before INT
rises (at fast GREF is below 0.35 V 6 ns before INT rises, the one-shot's own margin, unchanged).
Figures (supply bench):

| corner | gain 0.55 / 0.60 / 0.65 V (kHz/nA) | code | drift_pct | before |
|---|---|---|---|---|
| slow | 5.0223 / 4.8943 / 4.9122 | 7 | 2.614 (missed) | 4.708 |
| tt | 5.0196 / 4.9908 / 4.9800 | 15 | 0.7943 (met) | 0.837 |

## Attempt 3: S_sh held through phi2 and S_ref opened with SH (own decks only), not kept
Change (scratch copy of cells/soma.spice, on attempt 2's cell): `Xbsh FB GSH PB VDD VSS boostsh`
and `Xbref SH GREF VDD VSS booster`. Why: term 1 enters Q through IN's capacitance to ground
because the reset writes IN to VREF while the ramp ends at the OTA's level. With S_sh closed and
S_ref open in phi2, IN, CO and OUT are tied and the OTA in unity feedback settles all three towards
its own trip without Cf as load, so the ramp would start at the OTA's level and IN's own swing
would no longer follow that level (Cf's share stays). Round 3 of runs/drift.md held S_sh through
phi2 with the fast edge; this is the bias-limited edge, opening at FB's fall.
Own decks (slow, 0 C, code 7, 8 nA, last reset): IN 10 ns before INT rises -12.64 mV at 0.55 V,
-18.16 mV at 0.65 V (attempt 2: -4.87 / -8.09): S_sh's opening now lands on a floating IN and CO
after S_fb has opened, and 5.5 mV more of it at 0.65 V; the 8 nA period moves -7.0 % from 0.55 to
0.65 V (committed -5.1 %, attempt 2 -3.4 %). GSH reaches 0.1 V 3 ns before INT rises at 0.65 V, so
the order S_sh open before S_int closes has no margin either. Rejected on these figures; no bench
was run for it.
| fast | 4.8071 / 4.7688 / 4.7243 | 22 | 1.736 (missed) | 1.805 |

Slow decomposition with attempt 2: Q 158.06 / 174.11 / 178.14 fC, T0 4.450 / 3.301 / 2.787 us at
0.55 / 0.60 / 0.65 V; against 0.6 V at 0.55 V Q alone +8.50 %, T0 alone -5.00 %, together +2.62 %
(baseline +11.19, -5.25, +4.71). What is left is term 1, the OTA's balance level at 0.55 V.
Kept: slow improves (4.708 -> 2.614 %) and the met row at tt improves as well (0.837 -> 0.794 %);
fast improves (1.805 -> 1.736 %). Attempt 1 gave the better slow figure (2.428 %) but broke tt.

Other rows with attempt 2:
- `signoff sim signoff/soma.toml tempco --corner tt`: 4.9717 / 4.9908 / 5.0292 kHz/nA at 0 / 27 /
  70 C, code 15, drift_pct 1.154: met (sign-off run of 01c1bb0: 1.072 %).
- The oneshot, integrator and booster benches drive their own boosters (cells/booster.spice,
  unchanged) and do not hold the soma, so their rows (os_*, int_*, bst) cannot move with this
  change; they were not run. But os_idd (one-shot, three boosters and spike buffer, at most 20 nA
  at tt, 13.96 nA in its bench) does not see boostsh's 10 nA reference either: in the soma the
  block's share would be about 24 nA (not run that way).
- `signoff sim signoff/soma.toml power --corner tt`: power_nw 198.2 (row 260 nW): met; no run of
  the committed cells was made here to compare (the reference adds about 6 nW at 0.6 V).
- Not run: tempco at slow and fast (both missed before, signoff/pending), neuron, deadtime,
  linearity, lowend, startup, trim at other MIM factors, mismatch.

## Summary
- Decomposition (slow, 0 C): Q carries the drift, mostly between 0.55 and 0.6 V (-11.9 %, +11.2 %
  of g); T0 (+1.21 us at 0.55 V) takes back 5.3 %. Q moves because IN ends each ramp at the OTA's
  balance level, 8..11 mV lower at 0.55 V than at 0.6 V (the OTA's trip move over supply at slow),
  while the reset starts IN near VREF at every supply; S_sh's late opening at 0.55 V
  (ssh_turnoff) held IN at VREF through phi2 there and added to it.
- ssh_turnoff fixed by attempt 2 (cells/boostsh.spice): S_sh's gate falls at a bias-set slope and
  is at 0 V when FB falls at tt, slow and fast (least margin 42 ns, slow 0.55 V).
- Supply row with attempt 2 (kept): slow 2.614 % (was 4.708), tt 0.794 % (was 0.837, met), fast
  1.736 % (was 1.805). Still missed at slow and fast. Best slow figure of the three: attempt 1,
  2.428 %, not kept (tt 1.078 %).
- What is left at slow is in the integrator core: the OTA's balance level over supply at 0.55 V
  (rows ota_trip_vmove 14 mV, ota_a0 13.6 dB at slow). A reset that starts the ramp at the OTA's own
  level (attempt 3) needs S_sh's opening charge to stay off a floating IN; not found here.

Commands (from the worktree's root): `make layout`, then `signoff sim signoff/soma.toml supply
--corner slow` (also `--corner tt`, `--corner fast`), `signoff sim signoff/soma.toml tempco --corner
tt`, `signoff sim signoff/soma.toml power --corner tt`; own decks: the bench's run.sp and cells.spice
copied to a scratch folder with a .control block of our own (tran 0.1 us step, 50 ns maximum,
80 us at 8 nA and 370 us at 1 nA, one thread, ngbehavior hsa).
