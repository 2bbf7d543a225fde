# Model against transistors at 1 nA (row model_match): attempts

Bench: `signoff sim signoff/soma.toml model --corner tt --samples 0 -j 1` (benches/model.py; the
model model/soma.va compiled by `make model`). Transistor rate: schematic blocks with the drawn
integrator core extracted (C only), default code 19, 1 nA, 4 periods. Model: parameters from the
block benches at the same corner only; the transistor rate is never used to set one.

## Attempt 1 (committed): ramp start from the integrator bench's reset C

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

## What would close it (not done)

A block bench of the integrator driven by the one-shot cell itself (FIRE from a source, SH, FB,
REF through the three boosters, INT and INTB from the one-shot), printing the ramp start at
1 nA and 10 nA from a fit well after the recovery (say 15..40 us after INT's rise). That keeps
the parameters the block benches' own, and carries the end-of-reset kick that attempt 1 misses.
