# Integrator switches: recorded attempts

Rows (signoff/soma.toml, the plan's version-3 budgets; design review V3, V4): int_rsh (S_sh
<= 8 kOhm at slow), int_rref (S_ref <= 8 kOhm at slow), int_rint (S_int <= 250 kOhm over CO
0.05..0.3 V at slow); held: int_qinj (|q| <= 1.5 fC), int_qinj_move (<= 0.5 fC over
0.55..0.65 V), int_t0loop (<= 0.3 us tt and fast, 0.4 us slow), and the soma's rate.
Every figure below is a schematic figure of 2026-12-24: the integrator block bench
(`signoff sim signoff/soma.toml integrator --corner C`) and the soma's 1 nA rate
(`signoff sim signoff/soma.toml rate --corner C`), each run on a copy of the tree holding the
cells as described in the row. R in kOhm (rint: the bench's worst of CO = 0.05, 0.1 .. 0.3 V),
q and move in fC, T0 (int_t0loop) in us, "start" (int_ramp_start) and "phi1" (IN at the end of
phi1 at 0.55 V, minus VREF) in mV, C_IN (int_cin_pf) in pF, rate at 1 nA in Hz. "-": not run.

| # | change | corner | rsh | rref | rint | q | move | T0 | start | phi1 | C_IN | rate |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0 | as committed (8bfe9db): S_sh, S_ref nfet_01v8 W=10 / W=8 L=0.35; S_int LVT W=24 / 48, wells on CO | tt | 4.56 | 4.47 | 23.9 | -0.335 | 0.515 | 0.698 | 7.24 | 0.42 | 1.695 | 5029 |
| | | slow | 23.2 | 25.5 | 786 | -0.213 | 0.339 | 0.823 | -13.7 | -6.79 | 1.606 | 4867 |
| | | fast | 2.12 | 2.23 | 1.93 | -0.538 | 0.798 | 0.558 | -2.58 | -1.33 | 1.599 | - |
| 1 | S_sh and S_ref as nfet_01v8_lvt, same W and L | tt | 1.62 | 1.77 | 23.9 | -0.334 | 0.432 | 0.711 | 8.36 | 0.31 | 1.701 | 5008 |
| | | slow | 3.83 | 4.36 | 786 | -0.297 | 0.169 | 0.871 | -13.3 | -1.31 | 1.693 | 5012 |
| | | fast | 1.17 | 1.31 | 1.93 | -0.558 | 0.625 | 0.559 | -2.18 | 0.36 | 1.600 | - |
| 1b | as 1 with S_sh and S_ref W=6 | tt | 2.23 | 2.18 | 23.9 | -0.371 | 0.407 | 0.700 | 6.67 | 0.20 | 1.694 | - |
| | | slow | 4.85 | 5.03 | 786 | -0.392 | 0.231 | 0.873 | -13.9 | -1.92 | 1.697 | - |
| 2 | 1, and S_int nfet 2 x 24 (p-well on CO), pfet 2 x 48 with its n-well on INTB (forward-biased by CO while closed); one-shot's INTB inverter W=8 / 6 | tt | 1.62 | 1.77 | 8.02 | 0.164 | 0.140 | 0.759 | -2.97 | 0.26 | 1.673 | 5404 |
| | | slow | 3.83 | 4.36 | 202 | 0.399 | 0.451 | 0.813 | -29.9 | -2.16 | 1.761 | - |
| | | fast | 1.17 | 1.32 | 0.77 | 0.183 | 0.394 | 0.583 | -12.4 | 1.03 | 1.590 | - |
| 3 | 1, and S_int nfet 4 x 21, pfet 4 x 42, wells on CO (3.5x); one-shot's INT drivers x2, INTB inverter W=8 / 6 | tt | 1.62 | 1.77 | 6.85 | -0.244 | 0.450 | 0.779 | 10.4 | -0.83 | 1.698 | 4798 |
| | | slow | 3.83 | 4.36 | 225 | -0.027 | **0.969** | 0.783 | -16.1 | -3.26 | 1.784 | - |
| 4 | 1, and S_int nfet 3 x 24 (p-well on CO), pfet 2 x 36 with its n-well on INTB; INTB inverter as 2 | tt | 1.62 | 1.77 | 7.42 | -0.221 | 0.337 | 0.726 | 4.49 | 0.12 | 1.687 | 5177 |
| | | slow | 3.83 | 4.36 | 167 | 0.361 | 0.034 | 0.794 | -15.7 | -2.08 | 1.764 | 5404 |
| | | fast | 1.17 | 1.32 | 0.81 | -0.428 | 0.591 | 0.562 | -6.07 | 0.98 | 1.592 | - |

int_leak was -0.61 pA (tt), -0.60 (slow), -1.76 (fast) in every attempt (row: 2 pA). The boosted
levels at slow: GSH 0.992 V (0), 0.987 V (1..4); GREF 0.998 / 0.995 V; GFB 1.041 V throughout.
Attempt 1 leaves the one-shot and booster benches as they were (slow: os_fire_int 0.876 us,
os_move 9.94 %, bst_high_ratio 1.882), since neither bench holds the integrator.

## Working it out

Single devices at the slow corner (ss, 0 C; scratch decks on the kit's corner files, 1 mV across,
source at VREF, body at VSS, one-finger W=10): at a gate of 1.00 V an nfet_01v8 L=0.35 gives
9.8 kOhm and an nfet_01v8_lvt L=0.35 1.6 kOhm (3.2 kOhm at 0.95 V); the S_sh pair at the booster's
0.99 V is then 23 kOhm (nfet_01v8) against 3.8 kOhm (LVT). Per um at W=1 the nfet_01v8 reads 1.6x
worse than at W=10 (narrow-width bins), so the budget is worked at W=10. Widening the nfet_01v8
pair instead would need W of about 30: three times the gate (about 90 fF on GSH against the
booster's 350 fF), which takes the boosted level down by tens of mV where R moves 13 %/10 mV, so
the booster's capacitor would have to grow about 3x as well. The LVT nfet gets the budget at the
same gate area and booster; off (gate at VSS, source at VREF), with 3 mV across, it leaks the same
junction floor as the nfet_01v8 (1.4 pA at fast, W=10), and with CO at 0.05 V across its CO-side
device 26 pA at fast, which the T-switch's pfet takes to VREF. L=0.35 for both.

S_int, same decks, body on CO, CO - OUT = 1 mV, fine grid of CO (0.05..0.3 V, 10 to 50 mV
steps): nfet_01v8_lvt W=24 and pfet_01v8_lvt W=48 (L=0.35) together are worst near CO = 0.19 V,
864 kOhm (the bench's coarser grid reads 786): both halves are near or under threshold there. A
worst of 250 kOhm needs 3.5x both widths (nfet 84, pfet 168: about 84 um2 of gate, 0.7 pF on
INT and INTB together, and about 3x the well area on CO). The pfet's n-well on INTB (0 V while
closed) forward-biases it by CO: 4x the current at CO = 0.2 V, so nfet 48 / pfet 96 reach 204 kOhm
(fine grid); the p+ junctions to that well then carry up to 2 nA at fast with CO at 0.3 V (3.5 pA
at slow). An nfet at L=1 carries 1.7x per um at CO = 0.2 V (reverse short-channel effect) for 2.9x
the gate: no gain.

## What the waveforms show

Integrator bench, attempt 1, slow, reset A: GSH reaches 0.99 V and GREF 1.01 V within 40 ns of
SH/REF. At phi1's start the charge of CO (0.036 -> 0.25 V) pulls the bench's VREF node (10 kOhm)
down to 0.247 V; it is back at 0.294 V when SH falls, and IN at 0.291 V, so phi1's end is now set
by VREF's own recovery, not by S_sh (IN at the end of phi1 at 0.55 V: -1.3 mV against -6.8 mV).
GSH falls over about 120 ns (booster turn-off at slow). In phi2 IN sits about 13 mV below VREF,
the OTA's trip at slow.

Soma, slow, 10 nA (scratch copy of the rate deck, 70 us): IN minus VREF at FB's fall is -12.1 mV
(attempt 0), -9.4 mV (1) and -0.9 mV (4). In attempt 4 the opening of S_int (INTB rising with the
pfet's n-well) lifts OUT to 0.312 V at the start of phi2 (0.285 V in attempt 0); with tau2 about
2.4 us at slow against a 0.35 us phi2, IN ends phi2 about 11 mV above where it ended before, CO
starts the ramp 20 mV above VREF (5 mV before), and the 10 nA period falls from 23.9 us
(attempt 1) to 22.6 us. The charge that S_int's opening puts on OUT is therefore part of the
rate: in a scratch check (OUT held at 0.3 V, CO through 4 kOhm, INT then INTB switched with 20 ns
edges) it is 7.0 / 3.5 / 8.2 fC (tt / slow / fast) for attempt 0, -13 / -22 / -30 fC for
attempt 2 and 36 / 14 / 30 fC for attempt 3. Sweeps of nfet width, pfet width (well on CO or on
INTB) and an nfet dummy on OUT gated by INTB (W 10..40) that meet 235 kOhm matched it within 1 fC at slow and fast but stayed 15 fC
high at tt, or matched it within 3 fC at tt and missed slow by 8..13 fC.

## Result

int_rsh and int_rref: met by attempt 1 (3.83 and 4.36 kOhm at slow), which also brings phi1's
residue at 0.55 V from -6.8 to -1.3 mV, the move of the injected charge down at every corner,
and the untrimmed 1 nA rate nearer 5.00 kHz/nA at tt (5008 Hz) and slow (5012 Hz, from 4867).
It is not kept in cells/: int_t0loop moves from 0.823 to 0.871 us at slow (from 0.698 to 0.711
at tt) and int_qinj from -0.213 to -0.297 fC at slow. The I-dependent residue of IN is unchanged
(slow: 4.63 against 4.61 mV between 1 and 10 nA); the T0 figure moves with the bench's C_IN
(1.606 -> 1.693 pF at slow), which is measured in a state that phi1 now writes closer to VREF.
The bench's C_IN window (1 fC from 3.10 us, read 3.08..3.25 us) still sees OUT settling through
S_int at slow: OUT rises 0.6 mV across it with the committed switches and 0.4 mV with attempt 1
(waveforms of reset B), and through the OTA's IN-OUT capacitance (about 0.37 pF) that reads as a
larger step on IN, a smaller C_IN. Every variant with a faster S_int reads 1.76..1.78 pF at slow,
and tt reads 1.67..1.70 pF throughout, so the committed 1.606 pF, and with it the committed slow
T0, is likely the low one. Its cells and layout change is commit 78af003 on this branch (the four devices drawn under lvtn),
reverted in 83f57e8. On 78af003, `signoff run signoff/integrator.toml` ended SIGNOFF PASS (DRC,
LVS, and int_qinj on the extracted core: -0.385 / -0.336 / -0.802 fC at tt / slow / fast, against
-0.354 / -0.334 / -0.759 fC recorded for the committed core).

int_rint: met by attempts 2 (202 kOhm), 3 (225) and 4 (167), and each moves the untrimmed rate
through S_int's opening charge on OUT (against attempt 1): +7.9 % (2) and -4.2 % (3) at tt,
+3.4 % at tt and +7.8 % at slow (4); attempt 3 also takes int_qinj_move to 0.97 fC at slow. Best
figure with the rate held: 786 kOhm at slow (as committed). The S_int budget needs a phi2 that
settles what S_int's opening leaves on OUT (tau2 at slow, review V3), or an S_int whose opening
charge on OUT matches the present one at every corner; neither was found in these attempts.
