* threshold: the firing threshold VTHR, a trimmed fraction of VREF.
* VTHR = VREF*R_lo/(R_up + R_lo). The string is built from one strip, res_xhigh_po 0.35 um wide and
* 36 um long (u, about 265 kOhm at tt, one LSB), plus one three-quarter strip (27.01 um, 0.75 u) in each
* leg, so every ratio is a ratio of equal strips and holds at every resistor corner:
*   R_up = 38.75 u (VREF to VTHR); R_lo = 7.75 u fixed + binary segments 16, 8, 4, 2, 1 u.
*   A high bit shorts its segment (T4 the MSB, T0 the LSB): R_lo = 38.75 u - code*u.
*   code 0: R_lo = R_up, VTHR = VREF/2 = 0.150 V; code 31: R_lo = R_up/5, VTHR = VREF/6 = 0.050 V;
*   code 19 (the default): VTHR = 0.101 V, nearest VREF/3; the ends fix the steps at 1.9 mV (code 0)
*   .. 5.2 mV (code 31).
* Current from VREF: VREF/(R_up + R_lo) = 15 nA (code 0) .. 24 nA (code 31) at tt, 29 nA at code 31
* with the low resistor corner (-15 %): within the 30 nA budget. The string's ohms move with the
* resistor corner; its ratio does not. The kit's res_xhigh_po carries no temperature coefficient in
* ngspice; only the ratio matters here.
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
* --- upper leg R_up = 38.75 u: one three-quarter strip and 38 unit strips
XRup_1 VREF up_1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=27.01
XRup_2 up_1 up_2 VSS sky130_fd_pr__res_xhigh_po_0p35 l=36
XRup_3 up_2 up_3 VSS sky130_fd_pr__res_xhigh_po_0p35 l=36
XRup_4 up_3 up_4 VSS sky130_fd_pr__res_xhigh_po_0p35 l=36
XRup_5 up_4 up_5 VSS sky130_fd_pr__res_xhigh_po_0p35 l=36
XRup_6 up_5 up_6 VSS sky130_fd_pr__res_xhigh_po_0p35 l=36
XRup_7 up_6 up_7 VSS sky130_fd_pr__res_xhigh_po_0p35 l=36
XRup_8 up_7 up_8 VSS sky130_fd_pr__res_xhigh_po_0p35 l=36
XRup_9 up_8 up_9 VSS sky130_fd_pr__res_xhigh_po_0p35 l=36
XRup_10 up_9 up_10 VSS sky130_fd_pr__res_xhigh_po_0p35 l=36
XRup_11 up_10 up_11 VSS sky130_fd_pr__res_xhigh_po_0p35 l=36
XRup_12 up_11 up_12 VSS sky130_fd_pr__res_xhigh_po_0p35 l=36
XRup_13 up_12 up_13 VSS sky130_fd_pr__res_xhigh_po_0p35 l=36
XRup_14 up_13 up_14 VSS sky130_fd_pr__res_xhigh_po_0p35 l=36
XRup_15 up_14 up_15 VSS sky130_fd_pr__res_xhigh_po_0p35 l=36
XRup_16 up_15 up_16 VSS sky130_fd_pr__res_xhigh_po_0p35 l=36
XRup_17 up_16 up_17 VSS sky130_fd_pr__res_xhigh_po_0p35 l=36
XRup_18 up_17 up_18 VSS sky130_fd_pr__res_xhigh_po_0p35 l=36
XRup_19 up_18 up_19 VSS sky130_fd_pr__res_xhigh_po_0p35 l=36
XRup_20 up_19 up_20 VSS sky130_fd_pr__res_xhigh_po_0p35 l=36
XRup_21 up_20 up_21 VSS sky130_fd_pr__res_xhigh_po_0p35 l=36
XRup_22 up_21 up_22 VSS sky130_fd_pr__res_xhigh_po_0p35 l=36
XRup_23 up_22 up_23 VSS sky130_fd_pr__res_xhigh_po_0p35 l=36
XRup_24 up_23 up_24 VSS sky130_fd_pr__res_xhigh_po_0p35 l=36
XRup_25 up_24 up_25 VSS sky130_fd_pr__res_xhigh_po_0p35 l=36
XRup_26 up_25 up_26 VSS sky130_fd_pr__res_xhigh_po_0p35 l=36
XRup_27 up_26 up_27 VSS sky130_fd_pr__res_xhigh_po_0p35 l=36
XRup_28 up_27 up_28 VSS sky130_fd_pr__res_xhigh_po_0p35 l=36
XRup_29 up_28 up_29 VSS sky130_fd_pr__res_xhigh_po_0p35 l=36
XRup_30 up_29 up_30 VSS sky130_fd_pr__res_xhigh_po_0p35 l=36
XRup_31 up_30 up_31 VSS sky130_fd_pr__res_xhigh_po_0p35 l=36
XRup_32 up_31 up_32 VSS sky130_fd_pr__res_xhigh_po_0p35 l=36
XRup_33 up_32 up_33 VSS sky130_fd_pr__res_xhigh_po_0p35 l=36
XRup_34 up_33 up_34 VSS sky130_fd_pr__res_xhigh_po_0p35 l=36
XRup_35 up_34 up_35 VSS sky130_fd_pr__res_xhigh_po_0p35 l=36
XRup_36 up_35 up_36 VSS sky130_fd_pr__res_xhigh_po_0p35 l=36
XRup_37 up_36 up_37 VSS sky130_fd_pr__res_xhigh_po_0p35 l=36
XRup_38 up_37 up_38 VSS sky130_fd_pr__res_xhigh_po_0p35 l=36
XRup_39 up_38 VTHR VSS sky130_fd_pr__res_xhigh_po_0p35 l=36
* --- lower leg, fixed part 7.75 u: one three-quarter strip and 7 unit strips (sets code 31 at VREF/6)
XRlo_1 VTHR lo_1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=27.01
XRlo_2 lo_1 lo_2 VSS sky130_fd_pr__res_xhigh_po_0p35 l=36
XRlo_3 lo_2 lo_3 VSS sky130_fd_pr__res_xhigh_po_0p35 l=36
XRlo_4 lo_3 lo_4 VSS sky130_fd_pr__res_xhigh_po_0p35 l=36
XRlo_5 lo_4 lo_5 VSS sky130_fd_pr__res_xhigh_po_0p35 l=36
XRlo_6 lo_5 lo_6 VSS sky130_fd_pr__res_xhigh_po_0p35 l=36
XRlo_7 lo_6 lo_7 VSS sky130_fd_pr__res_xhigh_po_0p35 l=36
XRlo_8 lo_7 N4 VSS sky130_fd_pr__res_xhigh_po_0p35 l=36
* --- MSB segment, 16 u, shorted by T4
XRs4_1 N4 s4_1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=36
XRs4_2 s4_1 s4_2 VSS sky130_fd_pr__res_xhigh_po_0p35 l=36
XRs4_3 s4_2 s4_3 VSS sky130_fd_pr__res_xhigh_po_0p35 l=36
XRs4_4 s4_3 s4_4 VSS sky130_fd_pr__res_xhigh_po_0p35 l=36
XRs4_5 s4_4 s4_5 VSS sky130_fd_pr__res_xhigh_po_0p35 l=36
XRs4_6 s4_5 s4_6 VSS sky130_fd_pr__res_xhigh_po_0p35 l=36
XRs4_7 s4_6 s4_7 VSS sky130_fd_pr__res_xhigh_po_0p35 l=36
XRs4_8 s4_7 s4_8 VSS sky130_fd_pr__res_xhigh_po_0p35 l=36
XRs4_9 s4_8 s4_9 VSS sky130_fd_pr__res_xhigh_po_0p35 l=36
XRs4_10 s4_9 s4_10 VSS sky130_fd_pr__res_xhigh_po_0p35 l=36
XRs4_11 s4_10 s4_11 VSS sky130_fd_pr__res_xhigh_po_0p35 l=36
XRs4_12 s4_11 s4_12 VSS sky130_fd_pr__res_xhigh_po_0p35 l=36
XRs4_13 s4_12 s4_13 VSS sky130_fd_pr__res_xhigh_po_0p35 l=36
XRs4_14 s4_13 s4_14 VSS sky130_fd_pr__res_xhigh_po_0p35 l=36
XRs4_15 s4_14 s4_15 VSS sky130_fd_pr__res_xhigh_po_0p35 l=36
XRs4_16 s4_15 N3 VSS sky130_fd_pr__res_xhigh_po_0p35 l=36
* --- segment 8 u, shorted by T3
XRs3_1 N3 s3_1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=36
XRs3_2 s3_1 s3_2 VSS sky130_fd_pr__res_xhigh_po_0p35 l=36
XRs3_3 s3_2 s3_3 VSS sky130_fd_pr__res_xhigh_po_0p35 l=36
XRs3_4 s3_3 s3_4 VSS sky130_fd_pr__res_xhigh_po_0p35 l=36
XRs3_5 s3_4 s3_5 VSS sky130_fd_pr__res_xhigh_po_0p35 l=36
XRs3_6 s3_5 s3_6 VSS sky130_fd_pr__res_xhigh_po_0p35 l=36
XRs3_7 s3_6 s3_7 VSS sky130_fd_pr__res_xhigh_po_0p35 l=36
XRs3_8 s3_7 N2 VSS sky130_fd_pr__res_xhigh_po_0p35 l=36
* --- segment 4 u, shorted by T2
XRs2_1 N2 s2_1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=36
XRs2_2 s2_1 s2_2 VSS sky130_fd_pr__res_xhigh_po_0p35 l=36
XRs2_3 s2_2 s2_3 VSS sky130_fd_pr__res_xhigh_po_0p35 l=36
XRs2_4 s2_3 N1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=36
* --- segment 2 u, shorted by T1
XRs1_1 N1 s1_1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=36
XRs1_2 s1_1 N0 VSS sky130_fd_pr__res_xhigh_po_0p35 l=36
* --- LSB segment 1 u, shorted by T0
XRs0_1 N0 VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=36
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
