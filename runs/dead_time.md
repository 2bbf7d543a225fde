# Row dead_time: recorded attempts

Limit: T0 <= 1.4 us at every corner (signoff/soma.limits.toml). Each attempt ran
`signoff sim signoff/soma.toml deadtime --corner tt` (schematic, 27 C, 0.6 V, default code 19);
T0 = (10/f(10 nA) - 1/f(1 nA))/9.

| # | change | f(1 nA) Hz | f(10 nA) Hz | T0 us |
|---|---|---|---|---|
| 1 | reset with S_ref closing in phi1, phi1 0.156 us, phi2 0.41 us (oneshot T2 with 4 sources) | 5168.9 | 47811 | 1.744 |
| 2 | phi2 0.29 us (T2 with 8 sources) | 5177.6 | 48054 | 1.662 |
| 3 | phi1 timer with 16 sources (phi1 0.140 us; its detector's latency, not the ramp, sets most of it) | 5171.8 | 48042 | 1.644 |
| 4 | composite OTA (runs/ota.md, tau2 0.51 us), Cf 1 pF of MIM, first landing's comparator and one-shot | 4438.4 | 42192 | 1.301 |
| 5 | as 4 with this round's comparator (two-slope delay 0.615 us) and one-shot (FIRE to INT 0.526 us) | 4380.7 | 41113 | 1.662 |
| 6 | first landing's OTA and 0.74 pF restored (the composite OTA failed at fast), this round's comparator and one-shot | 5029.2 | 46067 | 2.026 |

Analysis (tt, schematic): of T0 = 1.64 us, the comparator's delay is about 0.32 us (comparator
bench, 10 mV/us) and phi1 + phi2 0.43 us (oneshot bench); the remaining 0.9 us is the integrating
loop's recovery after S_int closes: the loop's unity-gain frequency is 153 kHz (stability bench,
OUT near 0.3 V), set by gm(INM) = 3.3 uS against the OTA's own input capacitance (about 1.75 pF,
integrator bench `int_cin_pf`) plus Cf. Shortening the phases further cannot reach 1.4 us; the row
needs an OTA with several times the gm per unit of input capacitance (smaller composite devices,
or more current than the power row leaves). Best figure: 1.644 us (attempt 3).

Second round (attempts 4..6, same bench and corner, 2026-12-24). The composite OTA cut the loop's
share (T0_loop 0.49 us at tt, integrator bench) and attempt 4 came within the row, but that OTA lost
its gain below OUT = 0.2 V at the fast corner (docs/design-notes.md) and was taken out. The
comparator kept in this round fires 0.615 us after the crossing (its offset holds still over
temperature and supply; the first landing's fired after 0.38 us, runs/cmp_delay.md), and the
restored OTA's loop takes about 0.9 us: T0 2.03 us at tt. Best figure of a kept design: 1.644 us
(attempt 3); best of any attempt: 1.301 us (attempt 4).
