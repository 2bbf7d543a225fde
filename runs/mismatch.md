# Trimmed gain under mismatch at tt (make mismatch)

Run ended 2026-12-25 01:24, started on commit 42a4aca: `signoff sim signoff/soma.toml trim --corner tt --at mim=1 --samples 30 -j 3 --out build/mismatch` (exit status 0). Figures at tt (27 C, 0.6 V) on the netlists of signoff/soma.toml, 30 fixed-seed mismatch samples, each trimmed by benches/trim.py.

**The checkout changed during the run**: it started on commit 42a4aca and ended on 4bcdbbb, and the decks read cells/ as they stood when each ngspice run began, so the samples need not share one circuit. This run does not count. What happened: the run started at 00:53 on 42a4aca; S_sh's booster of runs/drift.md round 2 was merged at 01:18:23 (67ce4ed) while it ran. Samples 1..26 ran wholly on 42a4aca's cells (their last ngspice run began at 01:18:15 or earlier); samples 27..30 ran partly or wholly with the new booster.

| sample | code | untrimmed kHz/nA | trimmed kHz/nA | codes measured |
|---|---|---|---|---|
| nominal (no mismatch) | 15 | 4.6831 | 4.976 | 2 |
| 1 | 17 | 4.8051 | 4.9606 | 2 |
| 2 | 14 | 4.6539 | 5.0172 | 3 |
| 3 | 16 | 4.7526 | 4.9777 | 2 |
| 4 | 14 | 4.6468 | 4.9961 | 2 |
| 5 | 14 | 4.6415 | 5.0017 | 3 |
| 6 | 16 | 4.7968 | 5.0231 | 3 |
| 7 | 15 | 4.7303 | 5.0273 | 3 |
| 8 | 13 | 4.5554 | 4.9721 | 2 |
| 9 | 15 | 4.703 | 5.0018 | 2 |
| 10 | 14 | 4.6183 | 4.9797 | 2 |
| 11 | 17 | 4.8267 | 4.9827 | 2 |
| 12 | 16 | 4.7575 | 4.9814 | 2 |
| 13 | 14 | 4.6587 | 5.0232 | 3 |
| 14 | 14 | 4.6338 | 4.9847 | 2 |
| 15 | 14 | 4.6457 | 5.0006 | 3 |
| 16 | 14 | 4.6329 | 5.0053 | 2 |
| 17 | 14 | 4.6111 | 4.9681 | 2 |
| 18 | 14 | 4.6177 | 4.9642 | 2 |
| 19 | 16 | 4.7729 | 5.0012 | 2 |
| 20 | 15 | 4.6939 | 4.982 | 2 |
| 21 | 15 | 4.6838 | 4.9832 | 2 |
| 22 | 14 | 4.6699 | 5.0268 | 3 |
| 23 | 14 | 4.5893 | 4.9919 | 2 |
| 24 | 15 | 4.6744 | 4.9647 | 2 |
| 25 | 17 | 4.8708 | 5.0252 | 2 |
| 26 | 15 | 4.6852 | 4.9819 | 2 |
| 27 | 15 | 4.7171 | 5.0026 | 2 |
| 28 | 15 | 4.6661 | 4.9667 | 2 |
| 29 | 14 | 4.6218 | 4.9769 | 2 |
| 30 | 16 | 4.7674 | 4.9905 | 2 |

Trimmed gain over 30 of 30 samples: 4.9606 .. 5.0273 kHz/nA, mean 4.992, sigma 0.0204 (n - 1), mean - 3 sigma 4.931, mean + 3 sigma 5.0531 kHz/nA.

signoff's own lines (quoted from its output):

```
trim tt mim=1.0 temp=27 vdd=0.6: code=15, codes_measured=2, gain_untrimmed_khz_per_na=4.6831, gain_khz_per_na=4.976, cmp_offset_mv=0.3
trim tt mim=1.0 temp=27 vdd=0.6 mismatch: code=13..17(sigma 1.07), codes_measured=2..3(sigma 0.43), gain_untrimmed_khz_per_na=4.5554..4.8708(sigma 0.0756), gain_khz_per_na=4.9606..5.0273(sigma 0.0204), cmp_offset_mv=-5.3..6.7(sigma 2.78)
row gain, met on the schematic: 4.976 kHz/nA (at least 4.9, at most 5.1) at tt mim=1.0 temp=27 vdd=0.6
row gain_mismatch, met on the schematic: 4.9606 kHz/nA (at least 4.9, at most 5.1) at tt mim=1.0 temp=27 vdd=0.6 sample 1; 30 values from 4.9606 to 5.0273
Not a sign-off. Schematic of cinv, bias, booster, comparator, oneshot and 4 more; runs in build/mismatch/spec
```

