# Trimmed gain under mismatch at tt (make mismatch)

Run ended 2026-12-25 02:10, started on commit 323322b: `signoff sim signoff/soma.toml trim --corner tt --at mim=1 --samples 30 -j 4 --out build/mismatch` (exit status 0). Figures at tt (27 C, 0.6 V) on the netlists of signoff/soma.toml, 30 fixed-seed mismatch samples, each trimmed by benches/trim.py.

| sample | code | untrimmed kHz/nA | trimmed kHz/nA | codes measured |
|---|---|---|---|---|
| nominal (no mismatch) | 15 | 4.7012 | 4.9956 | 2 |
| 1 | 17 | 4.8237 | 4.9801 | 2 |
| 2 | 15 | 4.6713 | 4.9647 | 2 |
| 3 | 16 | 4.77 | 4.996 | 2 |
| 4 | 14 | 4.6671 | 5.0188 | 3 |
| 5 | 14 | 4.6575 | 5.0198 | 3 |
| 6 | 17 | 4.8142 | 4.9667 | 2 |
| 7 | 16 | 4.7466 | 4.9666 | 2 |
| 8 | 13 | 4.5723 | 4.9911 | 3 |
| 9 | 15 | 4.7187 | 5.0191 | 3 |
| 10 | 14 | 4.6334 | 4.9964 | 2 |
| 11 | 17 | 4.8416 | 4.9982 | 2 |
| 12 | 16 | 4.7747 | 4.9996 | 2 |
| 13 | 15 | 4.6765 | 4.9713 | 2 |
| 14 | 14 | 4.6491 | 5.0018 | 3 |
| 15 | 14 | 4.6613 | 5.0183 | 3 |
| 16 | 14 | 4.6497 | 5.0243 | 3 |
| 17 | 14 | 4.6265 | 4.9851 | 2 |
| 18 | 14 | 4.6362 | 4.9845 | 2 |
| 19 | 16 | 4.7904 | 5.0201 | 2 |
| 20 | 15 | 4.7112 | 5.0011 | 2 |
| 21 | 15 | 4.7019 | 5.0031 | 2 |
| 22 | 15 | 4.6874 | 4.9767 | 2 |
| 23 | 14 | 4.6084 | 5.0137 | 2 |
| 24 | 15 | 4.6916 | 4.9834 | 2 |
| 25 | 18 | 4.8899 | 4.9693 | 2 |
| 26 | 15 | 4.7032 | 5.0017 | 2 |
| 27 | 15 | 4.7365 | 5.0239 | 3 |
| 28 | 15 | 4.6823 | 4.9843 | 2 |
| 29 | 14 | 4.6407 | 4.9977 | 3 |
| 30 | 16 | 4.7861 | 5.0106 | 2 |

Trimmed gain over 30 of 30 samples: 4.9647 .. 5.0243 kHz/nA, mean 4.9963, sigma 0.0187 (n - 1), mean - 3 sigma 4.94, mean + 3 sigma 5.0525 kHz/nA.

signoff's own lines (quoted from its output):

```
trim tt mim=1.0 temp=27 vdd=0.6: code=15, codes_measured=2, gain_untrimmed_khz_per_na=4.7012, gain_khz_per_na=4.9956, cmp_offset_mv=0.3
trim tt mim=1.0 temp=27 vdd=0.6 mismatch: code=13..18(sigma 1.17), codes_measured=2..3(sigma 0.466), gain_untrimmed_khz_per_na=4.5723..4.8899(sigma 0.0758), gain_khz_per_na=4.9647..5.0243(sigma 0.0187), cmp_offset_mv=-5.3..6.7(sigma 2.78)
row gain, met on the schematic: 4.9956 kHz/nA (at least 4.9, at most 5.1) at tt mim=1.0 temp=27 vdd=0.6
row gain_mismatch, met on the schematic: 4.9647 kHz/nA (at least 4.9, at most 5.1) at tt mim=1.0 temp=27 vdd=0.6 sample 2; 30 values from 4.9647 to 5.0243
Not a sign-off. Schematic of cinv, bias, booster, comparator, oneshot and 4 more; runs in build/mismatch/spec
```

