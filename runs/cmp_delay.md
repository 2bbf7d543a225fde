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

# Rows cmp_offset_tmove (1.5 mV over 0..70 C) and cmp_offset_vmove (0.5 mV over 0.55..0.65 V): the fast corner

Starting point (committed cell, schematic, `signoff sim signoff/soma.toml comparator --corner
tt,slow,fast --samples 0 -j 2`): at fast (ff, 0.65 V, 70 C) the offset is -0.08 mV at 0 C, -0.42 mV
at 0.55 V and -2.32 mV at 0.65 V and 70 C, so both moves come from the one point at 70 C and 0.65 V
(tmove 2.25 mV, vmove 1.91 mV). All figures below are schematic figures.

## Analysis (fast corner, scratch runs of the comparator with the bias cell, not the bench)
Operating points near the balance (INP = 99 mV) and DC sweeps of INP at 0/70 C and 0.55/0.65 V, and
transients with the bench's stimulus (X, G, H, S, Y, P5, Y1, OUT plotted against INP - INN):
1. The clamp's twin did not match at 70 C and 0.65 V. H follows VDD (0.631 V there) and XMR (drain
   H) and XMC (drain S, only 0.073 V above X: 2.5 kT/q) carried 3.99 against 3.41 nA at the
   balance. The 0.58 nA difference over the pair's 0.6 uS is -0.93 mV: DC sweep, X = G at INP =
   99.07 mV there, against 99.98..100.00 mV at the other three points (clamp current 0.05..0.46 nA).
2. Stage 1 has almost no gain at 70 C: about 3 at 0.65 V (12 at 0 C). X = G = 0.31 V and S = 0.39 V,
   so the pair has only 0.07 V of drain-source and is near triode (M1's gds 138 nS against gm
   0.60 uS), and the clamp's 4 nA adds about 120 nS more on X. The transients show X - G crossing
   zero over about 14 mV of input at 70 C against 4 mV at 0 C.
3. With that gain, the threshold of the first plain inverter (Y1 trips at Y of about 0.40..0.42 V
   at 0.65 V) is no longer hidden: stage 2's replica puts Y at P5 when X = G, but P5 moves from
   0.367 V (0 C) to 0.482 V (70 C) at 0.65 V (VDD less the replica pfet's |Vgs|, which falls with
   temperature) and one for one with VDD, while the inverter's trip moves about half as much. At
   70 C and 0.65 V, OUT tripped with Y at 0.423 V and X 2.9 mV above G: about -1.2 mV of offset.
No leakage was found to matter (nfet bodies on VSS; the idle and balance points show no junction
current of note). The delay and offset from the two slopes: the bench's figures are td = (s1 t1 -
s2 t2)/(s1 - s2) and offset = s1 s2 (t1 - t2)/(s1 - s2), t1 and t2 the firing times after the
crossing at 10 and 1 mV/us, so td is about 1.11 t1 - 0.11 t2. At fast the committed cell fires 510 ns
after the crossing at 10 mV/us and 2615 ns after it at 1 mV/us (its -2.3 mV), so its fast td of 0.273
us is lowered by about 0.29 us through its slow-ramp time; a cell that fires sooner at both slopes
can still print a larger td there.

## Attempts
Each row: `signoff sim signoff/soma.toml comparator --corner tt,slow,fast --samples 0 -j 2` (or the
corners named), with cells/comparator.spice replaced by the attempt; schematic. Delay us; offsets
mV; moves "tmove / vmove". Committed cell for reference: td 0.615 / 1.046 / 0.273; offset -0.01 /
-0.46 / -2.32; fast moves 2.25 / 1.91; idd 72.4 nA at tt; 3-sigma offset 8.58 mV (tt, 30 samples).

Attempt 1: the clamp's twin on the same drain, and a defined clamp gate. XMR's drain moves from H to
S (XMR and XMC then see the same drain, gate and source voltages at the balance); H becomes a diode
XMH (nfet W=1 L=2, as XMC) on GR, a replica of G (diode XN3, nfet W=1 L=5), fed by a quarter PB unit
(pfet W=1 L=2 instead of the W=4 unit). At tt and slow that source is starved and H sits at VDD as
before; at ff and 70 C, H = 0.59 V and the clamp carries 1.1 nA at the balance instead of 4.
| variant | td fast | offset fast | fast moves |
|---|---|---|---|
| 1a as described (fast only) | 0.293 | -1.05 | 0.99 / 0.74 |
| 1b 1a + replica pfets XP5, XP5D W=0.84 L=2 (fast only) | 0.320 | -0.54 | 0.47 / 0.70 |
tmove met, vmove not (item 3 of the analysis remains), fast td worse: not run at tt and slow.

Attempt 2: stage 3 referenced like stage 2. The first inverter becomes XM7, a copy of XP5D with its
gate on Y, against XM8, a copy of XR5 with its gate on G: both carry the replica current exactly when
Y = P5, so Y1 trips at P5 at every corner and supply (idle current unchanged: XM7 is off while Y
sits at VDD). DC sweeps at fast: static offset -0.005, +0.075, +0.019, -0.035 mV at 0 C/0.65 V, 70 C/
0.65 V, 70 C/0.55 V, 0 C/0.55 V.
| variant | td tt / slow / fast | offset tt / slow / fast | moves tt | moves slow | moves fast | idd tt |
|---|---|---|---|---|---|---|
| 2a attempt 1a + stage 3, XM7 pfet W=0.42 L=1, XM8 nfet W=0.42 L=1 | 0.625 / 1.101 / 0.302 | -0.29 / -0.63 / -0.20 | 0.02 / 0.15 | 0.26 / 0.04 | 0.06 / 0.001 | 73.0 |
| 2b 2a with the full PB unit on H and XN3 W=4 L=5 | 0.626 / 1.103 / 0.302 | -0.29 / -0.63 / -0.20 | 0.02 / 0.15 | 0.26 / 0.04 | 0.06 / 0.002 | 73.8 |
| 2c 2b with stage 3 in two copies a side | 0.646 / 1.109 / 0.316 | -0.38 / -0.72 / -0.29 | 0.09 / 0.10 | 0.25 / 0.02 | 0.11 / 0.02 | 73.8 |
Both rows met at every corner, but the delay is worse at all three: the plain inverter had tripped
with Y still 0.1 V above P5 at tt (a fast, if uncontrolled, threshold) and XM7 at L=1 is weaker.

Attempt 3: the delay back with shorter stage-2 and stage-3 devices (on 2a; copies kept equal).
| variant (nfets XM5, XR5, XM8 / pfets XP5, XP5D, XM7) | td tt / slow / fast | offset tt / slow / fast | moves tt | moves slow | moves fast | idd tt |
|---|---|---|---|---|---|---|
| 3a L=0.5 / L=1 | 0.600 / 1.073 / 0.268 | -0.25 / -0.60 / -0.18 | 0.02 / 0.16 | 0.28 / 0.04 | 0.02 / 0.02 | 73.5 |
| 3b L=0.5 / L=0.5 | 0.561 / 0.994 / 0.238 | -0.18 / -0.50 / +1.49 | 0.09 / 0.15 | 0.26 / 0.07 | **1.61** / 0.13 | 73.8 |
| 3c L=0.5 / L=0.75 | 0.583 / 1.033 / 0.255 | -0.21 / -0.55 / +0.02 | 0.02 / 0.16 | 0.27 / 0.06 | 0.20 / 0.03 | 73.6 |
| 3d L=1 / L=0.75 | 0.604 / 1.057 / 0.292 | -0.26 / -0.58 / +0.08 | 0.02 / 0.15 | 0.25 / 0.06 | 0.34 / 0.001 | 73.1 |
| 3e L=0.75 / L=0.75 | 0.591 / 1.040 / 0.272 | -0.23 / -0.55 / +0.05 | 0.007 / 0.16 | 0.25 / 0.06 | 0.26 / 0.02 | 73.7 |
Further variants, slow and fast only: 3d with inverter 4's nfet W=0.84 (1.070 / 0.304), with its
pfet W=0.42 (1.055 / 0.288); pfets at L=0.6 (1.031 / 0.286, but +0.66 mV at 70 C, fast tmove 0.89).
In 3b the replica pfet diode at L=0.5 leaves P5 0.095 V below VDD at ff and 70 C, too little for XP5
and XM7 to stay saturated; L=0.75 holds 0.15 V.
Mismatch (`signoff sim signoff/soma.toml comparator --corner tt --samples 30 -j 2`):
- 3c: 1 of 30 samples gave no value (sample 7: it had not fired by the end of the 1 mV/us ramp at
  -10 mV; its 10 mV/us crossing gives an offset near -7 mV, stage 2's XM5/XR5 at L=0.5 about 45 mV
  apart at X in its transient), so the row is not measured; the other 29 give 3-sigma 8.11 mV about a mean of 0.50 mV (8.61 mV).
- 3e: again sample 7 voided: its nominal run gives -9.33 mV (it fires at -9.67 mV on the 1 mV/us
  ramp), but its 0.55 V and 70 C runs had not fired by -10 mV. With it the 30 give 3-sigma 9.49 mV
  about a mean of 0.14 mV (9.63 mV as the row reads it); without it 7.97 about 0.47 (8.44 mV). The
  committed cell, same command: 8.58 mV (3-sigma 8.07 about a mean of 0.52 mV). The samples are
  not the same devices from one netlist to the next (new instances shift the draws), so 30 samples
  compare only as statistics (about +-13 % on sigma), but a sample that fails is a failed row.
- Soma rate with 3e (`signoff sim signoff/soma.toml rate --corner tt --schematic`): 5045 Hz, against
  5049.9 Hz for the committed cell in this worktree (the same command; 5068 Hz was quoted earlier).

## Kept, and the best figure of each row
Nothing is kept: cells/comparator.spice is unchanged. Every variant that meets both moves either
makes the delay worse at some corner (2a..2c, 3a, 3d) or spends the mismatch budget (3c, 3e: stage
2's small devices carry an offset that stage 1, with a gain near 10 at tt, divides only tenfold).
Best figures (schematic): cmp_offset_tmove at fast 0.02 mV (3a), 0.26 mV with every delay held (3e);
cmp_offset_vmove at fast 0.001 mV (2a), 0.02 mV (3e); cmp_delay 0.561 / 0.994 / 0.238 us (3b, whose
fast tmove fails), 0.583 / 1.033 / 0.255 us among the variants that meet both moves (3c).
Candidate for a decision on the budgets: 3e (device lines below) meets both rows at every corner,
holds every delay and idd, and costs offset spread (one of 30 samples outside the bench's range).
```
XMPR H PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMH H H GR VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN3 GR GR VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR S H G VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMC S H X VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM5 Y X VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR5 P5 G VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP5D P5 P5 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP5 Y P5 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM7 Y1 Y VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM8 Y1 G VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
```
(the rest as the committed cell). Not run on it: the 30-sample run with the bench's slower ramp
taken further than -10 mV, the fast and slow soma decks.
