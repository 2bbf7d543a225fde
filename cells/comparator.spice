* ---------------------------------------------------------------------------------------------
* comparator.spice: fires as the ramp CO falls through VTHR
* ---------------------------------------------------------------------------------------------
* OUT high while INP (CO, falling from VREF) is below INN (VTHR).
* Stage 1: PMOS pair XM1 (INP) / XM2 (INN) on a 7-unit PB tail, nfet mirror load (XN2 diode on G,
*   XN1 output on X); X rises as INP falls below INN.
* Clamp: XMC keeps X near G (about 0.1 V below at tt) while INP is above INN, so X starts near its
*   trip instead of slewing from VSS; XMR, its twin on G, cancels its offset.
* Stage 2: XM5 (gate X) against XP5, biased by a replica (XR5 on G into XP5D): trips at X = G at
*   every corner, not at a threshold of its own. Stages 3..5: three small LVT inverters.
* Wells: the pair's n-well on PB; nfets in the substrate (no isolated p-well, so no pw2dn).
* Matched devices are single-finger, same W and L as their partner (nf=2 is another model bin).
* Budget: about 75 nA at tt while INP is above INN; stage 2 draws only while fired.
.subckt comparator INP INN OUT PB VDD VSS
* ---- tail: 7 PB units, repeated (one wide device does not copy the unit) -------------------------
XMT0 S PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT1 S PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT2 S PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT3 S PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT4 S PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT5 S PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT6 S PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ---- stage 1: input pair and mirror load ---------------------------------------------------------
* pair W=8 L=6: 48 um2 each for mismatch (pfet Vt spread 2x the nfet's); W=8: small drain on X
XM1 X INP S   PB  sky130_fd_pr__pfet_01v8_lvt w=8 l=6 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM2 G INN S   PB  sky130_fd_pr__pfet_01v8_lvt w=8 l=6 ad=2.32 as=2.32 pd=16.58 ps=16.58
* mirror load W=4 L=5: 20 um2 each for mismatch
XN2 G G   VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=5 ad=1.16 as=1.16 pd=8.58  ps=8.58
XN1 X G   VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=5 ad=1.16 as=1.16 pd=8.58  ps=8.58
* ---- clamp on X ----------------------------------------------------------------------------------
* one PB unit feeds H; XMR/XMC W=1 L=2: a matched pair, small on X
XMPR H PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR  H H  G   VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMC  S H  X   VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ---- stage 2 and its replica bias ----------------------------------------------------------------
* XM5 W=0.42 L=1: small gate on X; XR5 its replica on G, a few nA
XM5  Y  X  VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR5  P5 G  VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* replica mirror pfets W=0.42 L=1: the same pair of devices on both sides
XP5D P5 P5 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP5  Y  P5 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ---- stages 3..5: inverters, OUT = NOT Y ---------------------------------------------------------
* inverter 1, pfet W=0.5 L=0.5 / nfet W=0.42 L=0.35: small load on Y; pfet L=0.5 for leakage
XM7  Y1  Y  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5  l=0.5  ad=0.145  as=0.145  pd=1.58 ps=1.58
XM8  Y1  Y  VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* inverter 2, same sizes: minimum LVT pair, nfet L=0.35 strong at slow
XM9  Y2  Y1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5  l=0.5  ad=0.145  as=0.145  pd=1.58 ps=1.58
XM10 Y2  Y1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* output, pfet W=1 L=0.5 / nfet W=0.5 L=0.35: the one-shot input (5 fF) and 3 fF wire in a few ns
XM11 OUT Y2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1    l=0.5  ad=0.29   as=0.29   pd=2.58 ps=2.58
XM12 OUT Y2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5  l=0.35 ad=0.145  as=0.145  pd=1.58 ps=1.58
* ---- well diode: the pair's n-well (PB) to substrate, about 8 x 14 um ----------------------------
* the kit's ps2dn diode as the well junction's estimate, as in the booster
XDNWP VSS PB sky130_fd_pr__model__parasitic__diode_ps2dn area=112 perim=44
* ---- wire loads (0.1 fF/um): X 5 um (drawn tight), Y 5 um, OUT 30 um to the one-shot -------------
Cw_x   X   VSS 0.5f
Cw_y   Y   VSS 0.5f
Cw_out OUT VSS 3f
.ends comparator
