# Model against transistors at 1 nA (row model_match): attempts

Bench: `signoff sim signoff/soma.toml model --corner tt --samples 0 -j 1` (benches/model.py; the
model model/soma.va compiled by `make model`). Transistor rate: schematic blocks with the drawn
integrator core extracted (C only), default code 19, 1 nA, 4 periods. Model: parameters from the
block benches at the same corner only; the transistor rate is never used to set one.

## Attempt 1 (replaced by attempt 3): ramp start from the integrator bench's reset C

Parameters at tt (model bench, schematic block benches): cf 0.877 pF (charge balance on IN over
the integrator bench's 9.0..11.9 us ramp at 2 nA), ctot 1.744 pF, a0 56.9 (0.2 V over the ota
bench's static input move of 3.52 mV), vstart +8.08 mV (int_ramp_start_mv), t0loop 0.701 us,
VTHR(19) 101.30 mV, voff -0.01 mV, tcmp 0.615 us, tfire_int 0.533 us: Q = 187.7 fC,
T0 = 1.849 us.

| corner | rate_model_hz | rate_law_hz | rate_tran_hz | rate_err_pct | inl25_pct (code) |
|---|---|---|---|---|---|
| tt | 5275.7 | 5275.2 | 5095.3 | 3.54 (misses 3) | 2.12 (15) |
| slow | 4354.1 | 4353.4 | 5185.0 | 16.0 (misses 3) | 2.98 (7) |
| fast | 5089.1 | 5088.8 | 5277.6 | 3.57 (misses 3) | 1.32 (22) |

Parameters at slow: cf 1.199 pF, ctot 1.686 pF, a0 65.0, vstart -13.73 mV, t0loop 0.854 us,
VTHR(19) 101.44 mV, voff -0.46 mV, tcmp 1.046 us, tfire_int 0.906 us (Q 226.9 fC, T0 2.81 us).
At fast: cf 0.899 pF, ctot 1.641 pF, a0 17.6 (static input move 11.4 mV), vstart -4.49 mV,
t0loop 0.539 us, VTHR(19) 101.16 mV, voff -2.32 mV, tcmp 0.273 us, tfire_int 0.488 us
(Q 195.2 fC, T0 1.30 us). Runs `signoff sim signoff/soma.toml model --corner slow` (and fast)
`--samples 0 -j 1`, wall 5 min 4 s (slow) and 4 min 46 s (fast), 4 min 38 s at tt.

At slow the integrator bench's ramp figures are not steady-state values: the ota bench gives
gm 1.20 uS and tau2 2.12 us there (budgets 3.5 uS and 0.7 us), so its fit windows (9.0..11.9 us
for reset C, 6.0..11.9 us for the T0_loop instances) lie inside the loop's recovery. cf from
the charge balance reads 1.199 pF (0.877 at tt; the kit's cap-high corner is about +11 %) and the
start -13.7 mV; the 16 % is the bench's window, not the model's law.

The model follows its own law within 0.01 %; the miss is in Q. The transistor period asks for
Q + I*T0 = 196.3 fC, 6.7 fC (3.5 %) more than the block figures give.

Waveforms (transistor soma at tt, 1 nA, IN, CO, OUT, FIRE, INT, VREF, VTHR saved; run in a
scratch folder, schematic): at INT's rise, at the end of the one-shot's sequence, IN is kicked
to about 15 mV below VREF and CO to about 20 mV below it; both recover over about 10 us. CO's
ramp, fitted over 10..30 us after INT's rise, extrapolates back to VREF + 13.4 mV (30..100 us:
+14.8 mV; the slope then grows as IN rises by the OTA's static move, to +4.4 mV above VREF at
FIRE). The integrator bench's reset C (phases from PWL sources through 10 kOhm into the
boosters, phi2 about 0.57 us) gives +8.08 mV. The difference, about 5..7 mV of start on
0.9 pF, is the 6.7 fC. Cause: the integrator bench's reset does not reproduce the kick that the
one-shot's own INT/INTB edges (and the boosters driven by the one-shot) put on IN and CO at the
end of the soma's reset.

## Attempt 2 (not kept): the ramp starts of the T0_loop instances

The integrator bench's T0_loop instances run the plan's phases (phi1 0.15 us, phi2 0.35 us, as
the one-shot makes them: os_phi1_us 0.151, os_phi2_us 0.329 at tt). Added as printed figures:
int_ramp_start_1na_mv = +7.23 mV and int_ramp_start_10na_mv = +14.20 mV (CO fitted over
6.0..11.9 us, extrapolated to INT's rise). Taken as the model's start (line through the two
points, to 0 nA) and its I-dependent term: vstart +6.45 mV, t0loop -0.703 us, Q = 186.2 fC, so
the law gives 5357 Hz at 1 nA, +5.1 % against the transistors, worse than attempt 1; the hold
tfire_int + t0loop came out negative and the model run stopped (timestep too small at FIRE).
derive() now rejects a hold that is not positive. These instances too are driven by sources,
so they share attempt 1's cause.

## Attempt 3 (committed): the integrator reset by the real one-shot (benches/int_reset.sp)

Bench int_reset (signoff/soma.toml, no rows): two copies (1 nA, 10 nA) of the integrator core
(extracted) with its own bias cell, the one-shot, the three boosters with cells/soma.spice's
instance parameters, the spike buffer, a comparator copy on CO (INN 0.1 V through 10 kOhm) and
the soma's wire loads; FIRE from a source through 10 kOhm (10 ns edges, 0.3 us high); CO and OUT
held at 0.1 V for the operating point so that Cf carries a finished ramp's charge at FIRE.
The model bench now runs int_reset and the comparator bench only (integrator.sp, ota.sp and
oneshot.sp are no longer run by it; integrator.sp is back to main's figures).

Waveforms looked at (scratch runs, schematic blocks, extracted core, 1 nA): int_reset against
the transistor soma at tt and slow, IN, CO, OUT, GSH, GFB, GREF, INT, FIRE aligned at INT's rise.
The phases coincide (FIRE to INT 0.560 us bench / 0.558 us soma at tt, 0.940 / 0.961 us at slow:
the soma's FIRE edge is the comparator's, slower than the bench's 10 ns); CO of the bench stays
within 0.4 mV of the soma's over the whole 195 us ramp at tt and within about 0.1 mV at slow.
IN is kicked to about 17 mV below VREF at INT's rise at tt and recovers in about 15 us; at slow
IN is still creeping up at 40 us (-15 to -11 mV), so a window of 15..40 us is not recovered there.
The slope also keeps moving with OUT after the recovery (1 nA over CO's slope, soma at tt: 0.938 pF
over 15..40 us, 0.910 over 40..100, 0.901 over 100..150; slow 1.175, 1.021, 0.997), so a line
from the ramp's start misses its end: at tt, 15..40 us gives Cf_eff 0.946 pF and V_ext +13.3 mV
(bench), Q + I*T0 = 201.7 fC against 196.3 fC that the transistor period asks (-2.7 %).
Window taken instead: the ramp's last 50 mV before a 0.1 V threshold (CO 160 -> 110 mV; at 1 nA
about 141..187 us after INT's rise at tt, 132..182 at slow, 133..178 at fast; at 10 nA about
15..20 us, after the loop's recovery at tt and slow: the 10 nA ramp is about 18 us long), the line
extrapolated back to INT's rise. The soma's own ramp over the same levels gives 0.9200 pF and
+12.55 mV at tt (bench 0.9204, +12.86) and 1.0033 pF, -9.08 mV at slow (bench 1.0031, -8.63).

Derivation (benches/model.py, derive): Q(I) = Cf_eff(I)*(VREF + V_ext(I) - VTHR - V_off) at
1 nA and 10 nA; t0loop = (Q(10 nA) - Q(1 nA))/9 nA; vstart = V_ext(1 nA) - 1 nA*t0loop/Cf_eff(1 nA);
T0 = tcmp + tfire_int + t0loop. At 1 nA this is Q(1 nA) with T0 = tcmp + tfire_int (printed as
model_q_1na_fc, model_t0_1na_us). t0loop uses each current's own Cf_eff (the charge form), not
Cf_eff(1 nA)*(V_ext(10 nA) - V_ext(1 nA))/9 nA: the 10 nA slope differs (0.932 against 0.920 pF
at tt, 1.057 against 1.003 pF at slow), and the charge form keeps both ramps' crossing times.
The ramp's start rises with the current (V_ext +12.9 / +18.7 mV at tt), so t0loop is positive
(a longer period), the sign the model's hold carries.

Figures (`make sweep`: signoff sim signoff/soma.toml model linearity --corner tt,slow,fast
--samples 0 -j 1 --out build/sweep, commit 689d435; schematic blocks, extracted core):

| corner | cf pF | vstart mV | t0loop us | VTHR(19) mV | voff mV | tcmp us | tfire_int us | Q fC | T0 us | Q(1 nA) fC | rate_model_hz | rate_tran_hz | rate_err_pct |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.9204 | +11.91 | 0.873 | 101.30 | -0.01 | 0.615 | 0.560 | 193.85 | 2.048 | 194.72 | 5105.3 | 5095.3 | 0.20 |
| slow | 1.0031 | -11.04 | 2.417 | 101.44 | -0.46 | 1.046 | 0.940 | 188.56 | 4.402 | 190.98 | 5183.4 | 5185.0 | 0.03 |
| fast | 0.8982 | +6.76 | 0.680 | 101.16 | -2.32 | 0.273 | 0.503 | 186.76 | 1.456 | 187.44 | 5313.4 | 5277.6 | 0.68 |

The model follows its law within 0.02 % at each corner (rate_law_hz 5104.8, 5182.4, 5313.0).
inl25_pct at the trimmed code: slow 5.05 (code 7; transistors' 5 points 3.44), fast 1.55
(code 22; transistors 0.84); tt failed (below). runs/sweep.md has the points.
Cost: the model bench's runs beyond the shared trim take about 1.2 min of CPU a corner (int_reset
about 17..25 s, comparator 4 s, the transistor 1 nA rate 30..36 s, VTHR and the model runs a few
seconds; run folders of build/sweep); attempt 1's bench took 4 min 38 s..5 min 4 s wall with the trim.

Failure met: model, the 25-point sweep at tt (trimmed code 15, VTHR 114.0 mV): the point at
383 pA gave 5 spike edges, 6 needed. Cause: a glitch of the model's smooth latch: as CO reaches
the threshold, RST rises only to about 0.001 and falls back, yet S_ref's steep gate step
conducts for a moment and lifts CO by about 21 mV without a spike, so one period is 1.25 of the
others (a scratch rerun of the point with a longer stop showed it in the second period, CO 114 ->
135.6 mV at 1431 us, RST 0.001). Not fixed: the other 24 points at tt and all 50 at slow and fast
have periods within 0.1 % of each other. Open: make the latch's set regenerative enough that a
partial set cannot close the switches (for example gate the switches on the timer W rather than on
RST), then rerun `make sweep`.

At slow and fast the model's sweep at the trimmed code departs from the transistors' points by
-1.6..+0.5 % (slow) and up to +4.1 % at 100 pA (fast): the model has no leakage into IN and no
low-current term; int_reset's currents are 1 and 10 nA only.

## What attempt 3 took from attempts 1 and 2 (the proposal they ended with)

A block bench of the integrator driven by the one-shot cell itself (FIRE from a source, SH, FB,
REF through the three boosters, INT and INTB from the one-shot), printing the ramp start at
1 nA and 10 nA from a fit well after the recovery (say 15..40 us after INT's rise). That keeps
the parameters the block benches' own, and carries the end-of-reset kick that attempt 1 misses.
