* ---------------------------------------------------------------------------------------------
* booster.spice: capacitive gate booster for one reset switch
* ---------------------------------------------------------------------------------------------
* IN (logic, active high) -> G: about 2*VDD while IN is high, VSS while IN is low.
* CB is precharged to VDD through MPC while IN is low; while IN is high its bottom plate B is
* driven to VDD and its top plate T (= G through MPS) rises to about 2*VDD.
*   turn-on  IN up:   INB falls (MPS on, MNP off), INN falls, MP6 lifts B, T and G rise together;
*   turn-off IN down: MPD pulls B to about |Vtp| at once (the switch opens), MN6 finishes B;
*                     INB = NOR(IN, B) rises only once B is low, so MNP discharges G alone.
* nfets at L=0.35 and a pfet on the turn-off edge: LVT nfets are weak at slow (design notes).
* MPS, MPC in one n-well tied to T, the highest node; largest device voltage 2*VDD = 1.3 V.
* Off pfets are long (MPS, MPC L=1; MP6, MPD L=0.5) for leakage.
* S_sh's slower, bias-limited turn-off is boostsh's (cells/boostsh.spice).
.subckt booster IN G VDD VSS
* ---- INN = NOT IN: drives MP6 and MN6 (about 25 fF) ----------------------------------------------
* MN0 W=4 L=0.35: its fall starts B's rise; about 1.4 uA at slow
XMN0 INN IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* MP0 W=1 L=0.35: only starts MN6; the turn-off edge is MPD's
XMP0 INN IN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ---- INB = NOR(IN, B): falls with IN, rises after B ----------------------------------------------
* series pfets W=1 L=0.5: close MNP only after the switch is open; L=0.5 for leakage
XMP1 n1  IN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1   l=0.5  ad=0.29  as=0.29  pd=2.58 ps=2.58
XMP2 INB B  n1  VDD sky130_fd_pr__pfet_01v8_lvt w=1   l=0.5  ad=0.29  as=0.29  pd=2.58 ps=2.58
* MN1 W=2 L=0.35: pulls INB (about 10 fF) faster than MN0 pulls INN (about 40 fF): MPS on first
XMN1 INB IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2   l=0.35 ad=0.58  as=0.58  pd=4.58 ps=4.58
* MN2 W=0.5 L=0.35: only keeps INB low while B is high
XMN2 INB B  VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
* ---- B driver ------------------------------------------------------------------------------------
* MP6 W=12 L=0.5: lifts the 350 fF plate in about 40 ns at slow; idle leakage near 0.3 nA at tt
XMP6 B INN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
* MPD W=6 L=0.5: pfet pull-down gated by IN, first 0.2..0.3 V of B in about 15 ns at slow
XMPD VSS IN B VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
* MN6 W=4 L=0.35: takes B to VSS (about 1.4 uA at slow), holds it there while idle
XMN6 B INN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ---- boost capacitor: 13 x 13 um MIM, about 350 fF -----------------------------------------------
* G >= 1.8*VDD at cap low (design notes); T on the top plate (c0)
XCB T B sky130_fd_pr__cap_mim_m3_1 w=13 l=13
* ---- G switches: MPS, MPC, MNP -------------------------------------------------------------------
* MPS W=1 L=1, T -> G, gate INB, well at T: G follows T; L=1 for idle leakage
XMPS G INB T   T   sky130_fd_pr__pfet_01v8_lvt w=1   l=1   ad=0.29  as=0.29  pd=2.58 ps=2.58
* MPC W=0.5 L=1, VDD -> T, gate G: refills T (about 70 mV) in about 1 us at slow; small gate on G
XMPC T G   VDD T   sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1   ad=0.145 as=0.145 pd=1.58 ps=1.58
* MNP W=1 L=0.5, holds G at VSS while IN is low: L=0.5 against DIBL at 2*VDD (design notes)
XMNP G INB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1   l=0.5 ad=0.29  as=0.29  pd=2.58 ps=2.58
* ---- n-well of MPS/MPC (T) to substrate, about 3 x 4 um ------------------------------------------
* the kit's ps2dn diode as the well junction's estimate
XDNW VSS T sky130_fd_pr__model__parasitic__diode_ps2dn area=12 perim=14
* ---- wire loads (0.1 fF/um): T 10 um, B 10 um, G 30 um -------------------------------------------
Cw_t T VSS 1f
Cw_b B VSS 1f
Cw_g G VSS 3f
.ends booster
