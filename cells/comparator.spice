* comparator: fires (OUT high) as INP (the ramp CO, falling from VREF) falls through INN (VTHR).
* Stage 1: PMOS pair XM1 (INP) / XM2 (INN) on a PB tail, nfet mirror load (diode XN2 on the INN side);
*   its output X (drain of XM1) rises as INP falls below INN. X is the one high-impedance node: kept small.
* Stage 2: common-source nfet XM5 (gate X) against two PB units: Y falls as X rises.
* Stages 3..5: three small LVT inverters (gain and full swing): OUT = NOT Y, high when fired.
* Firing edge: X up (tail current), Y down (XM5 overdriven), then inverter edges of a few ns.
* Headroom: inputs sit at 0.05..0.15 V and VDD at 0.55 V, and the LVT pfet's |Vt| moves by about 0.3 V
* from ss to ff. So the pair's n-well is tied to PB (VDD less one unit's |Vgs|): it tracks the pfet
* threshold, forward-biasing the well by up to about 0.35 V at slow (the tail keeps its headroom) and
* reverse-biasing it at fast. The mirror nfets sit in an isolated p-well (deep n-well at VDD) tied to
* their gate G (dynamic-threshold connection, at most about 0.33 V of forward bias): their |Vgs| at
* 40 nA falls by about 0.07 V, so the pair's drains stay 0.05..0.15 V below S at every corner.
* Budget: tail 80 nA (8 PB units) within 60..100 nA; stage 2 draws 20 nA only while fired
* (X high); the inverters draw only during the crossing.
.subckt comparator INP INN OUT PB VDD VSS
* tail: 8 PB units, repeated (one wide device does not copy the unit: W=32 gives 45 nA at tt)
XMT0 S PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT1 S PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT2 S PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT3 S PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT4 S PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT5 S PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT6 S PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT7 S PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* input pair: W=8 L=2 each (16 um2 for mismatch; L=2 for stage-1 gain), four fingers of 2 um with
* shared drains so X sees one small drain; n-well at PB (see above)
XM1 X INP S PB sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=4 ad=1.16 as=1.74 pd=2.32 ps=5.48
XM2 G INN S PB sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=4 ad=1.16 as=1.74 pd=2.32 ps=5.48
* mirror load: W=4 L=2: 8 um2 for mismatch (the mirror, not the pair, dominates the offset) and output
* resistance; XN1 in two fingers with a shared drain to keep X small; p-well at G
XN2 G G VSS G sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN1 X G VSS G sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=2 ad=0.58 as=1.16 pd=1.16 ps=4.58
* stage 2: XM5 W=1 L=1: half of XN2's W/L, so about 20 nA at X = G (40 nA in XN2); L=1 rather than 2
* halves its gate on X (most of X's capacitance); in XN2's p-well (body at G) so it tracks XN2
XM5 Y X VSS G sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* XM6, XM6B: two PB units (W=4 L=2): 20 nA against XM5, so stage 2 trips at X = G
XM6 Y PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM6B Y PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* inverter 1: pfet W=0.5 L=0.5 / nfet W=0.42 L=0.35 on Y: small gate load on Y; L=0.5 pfet for leakage at fast
XM7 Y1 Y VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM8 Y1 Y VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
* inverter 2: pfet W=0.5 L=0.5 / nfet W=0.42 L=0.35: minimum LVT pair, L=0.35 nfet strong at slow
XM9 Y2 Y1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM10 Y2 Y1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
* output inverter: pfet W=1 L=0.5 / nfet W=0.5 L=0.35: drives the one-shot input (about 5 fF) and
* 3 fF of wire in a few ns
XM11 OUT Y2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM12 OUT Y2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
* well diodes (estimated areas): pair n-well (PB) to substrate, about 6 x 10 um; deep n-well (VDD)
* to substrate, about 8 x 9 um. The isolated p-well (G) to deep n-well junction carries no diode here:
* the kit's pw2dn (and ps2dn) diode with its anode off ground fails the operating point in ngspice 45
* (its series resistance, 900e-12/area ohm, is about 3e-11 ohm at area = 30); see the design notes.
XDNWP VSS PB sky130_fd_pr__model__parasitic__diode_ps2dn area=60 perim=32
XDDNW VSS VDD sky130_fd_pr__model__parasitic__diode_ps2dn area=72 perim=34
* wire loads (0.1 fF/um): X 5 um (stage 1 to stage 2, drawn tight), Y 5 um, OUT 30 um to the one-shot
Cw_x X VSS 0.5f
Cw_y Y VSS 0.5f
Cw_out OUT VSS 3f
.ends comparator
