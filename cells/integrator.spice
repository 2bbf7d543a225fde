* ---------------------------------------------------------------------------------------------
* integrator.spice: the soma's drawn core, OTA plus switched Cf
* ---------------------------------------------------------------------------------------------
* IN: synapse node, OTA inverting input; OUT: OTA output; CO: Cf's output plate (the ramp).
* VREF: 0.3 V, the OTA's non-inverting input. GSH, GFB, GREF: boosted gates (about 2*VDD closed).
* INT/INTB: logic pair of S_int. Switches: S_sh (IN-CO), S_fb (IN-OUT), S_ref (CO-VREF), S_int (CO-OUT).
* S_sh, S_fb are T-switches: an LVT pfet on the same gate holds the middle node at VREF while open,
* so the IN-side device has about 0 V across it and leaks nothing into IN.
* S_sh, S_ref, S_int are LVT: an nfet_01v8 is near threshold at slow (design notes).
* Sequence: cells/README.md. intnet is the core without its OTA (the stability bench breaks there).
* ---- intnet: Cf and the reset switches -----------------------------------------------------------
.subckt intnet IN OUT CO VREF GSH GFB GREF INT INTB VDD VSS
* ---- Cf: four cap_mim_m3_1 units, 0.74 pF of MIM -------------------------------------------------
* common centroid in the layout; 9.62 x 9.62 um, 185 fF each; top plate (c0) on IN
* 0.74 pF: untrimmed rates at 100 pA and 10 nA about equally off 5.00 kHz/nA at the default code
XCF1 IN CO sky130_fd_pr__cap_mim_m3_1 w=9.62 l=9.62
XCF2 IN CO sky130_fd_pr__cap_mim_m3_1 w=9.62 l=9.62
XCF3 IN CO sky130_fd_pr__cap_mim_m3_1 w=9.62 l=9.62
XCF4 IN CO sky130_fd_pr__cap_mim_m3_1 w=9.62 l=9.62
* ---- S_sh (IN - CO): empties Cf in phi1 ----------------------------------------------------------
* R_sh <= 8 kOhm at slow; W=10 L=0.35 LVT: 3.8 kOhm the pair at slow (integrator bench)
XSS1 IN  GSH MSH  VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 ad=2.9  as=2.9  pd=20.58 ps=20.58
XSS2 MSH GSH CO   VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 ad=2.9  as=2.9  pd=20.58 ps=20.58
* T shunt: W=1 L=0.35, holds MSH at VREF while open
XSST MSH GSH VREF VDD sky130_fd_pr__pfet_01v8_lvt w=1  l=0.35 ad=0.29 as=0.29 pd=2.58  ps=2.58
* ---- S_fb (IN - OUT): unity feedback in phi1 and phi2 --------------------------------------------
* Its opening is the only charge that lands on IN and stays.
* IN-side device: least W (charge scales with W); OUT-side W=4: low series resistance; T shunt W=1
XSF1 IN  GFB MFB  VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSF2 MFB GFB OUT  VSS sky130_fd_pr__nfet_01v8     w=4    l=0.35 ad=1.16   as=1.16   pd=8.58 ps=8.58
XSFT MFB GFB VREF VDD sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 ad=0.29   as=0.29   pd=2.58 ps=2.58
* ---- S_ref (CO - VREF): writes VREF on CO in phi1 and phi2 ---------------------------------------
* R_ref <= 8 kOhm at slow: two W=8 L=0.35 LVT in series, 4.4 kOhm at slow; no shunt
XSR1 CO  GREF MRF  VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSR2 MRF GREF VREF VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
* ---- S_int (CO - OUT): LVT transmission gate on INT / INTB ---------------------------------------
* R_int <= 1 MOhm for CO 0.05..0.3 V: bodies on CO (no body bias), about 0.8 MOhm at worst (slow)
* nfet W=24, pfet W=48, L=0.35 (design notes)
XSI1 CO INT  OUT CO sky130_fd_pr__nfet_01v8_lvt w=24 l=0.35 ad=6.96  as=6.96  pd=48.58 ps=48.58
XSI2 CO INTB OUT CO sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 ad=13.92 as=13.92 pd=96.58 ps=96.58
* S_int's well diodes: p-well to deep n-well 70 um2 (returned to VSS, as in the OTA),
* deep n-well to substrate 120 um2, n-well to substrate 120 um2
XDSIP VSS CO  sky130_fd_pr__model__parasitic__diode_pw2dn area=70  perim=34
XDSID VSS VDD sky130_fd_pr__model__parasitic__diode_ps2dn area=120 perim=44
XDSIN VSS CO  sky130_fd_pr__model__parasitic__diode_pd2nw area=120 perim=44
* ---- edge dummies of the switch row --------------------------------------------------------------
* W=1, same L, off: gate VSS, terminals VREF
XDM1 VREF VSS VREF VSS sky130_fd_pr__nfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDM2 VREF VSS VREF VSS sky130_fd_pr__nfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ---- estimated wire loads (0.1 fF/um) ------------------------------------------------------------
* IN about 60 um (Cf, OTA, switches), OUT 40 um, CO 40 um
Cw_in  IN  VSS 6f
Cw_out OUT VSS 4f
Cw_coi CO  VSS 4f
.ends intnet

* ---- integrator: OTA plus intnet -----------------------------------------------------------------
.subckt integrator IN OUT CO VREF GSH GFB GREF INT INTB PB NB VDD VSS
* OTA: INP = VREF, INM = IN
XOTA VREF IN OUT PB NB VDD VSS ota
Xnet IN OUT CO VREF GSH GFB GREF INT INTB VDD VSS intnet
.ends integrator
