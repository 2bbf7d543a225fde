# Review table: the design review's findings and their checks

One line per finding R1..R7 of the design review (design-review.md of the project's plan,
"Serious findings"): the check that answers it (a bench of signoff/soma.toml or a unit test in
tests/), its figure at the typical corner, and whether it holds. Figures are from schematic
simulations at tt (27 C, 0.6 V), run with `signoff sim signoff/soma.toml BENCH --corner tt` on
2026-12-24; every figure below, at tt and at the other corners, was checked against the CI run of
commit f4b2fdd (`.ci/run` on a clean clone, the same circuits as this file's commit), whose logs
made the figures quoted. The findings' other corners are
judged by the `signoff run` in CI (its table is in the README); where a finding needs them, the
line says so and gives what was run there.

| finding | check | figure at tt | holds? |
|---|---|---|---|
| R1 the reset does not re-initialise Cf | integrator bench: `int_ramp_start_mv` (CO - VREF after S_int closes, extrapolated from the ramp); S_sh boosted T-switch, S_ref closing with S_sh in phi1 | int_ramp_start_mv = +5.83 mV (3 % of the 0.2 V swing, a fixed part the trim absorbs); R_sh 4.57 kOhm, R_ref 4.47 kOhm at tt, R_sh 23.2 kOhm at slow | partly: at tt and fast (-3.1 mV) yes; at slow the ramp starts 18.8 mV low (CI run of f4b2fdd) and S_sh misses its 20 kOhm (row int_rsh, pending); the ramp start has no row of its own yet, and the crossings are not run |
| R2 starving only the PMOS halves | ota bench: `ota_trip_offset_mv`, `ota_gm_us`, `ota_a0_db_min`; rows ota_trip, ota_gm, ota_gm_slow, ota_a0 | trip +0.30 mV, gm 3.34 uS, A0 9.2 dB (least over OUT 0.05..0.32 V), 201 nA | partly: trip and gm hold at tt; A0 misses 40 dB at every corner, gm misses 1.5 uS at slow (1.13) and the trip misses 5 mV at slow (-12.6) and fast (-13.6): rows ota_a0, ota_gm_slow, ota_trip in pending |
| R3 low end against the chord | unit test `test_r3_low_end_against_the_trimmed_gain` (f = I/(Q + I*T0), known +4.7 %); lowend bench at slow and fast, 70 C | unit test passes (+4.7 % known answer); the lowend bench runs at 70 C at slow and fast: 9.54 % at slow, 0.53 % at fast (CI run of f4b2fdd) | yes: the measurement holds and the row is met at both corners (slow with little margin) |
| R4 supply-drift budget | oneshot bench `os_phi12_move_pct`; integrator bench `int_qinj_move_fc`; the supply row | os_phi12_move_pct 9.9 %; int_qinj_move_fc 0.70 fC; supply drift 1.126 % (4.66 % at fast) | no: the one-shot's phases (3 %) and the injected charge's move (0.5 fC) miss their budgets, and the supply row misses 1 % (rows os_move, int_qinj_move, supply in pending) |
| R5 dead-time and linearity budget | comparator bench `cmp_delay_us`; oneshot `os_phi12_us`; deadtime and linearity benches; unit test `test_r5_inl_of_the_soma_law_after_trim` | comparator delay 0.319 us; phi1 + phi2 0.431 us; T0 1.646 us; INL 1.261 % (at the trimmed code 17) | no: the comparator misses 0.2 us and T0 misses 1.4 us (three attempts, runs/dead_time.md); INL misses 1 % at tt and meets it at fast (0.84 %); the slow corner's 0 C runs are not measured (pending) |
| R6 trim law and range | threshold bench (VTHR at every code, steps); unit tests of the trim search on a nonlinear law (tests/test_trim.py); trim bench | VTHR 0.14993 V at code 0, 0.11095 V at 16, 0.10131 V at 19 (default), 0.05014 V at 31; trim at tt: code 17, 4.832 -> 4.9995 kHz/nA; MIM 0.85 and 1.15: codes 23 and 10, 5.0485 and 4.9890; six mismatch samples: 4.962..5.019 | yes at every corner (CI run of f4b2fdd): slow 4.395 -> 5.0122 at code 10, MIM 4.9840 and 4.9693; fast 5.294 -> 4.9634 at code 22, MIM 5.0605 and 4.9887 |
| R7 dead time measured from CO = VTHR | deadtime bench: T0 = (10/f(10 nA) - 1/f(1 nA))/9 from the rates; unit tests `test_r7_*` | T0 = 1.646 us from f(1 nA) 5171.7 Hz and f(10 nA) 48037 Hz; unit tests test_r7_* pass | yes, the measurement holds (no CO = VTHR timing; a missing rate fails); the figure misses the 1.4 us row at tt (pending) |

## Review of the first landing (L1..L7) and of plan version 3 (V1..V5)

One line per finding of the design review's sections "Review of the first landing" and "Review of
plan version 3". Figures are from the sign-off run `signoff run signoff/soma.toml` of 738ff40
(2026-12-25 18:21; its spec/values.csv; the integrator core extracted in every soma bench, the other blocks
schematic; the ota, comparator and one-shot block benches on their schematics), unless the line
names another run.

| finding | check | figure | holds? |
|---|---|---|---|
| L1 IN does not settle in phi2 | integrator bench `int_t0loop_us` (core extracted); rows dead_time, inl, tempco, supply | T0_loop 0.72 us tt, 0.85 slow, 0.55 fast; T0 2.00 us tt, 4.21 slow; INL 1.48 % tt, 3.24 slow | no: the faster composite OTA (tau2 0.51 us, T0_loop 0.49 us at tt, runs/ota.md) was taken out for the fast corner; the first landing's OTA stays, and its gain below OUT 0.2 V sets the slow corner's dead time (design notes) |
| L2 no body-bias difference, no pseudo-resistors | ota bench: each well's voltage, `ota_a0_db_min_hi` | A0 35.6 dB over OUT 0.2..0.32 V at tt, 12.6 at fast | no: the composite OTA with pseudo-resistor wells and 0.2 V between its wells was built, measured (runs/ota.md) and taken out (design notes) |
| L3 Cf 0.74 pF, not 1 pF | the netlist; untrimmed gain inside the trim window | 0.74 pF of MIM; untrimmed 4.71 kHz/nA tt, 4.24 slow, 5.25 fast, all trimmed to 4.98..5.00 | no (pending cf_1pf) |
| L4 comparator delay and offset mixed | comparator bench: two ramp slopes, offset at 0/70 C and 0.55/0.65 V | delay 0.615 us tt; offset -0.01 mV tt, moves 0.01 / 0.44 mV tt, 2.25 / 1.91 mV fast; 3-sigma -10.20..+8.60 mV (30 seeds; 8.58 mV before the bias cell gained its NS branch, runs/cmp_offset.md) | partly: the measurement holds and the offset rows hold at tt and slow; the 3-sigma offset misses by 0.2 mV; the delay misses 0.15 us and the moves miss at fast, each after three recorded attempts (runs/cmp_delay.md) |
| L5 trim over four periods | trim bench; tests/test_trim.py | eight periods at 1 nA and 8 nA, predict and verify, two or three codes a trim; gain 4.98..5.00 at every corner, trim_mim met, 30 mismatch samples in runs/mismatch.md | yes |
| L6 no neuron row at slow | rates from SPIKE; counter_misses its own row at tt and fast; the slow operating point | function 14.9 % at slow; every rate row measured at slow (the fixture now holds OUT and CO with IN for the operating point: design notes, "the slow corner's operating point") | yes: measured; dead_time, inl, lowend_hot, tempco and supply miss at slow (pending) |
| L7 CI time | `.ci/run` on a clean clone, wall and CPU time | CI on a clean clone of 3f437d8 (8 cores of a 2.0 GHz Xeon): 2928 s wall, 352 core-minutes (user plus sys); the soma run of 3da9877 took 47 min and 335 core-minutes on the same machine, against 1095 s and 130 core-minutes for the whole CI of 5a12149 on the earlier one | no on this machine: over 45 minutes and 200 core-minutes; the dummy columns add about 12 % of CPU, the rest is the machine |
| V1 OTA speed budget at slow | ota bench at slow; rows inl, dead_time at slow | gm 1.21 uS, tau2 2.13 us at slow (composite OTA: 1.55 uS, 1.19 us) | no |
| V2 trim_mim scales the nominal MIM | trim bench (its comment says why) | trim_mim met at every corner: 4.984..5.038 kHz/nA | yes |
| V3 phi1 against the switch budgets | integrator bench (core extracted): R_sh, R_ref at slow; IN at the end of phi1 | R_sh 4.34, R_ref 4.93 kOhm at slow (S_sh and S_ref as LVT, runs/switches.md; S_sh driven by boostsh); phi1 0.20 us at slow | yes |
| V4 phase margin with a faster loop | stability at slow; R_int | 86.1 deg at slow, 83.4 tt, 97.4 fast; R_int 787 kOhm at slow (budget 250; three wider S_int moved the rate, runs/switches.md) | the margin holds on this loop; R_int misses |
| V5 no spike width lets the flop count at slow | counter row at tt and fast, soma.toml and README say why | 0 missed toggles at tt and fast | yes |
| I17 OTA array's edge dummies undrawn (LVS sets dummies aside) | row int_dummies, signoff/integrator.toml; planted fault dummy_column_left_out | 0 differing (14 before); dummy columns at both ends of each pair | yes |
