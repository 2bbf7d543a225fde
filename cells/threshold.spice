* threshold: the firing threshold VTHR, a trimmed fraction of VREF.
* VTHR = VREF*R_lo/(R_up + R_lo). LSB u = one res_xhigh_po strip 0.35 um wide and 36 um long (about
* 265 kOhm at tt). One instance per leg or segment (each res_xhigh_po is a behavioural subcircuit; an
* instance per strip doubled every soma transient's run time, design review L7):
*   R_up = 38.75 u (VREF to VTHR); R_lo = 7.75 u fixed + binary segments 16, 8, 4, 2, 1 u.
*   A high bit shorts its segment (T4 the MSB, T0 the LSB): R_lo = 38.75 u - code*u.
*   code 0: R_lo = R_up, VTHR = VREF/2 = 0.150 V; code 31: R_lo = R_up/5, VTHR = VREF/6 = 0.050 V;
*   code 19 (the default): VTHR = 0.101 V, nearest VREF/3; steps 1.9 mV (code 0) .. 5.2 mV (code 31).
* Lengths: the kit's model is R = rs*(l - 0.0592)/w_e + 2*R_head, with w_e = 0.2712 um for w = 0.35
* and R_head = 112 Ohm at each end (0.04 % of a strip). For k units, l = 0.0592 + 35.9408*k +
* 0.0304*(k - 1): the last term (2*R_head over rs/w_e, in um) puts the k - 1 heads that one instance
* lacks against k strips into its body, so R(k) = k*R(36 um) at tt. At the resistor corners rs moves
* +-15 % and R_head +-12.5 %: every R(k)/k moves by the same 2e-5 (computed from the model), so the
* ratios, and VTHR, hold to 1e-5 at every resistor corner.
* Current from VREF: VREF/(R_up + R_lo) = 15 nA (code 0) .. 24 nA (code 31) at tt, 29 nA at code 31
* with the low resistor corner (-15 %): within the 30 nA budget. The kit's res_xhigh_po carries no
* temperature coefficient in ngspice; only the ratio matters here.
* Order of the lower leg, VTHR down: fixed part, MSB segment ... LSB segment, VSS. This keeps each
* switch's source low: the highest, T4's, sits at most 15 u of string above VSS (73 mV), so every gate
* sees at least VDD - 73 mV of drive.
* Switches: nfet_01v8_lvt, L = 2 (best on/off ratio of L = 0.8..8: at L = 0.8 the off current at ff
* 70 C is 1.9x higher for 8 % less on-resistance), each four fingers of W = 7 (W = 28).
* On-resistance at ss 0 C, VDD 0.55 V: 3.7 kOhm with the source at VSS, 13 kOhm at 65 mV (T4's worst).
* Off: about 4 pA/um at ff 70 C, a conductance of about 4 nS across the segment, which matters only
* for the 16 u segment. Both move VTHR with supply and temperature; sized so that each stays at a
* quarter of its drift share or less (simulated over all codes: 0.08 % of gain over 0.55..0.65 V at
* ss 0 C against 0.33 %; 0.13 % over 0..70 C at ff against 1 %).
* Ports: VREF (bench feeds 0.3 V through 10 kOhm), VTHR (to the comparator), T0..T4 (trim code, logic
* VSS..VDD, high shorts the segment), VSS.
.subckt threshold VREF VTHR T0 T1 T2 T3 T4 VSS
* --- upper leg R_up = 38.75 u (laid out as a serpentine of 36 um runs)
XRup VREF VTHR VSS sky130_fd_pr__res_xhigh_po_0p35 l=1393.911
* --- lower leg, fixed part 7.75 u (sets code 31 at VREF/6)
XRlo VTHR N4 VSS sky130_fd_pr__res_xhigh_po_0p35 l=278.805
* --- MSB segment, 16 u, shorted by T4
XRs4 N4 N3 VSS sky130_fd_pr__res_xhigh_po_0p35 l=575.567
* --- segment 8 u, shorted by T3
XRs3 N3 N2 VSS sky130_fd_pr__res_xhigh_po_0p35 l=287.798
* --- segment 4 u, shorted by T2
XRs2 N2 N1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=143.913
* --- segment 2 u, shorted by T1
XRs1 N1 N0 VSS sky130_fd_pr__res_xhigh_po_0p35 l=71.971
* --- LSB segment 1 u, shorted by T0
XRs0 N0 VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=36
* --- switches (drain at the segment's top, source at its bottom, body at VSS)
* T4: W = 28: R_on 13 kOhm at its worst source (65 mV, codes 16..19, ss 0 C); its leakage across 16 u
* (codes 0..15): with every other divider term, gain at code 15 moves 0.13 % over 0..70 C at ff
XM4a N4 T4 N3 VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM4b N4 T4 N3 VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM4c N4 T4 N3 VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM4d N4 T4 N3 VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58
* T3: W = 28: source at <= 39 mV, R_on about 8 kOhm at ss 0 C
XM3a N3 T3 N2 VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM3b N3 T3 N2 VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM3c N3 T3 N2 VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM3d N3 T3 N2 VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58
* T2: W = 28: source <= 18 mV, R_on about 5 kOhm at ss 0 C, 2 % of the LSB
XM2a N2 T2 N1 VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM2b N2 T2 N1 VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM2c N2 T2 N1 VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM2d N2 T2 N1 VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58
* T1: W = 28: source <= 6 mV, R_on about 4 kOhm at ss 0 C, 1.5 % of the LSB
XM1a N1 T1 N0 VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM1b N1 T1 N0 VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM1c N1 T1 N0 VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM1d N1 T1 N0 VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58
* T0: W = 28: source at VSS, R_on 3.7 kOhm at ss 0 C, 1.4 % of the LSB; with all five closed (code 31)
* the switches add about 20 kOhm at ss 0 C, 0.55 V: gain moves < 0.1 % over 0.55..0.65 V
XM0a N0 T0 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM0b N0 T0 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM0c N0 T0 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM0d N0 T0 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58
* --- hold capacitor: about 1 pF (22 x 22 um, over the string) against the comparator's kick; with the
* string's 3.4 MOhm Thevenin resistance a 1 fC kick moves VTHR 1 mV and is gone (tau 3.4 us) long
* before the next crossing. Top plate (c0) on VTHR, bottom plate (met3, c1) on VSS.
XCH VTHR VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* --- wire loads inside the block (0.1 fF/um): taps to their switches about 20 um; trim lines about
* 40 um across the switch row; VTHR from its tap to the hold capacitor about 20 um
Cw_n4 N4 VSS 2f
Cw_n3 N3 VSS 2f
Cw_n2 N2 VSS 2f
Cw_n1 N1 VSS 2f
Cw_n0 N0 VSS 2f
Cw_t4 T4 VSS 4f
Cw_t3 T3 VSS 4f
Cw_t2 T2 VSS 4f
Cw_t1 T1 VSS 4f
Cw_t0 T0 VSS 4f
Cw_vthr VTHR VSS 2f
.ends threshold
