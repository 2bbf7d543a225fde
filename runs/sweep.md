# The model's 25-point sweep beside the transistors

Commit ebfe69a (the decks' inputs unchanged through 0bb19be, when the report was first written); command `signoff sim signoff/soma.toml model linearity --corner tt,slow,fast --samples 0 -j 1 --out build/sweep` (exit 1); its log is build/sweep.log.
Model: benches/model.py at each corner, its parameters from the block benches at that corner, swept at the trimmed code (the shared production trim). Transistors: the linearity bench's 5 points at the same trimmed code, schematic with the extracted core. Rates in Hz; INL as the linearity bench defines it (least-squares line with intercept, % of the 10 nA rate).

## tt

model: code 15, inl25_pct = 2.248, rate_err_pct at 1 nA (default code) = 0.2148
transistors: code 15, inl_pct = 1.471

| current (nA) | model (Hz) | transistors (Hz) | model/transistors - 1 (%) |
|---|---|---|---|
| 0.1 | 547.952 | 547.74 | +0.039 |
| 0.1212 | 663.703 |  |  |
| 0.1468 | 803.869 |  |  |
| 0.1778 | 973.574 |  |  |
| 0.2154 | 1179.03 |  |  |
| 0.261 | 1427.7 |  |  |
| 0.3162 | 1728.64 |  |  |
| 0.3831 | 2092.75 |  |  |
| 0.4642 | 2533.13 |  |  |
| 0.5623 | 3065.65 |  |  |
| 0.6813 | 3709.26 |  |  |
| 0.8254 | 4486.76 |  |  |
| 1 | 5425.48 | 5444.32 | -0.346 |
| 1.212 | 6557.78 |  |  |
| 1.468 | 7922.76 |  |  |
| 1.778 | 9565.94 |  |  |
| 2.154 | 11542.6 |  |  |
| 2.61 | 13914.9 |  |  |
| 3.162 | 16758.8 |  |  |
| 3.831 | 20159.9 |  |  |
| 4.642 | 24213.9 |  |  |
| 5.623 | 29036.4 |  |  |
| 6.813 | 34753.7 |  |  |
| 8.254 | 41486 |  |  |
| 10 | 49389.2 | 49559.9 | -0.344 |

## slow

model: code 7, inl25_pct = 4.721, rate_err_pct at 1 nA (default code) = 0.03055
transistors: code 7, inl_pct = 3.228

| current (nA) | model (Hz) | transistors (Hz) | model/transistors - 1 (%) |
|---|---|---|---|
| 0.1 | 623.856 | 633.662 | -1.548 |
| 0.1212 | 755.418 |  |  |
| 0.1468 | 914.624 |  |  |
| 0.1778 | 1107.23 |  |  |
| 0.2154 | 1340.17 |  |  |
| 0.261 | 1621.79 |  |  |
| 0.3162 | 1962.13 |  |  |
| 0.3831 | 2373.22 |  |  |
| 0.4642 | 2869.34 |  |  |
| 0.5623 | 3467.83 |  |  |
| 0.6813 | 4188.96 |  |  |
| 0.8254 | 5056.86 |  |  |
| 1 | 6100.23 | 6153.94 | -0.873 |
| 1.212 | 7352.52 |  |  |
| 1.468 | 8852.4 |  |  |
| 1.778 | 10644 |  |  |
| 2.154 | 12779 |  |  |
| 2.61 | 15315.2 |  |  |
| 3.162 | 18314.4 |  |  |
| 3.831 | 21855.2 |  |  |
| 4.642 | 25982.5 |  |  |
| 5.623 | 30822.7 |  |  |
| 6.813 | 36389.3 |  |  |
| 8.254 | 42740.8 |  |  |
| 10 | 49993 | 49763.9 | +0.460 |

## fast

model: code 22, inl25_pct = 1.557, rate_err_pct at 1 nA (default code) = 0.7361
transistors: code 22, inl_pct = 0.8555

| current (nA) | model (Hz) | transistors (Hz) | model/transistors - 1 (%) |
|---|---|---|---|
| 0.1 | 510.318 | 489.988 | +4.149 |
| 0.1212 | 618.167 |  |  |
| 0.1468 | 748.781 |  |  |
| 0.1778 | 906.959 |  |  |
| 0.2154 | 1098.49 |  |  |
| 0.261 | 1330.41 |  |  |
| 0.3162 | 1611.16 |  |  |
| 0.3831 | 1950.98 |  |  |
| 0.4642 | 2362.23 |  |  |
| 0.5623 | 2859.84 |  |  |
| 0.6813 | 3461.66 |  |  |
| 0.8254 | 4189.34 |  |  |
| 1 | 5068.92 | 4944.9 | +2.508 |
| 1.212 | 6131.41 |  |  |
| 1.468 | 7414.24 |  |  |
| 1.778 | 8961.73 |  |  |
| 2.154 | 10827.2 |  |  |
| 2.61 | 13073.4 |  |  |
| 3.162 | 15774.7 |  |  |
| 3.831 | 19017.9 |  |  |
| 4.642 | 22904.8 |  |  |
| 5.623 | 27553.3 |  |  |
| 6.813 | 33097.3 |  |  |
| 8.254 | 39689 |  |  |
| 10 | 47499.9 | 46983 | +1.100 |

## Failures

- the command exited with 1 (rows missed in it: inl, inl25)

Drawn as docs/rate_vs_current.png.
