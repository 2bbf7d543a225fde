* ---------------------------------------------------------------------------------------------
* ota.spice: single-stage inverter OTA of composite transistors
* ---------------------------------------------------------------------------------------------
* Pseudo-differential OTA of eight composite inverters (cinv), each two instances (a, b) in parallel.
* INP: non-inverting input (VREF in the integrator); INM: inverting input; OUT: output.
* Input pair I1 (INP -> X), I4 (INM -> OUT) on rails SPA / SNA: gm(INM) = gm_p + gm_n of I4.
* Load pair I2 (diode), I3 on SPB / VSS: four starved rails would leave no signal current.
* Stack wells are fed about 1 nA and sit forward-biased; the load pair's nfets sit in the substrate.
* Design notes (cells/README.md, "ota"): well choice, tail sizing, diode returns.
.subckt ota INP INM OUT PB NB VDD VSS
* ---- input pair: I1 (INP -> X), I4 (INM -> OUT), rails SPA / SNA ---------------------------------
XI1a INP X   SPA SNA BN1A BN2A BP1A BP2A cinv
XI1b INP X   SPA SNA BN1A BN2A BP1A BP2A cinv
XI4a INM OUT SPA SNA BN1A BN2A BP1A BP2A cinv
XI4b INM OUT SPA SNA BN1A BN2A BP1A BP2A cinv
* ---- load pair (mirror): I2 (diode), I3 (X -> OUT), rails SPB / VSS ------------------------------
* nfet bodies at VSS
XI2a X X   SPB VSS VSS VSS VDD VDD cinv
XI2b X X   SPB VSS VSS VSS VDD VDD cinv
XI3a X OUT SPB VSS VSS VSS VDD VDD cinv
XI3b X OUT SPB VSS VSS VSS VDD VDD cinv
* ---- tails ---------------------------------------------------------------------------------------
* bias unit: PB pfet_01v8_lvt or NB nfet_01v8_lvt W=4 L=2 = 10 nA
* Near the edge of saturation at tt: they share the setting of the current with the composites.
* 36 units: input pair about 150 nA at tt, gm(INM) about 3.4 uS (design notes)
* input pair source: 36 units
XMSA  SPA PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58
XMSA2 SPA PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58
XMSA3 SPA PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64  as=4.64  pd=32.58  ps=32.58
* input pair sink: 36 units, equal to the source (nil net current)
XMKA  SNA NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58
XMKA2 SNA NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58
XMKA3 SNA NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64  as=4.64  pd=32.58  ps=32.58
* load pair source: 6 units (60 nA), only holds X up
XMSB  SPB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=2 ad=6.96  as=6.96  pd=48.58  ps=48.58
* ---- well bias -----------------------------------------------------------------------------------
* Each well is fed a bias-derived current and settles 0.25..0.35 V forward-biased.
* Trap: a well tied to a 0.3 V line through a resistor moved the trip 50 mV at 70 C (ff).
* p-well feeds: W=0.84 L=4 on PB, about 1 nA each
XFN1A BN1A PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XFN2A BN2A PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* n-well feeds: W=0.84 L=4 on NB, about 1 nA each
XFP1A BP1A NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XFP2A BP2A NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* ---- edge dummies --------------------------------------------------------------------------------
* a dummy column at each end (a: left, b: right) of each pair's array, one finger at each device's
* place: the cinv fingers' W and L (pfets 32/0.15, nfets 40/0.35), so that the outer columns see
* the inner ones' neighbours; every terminal on the well (off, no junction bias, no current)
* input pair: in the fed wells
XDMP2Aa BP2A BP2A BP2A BP2A sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
XDMP2Ab BP2A BP2A BP2A BP2A sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
XDMP1Aa BP1A BP1A BP1A BP1A sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
XDMP1Ab BP1A BP1A BP1A BP1A sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
XDMN1Aa BN1A BN1A BN1A BN1A sky130_fd_pr__nfet_01v8 w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
XDMN1Ab BN1A BN1A BN1A BN1A sky130_fd_pr__nfet_01v8 w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
XDMN2Aa BN2A BN2A BN2A BN2A sky130_fd_pr__nfet_01v8 w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
XDMN2Ab BN2A BN2A BN2A BN2A sky130_fd_pr__nfet_01v8 w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
* load pair: pfets in its VDD n-well, nfets in the substrate
XDMP2Ba VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
XDMP2Bb VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
XDMP1Ba VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
XDMP1Bb VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
XDMN1Ba VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
XDMN1Bb VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
XDMN2Ba VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
XDMN2Bb VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
* ---- parasitic well junctions --------------------------------------------------------------------
* areas in um2, perimeters in um, summed over the wells' pieces as drawn (layout/integrator.py,
* six columns a pair with the dummy columns)
* Trap: returned to VSS, not VDD: the kit's diode models find no operating point otherwise.
* isolated p-wells to deep n-well: MN1's six pieces, MN2's six
XDPW1A VSS BN1A sky130_fd_pr__model__parasitic__diode_pw2dn area=874  perim=583
XDPW2A VSS BN2A sky130_fd_pr__model__parasitic__diode_pw2dn area=1423 perim=607
* deep n-well (VDD ring) to the substrate
XDDNA  VSS VDD  sky130_fd_pr__model__parasitic__diode_ps2dn area=3326 perim=234
* pfet n-wells to the substrate: MP1's six pieces, MP2's six
XDNW1A VSS BP1A sky130_fd_pr__model__parasitic__diode_pd2nw area=757  perim=486
XDNW2A VSS BP2A sky130_fd_pr__model__parasitic__diode_pd2nw area=557  perim=475
* ---- estimated wire loads (0.1 fF/um of route) ---------------------------------------------------
Cw_x   X   VSS 3f
Cw_out OUT VSS 5f
Cw_spa SPA VSS 3f
Cw_sna SNA VSS 3f
Cw_spb SPB VSS 3f
Cw_inm INM VSS 3f
.ends ota
