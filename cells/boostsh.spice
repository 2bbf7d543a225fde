* ---------------------------------------------------------------------------------------------
* boostsh.spice: S_sh's gate booster with a bias-limited turn-off
* ---------------------------------------------------------------------------------------------
* The booster (cells/booster.spice) with a sink-limited turn-off.
* IN (SH, active high) -> G (GSH): about 1.8*VDD while IN is high, VSS while IN is low.
* Turn-on is the booster's. Turn-off: INN rises (MP6 off, MN6 on), B falls at the current of one
* sink MSK, T and G follow B through CB; once B is low, INB = NOR(IN, B) rises, MPS cuts G from T
* and MNP takes G the rest of the way (by then S_sh is cut off at ss and tt).
* The sink mirrors the bias block's NS line, so G's slope through S_sh's cut-off is set by the
* bias and the load, not by VDD or the corner (design notes).
* Junctions and leakage: as the booster (MPS and MPC in an n-well tied to T).
.subckt boostsh IN G NS VDD VSS
* ---- INN = NOT IN: drives MP6 and MN6 ------------------------------------------------------------
* MN0 W=4 L=0.35: its fall starts B's rise; about 1.4 uA at slow
XMN0 INN IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* MP0 W=1 L=0.35: only turns MP6 off and MN6 on; the sink sets the edge
XMP0 INN IN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ---- INB = NOR(IN, B): falls with IN, rises after B ----------------------------------------------
* series pfets W=2 L=0.5: twice the booster's W, as this rise ends G's fall (30 ns less at
* ss 0 C 0.55 V); L=0.5 for leakage
XMP1 n1  IN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2   l=0.5  ad=0.58  as=0.58  pd=4.58 ps=4.58
XMP2 INB B  n1  VDD sky130_fd_pr__pfet_01v8_lvt w=2   l=0.5  ad=0.58  as=0.58  pd=4.58 ps=4.58
* MN1 W=2 L=0.35: pulls INB faster than MN0 pulls INN: MPS on before B rises
XMN1 INB IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2   l=0.35 ad=0.58  as=0.58  pd=4.58 ps=4.58
* MN2 W=0.5 L=0.35: only keeps INB low while B is high
XMN2 INB B  VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
* ---- B driver ------------------------------------------------------------------------------------
* MP6 W=12 L=0.5: lifts the 350 fF plate in about 40 ns at slow; L=0.5 for idle leakage
XMP6 B INN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5  ad=3.48 as=3.48 pd=24.58 ps=24.58
* MN6 W=2 L=0.35: switch into the sink; about 0.7 uA at slow, so the sink sets B's fall
XMN6 B INN B_S VSS sky130_fd_pr__nfet_01v8_lvt w=2  l=0.35 ad=0.58 as=0.58 pd=4.58  ps=4.58
* ---- sink: NS diode (W=2 L=0.5, 10 nA) mirrored 20:1 ---------------------------------------------
* MSK W=40 L=0.5: about 200 nA, B's slope (design notes)
XMSK B_S NS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
* ---- boost capacitor: 13 x 13 um MIM, about 350 fF (as the booster) ------------------------------
XCB T B sky130_fd_pr__cap_mim_m3_1 w=13 l=13
* ---- G switches: MPS, MPC, MNP (as the booster's) ------------------------------------------------
* MPS W=1 L=1: T -> G pass pfet, gate INB, well at T
XMPS G INB T   T   sky130_fd_pr__pfet_01v8_lvt w=1   l=1   ad=0.29  as=0.29  pd=2.58 ps=2.58
* MPC W=0.5 L=1: precharge pfet VDD -> T, gate G
XMPC T G   VDD T   sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1   ad=0.145 as=0.145 pd=1.58 ps=1.58
* MNP W=1 L=0.5: takes G to VSS once INB is high, holds it; L=0.5 against DIBL at 2*VDD
XMNP G INB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1   l=0.5 ad=0.29  as=0.29  pd=2.58 ps=2.58
* ---- n-well of MPS/MPC (T) to substrate, about 3 x 4 um ------------------------------------------
XDNW VSS T sky130_fd_pr__model__parasitic__diode_ps2dn area=12 perim=14
* ---- wire loads (0.1 fF/um): T 10 um, B 10 um, G 30 um, B_S 10 um --------------------------------
Cw_t T   VSS 1f
Cw_b B   VSS 1f
Cw_g G   VSS 3f
Cw_s B_S VSS 1f
.ends boostsh
