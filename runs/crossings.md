# Block benches at the corners' crossings (schematic figures)

Made by `make crossings` (runs/crossings.toml, one `signoff sim runs/crossings.toml BENCH --corner C1,C2,C3,C4` a bench; logs in build/crossings/), run whole with XJOBS=4 on commit 738ff40 (2026-12-25 19:21, after the OTA array's dummy columns; 6 min wall, 23 core-minutes): all eight benches, then benches/crossings_report.py over them. Every figure below is a schematic figure of that run at the crossing named in its column. The rows are those of signoff/soma.toml: a row without corners is judged at every crossing, a row named for the slow corner at C1 and C3 (ss), one named for the fast corner at C2 and C4 (ff); a row named for tt alone is printed and marked `tt row`, not judged. The booster has no row: its figures are read against the plan's booster budget (architecture, Blocks and ports) and marked `plan`.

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
| ota_gm_us | ota_gm (tt) | >= 4.5 uS | 1.209 tt row | 2.214 tt row | 1.209 tt row | 2.531 tt row |
| ota_gm_us | ota_gm_slow (slow) | >= 3.5 uS | 1.209 **MISS** | 2.214 - | 1.209 **MISS** | 2.531 - |
| ota_cin_cout_pf | ota_cap | <= 1.2 pF | 1.371 **MISS** | 1.607 **MISS** | 1.371 **MISS** | 1.489 **MISS** |
| ota_tau2_us | ota_tau2 (tt, fast) | <= 0.55 us | 2.127 - | 1.268 **MISS** | 2.127 - | 1.062 **MISS** |
| ota_tau2_us | ota_tau2_slow (slow) | <= 0.7 us | 2.127 **MISS** | 1.268 - | 2.127 **MISS** | 1.062 - |
| ota_a0_db_min | ota_a0 | >= 40 dB | 13.59 **MISS** | 4.671 **MISS** | 13.59 **MISS** | 4.406 **MISS** |
| ota_a0_db_min_hi | ota_a0_hi | >= 40 dB | 37.09 **MISS** | 11.33 **MISS** | 37.09 **MISS** | 12.57 **MISS** |
| ota_trip_offset_mv | ota_trip | -5..5 mV | -13.15 **MISS** | -11.64 **MISS** | -13.15 **MISS** | -9.092 **MISS** |
| ota_trip_tmove_mv | ota_trip_tmove | <= 2 mV | 12.32 **MISS** | 8.28 **MISS** | 12.32 **MISS** | 9.285 **MISS** |
| ota_trip_vmove_mv | ota_trip_vmove | <= 1 mV | 13.83 **MISS** | 2.553 **MISS** | 13.83 **MISS** | 2.553 **MISS** |
| ota_vin_move_tmove_mv | ota_move_tmove | <= 1 mV | 0.9661 ok | 9.195 **MISS** | 0.966 ok | 7.618 **MISS** |
| ota_vin_move_vmove_mv | ota_move_vmove | <= 1 mV | 0.8487 ok | 1.734 **MISS** | 0.8487 ok | 1.734 **MISS** |
| ota_idd_na | ota_idd (tt) | <= 230 nA | 66.99 tt row | 270.5 tt row | 66.99 tt row | 278.9 tt row |

Other figures the deck prints (not judged): ota_bn1_v 0.39267 / 0.225562 / 0.39267 / 0.226421; ota_bn2_v 0.348027 / 0.155328 / 0.348027 / 0.155949; ota_bp1_v 0.0856456 / 0.139562 / 0.0856456 / 0.141548; ota_bp2_v 0.142379 / 0.187948 / 0.142379 / 0.189992; ota_nb_v 0.349093 / 0.241433 / 0.349093 / 0.242381; ota_pb_v 0.111414 / 0.423218 / 0.111414 / 0.523218; ota_cin_pf 0.91756 / 0.823858 / 0.91756 / 0.82295; ota_cout_pf 0.453476 / 0.782881 / 0.453476 / 0.666195; ota_vin_move_mv 3.05658 / 12.9779 / 3.05658 / 11.2442 (C1 / C2 / C3 / C4).

## integrator


| Figure | Row | Limit | C1 | C2 | C3 | C4 |
|---|---|---|---|---|---|---|
| int_qinj_fc | int_qinj | -1.5..1.5 fC | -0.2428 ok | 0.2126 ok | -0.1717 ok | -0.4327 ok |
| int_qinj_move_fc | int_qinj_move | <= 0.5 fC | 0.3475 ok | 0.681 **MISS** | 0.4027 ok | 0.7046 **MISS** |
| int_rsh_kohm | int_rsh (slow) | <= 8 kOhm | 3.922 ok | 3.235 - | 5.446 ok | 1.068 - |
| int_rref_kohm | int_rref (slow) | <= 8 kOhm | 4.36 ok | 3.036 - | 5.645 ok | 1.185 - |
| int_rint_kohm_max | int_rint (slow) | <= 250 kOhm | 786.3 **MISS** | 4.074 - | 786.3 **MISS** | 1.931 - |
| int_t0loop_us | int_t0loop (tt, fast) | <= 0.3 us | 0.8932 - | 0.5058 **MISS** | 0.7962 - | 0.5595 **MISS** |
| int_t0loop_us | int_t0loop_slow (slow) | <= 0.4 us | 0.8932 **MISS** | 0.5058 - | 0.7962 **MISS** | 0.5595 - |
| int_leak_in_pa | int_leak (fast) | -2..2 pA | -0.6003 - | -1.763 ok | -0.6003 - | -1.763 ok |

Other figures the deck prints (not judged): a3e 2.905991e-01 / 2.883184e-01 / 2.889372e-01 / 2.906562e-01; a3f 2.841708e-01 / 2.841711e-01 / 2.836815e-01 / 2.876157e-01; a3g 2.864616e-01 / 2.860822e-01 / 2.862759e-01 / 2.892663e-01; a4e 2.917957e-01 / 2.894767e-01 / 2.902946e-01 / 2.916917e-01; a4f 2.919109e-01 / 2.905423e-01 / 2.918399e-01 / 2.931251e-01; a4g 2.968400e-01 / 2.957912e-01 / 2.974672e-01 / 2.971334e-01; c1 2.810712e-01 / 2.852561e-01 / 2.789817e-01 / 2.898706e-01; c2 2.760964e-01 / 2.800330e-01 / 2.727305e-01 / 2.855549e-01; vr0 2.999126e-01 / 2.999564e-01 / 2.999200e-01 / 2.999730e-01; int_residue_1na_mv -8.07768 / -5.52329 / -7.12367 / -4.22893; int_residue_10na_mv -3.43375 / -2.71361 / -2.50636 / -1.45258; int_in_phi1_0v55_mv -1.0241 / 0.2654 / -1.731 / 0.4751; int_in_phi1_0v65_mv 0.5637 / 0.6497 / 0.5742 / 0.6426; int_ramp_start_mv -12.4857 / -8.02734 / -12.9519 / -4.58872; int_qinj_fc_0v55 -0.242799 / 0.212582 / -0.171662 / 0.271904; int_qinj_fc_0v65 -0.590341 / -0.468368 / -0.574329 / -0.432664; int_cin_pf 1.73098 / 1.62008 / 1.55186 / 1.81385; int_gsh_v 0.98544 / 0.931729 / 0.961546 / 1.12528; int_gfb_v 1.04089 / 1.01808 / 1.02702 / 1.21793; int_gref_v 0.99485 / 0.965239 / 0.974571 / 1.16126 (C1 / C2 / C3 / C4).

## comparator


| Figure | Row | Limit | C1 | C2 | C3 | C4 |
|---|---|---|---|---|---|---|
| cmp_delay_us | cmp_delay | <= 0.15 us | 1.046 **MISS** | 0.2706 **MISS** | 1.046 **MISS** | 0.2736 **MISS** |
| cmp_offset_mv | cmp_sysoff | -3..3 mV | -0.4601 ok | -0.4158 ok | -0.4601 ok | -2.324 ok |
| cmp_offset_tmove_mv | cmp_offset_tmove | <= 1.5 mV | 0.4402 ok | 0.9154 ok | 0.4402 ok | 2.247 **MISS** |
| cmp_offset_vmove_mv | cmp_offset_vmove | <= 0.5 mV | 0.1006 ok | 1.908 **MISS** | 0.1006 ok | 1.908 **MISS** |
| cmp_offset_mv | cmp_offset (tt) | -10..10 mV | -0.4601 tt row | -0.4158 tt row | -0.4601 tt row | -2.324 tt row |
| cmp_idd_na | cmp_idd (tt) | <= 80 nA | 49.36 tt row | 113.3 tt row | 49.36 tt row | 128.2 tt row |

Other figures the deck prints (not judged): vn2 1.000000e-01 / 1.000000e-01 / 1.000000e-01 / 1.000000e-01; cmp_offset_0c_mv -0.460052 / 0.499558 / -0.460054 / -0.0768267; cmp_offset_70c_mv -0.0198822 / -0.415794 / -0.0198844 / -2.32405; cmp_offset_lowv_mv -0.460052 / -0.415794 / -0.460054 / -0.415786; cmp_offset_highv_mv -0.560651 / -2.32405 / -0.560653 / -2.32405 (C1 / C2 / C3 / C4).

## oneshot


| Figure | Row | Limit | C1 | C2 | C3 | C4 |
|---|---|---|---|---|---|---|
| os_phi12_us | os_phi12 | <= 0.75 us | 0.5276 ok | 0.463 ok | 0.4866 ok | 0.506 ok |
| os_fire_int_us | os_fire_int (tt, fast) | <= 0.55 us | 0.9058 - | 0.4992 ok | 0.8648 - | 0.5274 ok |
| os_fire_int_us | os_fire_int_slow (slow) | <= 0.65 us | 0.9058 **MISS** | 0.4992 - | 0.8648 **MISS** | 0.5274 - |
| os_phi1_us | os_phi1 | >= 0.12 us | 0.2024 ok | 0.1427 ok | 0.1881 ok | 0.1534 ok |
| os_phi2_us | os_phi2 (tt) | 0.3..0.45 us | 0.3253 tt row | 0.3203 tt row | 0.2985 tt row | 0.3526 tt row |
| os_gref_int_ns | os_int_last | >= 0 ns | 213.6 ok | 12.23 ok | 215.6 ok | 6.295 ok |
| os_int_sh_ns | os_int_first | -50..0 ns | -7.299 ok | -0.773 ok | -7.293 ok | -0.574 ok |
| os_phi12_move_pct | os_move | <= 3 % | 5.564 **MISS** | 0.8253 ok | 5.87 **MISS** | 0.7271 ok |
| os_pulses | os_single | 0.9..1.1 phi1 | 0.9969 ok | 1.003 ok | 0.9967 ok | 0.9997 ok |
| os_idd_na | os_idd (tt) | <= 20 nA | 8.347 tt row | 647.4 tt row | 8.211 tt row | 710 tt row |

Other figures the deck prints (not judged): tsh_r 2.071091e-06 / 2.015654e-06 / 2.071090e-06 / 2.011653e-06; tsh_f 2.273464e-06 / 2.158371e-06 / 2.259217e-06 / 2.165057e-06; tref_r 2.077083e-06 / 2.016014e-06 / 2.077082e-06 / 2.011837e-06; tref_f 2.598725e-06 / 2.478632e-06 / 2.557737e-06 / 2.517623e-06; tfb_f 2.561015e-06 / 2.453719e-06 / 2.523243e-06 / 2.490137e-06; tint_f 2.266165e-06 / 2.157598e-06 / 2.251924e-06 / 2.164483e-06; tint_r 2.910904e-06 / 2.504334e-06 / 2.869924e-06 / 2.532548e-06; tfire_r 2.005100e-06 / 2.005125e-06 / 2.005100e-06 / 2.005133e-06; tgref_f 2.697273e-06 / 2.492105e-06 / 2.654296e-06 / 2.526253e-06; os_ref_sh_ns -5.992 / -0.36 / -5.992 / -0.184; os_fb_ref_ns 37.71 / 24.913 / 34.494 / 27.486; os_ref_int_ns 312.179 / 25.702 / 312.187 / 14.925; a_sh_r 2.071091e-06 / 2.015654e-06 / 2.071090e-06 / 2.015655e-06; a_sh_f 2.273464e-06 / 2.158371e-06 / 2.259217e-06 / 2.171913e-06; a_ref_r 2.077083e-06 / 2.016014e-06 / 2.077082e-06 / 2.016015e-06; a_ref_f 2.598725e-06 / 2.478632e-06 / 2.557737e-06 / 2.517946e-06; os_phi12_us_0v55 0.527634 / 0.462978 / 0.486647 / 0.502291; b_sh_r 2.021364e-06 / 2.011653e-06 / 2.021364e-06 / 2.011653e-06; b_sh_f 2.183314e-06 / 2.151606e-06 / 2.169456e-06 / 2.165057e-06; b_ref_r 2.022918e-06 / 2.011836e-06 / 2.022918e-06 / 2.011837e-06; b_ref_f 2.519641e-06 / 2.478452e-06 / 2.479447e-06 / 2.517623e-06; os_phi12_us_0v65 0.498277 / 0.466799 / 0.458083 / 0.50597 (C1 / C2 / C3 / C4).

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
| bst_low_mv | plan | <= 10 mV | 7.999e-05 ok | 0.05806 ok | 7.994e-05 ok | 0.02774 ok |
| bst_idd_static_na | plan | <= 2 nA | 0.006774 ok | 40.22 **MISS** | 0.006157 ok | 44.06 **MISS** |

Other figures the deck prints (not judged): t_in_r 1.005159e-06 / 1.005196e-06 / 1.005159e-06 / 1.005207e-06; t_g_r 1.032209e-06 / 1.012464e-06 / 1.032402e-06 / 1.010429e-06; t_in_f 1.555169e-06 / 1.555245e-06 / 1.555169e-06 / 1.555269e-06; t_g_f 1.579059e-06 / 1.559758e-06 / 1.578532e-06 / 1.558932e-06; t_g_f0 1.646339e-06 / 1.567534e-06 / 1.645287e-06 / 1.563372e-06; t3_in_f 1.555115e-06 / 1.555180e-06 / 1.555115e-06 / 1.555197e-06; t3_cut 1.623262e-06 / 1.582808e-06 / 1.620399e-06 / 1.576842e-06; t3_off 1.715291e-06 / 1.589475e-06 / 1.713220e-06 / 1.579332e-06; bst_idd_high_na 0.0105433 / 133.114 / 0.010461 / 147.605; bst_ton_ns 27.05 / 7.268 / 27.243 / 5.222; bst_toff_ns 23.89 / 4.513 / 23.363 / 3.663; bst_toff_half_ns 91.17 / 12.289 / 90.118 / 8.103; bsh_high_ratio 1.88165 / 1.81656 / 1.85085 / 1.8579; bsh_low_mv 8.00166E-05 / 0.0580609 / 7.99868E-05 / 0.0277106; bsh_idd_static_na 0.00650993 / 40.003 / 0.00517742 / 43.8305; bsh_cut_ns 68.147 / 27.628 / 65.284 / 21.645; bsh_off_ns 160.176 / 34.295 / 158.105 / 24.135 (C1 / C2 / C3 / C4).

## spikebuf


| Figure | Row | Limit | C1 | C2 | C3 | C4 |
|---|---|---|---|---|---|---|
| sb_rise_ns | sb_rise | <= 50 ns | 19.3 ok | 2.741 ok | 19.3 ok | 1.626 ok |
| sb_fall_ns | sb_fall | <= 50 ns | 20.08 ok | 2.862 ok | 20.11 ok | 1.592 ok |
| sb_width_us | sb_width | 1..5 us | 3.765 ok | 1.659 ok | 2.933 ok | 2.12 ok |
| sb_toggle | works: the counter flop toggles once on the pulse (1 = toggled) | >= 0.9  | 0.001011 **MISS** | 1 ok | 0.0008652 **MISS** | 1 ok |

Other figures the deck prints (not judged): tr1 1.067786e-06 / 1.014507e-06 / 1.067785e-06 / 1.011165e-06; tr9 1.087089e-06 / 1.017248e-06 / 1.087089e-06 / 1.012791e-06; tf9 4.831585e-06 / 2.673547e-06 / 3.999806e-06 / 3.130850e-06; tf1 4.851665e-06 / 2.676409e-06 / 4.019918e-06 / 3.132442e-06; qa 3.191910e-03 / 7.529980e-07 / 3.191907e-03 / 6.499996e-01; qb 3.747844e-03 / 5.499988e-01 / 3.667758e-03 / 1.245812e-07; tyr 1.076783e-06 / 1.015871e-06 / 1.076783e-06 / 1.011986e-06; tyf 4.841561e-06 / 2.674942e-06 / 4.009796e-06 / 3.131752e-06; sb_idd_na 0.11691 / 63.0002 / 0.102388 / 68.2705 (C1 / C2 / C3 / C4).

## stability


| Figure | Row | Limit | C1 | C2 | C3 | C4 |
|---|---|---|---|---|---|---|
| pm_deg | stability | >= 60 deg | 86.15 ok | 101.4 ok | 85.71 ok | 97.83 ok |

Other figures the deck prints (not judged): f1 8.265498e+04 / 1.994939e+05 / 9.025945e+04 / 1.999520e+05; pm1 8.614548e+01 / 1.014076e+02 / 8.571147e+01 / 9.782799e+01; f2 7.043680e+04 / 7.021390e+04 / 6.287690e+04 / 1.364046e+05; pm2 9.398971e+01 / 1.451183e+02 / 9.725955e+01 / 1.248916e+02; f3 2.695325e+04 / 1.500991e+02 / 4.695585e+02 / 1.733785e+02; pm3 1.529573e+02 / 1.455083e+02 / 1.602249e+02 / 1.520671e+02; pm_phi2_deg 86.1455 / 101.408 / 85.7115 / 97.828; pm_int_out0v3_deg 93.9897 / 145.118 / 97.2596 / 124.892; pm_int_out0v05_deg 152.957 / 145.508 / 160.225 / 152.067; ugf_phi2_khz 82.655 / 199.494 / 90.2595 / 199.952; ugf_int_out0v3_khz 70.4368 / 70.2139 / 62.8769 / 136.405; ugf_int_out0v05_khz 26.9533 / 0.150099 / 0.469559 / 0.173378; out_int_v 0.28741 / 0.289904 / 0.28741 / 0.292477; out_low_v 0.0459967 / 0.0632872 / 0.0459967 / 0.0636189 (C1 / C2 / C3 / C4).

## C1 is the locked corner slow

Rows missed at C1: cmp_delay, int_rint, int_t0loop_slow, os_fire_int_slow, os_move, ota_a0, ota_a0_hi, ota_cap, ota_gm_slow, ota_tau2_slow, ota_trip, ota_trip_tmove, ota_trip_vmove. signoff/pending lists every one.

## What breaks

- ota C1: ota_gm_us = 1.209 misses row ota_gm_slow (>= 3.5 uS)
- ota C3: ota_gm_us = 1.209 misses row ota_gm_slow (>= 3.5 uS)
- ota C1: ota_cin_cout_pf = 1.371 misses row ota_cap (<= 1.2 pF)
- ota C2: ota_cin_cout_pf = 1.607 misses row ota_cap (<= 1.2 pF)
- ota C3: ota_cin_cout_pf = 1.371 misses row ota_cap (<= 1.2 pF)
- ota C4: ota_cin_cout_pf = 1.489 misses row ota_cap (<= 1.2 pF)
- ota C2: ota_tau2_us = 1.268 misses row ota_tau2 (<= 0.55 us)
- ota C4: ota_tau2_us = 1.062 misses row ota_tau2 (<= 0.55 us)
- ota C1: ota_tau2_us = 2.127 misses row ota_tau2_slow (<= 0.7 us)
- ota C3: ota_tau2_us = 2.127 misses row ota_tau2_slow (<= 0.7 us)
- ota C1: ota_a0_db_min = 13.59 misses row ota_a0 (>= 40 dB)
- ota C2: ota_a0_db_min = 4.671 misses row ota_a0 (>= 40 dB)
- ota C3: ota_a0_db_min = 13.59 misses row ota_a0 (>= 40 dB)
- ota C4: ota_a0_db_min = 4.406 misses row ota_a0 (>= 40 dB)
- ota C1: ota_a0_db_min_hi = 37.09 misses row ota_a0_hi (>= 40 dB)
- ota C2: ota_a0_db_min_hi = 11.33 misses row ota_a0_hi (>= 40 dB)
- ota C3: ota_a0_db_min_hi = 37.09 misses row ota_a0_hi (>= 40 dB)
- ota C4: ota_a0_db_min_hi = 12.57 misses row ota_a0_hi (>= 40 dB)
- ota C1: ota_trip_offset_mv = -13.15 misses row ota_trip (-5..5 mV)
- ota C2: ota_trip_offset_mv = -11.64 misses row ota_trip (-5..5 mV)
- ota C3: ota_trip_offset_mv = -13.15 misses row ota_trip (-5..5 mV)
- ota C4: ota_trip_offset_mv = -9.092 misses row ota_trip (-5..5 mV)
- ota C1: ota_trip_tmove_mv = 12.32 misses row ota_trip_tmove (<= 2 mV)
- ota C2: ota_trip_tmove_mv = 8.28 misses row ota_trip_tmove (<= 2 mV)
- ota C3: ota_trip_tmove_mv = 12.32 misses row ota_trip_tmove (<= 2 mV)
- ota C4: ota_trip_tmove_mv = 9.285 misses row ota_trip_tmove (<= 2 mV)
- ota C1: ota_trip_vmove_mv = 13.83 misses row ota_trip_vmove (<= 1 mV)
- ota C2: ota_trip_vmove_mv = 2.553 misses row ota_trip_vmove (<= 1 mV)
- ota C3: ota_trip_vmove_mv = 13.83 misses row ota_trip_vmove (<= 1 mV)
- ota C4: ota_trip_vmove_mv = 2.553 misses row ota_trip_vmove (<= 1 mV)
- ota C2: ota_vin_move_tmove_mv = 9.195 misses row ota_move_tmove (<= 1 mV)
- ota C4: ota_vin_move_tmove_mv = 7.618 misses row ota_move_tmove (<= 1 mV)
- ota C2: ota_vin_move_vmove_mv = 1.734 misses row ota_move_vmove (<= 1 mV)
- ota C4: ota_vin_move_vmove_mv = 1.734 misses row ota_move_vmove (<= 1 mV)
- integrator C2: int_qinj_move_fc = 0.681 misses row int_qinj_move (<= 0.5 fC)
- integrator C4: int_qinj_move_fc = 0.7046 misses row int_qinj_move (<= 0.5 fC)
- integrator C1: int_rint_kohm_max = 786.3 misses row int_rint (<= 250 kOhm)
- integrator C3: int_rint_kohm_max = 786.3 misses row int_rint (<= 250 kOhm)
- integrator C2: int_t0loop_us = 0.5058 misses row int_t0loop (<= 0.3 us)
- integrator C4: int_t0loop_us = 0.5595 misses row int_t0loop (<= 0.3 us)
- integrator C1: int_t0loop_us = 0.8932 misses row int_t0loop_slow (<= 0.4 us)
- integrator C3: int_t0loop_us = 0.7962 misses row int_t0loop_slow (<= 0.4 us)
- comparator C1: cmp_delay_us = 1.046 misses row cmp_delay (<= 0.15 us)
- comparator C2: cmp_delay_us = 0.2706 misses row cmp_delay (<= 0.15 us)
- comparator C3: cmp_delay_us = 1.046 misses row cmp_delay (<= 0.15 us)
- comparator C4: cmp_delay_us = 0.2736 misses row cmp_delay (<= 0.15 us)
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
- spikebuf C3: sb_toggle = 0.0008652 misses the works bound (>= 0.9 )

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
