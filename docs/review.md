# Review table: the design review's findings and their checks

One line per finding R1..R7 of the design review (design-review.md of the project's plan,
"Serious findings"): the check that answers it (a bench of signoff/soma.toml or a unit test in
tests/), its figure at the typical corner, and whether it holds. Figures are from schematic
simulations at tt (27 C, 0.6 V), run with `signoff sim signoff/soma.toml BENCH --corner tt` on
the commit that carries this file, unless a line says otherwise. The findings' other corners are
judged by the `signoff run` in CI (its table is in the README); where a finding needs them, the
line says so and gives what was run there.

| finding | check | figure at tt | holds? |
|---|---|---|---|
| R1 the reset does not re-initialise Cf | integrator bench: `int_ramp_start_mv` (CO - VREF after S_int closes, extrapolated from the ramp); S_sh boosted T-switch, S_ref closing with S_sh in phi1 | R1_FIG | R1_HOLDS |
| R2 starving only the PMOS halves | ota bench: `ota_trip_offset_mv`, `ota_gm_us`, `ota_a0_db_min`; rows ota_trip, ota_gm, ota_gm_slow, ota_a0 | R2_FIG | R2_HOLDS |
| R3 low end against the chord | unit test `test_r3_low_end_against_the_trimmed_gain` (f = I/(Q + I*T0), known +4.7 %); lowend bench at slow and fast, 70 C | R3_FIG | R3_HOLDS |
| R4 supply-drift budget | oneshot bench `os_phi12_move_pct`; integrator bench `int_qinj_move_fc`; the supply row | R4_FIG | R4_HOLDS |
| R5 dead-time and linearity budget | comparator bench `cmp_delay_us`; oneshot `os_phi12_us`; deadtime and linearity benches; unit test `test_r5_inl_of_the_soma_law_after_trim` | R5_FIG | R5_HOLDS |
| R6 trim law and range | threshold bench (VTHR at every code, steps); unit tests of the trim search on a nonlinear law (tests/test_trim.py); trim bench | R6_FIG | R6_HOLDS |
| R7 dead time measured from CO = VTHR | deadtime bench: T0 = (10/f(10 nA) - 1/f(1 nA))/9 from the rates; unit tests `test_r7_*` | R7_FIG | R7_HOLDS |
