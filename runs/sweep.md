# The model's 25-point sweep beside the transistors

Commit 689d435; command `signoff sim signoff/soma.toml model linearity --corner tt,slow,fast --samples 0 -j 1 --out build/sweep` (exit 1); its log is build/sweep.log.
Model: benches/model.py at each corner, its parameters from the block benches at that corner, swept at the trimmed code (the shared production trim). Transistors: the linearity bench's 5 points at the same trimmed code, schematic with the extracted core. Rates in Hz; INL as the linearity bench defines it (least-squares line with intercept, % of the 10 nA rate).

## tt

transistors: code 15, inl_pct = 1.474

| current (nA) | model (Hz) | transistors (Hz) | model/transistors - 1 (%) |
|---|---|---|---|
| 0.1 | failed | 548.196 |  |
| 0.1212 | failed |  |  |
| 0.1468 | failed |  |  |
| 0.1778 | failed |  |  |
| 0.2154 | failed |  |  |
| 0.261 | failed |  |  |
| 0.3162 | failed |  |  |
| 0.3831 | failed |  |  |
| 0.4642 | failed |  |  |
| 0.5623 | failed |  |  |
| 0.6813 | failed |  |  |
| 0.8254 | failed |  |  |
| 1 | failed | 5448.86 |  |
| 1.212 | failed |  |  |
| 1.468 | failed |  |  |
| 1.778 | failed |  |  |
| 2.154 | failed |  |  |
| 2.61 | failed |  |  |
| 3.162 | failed |  |  |
| 3.831 | failed |  |  |
| 4.642 | failed |  |  |
| 5.623 | failed |  |  |
| 6.813 | failed |  |  |
| 8.254 | failed |  |  |
| 10 | failed | 49597.1 |  |

## slow

model: code 7, inl25_pct = 5.045, rate_err_pct at 1 nA (default code) = 0.0309
transistors: code 7, inl_pct = 3.44

| current (nA) | model (Hz) | transistors (Hz) | model/transistors - 1 (%) |
|---|---|---|---|
| 0.1 | 643.53 | 653.702 | -1.556 |
| 0.1212 | 779.236 |  |  |
| 0.1468 | 943.442 |  |  |
| 0.1778 | 1142.07 |  |  |
| 0.2154 | 1382.27 |  |  |
| 0.261 | 1672.64 |  |  |
| 0.3162 | 2023.46 |  |  |
| 0.3831 | 2447.13 |  |  |
| 0.4642 | 2958.4 |  |  |
| 0.5623 | 3574.79 |  |  |
| 0.6813 | 4317.25 |  |  |
| 0.8254 | 5210.64 |  |  |
| 1 | 6283.67 | 6335.7 | -0.821 |
| 1.212 | 7570.78 |  |  |
| 1.468 | 9110.89 |  |  |
| 1.778 | 10949.6 |  |  |
| 2.154 | 13139.7 |  |  |
| 2.61 | 15733.5 |  |  |
| 3.162 | 18801.5 |  |  |
| 3.831 | 22407.4 |  |  |
| 4.642 | 26622.3 |  |  |
| 5.623 | 31508.3 |  |  |
| 6.813 | 37140 |  |  |
| 8.254 | 43572.8 |  |  |
| 10 | 50825.6 | 50587.3 | +0.471 |

## fast

model: code 22, inl25_pct = 1.546, rate_err_pct at 1 nA (default code) = 0.6779
transistors: code 22, inl_pct = 0.8415

| current (nA) | model (Hz) | transistors (Hz) | model/transistors - 1 (%) |
|---|---|---|---|
| 0.1 | 508.733 | 488.843 | +4.069 |
| 0.1212 | 616.271 |  |  |
| 0.1468 | 746.511 |  |  |
| 0.1778 | 904.232 |  |  |
| 0.2154 | 1095.22 |  |  |
| 0.261 | 1326.46 |  |  |
| 0.3162 | 1606.41 |  |  |
| 0.3831 | 1945.27 |  |  |
| 0.4642 | 2355.35 |  |  |
| 0.5623 | 2851.51 |  |  |
| 0.6813 | 3451.65 |  |  |
| 0.8254 | 4177.36 |  |  |
| 1 | 5054.43 | 4933.62 | +2.449 |
| 1.212 | 6114.03 |  |  |
| 1.468 | 7393.49 |  |  |
| 1.778 | 8936.87 |  |  |
| 2.154 | 10797.2 |  |  |
| 2.61 | 13037.8 |  |  |
| 3.162 | 15732.3 |  |  |
| 3.831 | 18967 |  |  |
| 4.642 | 22846.4 |  |  |
| 5.623 | 27484.5 |  |  |
| 6.813 | 33016.4 |  |  |
| 8.254 | 39598.2 |  |  |
| 10 | 47392.3 | 46929.1 | +0.987 |

## Failures

- tt: build/sweep/spec/model/tt/command.log: log lacks figure(s) sweep_00_hz, sweep_01_hz, sweep_02_hz, sweep_03_hz, sweep_04_hz, sweep_05_hz, sweep_06_hz, sweep_07_hz, sweep_08_hz, sweep_09_hz, sweep_10_hz, sweep_11_hz, sweep_12_hz, sweep_13_hz, sweep_14_hz, sweep_15_hz, sweep_16_hz, sweep_17_hz, sweep_18_hz, sweep_19_hz, sweep_20_hz, sweep_21_hz, sweep_22_hz, sweep_23_hz, sweep_24_hz, inl25_pct, code
- the command exited with 1

Drawn as docs/rate_vs_current.png.
