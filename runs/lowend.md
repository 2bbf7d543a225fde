# Row lowend_hot at the slow corner: decomposition and recorded attempts

Row lowend_hot (locked): the rate at 100 pA at 70 C within 10 % of the trimmed gain line, slow
and fast corners. Bench benches/lowend.py: trim at 27 C and 0.6 V (g_trim = (f(8 nA) - f(1 nA))/7 nA),
then f(100 pA) at 70 C and the corner's supply (0.55 V at slow); err_pct = |f/(g_trim*100 pA) - 1|.
Every figure here is from ngspice 45 on the SKY130 kit with the integrator core extracted (C only,
`make layout`) and every other block from its schematic, 2026-12-25.

## Baseline (this branch at aaf02b7)
`signoff sim signoff/soma.toml lowend --corner slow`: code 7, f(100 pA) 560.1 Hz, g_trim
4.98757 kHz/nA, err_pct 12.3 (row missed, 10 %).

## Decomposition (slow corner: ss, res high, cap high)
With 1/f = Q/I + T0, Q and T0 come from the periods at 1 nA and 8 nA (mean of the last 8):

| condition | f(1 nA) Hz | f(8 nA) Hz | Q fC | T0 us | chord g kHz/nA | 1/Q kHz/nA |
|---|---|---|---|---|---|---|
| 27 C, 0.60 V (the trim, code 7) | 5602.06 | 40515 | 175.80 | 2.707 | 4.9876 | 5.6883 |
| 70 C, 0.60 V (code 7) | 5538.95 | 40984.6 | 178.45 | 2.094 | 5.0637 | 5.6039 |
| 70 C, 0.55 V (code 7) | 5608.84 | 41090.5 | 175.95 | 2.343 | 5.0688 | 5.6835 |

The 27 C runs are the bench's own trim runs (its folder under build/signoff/soma.sim.lowend);
the 70 C runs are scratch copies of the bench's deck (same header, cells and fixture, code 7,
IN, CO, OUT, FIRE, SH, FB, INT, GSH, VTHR and VREF saved); the scratch 27 C run at 1 nA gave the
bench's 5602.06 Hz to six digits. f(100 pA) / (g_trim*100 pA) = 1.1230 is the product of:

| term | factor | share of err |
|---|---|---|
| the trim's dead time: (1/Q_trim)/g_trim, the chord of a law with T0 = 2.707 us | 1.1405 | +14.0 % |
| Q's move from 27 C, 0.6 V to 70 C, 0.55 V: Q_trim/Q_hot | 0.9992 | -0.1 % |
| (of which temperature, 27 to 70 C at 0.6 V: Q +1.5 %) | (0.9852) | (-1.5 %) |
| (of which supply, 0.6 to 0.55 V at 70 C: Q -1.4 %) | (1.0142) | (+1.4 %) |
| T0 at 100 pA: 1/(1 + I*T0_hot/Q_hot) | 0.9987 | -0.1 % |
| the rest at 100 pA (leakage out of IN at 70 C, about 1.3 pA equivalent) | 0.9868 | -1.3 % |
| product | 1.1230 | err 12.30 % (bench 12.3) |

So the row's miss is the trim's chord, nothing else: Q at 70 C and 0.55 V is within 0.1 % of Q at
the trim (temperature and supply move it by +1.5 and -1.4 % and cancel), and the leakage term at
70 C helps. Meeting 10 % with the other terms as they are needs the chord's bias b = 1 - g/(1/Q)
at most 0.105, T0 at ss, 27 C, 0.6 V at most about 2.25 us: 0.46 us less than now.

T0 at ss, 27 C, 0.6 V taken apart (scratch runs at 1 and 8 nA, last reset; each interval's share of
T0 is (8*d(8 nA) - d(1 nA))/7):

| part | 1 nA | 8 nA | share of T0 |
|---|---|---|---|
| CO crossing VTHR to FIRE (comparator) | 1.442 us | 0.952 us | 0.882 us |
| FIRE to INT rising (one-shot and boosters; phi1 0.18 us, phi2 0.32 us, FB's fall to INT 0.12 us) | 0.657 us | 0.642 us | 0.640 us |
| INT rising to the next crossing, less Q/I (the integrating loop) | 176.404 us | 23.090 us | 1.196 us |
| sum | | | 2.717 us (T0 from the periods 2.707 us) |

The loop's part: IN's level during the ramp rises with I (mid-ramp IN - VREF +1.68 mV at 1 nA,
+6.68 mV at 8 nA, 0.71 mV/nA): the OTA carries I plus the loads' current, I*(1 + C_L/Cf), on a
gm of 2.59 uS (ota bench at slow, 27 C, 0.6 V: `signoff sim signoff/soma.toml ota --corner slow
--at temp=27 --at vdd=0.6`, schematic; idd 141 nA there against 223 nA at tt, so the composites,
not the tails, set the current at ss), and the charge that lifts IN's own capacitance to ground
(Csyn plus the OTA's 0.84 pF input) is taken from the ramp at every spike in proportion to I: a
dead time of C_IN*(1 + C_L/Cf)/gm, about 1.2 us. The comparator's input on CO (0.12 pF, AC run of
the comparator with the bias cell at ss, 27 C, 0.6 V, INP 0.14..0.3 V) is a small part of C_L
(the OTA's C_OUT is 0.44 pF): taking it out altogether would save under 0.1 us.

Where each part can be reached: the loop's 1.2 us is the drawn core's OTA (gm against C_IN; the
OTA attempts are in runs/ota.md); the reset's 0.64 us sits near its rows' bounds at tt (os_phi1
>= 0.12 us, os_phi2 >= 0.3 us at 0.33 us, os_int_last) and in S_ref's booster; the comparator's
0.88 us is the one part in a block this round may change without a layout. The three attempts
below are aimed at it.

## Attempts (comparator input pair, same gate area: 48 um2 a device, the mismatch budget)
Screening: scratch runs at ss, 27 C, 0.6 V, code 7, 1 and 8 nA (the trim's condition), the
bench's deck with cells.spice's comparator edited.

| # | XM1, XM2 | crossing to FIRE 1 / 8 nA (us) | comparator's share of T0 (us) | Q fC | T0 us | chord g at code 7 |
|---|---|---|---|---|---|---|
| 0 | W=8 L=6 (as committed) | 1.442 / 0.952 | 0.882 | 175.80 | 2.707 | 4.9876 |
| 1 | W=4 L=12 (half the pair's drain on X) | 1.749 / 1.071 | 0.974 | 176.07 | 2.806 | 4.9584 |
| 2 | W=12 L=4 | 0.955 / 0.864 | 0.851 | 175.26 | 2.676 | 5.0084 |
| 3 | W=16 L=3 | 0.684 / 0.815 | 0.833 | 174.96 | 2.658 | 5.0202 |

1. Why: the first stage's X node is mostly the pair's drain junction (runs/cmp_delay.md); halving W
   halves it. Result: slower by 0.09 us of T0: at 35 nA a side a W/L of 1/3 puts the pair in
   moderate inversion, with less gm per nA than the area saves. Not taken further (no bench run).
2. Why: the other way, deeper weak inversion (W/L 3) at the same area. T0 -0.03 us; most of the
   faster firing at 1 nA is the offset (the 1 mV/us ramp fires 0.49 us sooner), which is a Q term.
3. Why: as 2, W/L 5.3. T0 -0.05 us (2.658 us); the comparator's systematic offset moves (the 1 nA
   ramp fires 0.76 us sooner than with the committed pair, 8 nA 0.14 us sooner).

Bench runs of attempt 3 (cells/comparator.spice with XM1, XM2 at W=16 L=3, ad=as=4.64, pd=ps=32.58):
- `signoff sim signoff/soma.toml lowend --corner slow`: code 7, f(100 pA) 562.68 Hz, g_trim
  5.02018 kHz/nA (Q 174.96 fC, T0 2.658 us at 27 C, 0.6 V), err_pct 12.08 (12.3 before): row still
  missed.
- `signoff sim signoff/soma.toml lowend --corner fast`: code 22, f(100 pA) 469.64 Hz, err_pct
  6.212 (1.61 % in the sign-off run of 01c1bb0): lowend_hot still met at fast, but the stretch row
  lowend_hot_fast (5 %), met before, is broken: the 100 pA rate at ff and 70 C now lies 6.2 % under
  the line (not taken apart here; the pair's offset at 70 C enters Q at 100 pA, where the ramp is
  0.1 mV/us). Not kept for this alone.

Rows that attempt 3 can move and that were not run: the comparator bench at
tt, slow and fast (cmp_delay, cmp_sysoff, the offset moves, cmp_idd) and above all cmp_offset
(3 sigma over 30 samples at tt, 8.58 mV of 10 today: the same gate area, but a pair at W/L 5.3
in deeper weak inversion; not verified), deadtime, neuron (function), supply at tt, tempco at tt.
Attempts 1 and 2 ran only as the scratch pairs above.

## Result
Nothing is kept: cells/comparator.spice is as committed. Best figure at slow: 12.08 % (attempt 3,
`signoff sim signoff/soma.toml lowend --corner slow`), against 12.3 %. The comparator's geometry
reaches 0.05 us of the 0.46 us of T0 (at ss, 27 C, 0.6 V) that the row needs; the largest part
(1.2 us) is the integrating loop of the drawn core (the OTA's gm of 2.59 uS against IN's
capacitance), then the comparator's 0.88 us and the reset's 0.64 us. Not tried here: the OTA
(core and layout), a faster comparator architecture (runs/cmp_delay.md names what it needs), and
the reset's tail (FB's fall to INT, 0.12 us at ss, 27 C, 0.6 V).
