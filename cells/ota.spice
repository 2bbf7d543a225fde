* ota: single-stage inverter OTA of eight improved composite inverters (cinv), after the reference
* paper's section 4 (Inverter-Based Operational Transconductance Amplifier with Improved Composite
* Transistors for Ultra-Low-Voltage Supplies): forward common-mode cancellation, each inverter doubled
* for a common-centroid layout, pseudo-resistors feeding the wells and standing as edge dummies.
* INP: non-inverting input (tied to VREF in the integrator), INM: inverting input, OUT: output.
* Input pair: I1 (INP -> X) and I4 (INM -> OUT) share the rails SPA (PB source above) and SNA
* (NB sink below), so the tail splits on both rails and gm(INM) = gm_p + gm_n of I4. Load pair:
* I2 (X -> X, diode) and I3 (X -> OUT) share SPB (PB source above) and return their nfet halves to
* VSS (with both rails of both pairs starved the OTA could deliver no signal current).
* Wells: BN1, the drain-side nfet p-wells of the input pair, fed from VDD by a pseudo-resistor;
* BP1, the drain-side pfet n-wells, fed towards VSS by a pseudo-resistor. Each settles where the
* pseudo-resistor's current meets the well's own junction current: 0.4..0.5 V forward at tt.
* The source-side wells of the input pair sit on NB and PB themselves: NB is an LVT nfet's Vgs at
* 10 nA and PB lies an LVT pfet's |Vgs| below VDD, so their forward bias is about 0.3 V at tt, more
* at the slow corner and near nil (pfets: reverse) at the fast one, where the pfets would otherwise
* take the tail's headroom (a source-side well on the far rail put the trip 23 mV off at fast).
* Tied directly, not through pseudo-resistors: long MOS diodes there dropped 0.17 V and cut gm
* from 3.7 to 2.8 uS at tt (design notes). Their junctions draw pA from the bias lines. The load pair's nfets sit in the substrate (VSS): weaker, which holds the
* mirror node X near the output's level at every corner.
.subckt ota INP INM OUT PB NB VDD VSS
* ---- input pair: I1 (INP -> X), I4 (INM -> OUT), rails SPA / SNA
XI1a INP X SPA SNA BN1 NB BP1 PB cinv
XI1b INP X SPA SNA BN1 NB BP1 PB cinv
XI4a INM OUT SPA SNA BN1 NB BP1 PB cinv
XI4b INM OUT SPA SNA BN1 NB BP1 PB cinv
* ---- load pair (mirror): I2 (X -> X, diode), I3 (X -> OUT), rails SPB / VSS
XI2a X X SPB VSS VSS VSS BP1 PB cinv
XI2b X X SPB VSS VSS VSS BP1 PB cinv
XI3a X OUT SPB VSS VSS VSS BP1 PB cinv
XI3b X OUT SPB VSS VSS VSS BP1 PB cinv
* ---- tails (bias units: PB pfet_01v8_lvt W=4 L=2 = 10 nA, NB nfet_01v8_lvt W=4 L=2 = 10 nA)
* input pair source and sink: W=128 L=2 in four fingers (32 unit widths; a wide finger carries a
* little less per um than the unit, so the current is the measured one, not a copy); at tt they hold about
* 0.1 V and set the current (gm 3.5 uS, 223 nA in all against the 230 nA row; 36 units gave 232 nA
* for 3.7 uS); at the slow corner they leave saturation and the composites set it
XMSA SPA PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=128 l=2 nf=4 ad=18.56 as=27.84 pd=1.16 ps=67.16
XMKA SNA NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=128 l=2 nf=4 ad=18.56 as=27.84 pd=1.16 ps=67.16
* load pair source: 8 units (80 nA); holds X up, no gm of its own (common mode on a shared source)
XMSB SPB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
* ---- pseudo-resistors (edge dummies in the layout): MOS diodes, nA while far from their level,
* sub-pA near it
* BN1 from VDD: LVT pfet diode, W=1 L=0.35 (W=0.42 L=0.5 left BN1 at 0.33 V at slow, less forward
* bias than the source-side wells on NB; W=4 put it at 0.58 V at fast, forward-biasing OUT's junctions)
XPN1 BN1 BN1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* BP1 to VSS: LVT nfet diode, W=1 L=0.15
XPP1 BP1 BP1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ---- parasitic well junctions (areas in um2, perimeters in um, estimated from the arrays)
* drain-side p-wells (4 x W=30 nfets of the input pair) to their deep n-well, about 160 um2; the
* source-side ones (4 x W=60) about 280 um2. Returned to VSS: the kit's diode gives ngspice 45 no operating point
* with neither terminal at ground (its series resistance scales to picohms); same AC ground
XDPW1 VSS BN1 sky130_fd_pr__model__parasitic__diode_pw2dn area=160 perim=60
XDPW2 VSS NB sky130_fd_pr__model__parasitic__diode_pw2dn area=280 perim=80
* deep n-well (at VDD by its ring) to the substrate
XDDN VSS VDD sky130_fd_pr__model__parasitic__diode_ps2dn area=700 perim=110
* pfet n-wells to the substrate: drain side 8 x 48 fingers (about 200 um2), source side 8 x 96 (about 380 um2)
XDNW1 VSS BP1 sky130_fd_pr__model__parasitic__diode_pd2nw area=200 perim=70
XDNW2 VSS PB sky130_fd_pr__model__parasitic__diode_pd2nw area=380 perim=100
* ---- estimated wire loads (0.1 fF/um of route)
Cw_x X VSS 3f
Cw_out OUT VSS 5f
Cw_spa SPA VSS 3f
Cw_sna SNA VSS 3f
Cw_spb SPB VSS 3f
Cw_inm INM VSS 3f
.ends ota
