# Block benches at the corners' crossings (schematic figures)

Made by the steps of `make crossings` (runs/crossings.toml, one `signoff sim runs/crossings.toml BENCH --corner C1,C2,C3,C4` a bench; logs in build/crossings/), run on 2026-12-24 in two parts: `make crossings-sim` for ota, comparator, oneshot, threshold and spikebuf on commit 0eb7a68, then for integrator, booster and stability on d9b3bff (S_sh and S_ref as LVT since 16fbe6c; the first five benches do not hold the switches), then benches/crossings_report.py over all eight. Every figure below is a schematic figure of that run at the crossing named in its column. The rows are those of signoff/soma.toml: a row without corners is judged at every crossing, a row named for the slow corner at C1 and C3 (ss), one named for the fast corner at C2 and C4 (ff); a row named for tt alone is printed and marked `tt row`, not judged. The booster has no row: its figures are read against the plan's booster budget (architecture, Blocks and ports) and marked `plan`.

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
| int_qinj_fc | int_qinj | -1.5..1.5 fC | -0.2301 ok | 0.1238 ok | -0.1691 ok | -0.5303 ok |
| int_qinj_move_fc | int_qinj_move | <= 0.5 fC | 0.2752 ok | 0.6876 **MISS** | 0.342 ok | 0.7167 **MISS** |
| int_rsh_kohm | int_rsh (slow) | <= 8 kOhm | 3.831 ok | 2.964 - | 5.342 ok | 1.024 - |
| int_rref_kohm | int_rref (slow) | <= 8 kOhm | 4.36 ok | 3.038 - | 5.645 ok | 1.184 - |
| int_rint_kohm_max | int_rint (slow) | <= 250 kOhm | 786.3 **MISS** | 4.074 - | 786.3 **MISS** | 1.931 - |
| int_t0loop_us | int_t0loop (tt, fast) | <= 0.3 us | 0.8898 - | 0.5034 **MISS** | 0.7901 - | 0.553 **MISS** |
| int_t0loop_us | int_t0loop_slow (slow) | <= 0.4 us | 0.8898 **MISS** | 0.5034 - | 0.7901 **MISS** | 0.553 - |
| int_leak_in_pa | int_leak (fast) | -2..2 pA | -0.6003 - | -1.763 ok | -0.6003 - | -1.763 ok |

Other figures the deck prints (not judged): a3e 2.897275e-01 / 2.877746e-01 / 2.880939e-01 / 2.900180e-01; a3f 2.830547e-01 / 2.838572e-01 / 2.826076e-01 / 2.873297e-01; a3g 2.855205e-01 / 2.857432e-01 / 2.853376e-01 / 2.889303e-01; a4e 2.910777e-01 / 2.890196e-01 / 2.896072e-01 / 2.911494e-01; a4f 2.909365e-01 / 2.903180e-01 / 2.909051e-01 / 2.929117e-01; a4g 2.958873e-01 / 2.954874e-01 / 2.965047e-01 / 2.968219e-01; c1 2.812294e-01 / 2.860119e-01 / 2.789831e-01 / 2.909186e-01; c2 2.766675e-01 / 2.811043e-01 / 2.732163e-01 / 2.868435e-01; vr0 2.999037e-01 / 2.999553e-01 / 2.999102e-01 / 2.999803e-01; int_residue_1na_mv -8.44818 / -5.27532 / -7.4519 / -3.84073; int_residue_10na_mv -3.70578 / -2.42357 / -2.73381 / -1.05304; int_in_phi1_0v55_mv -0.7659 / 0.4394 / -1.4144 / 0.6053; int_in_phi1_0v65_mv 0.5305 / 0.6537 / 0.5405 / 0.633; int_ramp_start_mv -12.8461 / -7.67352 / -13.5595 / -3.85541; int_qinj_fc_0v55 -0.230074 / 0.123761 / -0.169108 / 0.186417; int_qinj_fc_0v65 -0.505295 / -0.56386 / -0.511138 / -0.530286; int_cin_pf 1.68862 / 1.58871 / 1.5072 / 1.78537; int_gsh_v 0.9873 / 0.941445 / 0.96286 / 1.13751; int_gfb_v 1.04086 / 1.01805 / 1.02699 / 1.21795; int_gref_v 0.994852 / 0.965163 / 0.974573 / 1.16153 (C1 / C2 / C3 / C4).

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
| os_phi12_us | os_phi12 | <= 0.75 us | 0.5638 ok | 0.4637 ok | 0.5207 ok | 0.5049 ok |
| os_fire_int_us | os_fire_int (tt, fast) | <= 0.55 us | 0.8761 - | 0.4932 ok | 0.8329 - | 0.5229 ok |
| os_fire_int_us | os_fire_int_slow (slow) | <= 0.65 us | 0.8761 **MISS** | 0.4932 - | 0.8329 **MISS** | 0.5229 - |
| os_phi1_us | os_phi1 | >= 0.12 us | 0.214 ok | 0.1427 ok | 0.1986 ok | 0.1528 ok |
| os_phi2_us | os_phi2 (tt) | 0.3..0.45 us | 0.3498 tt row | 0.3209 tt row | 0.3221 tt row | 0.3521 tt row |
| os_gref_int_ns | os_int_last | >= 0 ns | 172.8 ok | 10.2 ok | 173.9 ok | 5.778 ok |
| os_int_sh_ns | os_int_first | -50..0 ns | -9.68 ok | -1.488 ok | -9.678 ok | -1.119 ok |
| os_phi12_move_pct | os_move | <= 3 % | 9.944 **MISS** | 0.4473 ok | 10.33 **MISS** | 0.4015 ok |
| os_pulses | os_single | 0.9..1.1 phi1 | 0.9988 ok | 1.003 ok | 1.005 ok | 0.9938 ok |
| os_idd_na | os_idd (tt) | <= 20 nA | 9.606 tt row | 443.9 tt row | 9.497 tt row | 484.6 tt row |

Other figures the deck prints (not judged): tsh_r 2.054786e-06 / 2.013565e-06 / 2.054785e-06 / 2.010601e-06; tsh_f 2.268797e-06 / 2.156304e-06 / 2.253366e-06 / 2.163370e-06; tref_r 2.056391e-06 / 2.013654e-06 / 2.056390e-06 / 2.010673e-06; tref_f 2.618615e-06 / 2.477241e-06 / 2.575460e-06 / 2.515473e-06; tfb_f 2.578646e-06 / 2.452143e-06 / 2.539094e-06 / 2.487996e-06; tint_f 2.259117e-06 / 2.154816e-06 / 2.243688e-06 / 2.162251e-06; tint_r 2.881186e-06 / 2.498295e-06 / 2.838029e-06 / 2.528080e-06; tfire_r 2.005099e-06 / 2.005125e-06 / 2.005099e-06 / 2.005133e-06; tgref_f 2.708343e-06 / 2.488096e-06 / 2.664116e-06 / 2.522302e-06; os_ref_sh_ns -1.605 / -0.089 / -1.605 / -0.072; os_fb_ref_ns 39.969 / 25.098 / 36.366 / 27.477; os_ref_int_ns 262.571 / 21.054 / 262.569 / 12.607; a_sh_r 2.054786e-06 / 2.013565e-06 / 2.054785e-06 / 2.013565e-06; a_sh_f 2.268797e-06 / 2.156304e-06 / 2.253366e-06 / 2.169807e-06; a_ref_r 2.056391e-06 / 2.013654e-06 / 2.056390e-06 / 2.013655e-06; a_ref_f 2.618615e-06 / 2.477241e-06 / 2.575460e-06 / 2.516410e-06; os_phi12_us_0v55 0.563829 / 0.463676 / 0.520675 / 0.502845; b_sh_r 2.019295e-06 / 2.010600e-06 / 2.019294e-06 / 2.010601e-06; b_sh_f 2.183253e-06 / 2.149981e-06 / 2.169110e-06 / 2.163370e-06; b_ref_r 2.019744e-06 / 2.010672e-06 / 2.019744e-06 / 2.010673e-06; b_ref_f 2.527058e-06 / 2.476350e-06 / 2.486184e-06 / 2.515473e-06; os_phi12_us_0v65 0.507763 / 0.46575 / 0.46689 / 0.504872 (C1 / C2 / C3 / C4).

## threshold


| Figure | Row | Limit | C1 | C2 | C3 | C4 |
|---|---|---|---|---|---|---|
| thr_iref_na | thr_iref | <= 30 nA | 21.1 ok | 28.55 ok | 28.53 ok | 21.12 ok |
| thr_step_min_mv | works: VTHR falls with every code step (monotonic) | >= 0  | 1.937 ok | 1.949 ok | 1.929 ok | 1.963 ok |

Other figures the deck prints (not judged): thr_step_max_mv 5.2111 / 5.20457 / 5.19323 / 5.22965 (C1 / C2 / C3 / C4).

## booster


| Figure | Row | Limit | C1 | C2 | C3 | C4 |
|---|---|---|---|---|---|---|
| bst_high_ratio | plan | >= 1.8 VDD | 1.882 ok | 1.834 ok | 1.852 ok | 1.869 ok |
| bst_high_ratio_20ff | plan | >= 1.8 VDD | 1.837 ok | 1.774 **MISS** | 1.796 **MISS** | 1.819 ok |
| bst_high_ratio_10us | plan | >= 1.8 VDD | 1.882 ok | 1.784 **MISS** | 1.851 ok | 1.834 ok |
| bst_low_mv | plan | <= 10 mV | 8e-05 ok | 0.05806 ok | 7.994e-05 ok | 0.02774 ok |
| bst_idd_static_na | plan | <= 2 nA | 0.006774 ok | 40.22 **MISS** | 0.006157 ok | 44.06 **MISS** |

Other figures the deck prints (not judged): t_in_r 1.005159e-06 / 1.005196e-06 / 1.005159e-06 / 1.005207e-06; t_g_r 1.032209e-06 / 1.012461e-06 / 1.032402e-06 / 1.010429e-06; t_in_f 1.555169e-06 / 1.555245e-06 / 1.555169e-06 / 1.555269e-06; t_g_f 1.579059e-06 / 1.559757e-06 / 1.578532e-06 / 1.558933e-06; t_g_f0 1.646339e-06 / 1.567534e-06 / 1.645287e-06 / 1.563372e-06; bst_idd_high_na 0.0105433 / 133.114 / 0.010461 / 147.605; bst_ton_ns 27.05 / 7.265 / 27.243 / 5.222; bst_toff_ns 23.89 / 4.512 / 23.363 / 3.664; bst_toff_half_ns 91.17 / 12.289 / 90.118 / 8.103 (C1 / C2 / C3 / C4).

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

Other figures the deck prints (not judged): f1 8.456289e+04 / 2.057247e+05 / 9.259223e+04 / 2.055163e+05; pm1 8.627670e+01 / 1.006697e+02 / 8.582022e+01 / 9.721985e+01; f2 7.215297e+04 / 7.363801e+04 / 6.423081e+04 / 1.418608e+05; pm2 9.495569e+01 / 1.453868e+02 / 9.850065e+01 / 1.248784e+02; f3 2.554435e+04 / 1.516540e+02 / 4.713649e+02 / 1.753591e+02; pm3 1.552635e+02 / 1.455290e+02 / 1.601820e+02 / 1.521873e+02; pm_phi2_deg 86.2767 / 100.67 / 85.8202 / 97.2199; pm_int_out0v3_deg 94.9557 / 145.387 / 98.5007 / 124.878; pm_int_out0v05_deg 155.263 / 145.529 / 160.182 / 152.187; ugf_phi2_khz 84.5629 / 205.725 / 92.5922 / 205.516; ugf_int_out0v3_khz 72.153 / 73.638 / 64.2308 / 141.861; ugf_int_out0v05_khz 25.5443 / 0.151654 / 0.471365 / 0.175359; out_int_v 0.287252 / 0.289822 / 0.287252 / 0.292358; out_low_v 0.0458733 / 0.063264 / 0.0458733 / 0.0635671 (C1 / C2 / C3 / C4).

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
- integrator C2: int_qinj_move_fc = 0.6876 misses row int_qinj_move (<= 0.5 fC)
- integrator C4: int_qinj_move_fc = 0.7167 misses row int_qinj_move (<= 0.5 fC)
- integrator C1: int_rint_kohm_max = 786.3 misses row int_rint (<= 250 kOhm)
- integrator C3: int_rint_kohm_max = 786.3 misses row int_rint (<= 250 kOhm)
- integrator C2: int_t0loop_us = 0.5034 misses row int_t0loop (<= 0.3 us)
- integrator C4: int_t0loop_us = 0.553 misses row int_t0loop (<= 0.3 us)
- integrator C1: int_t0loop_us = 0.8898 misses row int_t0loop_slow (<= 0.4 us)
- integrator C3: int_t0loop_us = 0.7901 misses row int_t0loop_slow (<= 0.4 us)
- comparator C1: cmp_delay_us = 1.046 misses row cmp_delay (<= 0.15 us)
- comparator C2: cmp_delay_us = 0.2705 misses row cmp_delay (<= 0.15 us)
- comparator C3: cmp_delay_us = 1.046 misses row cmp_delay (<= 0.15 us)
- comparator C4: cmp_delay_us = 0.2734 misses row cmp_delay (<= 0.15 us)
- comparator C4: cmp_offset_tmove_mv = 2.247 misses row cmp_offset_tmove (<= 1.5 mV)
- comparator C2: cmp_offset_vmove_mv = 1.908 misses row cmp_offset_vmove (<= 0.5 mV)
- comparator C4: cmp_offset_vmove_mv = 1.908 misses row cmp_offset_vmove (<= 0.5 mV)
- oneshot C1: os_fire_int_us = 0.8761 misses row os_fire_int_slow (<= 0.65 us)
- oneshot C3: os_fire_int_us = 0.8329 misses row os_fire_int_slow (<= 0.65 us)
- oneshot C1: os_phi12_move_pct = 9.944 misses row os_move (<= 3 %)
- oneshot C3: os_phi12_move_pct = 10.33 misses row os_move (<= 3 %)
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
  and S_ref are LVT since 16fbe6c: 3.8..5.6 kOhm at C1 and C3, where int_rsh and int_rref are
  judged, and 1.0..3.0 kOhm at C2 and C4.
- spike buffer at C1 and C3 (ss, 0 C, 0.55 V): the kit's counter flop on the bench does not
  toggle, as at the locked slow corner (review V5); the rates do not rest on it.
