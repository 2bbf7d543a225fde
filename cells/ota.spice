* ota: single-stage complementary pseudo-differential OTA of eight composite inverters (cinv).
* INP: non-inverting input (tied to VREF in the integrator), INM: inverting input, OUT: output.
* Input pair: I1 (INP -> X) and I4 (INM -> OUT) share the rails SPA (PB source above) and SNA
* (NB sink below), so the tail splits on both rails and gm(INM) = gm_p + gm_n of I4 with the
* current used twice. Load pair: I2 (X -> X, diode) and I3 (X -> OUT) share SPB (PB source
* above) and return their nfet halves to VSS: with both rails of both pairs starved the net
* current into X and OUT would be a constant and the OTA could deliver no signal current.
* Every inverter is two cinv instances (a, b) in parallel.
* Wells: each stack device's well is fed a bias-derived current of about 1 nA and settles
* forward-biased against its source rail (see the well bias section), except the load pair's
* nfet halves, which sit in the substrate (VSS): without forward bias they are weaker, which
* lifts X (the mirror node, and the level OUT balances at) from 0.25 to about 0.3 V at tt
* (trip offset -1.2 -> +0.5 mV).
* Each well and deep n-well carries the kit's parasitic junction diodes with estimated areas.
.subckt ota INP INM OUT PB NB VDD VSS
* ---- input pair: I1 (INP -> X), I4 (INM -> OUT), rails SPA / SNA
XI1a INP X SPA SNA BN1A BN2A BP1A BP2A cinv
XI1b INP X SPA SNA BN1A BN2A BP1A BP2A cinv
XI4a INM OUT SPA SNA BN1A BN2A BP1A BP2A cinv
XI4b INM OUT SPA SNA BN1A BN2A BP1A BP2A cinv
* ---- load pair (mirror): I2 (X -> X, diode), I3 (X -> OUT), rails SPB / VSS; nfet bodies VSS
XI2a X X SPB VSS VSS VSS VDD VDD cinv
XI2b X X SPB VSS VSS VSS VDD VDD cinv
XI3a X OUT SPB VSS VSS VSS VDD VDD cinv
XI3b X OUT SPB VSS VSS VSS VDD VDD cinv
* ---- tails (bias units: PB pfet_01v8_lvt W=4 L=2 = 10 nA, NB nfet_01v8_lvt W=4 L=2 = 10 nA)
* At tt the composites are too weak to leave these devices 0.1 V of headroom: they sit near
* the edge of saturation and share the setting of the current with the composites; at ff they
* take over and cap it. Their size is set by that: 36 units (W=144, 360 nA when saturated) leave
* the input pair about 150 nA at tt with SPA about 0.53 V, for gm(INM) about 3.4 uS; supply
* about 225 nA at tt against the 230 nA budget (W=160 gave 230 nA).
* input pair source: 36 units
XMSA SPA PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58
XMSA2 SPA PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58
XMSA3 SPA PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
* input pair sink: 36 units, equal to the source so the pair's net current is nil when both hold
XMKA SNA NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58
XMKA2 SNA NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58
XMKA3 SNA NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
* load pair source: 6 units (60 nA); its pfet halves add no gm (common mode on a shared
* source), so it only has to hold X up; its nfet halves return to VSS and take what X asks
XMSB SPB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
* ---- well bias: each well is fed a small bias-derived current and settles where its
* forward junction current (into the stack's source-side diffusions) equals that feed, about
* 0.25..0.35 V of forward bias (more when cold, less when hot, which is the direction needed).
* A well tied to a 0.3 V line through a hard resistor drew about 0.2 uA from it at 70 C (ff),
* which starved the sink and moved the trip by 50 mV; a current feed cannot.
* p-wells: pfet_01v8_lvt on PB, W=0.84 L=4 = 0.105 of a PB unit, about 1 nA: settles a
* 0.5 pF well in about 0.2 ms; the six fed wells cost 6 nA in all.
XFN1A BN1A PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XFN2A BN2A PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* n-wells: nfet_01v8_lvt on NB, W=0.84 L=4, about 1 nA pulled from each n-well
XFP1A BP1A NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XFP2A BP2A NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XFP1B BP1B NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XFP2B BP2B NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* ---- edge dummies: one at each end of each stack array, in its well, same L, W=1,
* gate, drain and source on the array's source rail (off, no current); the load pair's nfet
* array (in the substrate) has its own pair
XDMN1Aa SNA SNA SNA BN1A sky130_fd_pr__nfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDMN1Ab SNA SNA SNA BN1A sky130_fd_pr__nfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDMN2Aa SNA SNA SNA BN2A sky130_fd_pr__nfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDMN2Ab SNA SNA SNA BN2A sky130_fd_pr__nfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDMNBa VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDMNBb VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDMP1Aa SPA SPA SPA BP1A sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDMP1Ab SPA SPA SPA BP1A sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDMP2Aa SPA SPA SPA BP2A sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDMP2Ab SPA SPA SPA BP2A sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDMP1Ba SPB SPB SPB BP1B sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDMP1Bb SPB SPB SPB BP1B sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDMP2Ba SPB SPB SPB BP2B sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDMP2Bb SPB SPB SPB BP2B sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ---- parasitic well junctions (areas in um2, perimeters in um, estimated from the arrays)
* isolated p-wells to their deep n-well, areas as drawn (layout/integrator.py): the MN1 wells
* about 595 um2, the MN2 wells about 960 um2.
* The junction lies between the p-well and the deep n-well (at VDD). The kit's level-3 diode
* models give ngspice 45 no operating point when neither terminal is ground (a p-well held
* 0.3 V below VDD drifts above VDD or never converges), so each junction is returned to VSS
* instead: VDD and VSS are the same AC ground, and at tt the reverse bias is the same 0.3 V.
XDPW1A VSS BN1A sky130_fd_pr__model__parasitic__diode_pw2dn area=600 perim=110
XDPW2A VSS BN2A sky130_fd_pr__model__parasitic__diode_pw2dn area=960  perim=140
* deep n-well of the input pair's nfet wells (tied to VDD by its n-well ring) to the substrate
XDDNA VSS VDD sky130_fd_pr__model__parasitic__diode_ps2dn area=2360 perim=196
* pfet n-wells to the substrate, as drawn: MP1 wells about 505 um2, MP2 wells about 370 um2; the
* B wells hold only the edge dummies (two 2 x 2 um n-wells)
XDNW1A VSS BP1A sky130_fd_pr__model__parasitic__diode_pd2nw area=500 perim=100
XDNW2A VSS BP2A sky130_fd_pr__model__parasitic__diode_pd2nw area=370 perim=89
XDNW1B VSS BP1B sky130_fd_pr__model__parasitic__diode_pd2nw area=4   perim=8
XDNW2B VSS BP2B sky130_fd_pr__model__parasitic__diode_pd2nw area=4   perim=8
* ---- estimated wire loads (0.1 fF/um of route)
Cw_x X VSS 3f
Cw_out OUT VSS 5f
Cw_spa SPA VSS 3f
Cw_sna SNA VSS 3f
Cw_spb SPB VSS 3f
Cw_inm INM VSS 3f
.ends ota
