# Block benches at the corners' crossings (schematic figures)

Made by `make crossings` (runs/crossings.toml, one `signoff sim runs/crossings.toml BENCH --corner C1,C2,C3,C4` a bench; logs in build/crossings/). Every figure below is a schematic figure of that run at the crossing named in its column. The rows are those of signoff/soma.toml: a row without corners is judged at every crossing, a row named for the slow corner at C1 and C3 (ss), one named for the fast corner at C2 and C4 (ff); a row named for tt alone is printed and marked `tt row`, not judged. The booster has no row: its figures are read against the plan's booster budget (architecture, Blocks and ports) and marked `plan`.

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
| ota_gm_us | ota_gm (tt) | >= 4.5 uS | 1.549 tt row | 2.671 tt row | 1.549 tt row | 3.127 tt row |
| ota_gm_us | ota_gm_slow (slow) | >= 3.5 uS | 1.549 **MISS** | 2.671 - | 1.549 **MISS** | 3.127 - |
| ota_cin_cout_pf | ota_cap | <= 1.2 pF | 0.6474 ok | 0.7322 ok | 0.6474 ok | 0.7536 ok |
| ota_tau2_us | ota_tau2 (tt, fast) | <= 0.55 us | 1.193 - | 0.7233 **MISS** | 1.193 - | 0.6249 **MISS** |
| ota_tau2_us | ota_tau2_slow (slow) | <= 0.7 us | 1.193 **MISS** | 0.7233 - | 1.193 **MISS** | 0.6249 - |
| ota_a0_db_min | ota_a0 | >= 40 dB | 13.46 **MISS** | -13.08 **MISS** | 13.46 **MISS** | -24.4 **MISS** |
| ota_a0_db_min_hi | ota_a0_hi | >= 40 dB | 25.37 **MISS** | 5.032 **MISS** | 25.37 **MISS** | 9.692 **MISS** |
| ota_trip_offset_mv | ota_trip | -5..5 mV | 2.131 ok | -7.158 **MISS** | 2.131 ok | 0.9923 ok |
| ota_trip_tmove_mv | ota_trip_tmove | <= 2 mV | 2.063 **MISS** | 7.833 **MISS** | 2.063 **MISS** | 0.001503 ok |
| ota_trip_vmove_mv | ota_trip_vmove | <= 1 mV | 3.265 **MISS** | 8.139 **MISS** | 3.265 **MISS** | 8.242 **MISS** |
| ota_vin_move_tmove_mv | ota_move_tmove | <= 1 mV | 1.261 **MISS** | 20.48 **MISS** | 1.261 **MISS** | 28.02 **MISS** |
| ota_vin_move_vmove_mv | ota_move_vmove | <= 1 mV | 1.171 **MISS** | 7.26 **MISS** | 1.171 **MISS** | 7.113 **MISS** |
| ota_idd_na | ota_idd (tt) | <= 230 nA | 86.53 tt row | 357.6 tt row | 86.53 tt row | 462.8 tt row |

Other figures the deck prints (not judged): ota_bn1_v 0.38877 / 0.481112 / 0.38877 / 0.54905; ota_bp1_v 0.208065 / 0.00883904 / 0.208065 / 0.00942685; ota_nb_v 0.348311 / 0.236689 / 0.348311 / 0.237994; ota_pb_v 0.111475 / 0.423191 / 0.111475 / 0.523178; ota_cin_pf 0.461751 / 0.431058 / 0.461751 / 0.44609; ota_cout_pf 0.185608 / 0.301165 / 0.185608 / 0.307559; ota_vin_move_mv 9.75399 / 24.4764 / 9.75399 / 31.603 (C1 / C2 / C3 / C4).

## integrator


| Figure | Row | Limit | C1 | C2 | C3 | C4 |
|---|---|---|---|---|---|---|
| int_qinj_fc | int_qinj | -1.5..1.5 fC | -0.2354 ok | -0.0128 ok | -0.1784 ok | -0.6999 ok |
| int_qinj_move_fc | int_qinj_move | <= 0.5 fC | 0.6005 **MISS** | 0.6871 **MISS** | 0.6454 **MISS** | 0.6887 **MISS** |
| int_rsh_kohm | int_rsh (slow) | <= 8 kOhm | 23.14 **MISS** | 12.72 - | 38.74 **MISS** | 1.779 - |
| int_rref_kohm | int_rref (slow) | <= 8 kOhm | 25.65 **MISS** | 11.34 - | 39.16 **MISS** | 1.96 - |
| int_rint_kohm_max | int_rint (slow) | <= 250 kOhm | 786.3 **MISS** | 4.074 - | 786.3 **MISS** | 1.931 - |
| int_t0loop_us | int_t0loop (tt, fast) | <= 0.3 us | 0.8628 - | 0.4377 **MISS** | 0.6945 - | 0.4931 **MISS** |
| int_t0loop_us | int_t0loop_slow (slow) | <= 0.4 us | 0.8628 **MISS** | 0.4377 - | 0.6945 **MISS** | 0.4931 - |
| int_leak_in_pa | int_leak (fast) | -2..2 pA | -0.6003 - | -1.761 ok | -0.6003 - | -1.761 ok |

Other figures the deck prints (not judged): a3e 2.991242e-01 / 2.963932e-01 / 2.988374e-01 / 2.996818e-01; a3f 3.021888e-01 / 2.948671e-01 / 3.020896e-01 / 3.024447e-01; a3g 3.033103e-01 / 2.953856e-01 / 3.033102e-01 / 3.021890e-01; a4e 3.008073e-01 / 2.977853e-01 / 3.009116e-01 / 3.008715e-01; a4f 3.093119e-01 / 3.011318e-01 / 3.096697e-01 / 3.075288e-01; a4g 3.114946e-01 / 3.048347e-01 / 3.122281e-01 / 3.092556e-01; c1 2.997210e-01 / 2.933387e-01 / 2.974053e-01 / 2.999731e-01; c2 2.950932e-01 / 2.893574e-01 / 2.915408e-01 / 2.963378e-01; vr0 3.000035e-01 / 2.999838e-01 / 2.999919e-01 / 3.000731e-01; int_residue_1na_mv 2.25712 / -1.89942 / 2.37337 / 2.947; int_residue_10na_mv 6.93306 / 0.680412 / 6.91605 / 5.414; int_in_phi1_0v55_mv 0.9212 / 1.782 / 1.0137 / 1.8533; int_in_phi1_0v65_mv 0.5752 / 1.3855 / 0.5146 / 1.3048; int_ramp_start_mv 5.62991 / -1.55865 / 4.9058 / 4.54441; int_qinj_fc_0v55 -0.23537 / -0.0128007 / -0.178373 / -0.0111821; int_qinj_fc_0v65 -0.835878 / -0.699851 / -0.823784 / -0.699878; int_cin_pf 1.66065 / 1.52692 / 1.37598 / 1.79886; int_gsh_v 0.992377 / 0.949137 / 0.969242 / 1.14486; int_gfb_v 1.04096 / 1.01812 / 1.02717 / 1.22178; int_gref_v 0.997912 / 0.97119 / 0.978388 / 1.16773 (C1 / C2 / C3 / C4).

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

- **C2 voided by signoff**: the measure f3, pm3 found nothing, and other figures rest on it; see build/crossings/stability/spec/stability/C2/run.log
- **C4 voided by signoff**: the measure f3, pm3 found nothing, and other figures rest on it; see build/crossings/stability/spec/stability/C4/run.log

| Figure | Row | Limit | C1 | C2 | C3 | C4 |
|---|---|---|---|---|---|---|
| pm_deg | stability | >= 60 deg | 91.37 ok | **VOID** (106.118) | 91.21 ok | **VOID** (95.33) |

Other figures the deck prints (not judged): f1 1.202495e+05 / 2.489614e+05 / 1.382090e+05 / 2.399291e+05; pm1 9.137448e+01 / 1.061184e+02 / 9.121287e+01 / 9.533001e+01; f2 1.702324e+05 / 2.032740e+05 / 1.593146e+05 / 2.863241e+05; pm2 9.524981e+01 / 1.354310e+02 / 9.695670e+01 / 1.094416e+02; f3 1.794860e+05 / - / 1.652194e+05 / -; pm3 1.059405e+02 / - / 1.085427e+02 / -; pm_phi2_deg 91.3745 / 106.118 / 91.2129 / 95.33; pm_int_out0v3_deg 95.2498 / 135.431 / 96.9567 / 109.442; pm_int_out0v05_deg 105.94 / - / 108.543 / -; ugf_phi2_khz 120.249 / 248.961 / 138.209 / 239.929; ugf_int_out0v3_khz 170.232 / 203.274 / 159.315 / 286.324; ugf_int_out0v05_khz 179.486 / - / 165.219 / -; out_int_v 0.302684 / 0.292739 / 0.302684 / 0.301973; out_low_v 0.0662993 / 0.0861688 / 0.0662993 / 0.106095 (C1 / C2 / C3 / C4).

## C1 is the locked corner slow

Rows missed at C1: cmp_delay, int_qinj_move, int_rint, int_rref, int_rsh, int_t0loop_slow, os_fire_int_slow, os_move, ota_a0, ota_a0_hi, ota_gm_slow, ota_move_tmove, ota_move_vmove, ota_tau2_slow, ota_trip_tmove, ota_trip_vmove. Of these, signoff/pending does not list: int_rint, int_rref, int_t0loop_slow, os_fire_int_slow, ota_a0_hi, ota_move_tmove, ota_move_vmove, ota_tau2_slow, ota_trip_tmove, ota_trip_vmove.

## What breaks

- ota C1: ota_gm_us = 1.549 misses row ota_gm_slow (>= 3.5 uS)
- ota C3: ota_gm_us = 1.549 misses row ota_gm_slow (>= 3.5 uS)
- ota C2: ota_tau2_us = 0.7233 misses row ota_tau2 (<= 0.55 us)
- ota C4: ota_tau2_us = 0.6249 misses row ota_tau2 (<= 0.55 us)
- ota C1: ota_tau2_us = 1.193 misses row ota_tau2_slow (<= 0.7 us)
- ota C3: ota_tau2_us = 1.193 misses row ota_tau2_slow (<= 0.7 us)
- ota C1: ota_a0_db_min = 13.46 misses row ota_a0 (>= 40 dB)
- ota C2: ota_a0_db_min = -13.08 misses row ota_a0 (>= 40 dB)
- ota C3: ota_a0_db_min = 13.46 misses row ota_a0 (>= 40 dB)
- ota C4: ota_a0_db_min = -24.4 misses row ota_a0 (>= 40 dB)
- ota C1: ota_a0_db_min_hi = 25.37 misses row ota_a0_hi (>= 40 dB)
- ota C2: ota_a0_db_min_hi = 5.032 misses row ota_a0_hi (>= 40 dB)
- ota C3: ota_a0_db_min_hi = 25.37 misses row ota_a0_hi (>= 40 dB)
- ota C4: ota_a0_db_min_hi = 9.692 misses row ota_a0_hi (>= 40 dB)
- ota C2: ota_trip_offset_mv = -7.158 misses row ota_trip (-5..5 mV)
- ota C1: ota_trip_tmove_mv = 2.063 misses row ota_trip_tmove (<= 2 mV)
- ota C2: ota_trip_tmove_mv = 7.833 misses row ota_trip_tmove (<= 2 mV)
- ota C3: ota_trip_tmove_mv = 2.063 misses row ota_trip_tmove (<= 2 mV)
- ota C1: ota_trip_vmove_mv = 3.265 misses row ota_trip_vmove (<= 1 mV)
- ota C2: ota_trip_vmove_mv = 8.139 misses row ota_trip_vmove (<= 1 mV)
- ota C3: ota_trip_vmove_mv = 3.265 misses row ota_trip_vmove (<= 1 mV)
- ota C4: ota_trip_vmove_mv = 8.242 misses row ota_trip_vmove (<= 1 mV)
- ota C1: ota_vin_move_tmove_mv = 1.261 misses row ota_move_tmove (<= 1 mV)
- ota C2: ota_vin_move_tmove_mv = 20.48 misses row ota_move_tmove (<= 1 mV)
- ota C3: ota_vin_move_tmove_mv = 1.261 misses row ota_move_tmove (<= 1 mV)
- ota C4: ota_vin_move_tmove_mv = 28.02 misses row ota_move_tmove (<= 1 mV)
- ota C1: ota_vin_move_vmove_mv = 1.171 misses row ota_move_vmove (<= 1 mV)
- ota C2: ota_vin_move_vmove_mv = 7.26 misses row ota_move_vmove (<= 1 mV)
- ota C3: ota_vin_move_vmove_mv = 1.171 misses row ota_move_vmove (<= 1 mV)
- ota C4: ota_vin_move_vmove_mv = 7.113 misses row ota_move_vmove (<= 1 mV)
- integrator C1: int_qinj_move_fc = 0.6005 misses row int_qinj_move (<= 0.5 fC)
- integrator C2: int_qinj_move_fc = 0.6871 misses row int_qinj_move (<= 0.5 fC)
- integrator C3: int_qinj_move_fc = 0.6454 misses row int_qinj_move (<= 0.5 fC)
- integrator C4: int_qinj_move_fc = 0.6887 misses row int_qinj_move (<= 0.5 fC)
- integrator C1: int_rsh_kohm = 23.14 misses row int_rsh (<= 8 kOhm)
- integrator C3: int_rsh_kohm = 38.74 misses row int_rsh (<= 8 kOhm)
- integrator C1: int_rref_kohm = 25.65 misses row int_rref (<= 8 kOhm)
- integrator C3: int_rref_kohm = 39.16 misses row int_rref (<= 8 kOhm)
- integrator C1: int_rint_kohm_max = 786.3 misses row int_rint (<= 250 kOhm)
- integrator C3: int_rint_kohm_max = 786.3 misses row int_rint (<= 250 kOhm)
- integrator C2: int_t0loop_us = 0.4377 misses row int_t0loop (<= 0.3 us)
- integrator C4: int_t0loop_us = 0.4931 misses row int_t0loop (<= 0.3 us)
- integrator C1: int_t0loop_us = 0.8628 misses row int_t0loop_slow (<= 0.4 us)
- integrator C3: int_t0loop_us = 0.6945 misses row int_t0loop_slow (<= 0.4 us)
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
- stability C2: run voided (the measure f3, pm3 found nothing, and other figures rest on it; see build/crossings/stability/spec/stability/C2/run.log)
- stability C4: run voided (the measure f3, pm3 found nothing, and other figures rest on it; see build/crossings/stability/spec/stability/C4/run.log)
