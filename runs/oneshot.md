# One-shot: os_fire_int_slow and os_move, analysis and recorded attempts

Rows (signoff/soma.toml; the plan's version-3 budget of the one-shot): os_fire_int_slow (FIRE
rising to INT rising <= 0.65 us at the slow corner) and os_move (phi1 + phi2 moving <= 3 % over
VDD 0.55..0.65 V, at each corner's process and temperature). Held: os_phi1 (>= 0.12 us, every
corner), os_phi12 (<= 0.75 us), os_fire_int (<= 0.55 us at tt and fast), os_single, os_idd (at
tt), os_int_last / os_int_first (the order SH, FB, REF, INT of cells/README.md), and the soma's
1 nA rate.

Every figure here is a schematic figure of 2026-12-24. Bench figures come from
`signoff sim signoff/soma.toml oneshot --corner C` (C = tt, slow, fast), run from the root of a
tree holding the cells named in the row; rates from
`signoff sim signoff/soma.toml rate --corner C --schematic`. The waveforms of the analysis come
from runs of our own (scratch, not in the repository): the bench's own deck as signoff wrote it
for the slow and fast corners, with VDD set to 0.55 or 0.65 V, one FIRE, 3.5 us of transient, the
one-shot's inner nodes saved. Times in that section are ns after FIRE rising through VDD/2.

## Baseline (commit 0690197, as committed)

| corner | phi1 us | phi2 us | phi12 us | FIRE-INT us | move % | idd nA | REF-INT ns | GREF-INT ns |
|---|---|---|---|---|---|---|---|---|
| tt | 0.152 | 0.332 | 0.484 | 0.526 | 1.49 | 14.44 | 32.0 | 16.4 |
| slow | 0.214 | 0.350 | 0.564 | **0.876** | **9.94** | 9.61 | 262.6 | 172.8 |
| fast | 0.139 | 0.326 | 0.466 | 0.484 | 0.45 | 484.5 | 13.2 | 5.6 |

## Analysis

### Timeline at the slow corner (ss, 0 C), at 0.55 V and 0.65 V

| event | 0.55 V | 0.65 V |
|---|---|---|
| AN falls (set) | 15.8 | 5.9 |
| A rises (zeroing switches open: the ramps start) | 40.6 | 12.7 |
| SH rises (phi1 starts, from AN) | 50.1 | 14.2 |
| T1's detector node at VDD/2 / T1_E rises | 194.0 / 227.5 | 150.7 / 169.2 |
| INT falls / SH falls | 254.6 / 264.3 | 176.3 / 178.5 |
| T2's second detector node at VDD/2 / T2_EB rises | 524.2 / 587.6 | 473.0 / 512.5 |
| FB falls / REF falls | 574.6 / 614.8 | 488.5 / 522.6 |
| GREF below 0.35 V (S_ref open) | 705.5 | 550.4 |
| chain: TE_0, TE_1, TE_2, CLR, CLRN | 615, 653, 691, 742, 825 | 524, 534, 543, 557, 574 |
| INT rises | 875.3 | 585.3 |

PB sits 0.438 V below VDD at both supplies (it drops a further 3.5 mV while the timers run). The
start level T1_R = T2_R = 0.280 V; T2_C trips its second detector at 0.426 V (0.55 V) and
0.433 V (0.65 V).

### FIRE to INT at slow (0.876 us)

It is FIRE to SH 50 ns + phi1 214 + phi2 350 + REF to INT 262. Against tt (10 + 152 + 332 + 32)
the slow corner adds 350 ns, of which REF to INT is 230.

- REF's booster: after REF falls, INN rises at 12.6 ns, B falls at 27.6, INB rises at 63.3 (two
  series pfets W=1 L=0.5), GREF is below 0.35 V at 91 ns. The booster's turn-off is 13x slower at
  slow than at fast (7.1 ns).
- The inverter chain that holds INT back (4 inverters of L=1 and CLRN) takes 260 ns at slow and
  12.6 ns at fast: it scales 20x, so the fast corner's margin (INT 5.6 ns after GREF) leaves 170 ns
  of margin at slow. Stage delays at slow: 28, 38, 37, 52, 83 (CLRN, which drives the clear, the
  set's block and INT's gate) and 50 ns (INT).
- Even with INT rising the moment GREF is down, FIRE to INT would be 876 - 172 = 704 ns: SH's
  start (50 ns), phi1 + phi2 (564 ns) and the booster (91 ns) exceed 0.65 us on their own. The
  slow corner's phase excess is latency, not ramp: phi1's detector and gates take 70 ns there
  (T1's node at VDD/2 to SH falling), T2's detector and REF's gate 90 ns, A's rise 40 ns.
  Meeting 0.65 us needs all three cut together with the tail (INT at most about 30 ns after
  GREF), and the booster's own 91 ns stands.

### The supply move at slow (9.94 %)

phi1 + phi2 (SH rising to REF falling) is 564.7 ns at 0.55 V and 508.4 ns at 0.65 V, 56 ns:
the ramps' start behind SH (A rises 9.5 ns after SH against 1.5 ns: 8 ns), T2's ramp to its
detector (483.6 against 460.3 ns from A: 23 ns), the detector (node at VDD/2 to T2_EB: 63 against
40 ns: 24 ns) and REF's gate (27 against 10 ns: 17 ns).

The ramp: T2_C's slope at the same node voltage (0.35 V) is 354 mV/us at 0.55 V against
387 mV/us at 0.65 V (9 %). The charge sources are not the cause: a DC run of one source (pfet
W=8 L=4, Vsg = 0.438 V, ss, 0 C) gives 6.34 nA at 0.55 V and 6.47 nA at 0.65 V with the drain at
0.35 V (2 %), and 6.16 / 6.38 nA at 0.42 V (3.5 %), so they keep their drain headroom. The
source-side switch is the cause: T2_U sits 3.0 mV below VDD at 0.55 V against 0.8 mV at 0.65 V,
T1_U 4.6 mV against 1.4 mV, and in weak inversion each mV of the sources' Vsg is about 3 % of their
current. At 0 C and 0.55 V the switch pfet (LVT, L=0.5) is barely above its threshold. A scratch
run with both switches 4x wider gave a 4.66 % move (9.97 % for the same run without the change),
8x wider 3.3 %; the 8x switches load AN so much that A rises at 89 ns at 0.55 V.

What is left after the switch is the detector and the gates: T2's detector node at VDD/2 to REF
falling takes 88 ns at 0.55 V against 49 ns at 0.65 V with the 4x switches. The detector's second
stage (pfet W=2 L=0.5 against an 80 nA NB sink) waits for its node to fall one pfet Vsg below
VDD on a ramp whose detector current grows e-fold only every n*Ut/slope = 90 ns, and REF's
pull-down (W=4) is driven by that slow edge.

### REF's booster with S_ref's gate as load

The bench loads GREF with 10 fF; in the soma GREF drives S_ref's two nfets W=8 L=0.35. A scratch
run of the bench deck with those two gates on GREF (and 2 fF) instead: INT rises 4.2 ns after
GREF is below 0.35 V at fast (5.6 ns in the bench), 13.9 ns at tt (16.4 ns), both for the
committed one-shot; 4.1 ns at fast for attempt 3's. The order holds, with less margin than the
bench shows. In attempt 1's replica (below) the same load made the replica's gate cross 0.35 V
20 ns later than GREF at slow and 2.2 ns later at fast.

## Attempts

| # | change | corner | phi1 us | phi2 us | phi12 us | FIRE-INT us | move % | idd nA | REF-INT ns | GREF-INT ns | INT-SH ns | FB-REF ns | pulses |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | the TE chain replaced by a replica of REF's booster: a copy of REF's gate (NOR of AN and T2_EB) drives a booster cell loaded by S_ref's two gates; GRL = NOT GR; CLRN = NAND(T2_EB, GRL) | tt | 0.152 | 0.339 | 0.491 | 0.539 | 1.73 | 15.75 | 37.3 | 21.3 | -1.35 | 35.5 | 0.997 |
| | | slow | 0.214 | 0.368 | 0.582 | 0.847 | 11.39 | 10.26 | 213.9 | 123.0 | -9.67 | 57.9 | 1.002 |
| | | fast | 0.139 | 0.335 | 0.474 | 0.495 | 0.22 | 549.6 | 15.4 | 8.6 | -0.88 | 33.0 | 0.998 |
| 2 | as 1, the replica booster on REF itself (REF's gate W=8 pfets / W=8 nfet for two booster inputs), GRL pfet W=2, A's pfet W=2, INT's pull-up on CLRN W=4 | tt | 0.152 | 0.338 | 0.490 | 0.536 | 1.64 | 15.62 | 35.1 | 19.3 | -1.24 | 34.9 | 0.997 |
| | | slow | 0.214 | 0.366 | 0.580 | 0.837 | 11.19 | 10.27 | 206.6 | 116.7 | -9.05 | 55.7 | 1.003 |
| | | fast | 0.139 | 0.334 | 0.474 | 0.494 | 0.28 | 533.6 | 14.4 | 6.8 | -0.81 | 32.4 | 0.998 |
| 3a | source switches 4x: T1's W=16 to 64, T2's W=6 to 24 (L=0.5) | tt | 0.149 | 0.330 | 0.479 | 0.524 | 0.66 | 16.26 | 32.0 | 16.4 | -1.45 | 28.4 | 0.999 |
| | | slow | 0.190 | 0.332 | 0.522 | 0.855 | 4.84 | 9.96 | 262.7 | 173.0 | -9.68 | 37.7 | 0.997 |
| | | fast | not run (3 replaced it) | | | | | | | | | | |
| 3 | 3a, and T2 starts from T1's start level (one diode and its 2.4 nA feed instead of two), which pays for the wider switches' leakage | tt | 0.149 | 0.331 | 0.480 | 0.526 | 0.84 | 13.96 | 32.1 | 16.3 | -1.38 | 28.6 | 0.996 |
| | | slow | 0.191 | 0.333 | 0.523 | 0.857 | **4.98** | 7.77 | 262.7 | 173.0 | -9.68 | 37.7 | 0.996 |
| | | fast | 0.139 | 0.328 | 0.467 | 0.486 | 0.84 | 706.5 | 12.5 | 5.7 | -0.87 | 24.5 | 0.998 |

Soma, 1 nA, default code (`rate --schematic`): committed one-shot 5049.9 Hz at tt and 5134.6 Hz
at slow; attempt 3 5048.4 Hz at tt (-0.03 %) and 5119.4 Hz at slow (-0.30 %). The rate was not
run for attempts 1 and 2 (neither was kept). The slow corner's soma operating point is listed as
failing (pending, slow_op); its rate is printed here only as a before/after comparison.

Notes on each attempt:

1. REF to INT fell from 263 to 214 ns at slow, but FIRE to INT only from 0.876 to 0.847 us: the
   copy of REF's gate and CLRN's NAND load T2_EB, so REF fell 18 ns later (phi2 0.350 to
   0.368 us at slow, 0.332 to 0.339 us at tt), the move grew to 11.4 %, and the replica booster
   added 1.3 nA at tt (os_idd 14.44 to 15.75 nA) and FIRE to INT at tt rose to 0.539 us. The
   tail after the replica's gate is down (GRL, CLRN, INT) still took 100 ns at slow. Not kept.
2. Driving the replica from REF removed the copy gate, but REF's gate, sized up for two booster
   inputs, loads T2_EB as much: FIRE to INT 0.837 us at slow, move 11.2 %, idd 15.62 nA at tt.
   Not kept.
3. The move at slow halves (9.94 to 4.98 %) and tt's falls to 0.84 %; phi1 + phi2 at slow is
   41 ns shorter, FIRE to INT at slow 19 ns shorter (0.857 us). Held figures: os_idd at tt
   13.96 nA (was 14.44), phi1 >= 0.139 us, phi12 <= 0.523 us, FIRE to INT 0.526 us at tt (same)
   and 0.486 us at fast (was 0.484), one pulse a FIRE, the order (INT 5.7 ns after GREF at fast,
   INT falling 0.9..9.7 ns before SH). Costs, measured in scratch runs: the idle current at fast
   (ff, 70 C, 0.65 V) rises from 484.5 to 706.5 nA, the wider switches' leakage (no row: os_idd
   is judged at tt; at tt the block's idle current in an operating point rises 1.4 nA for the
   66 um of switch, 0.021 nA/um, and the shared start level takes 2.4 nA off); and a sequence that follows another closely is shorter than before, since
   both timing nodes now dump their charge on one start level: with a second FIRE 20 us after
   the first (the 10 nA period), the second phi1 + phi2 at slow, 0.55 V is 0.54 % short of the
   first (0.14 % for the committed one-shot), with 10 us 3.4 % (1.4 %; the wider switches alone
   1.4 %); at fast, 10 us: 1.3 % (0.3 %). Kept.

## Best figures

- os_move at slow: 4.98 % (attempt 3, kept; was 9.94 %), row 3 %: still missed. tt 0.84 %,
  fast 0.84 %.
- os_fire_int_slow: 0.837 us (attempt 2, not kept); kept design 0.857 us (attempt 3; was
  0.876 us), row 0.65 us: still missed.

## What the misses need (not run)

- os_move: the remaining 26 ns at slow are the T2 detector and REF's gate (39 ns between 0.55
  and 0.65 V with 4x switches). A faster second stage and a stronger REF pull-down trade against
  T2_EB's load (in a scratch run with the 4x switches and the shared start level, the second
  detector's output pfet W=2 to 4 and REF's pull-down nfet W=4 to 8 gave 3.8 % but made
  phi1 + phi2 22 ns longer, which a smaller T2 MIM would have to take back). The
  switch's drop could go further only with more gate on AN (8x: 3.3 %, A rising at 89 ns).
- os_fire_int_slow: REF to INT must come within about 30 ns of the booster (170 ns of chain
  margin today), and T2's and T1's detector latencies and A's rise (40 ns) must fall by about
  100 ns together; the booster's own 91 ns (INB's series pfets, G's W=1 pull-down) is not in the
  one-shot.
