* ---------------------------------------------------------------------------------------------
* threshold.spice: trimmed divider from VREF to the firing threshold
* ---------------------------------------------------------------------------------------------
* VTHR = VREF*R_lo/(R_up + R_lo); LSB u = one res_xhigh_po strip 0.35 x 36 um (about 265 kOhm at tt).
* R_up = 38.75 u; R_lo = 7.75 u + binary segments 16, 8, 4, 2, 1 u = 38.75 u - code*u.
* A high bit shorts its segment (T4 the MSB): code 0 VREF/2 = 0.150 V, code 31 VREF/6 = 0.050 V.
* Code 19 (the default): VTHR = 0.101 V; steps 1.9 mV (code 0) .. 5.2 mV (code 31).
* One instance per leg or segment: an instance per strip doubled every soma transient's run time.
* Lengths put the heads one instance lacks into its body: R(k) = k*R(36 um) (design notes).
* VREF current 15 nA (code 0) .. 24 nA (code 31) at tt, 29 nA at code 31, low resistor corner.
* Lower leg from VTHR down: fixed part, MSB ... LSB, VSS: each switch's source stays low.
* Ports: VREF (0.3 V through 10 kOhm), VTHR (to the comparator), T0..T4 (trim, logic), VSS.
.subckt threshold VREF VTHR T0 T1 T2 T3 T4 VSS
* ---- divider -------------------------------------------------------------------------------------
* upper leg R_up = 38.75 u (a serpentine of 36 um runs)
XRup VREF VTHR VSS sky130_fd_pr__res_xhigh_po_0p35 l=1393.911
* lower leg, fixed part 7.75 u (code 31 at VREF/6)
XRlo VTHR N4   VSS sky130_fd_pr__res_xhigh_po_0p35 l=278.805
* MSB segment 16 u, shorted by T4
XRs4 N4   N3   VSS sky130_fd_pr__res_xhigh_po_0p35 l=575.567
* segment 8 u, shorted by T3
XRs3 N3   N2   VSS sky130_fd_pr__res_xhigh_po_0p35 l=287.798
* segment 4 u, shorted by T2
XRs2 N2   N1   VSS sky130_fd_pr__res_xhigh_po_0p35 l=143.913
* segment 2 u, shorted by T1
XRs1 N1   N0   VSS sky130_fd_pr__res_xhigh_po_0p35 l=71.971
* LSB segment 1 u, shorted by T0
XRs0 N0   VSS  VSS sky130_fd_pr__res_xhigh_po_0p35 l=36
* ---- trim switches: nfet_01v8_lvt W=28 (4 x 7) L=2 -----------------------------------------------
* L=2: best on/off ratio of L = 0.8..8; drain at the segment's top, source at its bottom, body VSS
* T4: R_on 13 kOhm at its worst source (65 mV, codes 16..19, ss 0 C)
* its leakage across 16 u: gain at code 15 moves 0.13 % over 0..70 C at ff (all divider terms)
XM4a N4 T4 N3  VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM4b N4 T4 N3  VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM4c N4 T4 N3  VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM4d N4 T4 N3  VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58
* T3: source <= 39 mV, R_on about 8 kOhm at ss 0 C
XM3a N3 T3 N2  VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM3b N3 T3 N2  VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM3c N3 T3 N2  VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM3d N3 T3 N2  VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58
* T2: source <= 18 mV, R_on about 5 kOhm at ss 0 C, 2 % of the LSB
XM2a N2 T2 N1  VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM2b N2 T2 N1  VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM2c N2 T2 N1  VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM2d N2 T2 N1  VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58
* T1: source <= 6 mV, R_on about 4 kOhm at ss 0 C, 1.5 % of the LSB
XM1a N1 T1 N0  VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM1b N1 T1 N0  VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM1c N1 T1 N0  VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM1d N1 T1 N0  VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58
* T0: source at VSS, R_on 3.7 kOhm at ss 0 C, 1.4 % of the LSB
* code 31: the five add about 20 kOhm at ss 0 C, 0.55 V; gain moves < 0.1 % over 0.55..0.65 V
XM0a N0 T0 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM0b N0 T0 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM0c N0 T0 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM0d N0 T0 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58
* ---- hold capacitor ------------------------------------------------------------------------------
* about 1 pF (22 x 22 um, over the string) against the comparator's kick: 1 fC moves VTHR 1 mV,
* gone in tau 3.4 us (3.4 MOhm string). Top plate (c0) on VTHR, bottom plate (c1) on VSS.
XCH VTHR VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* ---- estimated wire loads (0.1 fF/um) ------------------------------------------------------------
* taps to their switches about 20 um; trim lines about 40 um; VTHR to the hold capacitor 20 um
Cw_n4   N4   VSS 2f
Cw_n3   N3   VSS 2f
Cw_n2   N2   VSS 2f
Cw_n1   N1   VSS 2f
Cw_n0   N0   VSS 2f
Cw_t4   T4   VSS 4f
Cw_t3   T3   VSS 4f
Cw_t2   T2   VSS 4f
Cw_t1   T1   VSS 4f
Cw_t0   T0   VSS 4f
Cw_vthr VTHR VSS 2f
.ends threshold
