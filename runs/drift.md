# Supply drift of the trimmed gain: analysis and attempts (schematic, tt)

Row supply: trimmed gain movement over 0.55..0.65 V at most 1 %. Start: 2.02 % at tt (supply bench,
schematic, code 14: 5.0479 / 4.9916 / 4.9471 kHz/nA at 0.55 / 0.60 / 0.65 V). Every figure below is
a schematic figure at tt (tt models, 27 C) unless it says otherwise.

## Block benches at tt (schematic), as run here
`signoff sim signoff/soma.toml ota --corner tt --schematic`: ota_trip_offset_mv 0.209,
ota_trip_vmove_mv 1.277, ota_vin_move_vmove_mv 0.163, ota_gm_us 3.42, ota_tau2_us 0.715.
`signoff sim signoff/soma.toml integrator --corner tt --schematic`: int_qinj_fc -0.444 (0.6 V),
-0.167 (0.55 V), -0.659 (0.65 V), int_qinj_move_fc 0.492; int_in_phi1 0.94 mV (0.55 V) and 0.34 mV
(0.65 V); int_t0loop_us 0.583.
The block figures alone do not explain 2 %: the S_fb charge moves 0.49 fC (0.25 % of the 0.18 pC
a spike), and the OTA trip's move cancels to first order (IN starts from and returns to the trip
only if phi2 settles it; see below). The charge that moves most is not one that a block bench
prints: the opening of S_int and S_sh at the end of phi1.

## Whole-soma waveforms (own decks, /tmp scratch, not a signoff run)
Decks: the bench fixture (benches/fixture.spice) with the schematic cells, tt header, code 14,
1 nA and 8 nA, 0.55 and 0.65 V, 4+ periods each; saved IN, OUT, CO, FIRE, SH, FB, REF, INT, VTHR,
GSH, GFB, GREF. From each: the periods, then T = Q/I + T0 from the 1 nA and 8 nA periods, and the
levels of IN and CO at the phase edges of the last reset.

| figure (tt, code 14) | 0.55 V 1 nA | 0.55 V 8 nA | 0.65 V 1 nA | 0.65 V 8 nA |
|---|---|---|---|---|
| period (us) | 175.69 | 23.832 | 182.96 | 24.472 |
| IN - VREF at end of phi1 (mV) | -1.66 | -1.27 | -0.21 | -0.18 |
| IN - VREF, lowest just after SH falls (mV) | -7.66 | -7.31 | -10.06 | -10.00 |
| IN - VREF at FB's fall (mV) | -6.45 | -5.43 | -9.28 | -8.85 |
| IN - VREF after FB's fall (mV) | -7.25 | -6.09 | -10.74 | -10.21 |
| IN - VREF at the comparator's crossing (mV) | 2.77 | 7.20 | 4.14 | 7.76 |
| CO ramp start, extrapolated to INT's rise (mV above VREF) | 16.4 | 16.3 | 24.2 | 28.0 |
| CO at FIRE - VREF (mV) | -183.7 | -189.4 | -183.8 | -188.0 |
| Cf,eff from CO's slope (pF) | 0.874 | 0.911 | 0.875 | 0.883 |
| FIRE to INT rising (us) | 0.585 | 0.570 | 0.534 | 0.519 |
| CO crossing VTHR to FIRE (us) | 0.710 | 0.744 | 0.785 | 0.583 |
| GSH / GFB boosted level (V) | 0.972 / 1.029 | | 1.135 / 1.213 | |

From the periods: Q = 173.6 fC, T0 = 2.138 us at 0.55 V; Q = 181.1 fC, T0 = 1.831 us at 0.65 V;
g = 5.181 and 5.057 kHz/nA (2.4 % over 0.55..0.65 V in these short runs; the bench's 8 periods give
2.02 %). With f = I/(Q + I*T0): 1 % of Q moves g by -0.90 %, 100 ns of T0 by -0.47 %. The Q move
alone (+4.4 %) gives -3.77 %, the T0 move alone (-0.31 us) +1.48 %: net -2.4 %.

What the waveforms show at the end of phi1 (0.65 V, 8 nA): INT falls and SH falls within 5 ns.
S_int's opening dips OUT by 11 mV and IN by 6 mV while S_sh is still closed; S_sh's gate then
falls from 1.13 V to 0 in about 20 ns and its own charge takes IN to -10 mV. IN is captured
there: S_ref holds only CO once S_sh is open, and in phi2 the OTA (tau2 0.7 us, 0.31 us of phi2)
recovers IN by only about 1 mV. After INT rises the loop lifts IN back to its integrating level by
pushing CO up through Cf (the ramp starts 16 mV above VREF at 0.55 V, 24..28 mV at 0.65 V), and
that charge is part of every spike's Q. At 0.55 V the gates swing 0.97 V instead of 1.13 V and the
dip is 6 mV instead of 10.

## Budget of the drift (0.55 -> 0.65 V, tt; gain change, % of g)
Charge per mV of IN's swing: C_IN,eff about 1.4 pF (CO's start moves 1.6 mV per mV of IN), 0.71 % of
g per mV.

| cause | move 0.55 -> 0.65 V | gain change |
|---|---|---|
| S_sh + S_int opening at the end of phi1 (booster levels follow VDD) | IN -3.85 mV | -2.7 % |
| S_fb opening (int_qinj) | IN -0.65 mV | -0.5 % |
| phi2's recovery of IN | IN -0.4 mV | -0.3 % |
| IN at the end of phi1 (switches against the OTA's trip) | IN +1.45 mV | +1.0 % |
| IN at the crossing (OTA trip and static move at low OUT) | IN +1.37 mV | -1.0 % |
| comparator offset (two-slope fit of the crossing-to-FIRE times) | +0.31 mV | -0.15 % |
| comparator delay (same fit: 0.749 -> 0.553 us) | -0.196 us | +0.9 % |
| reset length FIRE to INT rising | -0.051 us | +0.25 % |
| I-dependent rest of T0 | -0.06 us | +0.3 % |
| sum | | -2.2 % (measured -2.4 %, bench -2.0 %) |

The trip move (1.3..1.4 mV) enters twice with opposite signs (end of phi1 and the crossing) and
nets about zero. The injected charge at the end of phi1, mostly S_sh's and S_int's, is the
dominant term (-2.7 %, plus -0.5 % from S_fb); the comparator's and the one-shot's faster timing at
0.65 V hide about 1.2 % of it. The block that dominates is the switch network's gate drive:
the boosters' level, 1.77 x VDD, sets the channel charge that S_sh leaves on IN.

## Exploration in scratch copies (own decks, tt, 8 nA only, 0.55 and 0.65 V)
S_sh's booster (cells/booster.spice) lies outside the drawn core, so its turn-off edge can change
without a layout change. The idea: S_int opens a few ns before S_sh; while S_sh is still on, S_ref
takes back through it the charge that S_int and S_sh put on IN. A slower fall of GSH leaves more
time for that and lets more of S_sh's own channel charge leave through CO; the charge that is cut
off on IN is then set more by the threshold than by the boosted level.

| variant (S_sh's booster only) | IN after FB's fall, 0.55 / 0.65 V (mV) | move (mV) | period at 8 nA, 0.55 / 0.65 V (us) |
|---|---|---|---|
| as is (MPD W=6, MN6 W=4, MNP W=1 L=0.5) | -6.09 / -10.21 | -4.12 | 23.832 / 24.472 |
| v1: MPD W=0.42, MN6 W=1 | -6.33 / -9.56 | -3.23 | 23.887 / 24.331 |
| v2: MPD W=0.42, MN6 W=0.42 | -6.30 / -9.09 | -2.79 | 23.880 / 24.231 |
| v3: v2 with MN6 L=1 and MNP L=4 | -3.80 / -8.76 | -4.96 | 23.315 / 24.160 |

v3 failed: GSH's boosted level fell (0.93 V at 0.55 V against 0.97), S_sh no longer wrote IN to
VREF in phi1 at 0.55 V (IN +4.4 mV at the end of phi1 against -1.3 mV), and the move grew. GSH still
falls from its level to about 0.75 V in about 10 ns at 0.65 V in v2: the fall that matters (down to
S_sh's cut-off, about 0.75 V) is still fast; the INT dip (-6 mV) recovers to about -3 mV before it.
v2 was taken to the supply bench (attempt 1).

## Attempt 1 (kept): S_sh's booster with a slow turn-off edge
Change: cells/booster.spice takes parameters wpd (MPD's W) and wn6 (MN6's W), defaults 6 and 4 as
before; cells/soma.spice gives S_sh's booster wpd=0.42 and wn6=0.42 (variant v2 above). No device
of the drawn core changes; the S_fb and S_ref boosters and every block bench keep the fast edge.
Why: the charge that S_int and S_sh leave on IN at the end of phi1 is the largest mover (budget
above); a slower GSH fall leaves S_ref more time to take it back through S_sh.
Command: `signoff sim signoff/soma.toml supply --corner tt --schematic` (schematic, tt).
Result: gain 5.0714 / 5.0195 / 5.0031 kHz/nA at 0.55 / 0.60 / 0.65 V, code 15, drift_pct 1.36
(was 2.02 at code 14). Row supply still missed (1 %), by 0.36 %.
Not run for this change: the tempco bench at slow, the supply bench at slow and fast (voided before
this change at both, see signoff/pending), the block benches (they drive their own boosters at the
default, fast edge, so their figures do not change), the whole soma at the slow corner. `signoff sim signoff/soma.toml neuron --corner tt --schematic`: rate_err_pct 6.116 (511.29 Hz at
100 pA, 5091.6 Hz at 1 nA, 46942 Hz at 10 nA), counter_misses 0: rows function_tt and counter met.

Turn-off edge of the booster alone (own deck, one booster at the default edge and one at wpd=wn6=0.42,
each loading two nfet_01v8 W=10 L=0.35 gates as S_sh does; IN falls at t = 0; schematic):

| corner, VDD | boosted level (V) | to 0.75 V: fast / slow edge (ns) | to 0.1 V: fast / slow edge (ns) |
|---|---|---|---|
| tt 27 C, 0.55 V | 0.977 / 0.974 | 11 / 29 | 39 / 71 |
| tt 27 C, 0.60 V | 1.060 / 1.058 | 9 / 22 | 24 / 40 |
| tt 27 C, 0.65 V | 1.142 / 1.139 | 9 / 18 | 17 / 26 |
| ss 0 C, res/cap high, 0.55 V | 0.996 / 0.996 | 30 / 114 | 122 / 270 |
| ss 0 C, res/cap high, 0.60 V | 1.081 / 1.080 | 19 / 60 | 61 / 117 |
| ss 0 C, res/cap high, 0.65 V | 1.164 / 1.164 | 14 / 36 | 36 / 61 |

At the slow corner and 0.55 V the slow edge takes 270 ns to bring GSH to 0.1 V, against a phi2 of
about 0.3 us: S_sh is cut off (0.75 V) 114 ns into phi2, but little margin is left before FB falls.
Not verified in the whole soma at slow (its operating point is voided there, signoff/pending).
The slow edge buys its improvement at 0.65 V, where the edge is still 18..26 ns long at tt: a
further gain would need S_int's lead over S_sh to be bias-timed (the os_int_first row allows up to
50 ns) rather than a gate delay, which moves 4x between tt and slow.

## Further exploration (own decks, tt, 8 nA, 0.55 and 0.65 V), on top of attempt 1
What is left at 0.65 V: GSH still crosses S_sh's cut-off (about 0.75..0.8 V) within about 20 ns of
INT's fall. The delay before B starts to fall is INN's rise through MP0 (W=1 L=0.35), which also
turns MP6 off and MN6 on; a slower INN makes B's fall a gentler ramp (MP6 and MN6 overlap).

| variant (S_sh's booster, with attempt 1's MPD and MN6) | IN after FB's fall, 0.55 / 0.65 V (mV) | move (mV) | period at 8 nA, 0.55 / 0.65 V (us) |
|---|---|---|---|
| attempt 1 (v2) | -6.30 / -9.09 | -2.79 | 23.880 / 24.231 |
| v4: MP0 W=0.42 L=0.5 | -5.80 / -7.46 | -1.66 | 23.772 / 23.887 |
| v5: MN6 L=1 | -6.27 / -8.48 | -2.21 | 23.875 / 24.100 |

Turn-off edge of the booster alone (own deck as above): time from IN's fall to GSH at 0.75 V and at
0.1 V, fast (default) edge against the variant:

| corner, VDD | attempt 1: to 0.75 / 0.1 V (ns) | v4: to 0.75 / 0.1 V (ns) | v5: to 0.75 / 0.1 V (ns) |
|---|---|---|---|
| tt 27 C, 0.55 V | 29 / 71 | 42 / 84 | 35 / 80 |
| tt 27 C, 0.65 V | 18 / 26 | 26 / 34 | 28 / 33 |
| ss 0 C, res/cap high, 0.55 V | 114 / 270 | 215 / 373 | 105 / 250 |
| ss 0 C, res/cap high, 0.65 V | 36 / 61 | 66 / 91 | 44 / 71 |

(default fast edge: tt 11 / 39 and 9 / 17 ns, slow 30 / 122 and 14 / 36 ns.) At the slow corner and
0.55 V, v4 cuts S_sh off 215 ns after SH falls, against phi2 = 0.35 us there (runs/crossings.md,
C1), and GSH reaches 0.1 V about 20 ns after FB has fallen: the last 0.1..0.2 V of GSH's fall
couples through S_sh's overlap onto IN after S_fb is open (a charge that does not follow VDD).

## Attempt 2 (kept): v4, MP0 of S_sh's booster at W=0.42 L=0.5
Change: cells/booster.spice takes wp0 and lp0 (MP0's W and L; defaults 1 and 0.35 as before);
cells/soma.spice gives S_sh's booster wp0=0.42 lp0=0.5 besides attempt 1's wpd=0.42 wn6=0.42.
Command: `signoff sim signoff/soma.toml supply --corner tt --schematic` (schematic, tt).
Result: gain 5.0213 / 5.0072 / 4.9971 kHz/nA at 0.55 / 0.60 / 0.65 V, code 16, drift_pct 0.4844:
row supply met at tt (1 %).
Other rows with attempt 2 (schematic):
- `signoff sim signoff/soma.toml tempco --corner slow --schematic`: 4.9255 / 4.9884 / 5.0187 kHz/nA
  at 0 / 27 / 70 C, code 9, drift_pct 1.868 (was 3.842): row tempco met at slow.
- `signoff sim signoff/soma.toml tempco --corner tt --schematic`: 5.0148 / 5.0072 / 5.0487, code 16,
  drift_pct 0.8276 (was 1.787).
- `signoff sim signoff/soma.toml neuron --corner tt --schematic`: rate_err_pct 5.026 (517.87 Hz at
  100 pA, 5156.3 Hz at 1 nA, 47487 Hz at 10 nA), counter_misses 0.
- `signoff sim signoff/soma.toml deadtime --corner tt --schematic`: dead_us 1.845 (was 2.026; row
  dead_time, 1.4 us, still missed).
The block benches (ota, integrator, oneshot, booster) drive their own boosters at the default edge:
their figures do not change with this and were not run again. Not run: the supply and tempco
benches at fast, the supply bench at slow, linearity, lowend, trim at slow and fast, startup.
- With the integrator core extracted (C only; `signoff sim signoff/soma.toml supply --corner tt`,
  the other cells schematic): 4.9681 / 4.9752 / 4.9711 kHz/nA at 0.55 / 0.60 / 0.65 V, code 15,
  drift_pct 0.1433. The same run on the cells before attempt 1 (commit 0eb7a68, files checked out
  for the run and restored): 5.0361 / 4.9765 / 4.9321, code 14, drift_pct 2.091.

No third attempt was made: attempt 2 meets the row at tt. Open: the slow corner's margin of S_sh's
turn-off against phi2 (215 ns to cut-off, GSH at 0.1 V about 20 ns after FB's fall, booster alone
at ss 0 C 0.55 V) is not checked in the whole soma at slow; the supply bench at slow was voided before this change and was not run again.
- `signoff sim signoff/soma.toml supply --corner fast --schematic` (run after the paragraph above was
  written; voided before this change, so no figure to compare): 4.7904 / 4.7655 / 4.7277 kHz/nA at
  0.55 / 0.60 / 0.65 V and 70 C, code 23, drift_pct 1.316: row supply missed at fast (1 %). Not
  analysed: at fast the boosters' edges are fastest (S_sh's variant edge not measured at ff) and the
  OTA trip and S_fb's charge move most (ota_trip_vmove 2.2 mV, int_qinj_move 0.80 fC at fast, from
  signoff/pending).

## Round 2 (LVT S_sh, stronger INT)
Since attempt 2, S_sh and S_ref became nfet_01v8_lvt (runs/switches.md) and the one-shot's INT
pull-down and INTB inverter were made stronger (docs/design-notes.md). With attempt 2's booster
settings the supply bench at tt reads 1.584 % (5.0482 / 4.9998 / 4.969 kHz/nA at 0.55 / 0.60 /
0.65 V, code 16; 1.164 % with S_sh back at nfet_01v8). Only the parameters of S_sh's booster
instance change in this round (cells/soma.spice), plus one new parameter of cells/booster.spice,
ln6 (MN6's L, default 0.35 as before). The drawn core and the one-shot are unchanged.

Own decks (tt, 27 C, code 16, 8 nA, 0.55 and 0.65 V, 110 us each, schematic cells as the
--schematic runs assemble them: build/lvs/ cinv, ota and integrator, the other cells from cells/;
saved IN, GSH, SH, FB, INT, CO, VREF, SPIKE). Figures are from the last reset of each run: IN - VREF
10 ns before FB falls (the charge S_sh's and S_int's openings leave on IN, plus phi2's drift),
IN - VREF 10 ns before INT rises (after S_fb's opening as well), the mean of the last three
periods, and GSH's fall measured from SH's fall (SH at VDD/2) to 0.75 V and to 0.1 V.

Waveforms with the round-1 settings (tt, 8 nA): INT now crosses VDD/2 only 0.7..1.5 ns before SH
(it led by a few ns before the one-shot change). IN - VREF is -0.1 mV 50 ns before SH falls at both
supplies, -1.3 / -0.9 mV at SH's fall (S_int's opening), -4.1 / -6.4 mV 120 ns later when GSH has
reached 0 (0.55 / 0.65 V), and it keeps drifting by -0.6 / -0.9 mV until FB falls (+305 ns). So
the move is still the opening of S_sh: about -2.2 mV between 0.55 and 0.65 V, in the ratio of the
gate overdrive (GSH 0.961 / 1.125 V against an LVT threshold).

| variant (S_sh's booster; wpd=0.42 wn6=0.42 wp0=0.42 unless named) | IN before FB's fall 0.55 / 0.65 V (mV) | move (mV) | move before INT's rise (mV) | period 0.55 / 0.65 V (us), change | GSH to 0.75 V / to 0.1 V at 0.55 V; at 0.65 V (ns) |
|---|---|---|---|---|---|
| default edge (wpd=6 wn6=4 wp0=1 lp0=0.35) | -5.02 / -7.75 | -2.72 | -3.52 | 24.499 / 24.984, +1.98 % | 12 / 41; 10 / 16 |
| attempt 1 (wpd=0.42 wn6=0.42) | -4.71 / -7.27 | -2.57 | -3.37 | 24.435 / 24.889, +1.86 % | 31 / 76; 19 / 25 |
| attempt 2, as committed (lp0=0.5) | -4.70 / -7.23 | -2.52 | -3.34 | 24.434 / 24.878, +1.82 % | 43 / 88; 27 / 33 |
| A: lp0=1 | -4.71 / -7.09 | -2.38 | -3.19 | 24.433 / 24.849, +1.70 % | 76 / 121; 43 / 49 |
| B: lp0=2 | -4.23 / -6.51 | -2.28 | -3.07 | 24.332 / 24.730, +1.63 % | 150 / 199; 81 / 87 |
| C: lp0=0.5 ln6=1 | -4.69 / -7.03 | -2.34 | -3.16 | 24.430 / 24.838, +1.67 % | 48 / 96; 34 / 40 |
| D: lp0=0.5, MPD L=1 | -4.81 / -7.29 | -2.48 | -3.29 | 24.455 / 24.891, +1.78 % | 50 / 94; 28 / 34 |
| E: lp0=1 ln6=1 | -4.67 / -6.89 | -2.22 | -3.04 | 24.424 / 24.809, +1.57 % | 81 / 129; 49 / 55 |
| F: lp0=1, MPD L=1 | -4.77 / -7.22 | -2.45 | -3.25 | 24.445 / 24.876, +1.76 % | 84 / 129; 45 / 51 |
| G: lp0=2 ln6=1 | -4.18 / -6.32 | -2.14 | -2.93 | 24.322 / 24.690, +1.52 % | 157 / 208; 88 / 94 |
| H: MPD L=2, wn6=4, lp0=2 (a delay, then a fast fall) | -4.55 / -7.14 | -2.59 | -3.39 | 24.393 / 24.856, +1.90 % | 162 / 198; 83 / 88 |
| I: MPD L=2, lp0=2 ln6=1 | -4.25 / -6.60 | -2.35 | -3.09 | 24.340 / 24.747, +1.67 % | 178 / 228; 95 / 101 |
| J: lp0=1 ln6=2 | -4.52 / -6.52 | -2.00 | -2.80 | 24.393 / 24.734, +1.40 % | 97 / 156; 61 / 67 |
| K: MPD L=1, wn6=1, lp0=4 | -0.88 / -5.89 | -5.01 | -0.11 | 24.236 / 24.600, +1.50 % | 316 / 366; 159 / 164 |
| L: lp0=0.5 ln6=4 | -4.41 / -6.12 | -1.71 | -2.53 | 24.373 / 24.653, +1.15 % | 93 / 164; 64 / 70 |
| M: lp0=1 ln6=4 | -4.27 / -5.98 | -1.71 | -2.52 | 24.341 / 24.622, +1.16 % | 128 / 198; 80 / 86 |
| N: lp0=0.5 ln6=2 | -4.60 / -6.67 | -2.07 | -2.89 | 24.412 / 24.765, +1.45 % | 64 / 123; 45 / 51 |
| P: lp0=0.5 wn6=0.84 ln6=4 (run after L's slow-corner check) | -4.66 / -6.72 | -2.07 | -2.90 | 24.423 / 24.775, +1.44 % | 66 / 121; 47 / 53 |
| Q: lp0=0.5 ln6=3 (same) | -4.51 / -6.37 | -1.86 | -2.69 | 24.392 / 24.703, +1.28 % | 79 / 145; 55 / 61 |

(The MPD L variants were run with a temporary MPD-length parameter that was not kept.) Reading:
with S_int now opening together with S_sh, the delay before GSH falls does nothing (H is worse
than attempt 2) and a slower MPD does little (D, F); what helps is a slower last part of the fall,
through S_sh's cut-off, which MN6 alone sets (C, J, L: ln6 1, 2, 4). K keeps S_sh on past FB's fall
at 0.55 V (GSH at 0.1 V 60 ns after FB falls): rejected. L and M give the same move; L has the
faster edge (less risk at the slow corner), so L went to the bench. P and Q (a faster MN6 than L)
give back part of the gain: the improvement comes from the slowness itself. On the bench the 8 nA
period change (this table) has read about 0.24 % above drift_pct (attempt 2: 1.82 -> 1.584;
E: 1.57 -> 1.333; L: 1.15 -> 0.926), so P and Q would not reach 1 % with margin; not benched.

Supply bench at tt (schematic), `signoff sim signoff/soma.toml supply --corner tt --schematic`:

| settings | gain 0.55 / 0.60 / 0.65 V (kHz/nA) | code | drift_pct |
|---|---|---|---|
| attempt 2 (before this round; figure quoted at the start of this round, not run again here) | 5.0482 / 4.9998 / 4.969 | 16 | 1.584 |
| E: wpd=0.42 wn6=0.42 ln6=1 wp0=0.42 lp0=1 | 5.0494 / 5.0104 / 4.9825 | 16 | 1.333 (missed) |
| L: wpd=0.42 wn6=0.42 ln6=4 wp0=0.42 lp0=0.5 | 5.06 / 5.0306 / 5.0134 | 16 | 0.926 (met) |

Kept: L (cells/soma.spice; ln6 added to cells/booster.spice, default 0.35 as before).

Other rows with L (schematic):
- `signoff sim signoff/soma.toml tempco --corner slow --schematic`: 4.9054 / 4.9892 / 5.0416 kHz/nA
  at 0 / 27 / 70 C, code 9, drift_pct 2.73: row tempco met at slow (3 %). Not run with attempt 2's
  settings after the LVT and one-shot changes, so there is no figure of this round to compare with
  (attempt 2 before them: 1.868 %).

Turn-off of S_sh at the slow corner with L (own deck as above with the slow header: ss, 0 C, res/cap
high, 0.55 V, code 9, 8 nA, last reset; schematic): INT falls 8 ns before SH; FB falls at +300 ns and
INT rises at +651 ns after SH's fall. GSH is at 0.83 V when FB falls, 0.67 V at +500 ns, reaches
0.75 V at +398 ns and 0.1 V at +662 ns, 11 ns after INT has risen. With attempt 2's settings in
the same deck: 0.75 V at +235 ns, 0.1 V at +400 ns (before INT's rise, 100 ns after FB's fall).
So with L, S_sh (LVT) is not fully off when S_fb opens and only reaches 0.1 V just as S_int closes
at ss 0 C 0.55 V: the phase order then rests only on GSH being below the LVT nfet's threshold by
then (that threshold at ss 0 C was not measured here). The 8 nA period there moved 23.582 -> 23.391 us (-0.8 %).
Open: this margin is not acceptable as a design rule without a check; a faster MN6 at slow (it
is W=0.42 L=4, a W/L 11x smaller than at L=0.35) would need either the one-shot's phi2 longer at
slow or a turn-off whose slowness does not grow 4x from tt to ss 0 C. Not run with L: supply bench
at slow and fast, tempco at tt and fast, neuron, deadtime, block benches (they use the default
booster edge, unchanged), the extracted-core supply run.

## Round 3 (fast corner, 70 C)
Row tempco (trimmed gain movement over 0..70 C, at most 3 %) at fast (ff, 0.6 V for the gains,
res and cap low): 4.274 % in the sign-off run of 01c1bb0 (integrator core extracted): 4.9782 /
4.9685 / 4.7658 kHz/nA at 0 / 27 / 70 C, code 22. The gain is flat from 0 to 27 C and falls 4 %
from 27 to 70 C. Every figure below is a schematic figure (the cells as the --schematic runs
assemble them: build/lvs/ cinv, ota and integrator, the other cells from cells/) at the fast
corner's models, 0.6 V, code 22, unless it says otherwise.

### Analysis (own decks, not a signoff run)
Decks: the corner's sign-off header (ff, res and cap low) with `.temp 27` or `.temp 70` and
`.param vdd=0.6` after it, the schematic cells, benches/fixture.spice, code 22, 1 nA (4 periods)
and 8 nA (5 periods), at most two runs at once, one thread each; saved IN, OUT, CO, FIRE, SH, FB,
REF, INT, GSH, GFB, GREF, VTHR, VREF, SPIKE. Periods are the mean of the last four; Q and T0 from
T = Q/I + T0 at 1 and 8 nA; g is the chord (f(8 nA) - f(1 nA))/7 nA, as the bench takes it.

| cells as committed (01c1bb0's schematic) | 27 C | 70 C |
|---|---|---|
| period 1 nA / 8 nA (us) | 184.944 / 24.4089 | 196.115 / 25.4891 |
| Q (fC) | 183.47 | 195.00 (+6.3 %) |
| T0 (us) | 1.475 | 1.114 (-0.361) |
| g (kHz/nA) | 5.0802 | 4.8762 (-4.02 %; bench -4.08 %) |

Levels through the last reset at 1 nA (IN - VREF in mV; 8 nA reads within 1 mV of these):

| point of the reset | 27 C | 70 C |
|---|---|---|
| FIRE - 10 ns (end of the ramp) | +4.89 | +4.58 |
| SH's fall (S_int already open) | -0.87 | -0.69 |
| SH's fall + 50 ns (S_sh open, GSH at 0) | -3.29 | -5.43 |
| FB's fall - 10 ns (end of phi2) | -7.16 | -12.62 |
| FB's fall + 20 ns (S_fb open: IN floats from here) | -8.02 | -13.76 |
| CO - VREF at FIRE (mV) | -209.53 | -210.94 |
| comparator's crossing (CO = VTHR) to FIRE, 1 nA / 8 nA (ns) | 506 / 375 | 2004 / 546 |
| IN's rise over the ramp, 1 nA (mV) | 4.7 | 9.6 |

Reading. Q rises by 11.5 fC and T0 falls by 0.36 us from 27 to 70 C; the Q move alone gives about
-5.6 % of g, the T0 move about +1.5 %. Once S_fb opens, IN floats, and the charge a spike costs is
Cf times Cf's voltage change plus IN's capacitance to ground times IN's change, both counted from
FB's fall to FIRE. The level IN floats from is 5.7 mV lower at 70 C; with Cf (0.745 pF of MIM plus
the OTA's Miller part) and about 1.5 pF from IN to ground (Csyn 0.2 pF and the OTA's input; the
value that makes the 27 and 70 C slopes give the same Cf), that is about 12.9 fC, nearly all of
the 11.5 fC. The comparator fires 1.4 mV further down at 70 C (its offset moves at ff 70 C,
docs/design-notes.md, about +1 fC); IN at FIRE is 0.3 mV lower (-0.5 fC). The 5.7 mV come from
three steps of the reset: S_sh's opening (-2.4 mV at 27 C, -4.7 mV at 70 C: -2.3 mV), the drift of IN
in phi2 while the OTA in unity feedback pulls it towards its trip (-3.9 / -7.2 mV: -3.3 mV; trip
-9.2 mV at fast in the ota bench, settling with tau2 1.05 us, so 0.3 us of phi2 leaves IN wherever
the partial settling towards a temperature-dependent trip has got to), and S_fb's opening (-0.9 /
-1.1 mV). So the cause is that phi2 hands the ramp a start level set by the OTA's trip and partial
settling, both of which move with temperature at ff (the trip at 70 C is the OTA's poor headroom at
fast, runs/ota.md), plus S_sh's opening charge onto IN, which grows at 70 C. The one-shot's timing
moves little (FIRE to INT's rise 499 -> 510 ns at 1 nA); its 707 nA of idle leakage at ff 70 C
does not show in IN's levels.

### Attempt 1 (fast corner, not to land): S_sh stays closed through phi2
Change: cells/soma.spice, S_sh's booster takes FB instead of SH as its input (`Xbsh FB GSH ...`,
its slow edge kept): S_sh and S_ref hold IN and CO at VREF until FB falls, so the OTA's trip no
longer sets the level IN floats from (IN then starts at VREF plus the switches' opening charges;
OUT is held near VREF through S_fb, S_sh and S_ref in phi2). Commit on wip-fast, reverted by
attempt 2's commit (the input stays FB there, the edge does not).
Own decks as above: Q 181.30 -> 183.87 fC (+1.4 %), T0 1.696 -> 1.613 us, g 5.0840 -> 5.0377
kHz/nA from 27 to 70 C: -0.91 % (against -4.02 %). Rejected: with the slow edge, GSH is still at
0.78 V (27 C) and 0.13 V (70 C) when INT rises, so S_sh is not open when S_int closes (a phase
order the plan forbids). No signoff run.

### Attempt 2 (fast corner, not to land): attempt 1 with the booster's default (fast) edge
Change: cells/soma.spice, `Xbsh FB GSH VDD VSS booster` (default edge), so GSH is at 5 mV
20 ns after FB's fall. Commit on wip-fast (the cells change stays in that commit; the branch is
not to be merged as it is). Why: the phase order of attempt 1 with the same start level of IN;
the slow edge was made for S_sh's opening against SH's timing (rounds 1 and 2), where S_ref took
the charge back through S_sh; here S_sh opens with S_fb.
Own decks: IN at FB's fall - 10 ns -0.10 / -0.26 mV (27 / 70 C), at FB's fall + 20 ns -5.73 /
-6.23 mV; Q 182.67 -> 186.77 fC (+2.2 %), T0 1.641 -> 1.582 us, g 5.0617 -> 4.9724 kHz/nA: -1.76 %.
What is left: the comparator's offset at 70 C (CO at FIRE 1.4 mV lower, the crossing to FIRE
497 -> 2051 ns at 1 nA), S_fb's and S_sh's opening charges (0.5 mV more at 70 C), and IN's larger
rise over the ramp. T0 at 27 C rose from 1.475 to 1.641 us (the loop settles OUT after S_int
closes instead of in phi2), so the dead_time row would lose about 0.17 us.
Command: `signoff sim signoff/soma.toml tempco --corner fast --schematic` (schematic, fast):
4.9726 / 4.9688 / 4.8564 kHz/nA at 0 / 27 / 70 C, code 23, drift_pct 2.338: row tempco met at
fast on the schematic (3 %).

### Attempt 3 (fast corner, not to land): attempt 2 with round 1's slower edge
Change: cells/soma.spice, `Xbsh FB GSH VDD VSS booster wpd=0.42 wn6=0.42` (round 1's attempt-1
edge; GSH at 0.25 V 20 ns after FB's fall at 27 C and at 1 mV when INT rises, so the phase order
holds). Why: attempt 1's slow edge gave -0.91 % against attempt 2's -1.76 %; the question was
whether a slower edge that still opens S_sh before S_int closes keeps that.
Own decks: Q 182.00 -> 186.07 fC (+2.2 %), T0 1.644 -> 1.588 us, g 5.0783 -> 4.9884 kHz/nA:
-1.77 %, the same as attempt 2. So attempt 1's better figure came from S_sh still conducting when
S_int closes (the phase-order fault itself), not from the edge. No signoff run (no gain over
attempt 2). Commit on wip-fast; cells/soma.spice is restored to 01c1bb0's (68cb62e's) text in the
commit that adds this record, so the branch's cells are as on main.

### Summary of round 3
Cause: at ff and 70 C the reset hands the ramp a start level of IN that is 5.7 mV lower than at
27 C, set in phi2 by the OTA's unity-feedback settling towards a trip that moves with temperature
at fast, plus a larger S_sh opening charge; with about 2.2 pF on IN (Cf and IN to ground) that is
+6.3 % of Q, partly offset by a 0.36 us shorter T0. Best: attempt 2 (S_sh closed through phi2 on
FB's booster, default edge), 2.338 % on the tempco bench at fast (schematic), against 4.98 % for
the cells as on main in the same bench (`signoff sim signoff/soma.toml tempco --corner fast
--schematic` on 68cb62e's cells, run after attempt 3: 5.01 / 4.9839 / 4.7619 kHz/nA at 0 / 27 /
70 C, code 23; the sign-off run's 4.274 % had the core extracted). Not run for it: tt
and slow corners of any row, the supply bench at fast (the same cause should enter there through
the trip's supply move, not checked), deadtime (T0 at 27 C, fast, rose 0.17 us in the own decks),
the one-shot bench (SH now drives only INT's timing; S_sh's booster loads FB), layout.
- Attempt 2 on the supply bench at fast (cells/soma.spice of attempt 2's commit checked out for the
  run and restored): `signoff sim signoff/soma.toml supply --corner fast --schematic`: 4.9394 /
  4.8564 / 4.7742 kHz/nA at 0.55 / 0.60 / 0.65 V and 70 C, code 23, drift_pct 3.403, against
  1.805 % in the sign-off run of 01c1bb0 (core extracted; no schematic figure on main's cells taken
  here). Attempt 2 trades the tempco row for the supply row: S_sh now opens with the fast edge at
  FB's fall, so its channel charge, which follows the boosted level and so VDD, lands on IN with
  S_fb open and nothing to take it back (the mechanism of rounds 1 and 2). Not to land as it is; a
  reset that keeps IN held through phi2 needs an S_sh opening whose charge does not follow VDD
  (the bias-limited turn-off named in round 2) before it can serve both rows. Not tried here.
