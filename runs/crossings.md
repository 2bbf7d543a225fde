# Block benches at the corners' crossings (schematic figures)

Made by `make crossings` (runs/crossings.toml, one `signoff sim runs/crossings.toml BENCH --corner C1,C2,C3,C4` a bench; logs in build/crossings/), run in three parts: `make crossings-sim` for ota, comparator, threshold and spikebuf on commit 0eb7a68 (2026-12-24; those benches hold none of the blocks changed since), for stability on 357fcea and for booster, oneshot and integrator on 357fcea with runs/crossings.toml listing boostsh (2026-12-25: S_sh's booster is boostsh, its sink on the bias cell's NS line, in the oneshot and integrator benches; the booster bench measures boostsh beside the booster), then benches/crossings_report.py over all eight. Every figure below is a schematic figure of that run at the crossing named in its column. The rows are those of signoff/soma.toml: a row without corners is judged at every crossing, a row named for the slow corner at C1 and C3 (ss), one named for the fast corner at C2 and C4 (ff); a row named for tt alone is printed and marked `tt row`, not judged. The booster has no row: its figures are read against the plan's booster budget (architecture, Blocks and ports) and marked `plan`.

| Crossing | process | VDD | temp | res | cap | params |
|---|---|---|---|---|---|---|
| C1 | ss | 0.55 V | 0 C | high | high | vref 0.3, ibias 1e-08, csyn 2e-13 |
| C2 | ff | 0.55 V | 70 C | low | low | vref 0.3, ibias 1e-08, csyn 2e-13 |
| C3 | ss | 0.55 V | 0 C | low | low | vref 0.3, ibias 1e-08, csyn 2e-13 |
| C4 | ff | 0.65 V | 70 C | high | high | vref 0.3, ibias 1e-08, csyn 2e-13 |

Marks: `ok` meets the row; **MISS** misses it; **NONE** the figure was not printed (its measure failed); **VOID** signoff voided the run (a measure that other figures rest on failed), with what ngspice printed in brackets; `-` the row does not bear on this crossing. Values are as the decks printed them (in the row's unit).

## ota


| Figure | Row | Limit | C1 | C2 | C3 | C4 |
|---|---|---|---|---|---|---|
| ota_gm_us | ota_gm (tt) | >= 4.5 uS | 1.199 tt row | 2.214 tt row | 1.199 tt row | 2.524 tt row |
| ota_gm_us | ota_gm_slow (slow) | >= 3.5 uS | 1.199 **MISS** | 2.214 - | 1.199 **MISS** | 2.524 - |
| ota_cin_cout_pf | ota_cap | <= 1.2 pF | 1.341 **MISS** | 1.552 **MISS** | 1.341 **MISS** | 1.439 **MISS** |
| ota_tau2_us | ota_tau2 (tt, fast) | <= 0.55 us | 2.12 - | 1.243 **MISS** | 2.12 - | 1.045 **MISS** |
| ota_tau2_us | ota_tau2_slow (slow) | <= 0.7 us | 2.12 **MISS** | 1.243 - | 2.12 **MISS** | 1.045 - |
| ota_a0_db_min | ota_a0 | >= 40 dB | 13.62 **MISS** | 4.699 **MISS** | 13.62 **MISS** | 4.443 **MISS** |
| ota_a0_db_min_hi | ota_a0_hi | >= 40 dB | 36.98 **MISS** | 11.25 **MISS** | 36.98 **MISS** | 12.52 **MISS** |
| ota_trip_offset_mv | ota_trip | -5..5 mV | -13.3 **MISS** | -11.72 **MISS** | -13.3 **MISS** | -9.207 **MISS** |
| ota_trip_tmove_mv | ota_trip_tmove | <= 2 mV | 12.44 **MISS** | 8.384 **MISS** | 12.44 **MISS** | 9.355 **MISS** |
| ota_trip_vmove_mv | ota_trip_vmove | <= 1 mV | 14 **MISS** | 2.514 **MISS** | 14 **MISS** | 2.514 **MISS** |
| ota_vin_move_tmove_mv | ota_move_tmove | <= 1 mV | 0.9406 ok | 9.318 **MISS** | 0.9406 ok | 7.751 **MISS** |
| ota_vin_move_vmove_mv | ota_move_vmove | <= 1 mV | 0.8355 ok | 1.729 **MISS** | 0.8355 ok | 1.729 **MISS** |
| ota_idd_na | ota_idd (tt) | <= 230 nA | 66.69 tt row | 270.5 tt row | 66.69 tt row | 278.9 tt row |

Other figures the deck prints (not judged): ota_bn1_v 0.391403 / 0.223196 / 0.391403 / 0.22401; ota_bn2_v 0.347693 / 0.154895 / 0.347693 / 0.155501; ota_bp1_v 0.0911971 / 0.143299 / 0.0911971 / 0.145237; ota_bp2_v 0.143258 / 0.189339 / 0.143258 / 0.191354; ota_nb_v 0.349093 / 0.241433 / 0.349093 / 0.242381; ota_pb_v 0.111414 / 0.423218 / 0.111414 / 0.523218; ota_cin_pf 0.896885 / 0.790916 / 0.896885 / 0.789782; ota_cout_pf 0.44449 / 0.761313 / 0.44449 / 0.648821; ota_vin_move_mv 3.07882 / 13.1056 / 3.07882 / 11.3763 (C1 / C2 / C3 / C4).

## integrator


| Figure | Row | Limit | C1 | C2 | C3 | C4 |
|---|---|---|---|---|---|---|
| int_qinj_fc | int_qinj | -1.5..1.5 fC | -0.2321 ok | 0.1093 ok | -0.1517 ok | -0.5339 ok |
| int_qinj_move_fc | int_qinj_move | <= 0.5 fC | 0.394 ok | 0.6715 **MISS** | 0.4565 ok | 0.6958 **MISS** |
| int_rsh_kohm | int_rsh (slow) | <= 8 kOhm | 3.922 ok | 3.235 - | 5.449 ok | 1.064 - |
| int_rref_kohm | int_rref (slow) | <= 8 kOhm | 4.36 ok | 3.036 - | 5.645 ok | 1.186 - |
| int_rint_kohm_max | int_rint (slow) | <= 250 kOhm | 786.3 **MISS** | 4.074 - | 786.3 **MISS** | 1.931 - |
| int_t0loop_us | int_t0loop (tt, fast) | <= 0.3 us | 0.8926 - | 0.5069 **MISS** | 0.7917 - | 0.5583 **MISS** |
| int_t0loop_us | int_t0loop_slow (slow) | <= 0.4 us | 0.8926 **MISS** | 0.5069 - | 0.7917 **MISS** | 0.5583 - |
| int_leak_in_pa | int_leak (fast) | -2..2 pA | -0.6003 - | -1.763 ok | -0.6003 - | -1.763 ok |

Other figures the deck prints (not judged): a3e 2.907486e-01 / 2.883688e-01 / 2.891645e-01 / 2.906266e-01; a3f 2.835306e-01 / 2.841430e-01 / 2.831252e-01 / 2.875599e-01; a3g 2.856666e-01 / 2.859616e-01 / 2.855130e-01 / 2.891107e-01; a4e 2.919788e-01 / 2.895641e-01 / 2.905629e-01 / 2.916958e-01; a4f 2.913433e-01 / 2.905554e-01 / 2.913526e-01 / 2.930935e-01; a4g 2.960066e-01 / 2.956301e-01 / 2.966490e-01 / 2.969349e-01; c1 2.809645e-01 / 2.856751e-01 / 2.789913e-01 / 2.901303e-01; c2 2.763811e-01 / 2.807303e-01 / 2.732279e-01 / 2.859994e-01; vr0 2.999023e-01 / 2.999505e-01 / 2.999105e-01 / 2.999679e-01; int_residue_1na_mv -8.75592 / -5.53519 / -7.75852 / -4.18328; int_residue_10na_mv -3.99308 / -2.66248 / -3.02371 / -1.36811; int_in_phi1_0v55_mv -0.82 / 0.414 / -1.4811 / 0.6253; int_in_phi1_0v65_mv 0.5317 / 0.7067 / 0.542 / 0.6885; int_ramp_start_mv -13.0821 / -7.95799 / -13.556 / -4.56002; int_qinj_fc_0v55 -0.232087 / 0.109303 / -0.15166 / 0.161944; int_qinj_fc_0v65 -0.62611 / -0.562178 / -0.608203 / -0.533883; int_cin_pf 1.68668 / 1.58794 / 1.50482 / 1.78486; int_gsh_v 0.985438 / 0.931704 / 0.96152 / 1.12627; int_gfb_v 1.04088 / 1.01807 / 1.02701 / 1.21821; int_gref_v 0.994852 / 0.965244 / 0.974573 / 1.16099 (C1 / C2 / C3 / C4).

## comparator


| Figure | Row | Limit | C1 | C2 | C3 | C4 |
|---|---|---|---|---|---|---|
| cmp_delay_us | cmp_delay | <= 0.15 us | 1.046 **MISS** | 0.2705 **MISS** | 1.046 **MISS** | 0.2734 **MISS** |
| cmp_offset_mv | cmp_sysoff | -3..3 mV | -0.4604 ok | -0.4159 ok | -0.4604 ok | -2.324 ok |
| cmp_offset_tmove_mv | cmp_offset_tmove | <= 1.5 mV | 0.4403 ok | 0.9153 ok | 0.4403 ok | 2.247 **MISS** |
| cmp_offset_vmove_mv | cmp_offset_vmove | <= 0.5 mV | 0.1005 ok | 1.908 **MISS** | 0.1005 ok | 1.908 **MISS** |
| cmp_offset_mv | cmp_offset (tt) | -10..10 mV | -0.4604 tt row | -0.4159 tt row | -0.4604 tt row | -2.324 tt row |
| cmp_idd_na | cmp_idd (tt) | <= 80 nA | 49.36 tt row | 113.3 tt row | 49.36 tt row | 128.2 tt row |

Other figures the deck prints (not judged): vn2 1.000000e-01 / 1.000000e-01 / 1.000000e-01 / 1.000000e-01; cmp_offset_0c_mv -0.460406 / 0.499411 / -0.460407 / -0.0769033; cmp_offset_70c_mv -0.0201333 / -0.415931 / -0.0201356 / -2.32433; cmp_offset_lowv_mv -0.460406 / -0.415931 / -0.460407 / -0.415933; cmp_offset_highv_mv -0.560933 / -2.32433 / -0.560936 / -2.32433 (C1 / C2 / C3 / C4).

## oneshot


| Figure | Row | Limit | C1 | C2 | C3 | C4 |
|---|---|---|---|---|---|---|
| os_phi12_us | os_phi12 | <= 0.75 us | 0.5276 ok | 0.463 ok | 0.4866 ok | 0.506 ok |
| os_fire_int_us | os_fire_int (tt, fast) | <= 0.55 us | 0.9058 - | 0.4992 ok | 0.8648 - | 0.5274 ok |
| os_fire_int_us | os_fire_int_slow (slow) | <= 0.65 us | 0.9058 **MISS** | 0.4992 - | 0.8648 **MISS** | 0.5274 - |
| os_phi1_us | os_phi1 | >= 0.12 us | 0.2024 ok | 0.1427 ok | 0.1881 ok | 0.1534 ok |
| os_phi2_us | os_phi2 (tt) | 0.3..0.45 us | 0.3253 tt row | 0.3203 tt row | 0.2985 tt row | 0.3526 tt row |
| os_gref_int_ns | os_int_last | >= 0 ns | 213.5 ok | 12.24 ok | 215.5 ok | 6.299 ok |
| os_int_sh_ns | os_int_first | -50..0 ns | -7.299 ok | -0.773 ok | -7.293 ok | -0.574 ok |
| os_phi12_move_pct | os_move | <= 3 % | 5.564 **MISS** | 0.8251 ok | 5.87 **MISS** | 0.7273 ok |
| os_pulses | os_single | 0.9..1.1 phi1 | 0.9969 ok | 1.003 ok | 0.9967 ok | 0.9997 ok |
| os_idd_na | os_idd (tt) | <= 20 nA | 8.347 tt row | 647.4 tt row | 8.211 tt row | 710 tt row |

Other figures the deck prints (not judged): tsh_r 2.071091e-06 / 2.015654e-06 / 2.071090e-06 / 2.011653e-06; tsh_f 2.273464e-06 / 2.158371e-06 / 2.259217e-06 / 2.165057e-06; tref_r 2.077084e-06 / 2.016015e-06 / 2.077083e-06 / 2.011837e-06; tref_f 2.598726e-06 / 2.478632e-06 / 2.557737e-06 / 2.517623e-06; tfb_f 2.561015e-06 / 2.453719e-06 / 2.523244e-06 / 2.490137e-06; tint_f 2.266165e-06 / 2.157598e-06 / 2.251924e-06 / 2.164483e-06; tint_r 2.910886e-06 / 2.504334e-06 / 2.869923e-06 / 2.532548e-06; tfire_r 2.005100e-06 / 2.005125e-06 / 2.005100e-06 / 2.005133e-06; tgref_f 2.697373e-06 / 2.492097e-06 / 2.654396e-06 / 2.526249e-06; os_ref_sh_ns -5.993 / -0.361 / -5.993 / -0.184; os_fb_ref_ns 37.711 / 24.913 / 34.493 / 27.486; os_ref_int_ns 312.16 / 25.702 / 312.186 / 14.925; a_sh_r 2.071091e-06 / 2.015654e-06 / 2.071090e-06 / 2.015655e-06; a_sh_f 2.273464e-06 / 2.158371e-06 / 2.259217e-06 / 2.171913e-06; a_ref_r 2.077084e-06 / 2.016015e-06 / 2.077083e-06 / 2.016015e-06; a_ref_f 2.598726e-06 / 2.478632e-06 / 2.557737e-06 / 2.517945e-06; os_phi12_us_0v55 0.527635 / 0.462978 / 0.486647 / 0.50229; b_sh_r 2.021364e-06 / 2.011653e-06 / 2.021364e-06 / 2.011653e-06; b_sh_f 2.183314e-06 / 2.151606e-06 / 2.169456e-06 / 2.165057e-06; b_ref_r 2.022918e-06 / 2.011836e-06 / 2.022917e-06 / 2.011837e-06; b_ref_f 2.519641e-06 / 2.478451e-06 / 2.479447e-06 / 2.517623e-06; os_phi12_us_0v65 0.498277 / 0.466798 / 0.458083 / 0.50597 (C1 / C2 / C3 / C4).

## threshold


| Figure | Row | Limit | C1 | C2 | C3 | C4 |
|---|---|---|---|---|---|---|
| thr_iref_na | thr_iref | <= 30 nA | 21.1 ok | 28.55 ok | 28.53 ok | 21.12 ok |
| vthr_c00 | thr_top | 0.148..0.152 V | 0.1499 ok | 0.1498 ok | 0.1499 ok | 0.1498 ok |
| vthr_c31 | thr_bottom | 0.048..0.052 V | 0.05029 ok | 0.05021 ok | 0.05039 ok | 0.05008 ok |
| thr_step_min_mv | works: VTHR falls with every code step (monotonic) | >= 0  | 1.937 ok | 1.949 ok | 1.929 ok | 1.963 ok |

Other figures the deck prints (not judged): thr_step_max_mv 5.2111 / 5.20457 / 5.19323 / 5.22965 (C1 / C2 / C3 / C4).

## booster


| Figure | Row | Limit | C1 | C2 | C3 | C4 |
|---|---|---|---|---|---|---|
| bst_high_ratio | plan | >= 1.8 VDD | 1.882 ok | 1.834 ok | 1.852 ok | 1.869 ok |
| bst_high_ratio_20ff | plan | >= 1.8 VDD | 1.837 ok | 1.774 **MISS** | 1.796 **MISS** | 1.819 ok |
| bst_high_ratio_10us | plan | >= 1.8 VDD | 1.882 ok | 1.784 **MISS** | 1.851 ok | 1.834 ok |
| bst_low_mv | plan | <= 10 mV | 7.998e-05 ok | 0.05806 ok | 7.997e-05 ok | 0.02774 ok |
| bst_idd_static_na | plan | <= 2 nA | 0.006774 ok | 40.22 **MISS** | 0.006157 ok | 44.06 **MISS** |

Other figures the deck prints (not judged): t_in_r 1.005159e-06 / 1.005196e-06 / 1.005159e-06 / 1.005207e-06; t_g_r 1.032209e-06 / 1.012464e-06 / 1.032402e-06 / 1.010429e-06; t_in_f 1.555169e-06 / 1.555245e-06 / 1.555169e-06 / 1.555269e-06; t_g_f 1.579138e-06 / 1.559755e-06 / 1.578608e-06 / 1.558932e-06; t_g_f0 1.646430e-06 / 1.567531e-06 / 1.645377e-06 / 1.563372e-06; t3_in_f 1.555115e-06 / 1.555180e-06 / 1.555115e-06 / 1.555197e-06; t3_cut 1.623262e-06 / 1.582808e-06 / 1.620399e-06 / 1.576842e-06; t3_off 1.715291e-06 / 1.589475e-06 / 1.713220e-06 / 1.579332e-06; bst_idd_high_na 0.0109865 / 131.621 / 0.0109042 / 145.76; bst_ton_ns 27.05 / 7.268 / 27.243 / 5.222; bst_toff_ns 23.969 / 4.51 / 23.439 / 3.663; bst_toff_half_ns 91.261 / 12.286 / 90.208 / 8.103; bsh_high_ratio 1.88165 / 1.81656 / 1.85085 / 1.8579; bsh_low_mv 8.00166E-05 / 0.0580609 / 7.99865E-05 / 0.0277106; bsh_idd_static_na 0.00650993 / 40.003 / 0.00517742 / 43.8305; bsh_cut_ns 68.147 / 27.628 / 65.284 / 21.645; bsh_off_ns 160.176 / 34.295 / 158.105 / 24.135 (C1 / C2 / C3 / C4).

## spikebuf


| Figure | Row | Limit | C1 | C2 | C3 | C4 |
|---|---|---|---|---|---|---|
| sb_rise_ns | sb_rise | <= 50 ns | 19.3 ok | 2.741 ok | 19.3 ok | 1.626 ok |
| sb_fall_ns | sb_fall | <= 50 ns | 20.09 ok | 2.86 ok | 20.11 ok | 1.587 ok |
| sb_width_us | sb_width | 1..5 us | 3.765 ok | 1.659 ok | 2.933 ok | 2.12 ok |
| sb_toggle | works: the counter flop toggles once on the pulse (1 = toggled) | >= 0.9  | 0.001011 **MISS** | 1 ok | 1.091e-06 **MISS** | 1 ok |

Other figures the deck prints (not judged): tr1 1.067786e-06 / 1.014507e-06 / 1.067785e-06 / 1.011165e-06; tr9 1.087089e-06 / 1.017248e-06 / 1.087088e-06 / 1.012791e-06; tf9 4.831645e-06 / 2.673565e-06 / 3.999867e-06 / 3.130867e-06; tf1 4.851730e-06 / 2.676425e-06 / 4.019980e-06 / 3.132454e-06; qa 3.191908e-03 / 7.529980e-07 / 5.498330e-01 / 1.613276e-07; qb 3.747846e-03 / 5.499988e-01 / 5.498324e-01 / 6.499996e-01; tyr 1.076783e-06 / 1.015871e-06 / 1.076783e-06 / 1.011986e-06; tyf 4.841624e-06 / 2.674965e-06 / 4.009858e-06 / 3.131774e-06; sb_idd_na 0.116912 / 63.0002 / 0.101655 / 68.2715 (C1 / C2 / C3 / C4).

## stability


| Figure | Row | Limit | C1 | C2 | C3 | C4 |
|---|---|---|---|---|---|---|
| pm_deg | stability | >= 60 deg | 86.28 ok | 100.7 ok | 85.82 ok | 97.22 ok |

Other figures the deck prints (not judged): f1 8.456269e+04 / 2.057243e+05 / 9.259201e+04 / 2.055162e+05; pm1 8.627666e+01 / 1.006697e+02 / 8.582018e+01 / 9.721979e+01; f2 7.215986e+04 / 7.384758e+04 / 6.424042e+04 / 1.419691e+05; pm2 9.494213e+01 / 1.453159e+02 / 9.848552e+01 / 1.248332e+02; f3 2.555479e+04 / 1.516540e+02 / 4.713647e+02 / 1.753591e+02; pm3 1.552592e+02 / 1.455290e+02 / 1.601820e+02 / 1.521873e+02; pm_phi2_deg 86.2767 / 100.67 / 85.8202 / 97.2198; pm_int_out0v3_deg 94.9421 / 145.316 / 98.4855 / 124.833; pm_int_out0v05_deg 155.259 / 145.529 / 160.182 / 152.187; ugf_phi2_khz 84.5627 / 205.724 / 92.592 / 205.516; ugf_int_out0v3_khz 72.1599 / 73.8476 / 64.2404 / 141.969; ugf_int_out0v05_khz 25.5548 / 0.151654 / 0.471365 / 0.175359; out_int_v 0.287252 / 0.289822 / 0.287252 / 0.292358; out_low_v 0.0458733 / 0.063264 / 0.0458733 / 0.0635671 (C1 / C2 / C3 / C4).

## C1 is the locked corner slow

Rows missed at C1: cmp_delay, int_rint, int_t0loop_slow, os_fire_int_slow, os_move, ota_a0, ota_a0_hi, ota_cap, ota_gm_slow, ota_tau2_slow, ota_trip, ota_trip_tmove, ota_trip_vmove. signoff/pending lists every one.

## What breaks

- ota C1: ota_gm_us = 1.199 misses row ota_gm_slow (>= 3.5 uS)
- ota C3: ota_gm_us = 1.199 misses row ota_gm_slow (>= 3.5 uS)
- ota C1: ota_cin_cout_pf = 1.341 misses row ota_cap (<= 1.2 pF)
- ota C2: ota_cin_cout_pf = 1.552 misses row ota_cap (<= 1.2 pF)
- ota C3: ota_cin_cout_pf = 1.341 misses row ota_cap (<= 1.2 pF)
- ota C4: ota_cin_cout_pf = 1.439 misses row ota_cap (<= 1.2 pF)
- ota C2: ota_tau2_us = 1.243 misses row ota_tau2 (<= 0.55 us)
- ota C4: ota_tau2_us = 1.045 misses row ota_tau2 (<= 0.55 us)
- ota C1: ota_tau2_us = 2.12 misses row ota_tau2_slow (<= 0.7 us)
- ota C3: ota_tau2_us = 2.12 misses row ota_tau2_slow (<= 0.7 us)
- ota C1: ota_a0_db_min = 13.62 misses row ota_a0 (>= 40 dB)
- ota C2: ota_a0_db_min = 4.699 misses row ota_a0 (>= 40 dB)
- ota C3: ota_a0_db_min = 13.62 misses row ota_a0 (>= 40 dB)
- ota C4: ota_a0_db_min = 4.443 misses row ota_a0 (>= 40 dB)
- ota C1: ota_a0_db_min_hi = 36.98 misses row ota_a0_hi (>= 40 dB)
- ota C2: ota_a0_db_min_hi = 11.25 misses row ota_a0_hi (>= 40 dB)
- ota C3: ota_a0_db_min_hi = 36.98 misses row ota_a0_hi (>= 40 dB)
- ota C4: ota_a0_db_min_hi = 12.52 misses row ota_a0_hi (>= 40 dB)
- ota C1: ota_trip_offset_mv = -13.3 misses row ota_trip (-5..5 mV)
- ota C2: ota_trip_offset_mv = -11.72 misses row ota_trip (-5..5 mV)
- ota C3: ota_trip_offset_mv = -13.3 misses row ota_trip (-5..5 mV)
- ota C4: ota_trip_offset_mv = -9.207 misses row ota_trip (-5..5 mV)
- ota C1: ota_trip_tmove_mv = 12.44 misses row ota_trip_tmove (<= 2 mV)
- ota C2: ota_trip_tmove_mv = 8.384 misses row ota_trip_tmove (<= 2 mV)
- ota C3: ota_trip_tmove_mv = 12.44 misses row ota_trip_tmove (<= 2 mV)
- ota C4: ota_trip_tmove_mv = 9.355 misses row ota_trip_tmove (<= 2 mV)
- ota C1: ota_trip_vmove_mv = 14 misses row ota_trip_vmove (<= 1 mV)
- ota C2: ota_trip_vmove_mv = 2.514 misses row ota_trip_vmove (<= 1 mV)
- ota C3: ota_trip_vmove_mv = 14 misses row ota_trip_vmove (<= 1 mV)
- ota C4: ota_trip_vmove_mv = 2.514 misses row ota_trip_vmove (<= 1 mV)
- ota C2: ota_vin_move_tmove_mv = 9.318 misses row ota_move_tmove (<= 1 mV)
- ota C4: ota_vin_move_tmove_mv = 7.751 misses row ota_move_tmove (<= 1 mV)
- ota C2: ota_vin_move_vmove_mv = 1.729 misses row ota_move_vmove (<= 1 mV)
- ota C4: ota_vin_move_vmove_mv = 1.729 misses row ota_move_vmove (<= 1 mV)
- integrator C2: int_qinj_move_fc = 0.6715 misses row int_qinj_move (<= 0.5 fC)
- integrator C4: int_qinj_move_fc = 0.6958 misses row int_qinj_move (<= 0.5 fC)
- integrator C1: int_rint_kohm_max = 786.3 misses row int_rint (<= 250 kOhm)
- integrator C3: int_rint_kohm_max = 786.3 misses row int_rint (<= 250 kOhm)
- integrator C2: int_t0loop_us = 0.5069 misses row int_t0loop (<= 0.3 us)
- integrator C4: int_t0loop_us = 0.5583 misses row int_t0loop (<= 0.3 us)
- integrator C1: int_t0loop_us = 0.8926 misses row int_t0loop_slow (<= 0.4 us)
- integrator C3: int_t0loop_us = 0.7917 misses row int_t0loop_slow (<= 0.4 us)
- comparator C1: cmp_delay_us = 1.046 misses row cmp_delay (<= 0.15 us)
- comparator C2: cmp_delay_us = 0.2705 misses row cmp_delay (<= 0.15 us)
- comparator C3: cmp_delay_us = 1.046 misses row cmp_delay (<= 0.15 us)
- comparator C4: cmp_delay_us = 0.2734 misses row cmp_delay (<= 0.15 us)
- comparator C4: cmp_offset_tmove_mv = 2.247 misses row cmp_offset_tmove (<= 1.5 mV)
- comparator C2: cmp_offset_vmove_mv = 1.908 misses row cmp_offset_vmove (<= 0.5 mV)
- comparator C4: cmp_offset_vmove_mv = 1.908 misses row cmp_offset_vmove (<= 0.5 mV)
- oneshot C1: os_fire_int_us = 0.9058 misses row os_fire_int_slow (<= 0.65 us)
- oneshot C3: os_fire_int_us = 0.8648 misses row os_fire_int_slow (<= 0.65 us)
- oneshot C1: os_phi12_move_pct = 5.564 misses row os_move (<= 3 %)
- oneshot C3: os_phi12_move_pct = 5.87 misses row os_move (<= 3 %)
- booster C2: bst_high_ratio_20ff = 1.774 misses the plan bound (>= 1.8 VDD)
- booster C3: bst_high_ratio_20ff = 1.796 misses the plan bound (>= 1.8 VDD)
- booster C2: bst_high_ratio_10us = 1.784 misses the plan bound (>= 1.8 VDD)
- booster C2: bst_idd_static_na = 40.22 misses the plan bound (<= 2 nA)
- booster C4: bst_idd_static_na = 44.06 misses the plan bound (<= 2 nA)
- spikebuf C1: sb_toggle = 0.001011 misses the works bound (>= 0.9 )
- spikebuf C3: sb_toggle = 1.091e-06 misses the works bound (>= 0.9 )

## Read against the locked corners

Every break above, except the booster's and the spike buffer's, is a row that also misses at a
locked corner and stands in signoff/pending with its figure. The cases that only the crossings
show are listed in signoff/pending under `crossings`:
- booster at C2 (ff, 0.55 V, 70 C) and C3 (ss, low res and cap): the boosted level reaches 1.77
  and 1.80 VDD with 20 fF of load, under the plan's 1.8 VDD; at C2 and C4 the booster draws 40
  and 44 nA static, over the plan's 2 nA (hot, fast transistors). The switches still close: S_sh
  and S_ref are LVT: 3.9..5.6 kOhm at C1 and C3, where int_rsh and int_rref are judged, and
  1.1..3.2 kOhm at C2 and C4. boostsh (S_sh's booster; no row, its figures printed beside the
  booster's, bsh_*) lifts its gate to 1.82..1.88 VDD with 10 fF and draws the same 40 and 44 nA
  static at C2 and C4.
- spike buffer at C1 and C3 (ss, 0 C, 0.55 V): the kit's counter flop on the bench does not
  toggle, as at the locked slow corner (review V5); the rates do not rest on it.
