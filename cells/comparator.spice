* comparator: fires (OUT high) as INP (the ramp CO, falling from VREF) falls through INN (VTHR).
* Stage 1: PMOS pair XM1 (INP) / XM2 (INN) on a 7-unit PB tail, nfet mirror load (diode XN2 on G,
*   output XN1 on X). X rises as INP falls below INN.
* Clamp: XMC (drain S, gate H, source X) keeps X from falling far below G while INP is above INN,
*   so at the crossing X starts near its trip instead of slewing up from VSS (the slewing was most
*   of the delay). XMR is its twin on G (drain H, gate H, source G): at X = G the two carry the same
*   current, so the clamp adds no offset. H is fed by one PB unit and sits near VDD (that unit is
*   then starved, so the clamp's level is not bias-defined: it holds X about 0.1 V below G at tt).
* Stage 2: XM5 (gate X) against XP5, whose gate P5 comes from a replica: XR5 (a copy of XM5 with its
*   gate on G) into the pfet diode XP5D. XM5 and XP5 carry the same current exactly when X = G, so
*   stage 2 trips at stage 1's balance at every corner, not at a threshold of its own.
* Stages 3..5: three small LVT inverters (gain and full swing): OUT = NOT Y, high when fired.
* Headroom: inputs 0.05..0.15 V on a 0.55 V rail; the pair's n-well is tied to PB (VDD less one
*   unit's |Vgs|), which forward-biases it at slow and tracks the pfet threshold. The nfets sit in the
*   substrate (body VSS): with their p-well tied to G (the earlier dynamic-threshold mirror), the
*   well's source junctions, forward-biased by G (0.3 V), drew from G alone and moved the offset
*   by +1.9 mV (tt) and +2.8 mV (slow) from 0 to 70 C. No isolated p-well is left, so no pw2dn.
* All matched devices are single-finger with the same W and L as their partner: a device drawn with
*   nf=2 falls in another model bin (finger width), and XN1 with nf=2 against XN2 with nf=1 gave a
*   systematic offset of about +11 mV at tt.
* Budget: tail 70 nA, clamp 1 unit (partly), replica a few nA: about 75 nA at tt while INP is above
*   INN; stage 2 draws its current only while fired.
.subckt comparator INP INN OUT PB VDD VSS
* tail: 7 PB units, repeated (one wide device does not copy the unit)
XMT0 S PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT1 S PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT2 S PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT3 S PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT4 S PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT5 S PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT6 S PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* input pair: W=8 L=6, 48 um2 each for mismatch (the pfet's Vt spread is twice the nfet's);
* W kept at 8 so the drain on X stays small; n-well at PB (see above)
XM1 X INP S PB sky130_fd_pr__pfet_01v8_lvt w=8 l=6 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM2 G INN S PB sky130_fd_pr__pfet_01v8_lvt w=8 l=6 ad=2.32 as=2.32 pd=16.58 ps=16.58
* mirror load: W=4 L=5, 20 um2 each for mismatch
XN2 G G VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN1 X G VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* clamp: one PB unit feeds H; XMR/XMC W=1 L=2, a matched pair, small on X
XMPR H PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR H H G VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMC S H X VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* stage 2: XM5 W=0.42 L=1, small gate on X; XR5 its replica on G, a few nA
XM5 Y X VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR5 P5 G VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* replica mirror: pfet W=0.42 L=1, the same pair of devices on both sides
XP5D P5 P5 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP5 Y P5 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* inverter 1: pfet W=0.5 L=0.5 / nfet W=0.42 L=0.35 on Y: small gate load on Y; L=0.5 pfet for leakage at fast
XM7 Y1 Y VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM8 Y1 Y VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* inverter 2: pfet W=0.5 L=0.5 / nfet W=0.42 L=0.35: minimum LVT pair, L=0.35 nfet strong at slow
XM9 Y2 Y1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM10 Y2 Y1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* output inverter: pfet W=1 L=0.5 / nfet W=0.5 L=0.35: drives the one-shot input (about 5 fF) and
* 3 fF of wire in a few ns
XM11 OUT Y2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM12 OUT Y2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
* well diode (estimated area): the pair's n-well (PB) to the substrate, about 8 x 14 um (the kit's
* deep-n-well-to-substrate diode as the estimate for a well junction, as in the booster)
XDNWP VSS PB sky130_fd_pr__model__parasitic__diode_ps2dn area=112 perim=44
* wire loads (0.1 fF/um): X 5 um (stage 1 to stage 2, drawn tight), Y 5 um, OUT 30 um to the one-shot
Cw_x X VSS 0.5f
Cw_y Y VSS 0.5f
Cw_out OUT VSS 3f
.ends comparator
