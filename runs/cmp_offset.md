# Comparator 3-sigma offset (row cmp_offset): three recorded attempts

Row cmp_offset: the comparator's offset (benches/comparator.sp, two-slope method) at tt over 30
fixed-seed mismatch samples, 3 sigma about the mean within +-10 mV. All figures are schematic
figures of `signoff sim signoff/soma.toml comparator --corner tt --samples 30 -j 4` (and
`--corner tt,slow,fast` for the other comparator rows), 2026-12-25.

## What moved it
Sign-off run of 01c1bb0: 3 sigma 8.58 mV (met). Sign-off run of 598eacb: -10.20..+8.60 mV, a mean
of -0.80 mV and 3 sigma of 9.40 mV (missed by 0.2 mV). The comparator did not change between the
two; the bias cell, which every comparator sample instantiates, gained the NS branch (two devices)
for S_sh's booster, which shifts which fixed-seed draws fall on the comparator's devices. The
estimate of sigma from 30 samples itself spreads by about 13 % (1/sqrt(2*29)); the design has no
margin against that spread.

## Attempts (worktree wt_cmp3, from 598eacb; none kept)
| # | change | 3 sigma at tt (30 samples) | other comparator rows |
|---|---|---|---|
| 0 | as built: pair W=8 L=6, mirror W=4 L=5 | -10.20..+8.60 mV | as the sign-off run |
| 1 | input pair W=12 L=6 (72 um2 each) | not measured: 3 of 30 samples fired outside the bench's second ramp (sample 6 first) | not run |
| 2 | mirror W=6 L=5 (30 um2 each) | -8.96..+7.13 mV (met) | cmp_sysoff -3.003 mV at fast (limit +-3 mV, met before at -2.32), delay 0.686 us at tt (0.615 before) |
| 3 | mirror W=4 L=7.5 (30 um2 each) | not measured: 3 of 30 samples outside the second ramp | cmp_offset_vmove 0.25 mV at tt but missed at two corners; delay 0.247 us fast, 1.09 us slow |

Attempt 2 meets the row and breaks cmp_sysoff at fast by 3 uV; not kept. The larger pair and the
longer mirror move the systematic offset of some samples beyond the bench's second ramp (its
window 0.1 V - 0.01 V), which the bench reports as a failed measure, never as a value.
