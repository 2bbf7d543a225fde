# Trimmed gain under mismatch at tt (make mismatch)

Run ended 2026-12-25 06:45, started on commit 81309c8: `signoff sim signoff/soma.toml trim --corner tt --at mim=1 --samples 30 -j 4 --out build/mismatch` (exit status 0). Figures at tt (27 C, 0.6 V) on the netlists of signoff/soma.toml, 30 fixed-seed mismatch samples, each trimmed by benches/trim.py.

| sample | code | untrimmed kHz/nA | trimmed kHz/nA | codes measured |
|---|---|---|---|---|
| nominal (no mismatch) | 15 | 4.6975 | 4.9917 | 2 |
| 1 | 16 | 4.7608 | 4.9867 | 2 |
| 2 | 15 | 4.6709 | 4.9789 | 2 |
| 3 | 15 | 4.715 | 5.0152 | 2 |
| 4 | 16 | 4.764 | 4.9889 | 2 |
| 5 | 13 | 4.5683 | 5.018 | 3 |
| 6 | 16 | 4.7583 | 4.9811 | 2 |
| 7 | 14 | 4.6691 | 5.026 | 3 |
| 8 | 16 | 4.7867 | 5.014 | 2 |
| 9 | 17 | 4.8249 | 4.9833 | 2 |
| 10 | 17 | 4.8289 | 4.9837 | 2 |
| 11 | 17 | 4.8154 | 4.9687 | 2 |
| 12 | 14 | 4.6405 | 5.0133 | 2 |
| 13 | 15 | 4.6966 | 4.9823 | 2 |
| 14 | 15 | 4.6883 | 4.9847 | 2 |
| 15 | 16 | 4.7986 | 5.0232 | 3 |
| 16 | 16 | 4.7737 | 4.9967 | 2 |
| 17 | 16 | 4.7905 | 5.0137 | 2 |
| 18 | 13 | 4.5707 | 4.9967 | 3 |
| 19 | 14 | 4.6104 | 4.9672 | 2 |
| 20 | 11 | 4.4811 | 5.0131 | 3 |
| 21 | 13 | 4.5806 | 5.0146 | 3 |
| 22 | 13 | 4.5559 | 4.9801 | 2 |
| 23 | 15 | 4.7242 | 5.0254 | 3 |
| 24 | 14 | 4.634 | 4.9857 | 3 |
| 25 | 13 | 4.61 | 5.0247 | 3 |
| 26 | 15 | 4.6962 | 4.986 | 2 |
| 27 | 15 | 4.6755 | 4.9779 | 2 |
| 28 | 15 | 4.6746 | 4.9622 | 2 |
| 29 | 13 | 4.5789 | 5.024 | 3 |
| 30 | 16 | 4.8011 | 5.0283 | 3 |

Trimmed gain over 30 of 30 samples: 4.9622 .. 5.0283 kHz/nA, mean 4.9981, sigma 0.0205 (n - 1), mean - 3 sigma 4.9365, mean + 3 sigma 5.0597 kHz/nA.

signoff's own lines (quoted from its output):

```
trim tt mim=1.0 temp=27 vdd=0.6: code=15, codes_measured=2, gain_untrimmed_khz_per_na=4.6975, gain_khz_per_na=4.9917, cmp_offset_mv=0.3
trim tt mim=1.0 temp=27 vdd=0.6 mismatch: code=11..17(sigma 1.47), codes_measured=2..3(sigma 0.49), gain_untrimmed_khz_per_na=4.4811..4.8289(sigma 0.0938), gain_khz_per_na=4.9622..5.0283(sigma 0.0205), cmp_offset_mv=-4.9..7.3(sigma 3.2)
row gain, met on the schematic: 4.9917 kHz/nA (at least 4.9, at most 5.1) at tt mim=1.0 temp=27 vdd=0.6
row gain_mismatch, met on the schematic: 4.9622 kHz/nA (at least 4.9, at most 5.1) at tt mim=1.0 temp=27 vdd=0.6 sample 28; 30 values from 4.9622 to 5.0283
Not a sign-off. Schematic of cinv, bias, booster, boostsh, comparator and 5 more; runs in build/mismatch/spec
```

