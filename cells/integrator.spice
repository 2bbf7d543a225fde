* integrator: the soma's drawn core. OTA + intnet (Cf from IN to CO and the reset switches).
* IN: synapse node and OTA inverting input; OUT: OTA output; CO: Cf's output plate (the ramp,
* sensed by the comparator); VREF: 0.3 V, also the OTA's non-inverting input.
* GSH, GFB, GREF: boosted gates (about 2*VDD closed, VSS open) of S_sh (IN-CO), S_fb (IN-OUT),
* S_ref (CO-VREF). INT/INTB: logic pair of S_int (CO-OUT). Sequence: cells/README.md.
* S_sh and S_fb are T-switches: two nfets in series, their middle node held at VREF by an
* LVT pfet on the same boosted gate while open (on at gate 0, off at gate 2*VDD; it turns on only
* after the nfets are off and off before they turn on), so an open switch has about 0 V across
* its IN-side device and leaks nothing into IN.
* S_sh and S_ref are nfet_01v8_lvt, S_fb nfet_01v8. At the slow corner (ss, 0 C) with the gate at
* the booster's 0.99 V and the source at VREF, an nfet_01v8 W=10 L=0.35 is near threshold (about
* 11.6 kOhm a device); an LVT one carries about 7x the current (1.6 kOhm at 1.0 V) and moves far
* less with the gate level. Off (gate VSS, source at VREF or CO) its leakage with 3 mV across is the
* same junction floor as the nfet_01v8's (1.4 pA at fast, W=10). Single-device figures, schematic.
* L=0.35 for both: the LVT nfet is stronger at L=0.35 than at 0.15 at ss 0 C, and the nfet_01v8's
* resistance per um is the same at L=0.35, 0.5 and 1 um there and twice as high at L=0.15..0.25.
* intnet: the integrator without its OTA (Cf, S_sh, S_fb, S_ref, S_int, their wells, dummies and
* wires); the stability bench breaks the loop between it and the OTA.
.subckt intnet IN OUT CO VREF GSH GFB GREF INT INTB VDD VSS
* ---- Cf: four equal cap_mim_m3_1 units (common centroid in the layout), 0.74 pF of MIM.
* The integrating capacitance is the MIM plus the OTA's own IN-OUT capacitance (the Miller overlap
* of the I4 inverters' drain-side devices: four 250 fF units gave 1.10..1.13 pF from the ramp
* slopes at 1 and 10 nA, tt). The ramp ends at the OTA's trip at low OUT (about 9 mV above VREF),
* and the dead time (about 1.75 us) pulls the 10 nA rate about 8 % below the 100 pA one; 0.74 pF
* of MIM puts the untrimmed rates at 100 pA and 10 nA about equally above and below 5.00 kHz/nA
* at the default code (0.82 pF gave -4.6 % at 100 pA and -11.5 % at 10 nA).
* 9.62 x 9.62 um: 2 fF/um2 x 9.62^2 = 185 fF each. Top plate (c0, the low-parasitic plate)
* on IN, the charge node; the bottom plate's substrate load falls on CO, a driven node.
XCF1 IN CO sky130_fd_pr__cap_mim_m3_1 w=9.62 l=9.62
XCF2 IN CO sky130_fd_pr__cap_mim_m3_1 w=9.62 l=9.62
XCF3 IN CO sky130_fd_pr__cap_mim_m3_1 w=9.62 l=9.62
XCF4 IN CO sky130_fd_pr__cap_mim_m3_1 w=9.62 l=9.62
* ---- S_sh (IN - CO), empties Cf in phi1: R_sh <= 8 kOhm at slow (phi1 spans five time constants).
* W=10 L=0.35 LVT: 3.8 kOhm the pair at the booster's 0.99 V (slow), against 23.2 kOhm as
* nfet_01v8 of the same size (integrator bench, schematic, runs/switches.md). Its opening charge
* lands while S_fb holds IN.
XSS1 IN GSH MSH VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
XSS2 MSH GSH CO VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
* T shunt: pfet_01v8_lvt W=1 L=0.35, holds MSH at VREF against nA-level leakage while open
XSST MSH GSH VREF VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ---- S_fb (IN - OUT), unity feedback in phi1 and phi2; its opening is the only charge that
* lands on IN and stays. IN-side device at the least W, L=0.35 (W=1 gave -1.56 fC at tt and
* moved 0.8 fC over 0.55..0.65 V; the charge scales with W): its channel is about 1.2 fF x
* overdrive, half of it to IN; OUT-side device W=4 keeps the series resistance near the IN-side
* device's alone.
XSF1 IN GFB MFB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSF2 MFB GFB OUT VSS sky130_fd_pr__nfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSFT MFB GFB VREF VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ---- S_ref (CO - VREF), writes VREF on CO in phi1 and phi2: R_ref <= 8 kOhm at slow.
* Two W=8 L=0.35 LVT in series: 4.4 kOhm at the booster's 0.99 V (slow; 25.5 kOhm as nfet_01v8).
* No shunt: its far end is VREF and what it leaks lands on CO, which the loop drives while integrating.
XSR1 CO GREF MRF VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSR2 MRF GREF VREF VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
* ---- S_int (CO - OUT): LVT transmission gate on INT / INTB: R_int <= 1 MOhm for CO 0.05..0.3 V.
* At slow (0.55 V, ss, 0 C) both halves are weak in the middle of the range, and with bodies at
* the rails each also carries up to 0.25 V of reverse body bias: W=8/16 gave 14 MOhm at CO 0.25 V.
* So both sit in wells tied to CO (the nfet in an isolated p-well over deep n-well, the pfet in an
* n-well of its own): zero body bias, about 5x the current; W=24 (nfet) and W=48 (pfet) at L=0.35
* (the LVT pfet's shortest L; the LVT nfet is stronger at L=0.35 than at 0.15 at ss 0 C) then give
* about 0.8 MOhm at the worst point. Its charge lands on CO and OUT, which the loop rewrites.
XSI1 CO INT OUT CO sky130_fd_pr__nfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58
XSI2 CO INTB OUT CO sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 ad=13.92 as=13.92 pd=96.58 ps=96.58
* their wells: p-well (CO) to deep n-well (VDD), about 70 um2 (returned to VSS: the kit's level-3
* diodes give no operating point with neither terminal at ground; same AC ground), the deep
* n-well to the substrate about 120 um2, the n-well (CO) to the substrate about 120 um2
XDSIP VSS CO sky130_fd_pr__model__parasitic__diode_pw2dn area=70 perim=34
XDSID VSS VDD sky130_fd_pr__model__parasitic__diode_ps2dn area=120 perim=44
XDSIN VSS CO sky130_fd_pr__model__parasitic__diode_pd2nw area=120 perim=44
* ---- edge dummies at both ends of the switch row (same L, W=1, off: gate VSS, terminals VREF)
XDM1 VREF VSS VREF VSS sky130_fd_pr__nfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDM2 VREF VSS VREF VSS sky130_fd_pr__nfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ---- estimated wire loads (0.1 fF/um): IN about 60 um (Cf, OTA, switches), OUT 40 um, CO 40 um
Cw_in IN VSS 6f
Cw_out OUT VSS 4f
Cw_coi CO VSS 4f
.ends intnet

.subckt integrator IN OUT CO VREF GSH GFB GREF INT INTB PB NB VDD VSS
* OTA: INP = VREF, INM = IN
XOTA VREF IN OUT PB NB VDD VSS ota
Xnet IN OUT CO VREF GSH GFB GREF INT INTB VDD VSS intnet
.ends integrator
