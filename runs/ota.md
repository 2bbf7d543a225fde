# OTA rows: recorded attempts

Rows (signoff/soma.toml, the plan's version-3 budgets): ota_gm (>= 4.5 uS, tt), ota_gm_slow
(>= 3.5 uS), ota_tau2 (<= 0.55 us, tt and fast), ota_tau2_slow (<= 0.7 us), ota_a0 (>= 40 dB over
OUT 0.05..0.32 V), ota_a0_hi (>= 40 dB over OUT 0.2..0.32 V), ota_trip_tmove (<= 2 mV), ota_trip_vmove
(<= 1 mV), ota_move_tmove and ota_move_vmove (<= 1 mV), ota_idd (<= 230 nA, tt).
Every figure below is from the ota block bench (`signoff sim signoff/soma.toml ota --corner C`,
schematic) on 2026-12-24, with the cell as described in the row; "gm" in uS, tau2 in us, A0hi in
dB, moves in mV, idd in nA.

| # | change | corner | gm | tau2 | A0hi | trip tmove | trip vmove | move tmove | idd |
|---|---|---|---|---|---|---|---|---|---|
| 1 | first cut: 1 um pfet fingers, drain-side wells on W=0.42 L=0.5 MOS-diode pseudo-resistors, source-side wells on NB/PB, tails 36 units | tt | 3.67 | 0.49 | 32.2 | 6.97 | 0.45 | 3.47 | 232 |
| | | slow | 1.42 | 1.31 | 24.5 | 3.57 | 2.18 | 2.86 | 88 |
| | | fast | 3.25 | 0.58 | 9.7 | 7.02 | 11.8 | 14.2 | 379 |
| 2 | tails 24 units (W=96) to leave the pfets headroom at fast | tt | 2.70 | 0.66 | 31.2 | 9.01 | 0.10 | - | 172 |
| | | fast | 2.24 | 0.85 | 6.2 | 8.16 | 13.7 | - | 288 |
| 3 | drain-side pseudo-resistors W=4 (L=0.35 pfet, L=0.15 nfet): more forward bias | tt | 3.82 | 0.47 | 35.2 | 1.85 | 0.39 | 9.63 | 240 |
| | | slow | 1.83 | 1.01 | 26.6 | 2.69 | 1.23 | 0.73 | 107 |
| | | fast | 3.00 | 0.66 | 9.8 | 2.23 | 7.62 | 36.4 | 521 |
| 4 | drain-side pfet n-wells on a PB/2 divider (less forward bias at fast) | tt | 3.57 | 0.50 | 30.9 | 4.07 | 0.62 | 5.92 | 232 |
| | | slow | 1.55 | 1.19 | 25.3 | 1.78 | 3.66 | 0.39 | 86 |
| | | fast | 3.66 | 0.50 | 12.8 | 0.23 | 6.78 | 23.5 | 507 |
| 5 | load pair with a quarter of the pfet fingers and nfet width (a unit of its own) | tt | 3.22 | 0.53 | 30.7 | 0.96 | 1.47 | 5.07 | 217 |
| | | slow | 1.41 | 1.27 | 26.2 | 2.42 | 6.42 | 1.62 | 74 |
| | | fast | 3.25 | 0.55 | 17.5 | 9.33 | 8.99 | 22.0 | 456 |
| 6 | kept: drain-side pseudo-resistors W=1 (L=0.35 pfet, L=0.15 nfet), tails 32 units | tt | 3.51 | 0.51 | 33.0 | 3.95 | - | - | 223 |
| | | slow | 1.57 | 1.18 | 25.4 | 1.92 | 3.40 | 1.50 | 88 |
| | | fast | 3.34 | 0.58 | 10.4 | 0.09 | 8.02 | 26.3 | 483 |

Attempt 6's slow and fast lines are from the same pseudo-resistors with 34-unit tails (the tails
change the tt current; the slow corner's tails are out of saturation). Other variants, also from
the ota bench at tt: load-pair tail 6 or 4 units with 34 or 36 input-pair units gave 3.45..3.54 uS;
source-side wells on separate replica bias lines instead of PB/NB gave 3.50 uS and moved nothing at
the soma level.

Analysis. The input pair shares a PB source and an NB sink, so at tt the tails set the current
(223 nA in all against the 230 nA row) and gm is 3.5 uS, not 4.5: 4.5 uS needs about 80 nA in I4
alone, 300 nA with the tails as they are. At the slow corner the composites set the current: the
pfet side has 0.24 V of drive and the source-side devices, which set a composite's current, carry
0.3..0.4 nA/um in 1 um fingers with 0.4 V of forward bias; doubling every width raised gm from
1.4 to 1.8 uS and C_IN + C_OUT from 0.6 to 1.2 pF (scratch characterisation), so tau2 there stays
near 1 us. At the fast corner the pfets are about 100 times stronger than at slow at the same drive
(the nfets about 25 times): the tail node SPA falls to about 0.38 V, the pfet stack of I4 is left
with 50..80 mV, and the gain over OUT 0.2..0.32 V is 10..17 dB, so the static input move and the
trip move by tens of mV over temperature and supply there. Best figures: gm 3.82 uS tt (attempt 3,
over the current row), tau2 0.47 us tt, 1.01 us slow (attempt 3), A0hi 35.2 dB tt (attempt 3),
17.5 dB fast (attempt 5).

## The array's edge dummies (2026-12-25): the ota bench before and after

Not an attempt on a row: the OTA's schematic followed the drawn core when its dummy columns were
drawn (issue of the undrawn edge dummies; docs/design-notes.md, "the OTA array's edge dummies").
Dummies moved from W=1 on the source rails to one finger of the cinv devices' W and L with every
terminal on its well; the NB-fed wells BP1B, BP2B, their feeds XFP1B, XFP2B and their diodes went
(the load pair's pfet dummies sit in its VDD n-well); the well diodes took the drawn areas and
perimeters. Ota bench, schematic, `signoff sim signoff/soma.toml ota --corner tt,slow,fast`, on
3da9877 (before) and on the working tree of 738ff40 (after), run before any soma deck:

| corner | gm uS | C_IN + C_OUT pF | tau2 us | A0 dB | A0hi dB | trip mV | trip tmove mV | trip vmove mV | I nA |
|---|---|---|---|---|---|---|---|---|---|
| tt before | 3.422 | 1.248 | 0.715 | 10.52 | 35.54 | +0.209 | 1.493 | 1.277 | 203.7 |
| tt after | 3.438 | 1.288 | 0.723 | 10.48 | 35.61 | +0.225 | 1.457 | 1.213 | 203.2 |
| slow before | 1.199 | 1.341 | 2.120 | 13.62 | 36.98 | -13.31 | 12.44 | 14.00 | 66.7 |
| slow after | 1.209 | 1.371 | 2.127 | 13.59 | 37.09 | -13.15 | 12.32 | 13.83 | 67.0 |
| fast before | 2.524 | 1.439 | 1.045 | 4.44 | 12.52 | -9.207 | 9.355 | 2.514 | 278.9 |
| fast after | 2.532 | 1.489 | 1.062 | 4.41 | 12.57 | -9.092 | 9.285 | 2.553 | 278.9 |

C_IN + C_OUT comes from the wells' junction perimeters: with the old diode values and everything
else new, 1.249 pF at tt. The trip's move comes with the dummies and the B feeds, not the diodes:
the same +0.225 mV at tt with the old diode values.
