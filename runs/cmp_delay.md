# Row cmp_delay (planned limit 0.15 us): recorded attempts

Figure: the comparator bench's two-slope delay td (10 mV/us and 1 mV/us ramps, the offset taken
apart), schematic. Each attempt ran `signoff sim signoff/soma.toml comparator --corner tt,slow,fast
--samples 0 -j 2` (tt 27 C 0.6 V; slow ss 0 C 0.55 V; fast ff 70 C 0.65 V).

| # | cell | td tt | td slow | td fast | offset tt / slow / fast mV | offset move 0..70 C, tt / slow / fast mV |
|---|---|---|---|---|---|---|
| 1 | X clamp (XMC/XMR), replica-referenced stage 2, nfets in a p-well at G | 0.447 | 0.922 | 0.277 | 0.11 / -0.95 / -1.31 | 1.96 / 3.90 / 0.94 |
| 2 | as 1, nfet bodies at VSS (no isolated p-well) | 0.615 | 1.046 | 0.273 | -0.01 / -0.46 / -2.32 | 0.01 / 0.44 / 2.25 |
| 3 | as 2, clamp pair L=4 (less drain-induced mismatch between XMC and XMR) | 0.703 | not run | 0.296 | 0.00 / - / -1.67 | 0.04 / - / 1.62 |

Attempt 2 is committed (its offset holds still at tt and slow). Scratch transients at tt (not the
bench) of attempt 1 with positive feedback from Y to X or from Y1 to Y gave td 0.41..0.54 us; the
same circuit without the clamp gave 0.64 us.

Analysis (tt, schematic): the first stage's output X has about 11 fF (mostly the pair's W=8 drain
junction) against about 1 uS of transconductance (35 nA a side, weak inversion): X moves by
gm*s*t^2/(2C), about 5 mV in 0.1 us at 10 mV/us, while the second stage needs tens of mV. The
clamp shortens X's climb from about 0.3 V to about 0.1 V; what is left takes 0.2..0.25 us, and the
second stage, at a few nA, adds 0.2..0.3 us. The slow corner's figure is twice tt's. Reaching
0.15 us within 80 nA and a 3-sigma offset of 10 mV (48 um2 pfet pair) needs a node on X of a few fF
with the pair's area, or positive feedback whose hysteresis is cancelled to within the offset
budget; neither was reached here. Best figure: 0.447 us at tt (attempt 1, whose offset moves
1.96 mV over temperature); 0.615 us for the committed cell.
