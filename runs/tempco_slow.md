# Row tempco at the slow corner: decomposition and recorded attempts

Row tempco (locked): the trimmed gain (trim at 27 C, 0.6 V) moves at most 3 % over 0..70 C at
each process corner. Bench: `signoff sim signoff/soma.toml tempco --corner slow` (ss, res and cap
high; gains at 0, 27 and 70 C at 0.6 V and the trimmed code; g = (f(8 nA) - f(1 nA))/7 nA over 8
periods). Every figure here is from ngspice 45 on the SKY130 kit with the integrator core
extracted (capacitance only, `make layout`) and every other block from its schematic, or from
scratch decks on the same netlists (the bench's header.spice and cells.spice, a .control block
of our own, one thread a run), 2026-12-25. Each figure names its corner.

## Baseline (this branch at b3f3592, run again here)
`signoff sim signoff/soma.toml tempco --corner slow`: 4.8944 / 4.979 / 5.0455 kHz/nA at 0 / 27 /
70 C, code 7, drift_pct 3.035 (row missed by 0.035 %), the CI figure to four digits.

## Decomposition: 1/f = Q/I + T0
Q and T0 from the bench's own 1 nA and 8 nA rates (its run folders' spike.txt, 8 periods):

| slow, 0.6 V, code 7 | f(1 nA) Hz | f(8 nA) Hz | Q fC | T0 us | g kHz/nA | 1/Q kHz/nA |
|---|---|---|---|---|---|---|
| 0 C | 5637.05 | 39897.6 | 174.096 | 3.3022 | 4.8944 | 5.7440 |
| 27 C | 5581.51 | 40434.7 | 176.493 | 2.6696 | 4.9790 | 5.6659 |
| 70 C | 5514.83 | 40833.3 | 179.245 | 2.0841 | 5.0455 | 5.5790 |

From 0 to 70 C, with the other term held at its 0 C value: Q's move (+2.96 %) alone gives -2.45 %
of g, T0's move (-1.218 us) alone +5.83 %. The gain rises with temperature because T0 falls:
each 10 ns less T0 at 0 C (70 C held) takes 0.045 % off drift_pct.

T0 taken apart (scratch decks, code 7, 0 and 70 C, 1 nA over 0.95 ms and 8 nA over 0.16 ms, IN,
CO, VTHR, FIRE, SH, FB, REF, INT saved; the last whole reset of each run; each part's share of T0
is (8*d(8 nA) - d(1 nA))/7; the scratch periods give the bench's rates to five digits):

| part | 0 C: 1 nA / 8 nA (us) | 0 C share | 70 C: 1 nA / 8 nA (us) | 70 C share | move 0 -> 70 C | gain move alone |
|---|---|---|---|---|---|---|
| comparator: CO crossing VTHR to FIRE | 1.6916 / 1.0929 | 1.007 | 0.9841 / 0.7210 | 0.683 | -0.324 us | +1.49 % |
| one-shot: FIRE to INT rising | 0.7152 / 0.6991 | 0.697 | 0.6363 / 0.6222 | 0.620 | -0.077 us | +0.35 % |
| loop residue: T0 less the two above | | 1.598 | | 0.781 | -0.817 us | +3.85 % |

The largest term is the loop residue, the integrating loop's recovery after INT closes (the drawn
core's OTA: its gm against IN's capacitance, runs/lowend.md), which no block outside the core
sets, apart from the bias lines. The largest term in a block outside the drawn core is the
comparator's, 0.324 us; the one-shot moves 0.077 us. The attempts below aim at the comparator.

The comparator at 0 and 70 C (scratch decks, 8 nA, code 7, its inner nodes saved; ns after CO
crosses VTHR): X reaches G at 862 / 511 ns, Y crosses VDD/2 at 1006 / 686 ns, FIRE at 1093 /
721 ns. So stage 1 (X's climb to G) is 351 of the 372 ns of the move; stages 2..5 take 231 / 210
ns. X starts its climb 173.5 mV below G at 0 C against 77.8 mV at 70 C: the clamp's gate H sits
at VDD (its PB unit is starved, cells/comparator.spice), so XMC holds X one threshold of its own
below VDD, which is 0.1 V lower at 0 C; and S is 0.544 V at 0 C (0.486 V at 70 C), only 56 mV
below VDD, so the tail units are out of saturation at 0 C.

## Screening of the clamp pair (scratch decks, slow, code 7, 8 nA, 0.6 V)
CO crossing VTHR to FIRE in the soma, with XMC and its twin XMR resized together (the twin keeps
the clamp's offset cancelled); ns after the crossing; "X - G" is X's level below G before the ramp.

| variant (XMR, XMC) | 0 C: FIRE / X = G (ns), X - G (mV) | 70 C: FIRE / X = G (ns), X - G (mV) | 0 C less 70 C (ns) |
|---|---|---|---|
| W=1 L=2 (as committed) | 1093 / 862, -173.5 | 721 / 511, -77.8 | 372 |
| W=2 L=2 | 1119 / 881, -153.8 | 692 / 468, -58.3 | 427 |
| W=4 L=2 | 1203 / 956, -137.9 | 687 / 445, -42.4 | 516 |
| W=0.5 L=2 | 1088 / 861, -189.8 | 763 / 565, -99.7 | 325 |
| W=0.42 L=1 | 1045 / 814, -179.2 | 699 / 496, -85.5 | 346 |
| W=0.42 L=0.5 | 1049 / 820, -182.5 | 700 / 497, -88.0 | 349 |

A wider clamp starts X nearer G but its gate and source on X slow the climb at 0 C and speed it
at 70 C: the move grows (W=2, W=4; rejected without a bench run). A smaller clamp pair leaves X
lower but takes capacitance off X. W=0.5 L=2 shrinks the move most (by 47 ns) but only by
slowing 70 C (+42 ns): that would lower the fast corner's gain at 70 C, where tempco falls from
27 to 70 C (4.292 %), and lengthen T0; not benched. W=0.42 L=1 is faster at both ends (-48 ns at
0 C, -22 ns at 70 C) and went to the bench; L=0.5 gives nothing more.

## Attempt 1 (not kept): clamp pair XMR, XMC at W=0.42 L=1
Change: cells/comparator.spice, XMR and XMC from W=1 L=2 to W=0.42 L=1 (ad/as/pd/ps for one
finger of W=0.42). Why: stage 1's climb on X is the comparator's temperature move (351 of
372 ns at 8 nA); the clamp's gate and source sit on X, and the smaller pair takes about 2 fF of
gate and junction off it, which shortens the climb most where it is longest (0 C).

`signoff sim signoff/soma.toml tempco --corner slow`: 4.9049 / 4.9889 / 5.0509 kHz/nA at 0 / 27 /
70 C, code 7, drift_pct 2.927: row tempco met at slow (3 %), by 0.073 %. From the bench's rates:

| slow, 0.6 V, code 7 | f(1 nA) Hz | f(8 nA) Hz | Q fC | T0 us | T0 against baseline |
|---|---|---|---|---|---|
| 0 C | 5640.05 | 39974.6 | 174.043 | 3.2606 | -41.6 ns |
| 27 C | 5584.38 | 40506.4 | 176.438 | 2.6327 | -36.9 ns |
| 70 C | 5516.00 | 40872.5 | 179.228 | 2.0628 | -21.3 ns |

Q moves by less than 0.06 fC at each temperature: the gain gained is T0's (20 ns more off at 0
than at 70 C, about 0.1 % of drift_pct).

Other rows with attempt 1 (schematic cells, core extracted where the bench uses it):
- `signoff sim signoff/soma.toml comparator --corner tt,slow,fast -j 2` (2 jobs, not 3: the
  helper's limit of two simulations; it also ran 30 mismatch samples at each corner):
  cmp_sysoff 0.0014 / -0.421 / -2.340 mV at tt / slow / fast (met; committed cell -0.01 / -0.46 /
  -2.32, runs/cmp_offset.md); cmp_delay 0.579 / 1.009 / 0.264 us (committed 0.615 / 1.046 /
  0.273; row 0.15 us still missed); cmp_offset_tmove 0.025 / 0.423 / 2.259 mV and vmove 0.419 /
  0.095 / 1.914 mV (fast's two misses as before: 2.25 / 1.91); cmp_idd 72.41 nA at tt (72.4).
  At fast, 13 of its 30 mismatch samples gave no to2 (fired outside the second ramp); the
  cmp_offset row is judged at tt only, and the committed cell's fast samples were not run here, so
  whether that is new is not known.
- `signoff sim signoff/soma.toml comparator --corner tt --samples 30 -j 2`: cmp_offset -10.228 mV
  (3 sigma 9.42 about a mean of -0.80 mV): missed, as in the CI run of 1da2636 (-10.20..+8.60 mV,
  README; the committed cell was not run again here). The smaller clamp pair adds 0.03 mV there.
- `signoff sim signoff/soma.toml supply --corner tt`: 5.0303 / 5.0016 / 4.9897 kHz/nA at 0.55 /
  0.60 / 0.65 V, code 15, drift_pct 0.8123 (0.764 % before): row supply met at tt (1 %).
- `signoff sim signoff/soma.toml tempco --corner fast`: 4.9917 / 4.9787 / 4.7703 kHz/nA at 0 / 27 /
  70 C, code 22, drift_pct 4.445. The committed cell, same command run here after it: 4.9826 /
  4.9736 / 4.7692, code 22, drift_pct 4.292 (the CI figure). So attempt 1 makes fast worse by
  0.15 % and passes the 4.3 % allowed. From the bench's rates at fast (committed / attempt 1):
  T0 1.7975 / 1.7554 us at 0 C, 1.5907 / 1.5668 at 27 C, 1.1437 / 1.1354 at 70 C; Q within
  0.03 fC. At fast the gain is highest at 0 C and falls to 70 C (Q +6.8 % from 27 to 70 C,
  runs/drift.md round 3), so the same T0 cut at 0 C that lifts slow's lowest gain lifts fast's
  highest: a change that shortens T0 more at 0 C than at 70 C helps slow and hurts fast.
- Not run: tempco at tt, neuron (function), trim, deadtime, lowend, the block benches.

Result: not kept; cells/comparator.spice is as committed.

## Attempts 2 and 3 (scratch screens only, not benched)
2. Wider clamp pair, W=2 and W=4 at L=2 (table above): why: X starts 20..36 mV nearer G; result:
   the 0-to-70 C move of the comparator's delay grows from 372 to 427 and 516 ns at 8 nA, so the
   gain's rise over temperature would grow. Rejected on the screen.
3. Clamp pair W=0.5 L=2 (table above): why: the least capacitance on X at the committed length;
   result: the move shrinks most (325 ns), but by a 42 ns slower comparator at 70 C; with
   attempt 1's fast-corner result (the fast row moves the wrong way from a change at the clamp),
   a clamp that is slower at 70 C (it would cut fast's 70 C gain further) was not taken to the bench. W=0.42 L=0.5 was no better than
   attempt 1 (349 ns).

## Best figure and what is open
Best figure at slow: 2.927 % (attempt 1, met), not kept for the fast corner's 4.445 %. Kept:
nothing; the row stays missed at slow by 0.035 % (3.035 %, baseline above). The comparator's
clamp reaches about 25 ns of its 0.324 us move; the loop residue's 0.817 us (the drawn core's
OTA at ss, 0 C, where its current is starved) is the term that sets the row. A change can serve both corners only if it leaves fast's T0 at 0 C alone (or fixes fast's Q
move at 70 C with it). Not tried: a bias
line with more current at 0 C for the OTA's tails (they share the current's setting with the
composites at ss, runs/lowend.md), and a comparator tail with headroom at 0 C (S sits 56 mV
below VDD there).
