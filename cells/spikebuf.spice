* ---------------------------------------------------------------------------------------------
* spikebuf.spice: SPK to the SPIKE pin, stretched for the counter flop
* ---------------------------------------------------------------------------------------------
* Drives the clock of a sky130_fd_sc_hd__dfxtp_1 (the counter's toggle flop) plus 20 fF of route,
* edges within 50 ns at every corner. Y rises with A and stays high until a bias-derived timer
* trips (2.55 us at tt, spikebuf bench), or until A falls if A is longer.
* The flop (HVT pfets) needs its clock high 0.5..0.75 us at 0.6 V, 0 C (tt): longer than SPK.
* Logic: YI = NAND(AN, NAND(YI, DN)) = A OR (YI AND NOT tripped), all static gates (no weak hold).
* Power-up: a YI high runs the timer once and falls; YI low with A low is stable.
* LVT nfets at L=0.35 (about 6x the current per um of L=0.15 at slow); pfets at L=0.5 (low leakage).
.subckt spikebuf A Y PB VDD VSS
* ---- stage 1: AN = NOT A -------------------------------------------------------------------------
* pfet W=1 L=0.5, nfet W=0.84 L=0.35: light load on SPK
XMP1 AN A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1    l=0.5  ad=0.29   as=0.29   pd=2.58 ps=2.58
XMN1 AN A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* ---- latch ---------------------------------------------------------------------------------------
* YI = NAND(AN, HN): rises as AN falls (the spike's edge); pfets W=1 L=0.5, nfets W=0.84
XMPYA YI   AN VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=1    l=0.5  ad=0.29   as=0.29   pd=2.58 ps=2.58
XMPYB YI   HN VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=1    l=0.5  ad=0.29   as=0.29   pd=2.58 ps=2.58
XMNYA YI   AN YI_m VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNYB YI_m HN VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* HN = NAND(YI, DN): low (hold) until the trip; pfets W=0.5 L=0.5 (only holds YI), nfets as YI's
XMPHA HN   YI VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=0.5  l=0.5  ad=0.145  as=0.145  pd=1.58 ps=1.58
XMPHB HN   DN VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=0.5  l=0.5  ad=0.145  as=0.145  pd=1.58 ps=1.58
XMNHA HN   YI HN_m VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNHB HN_m DN VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* YN = NOT YI: timer enable (low), drives stage 2
XMPYN YN   YI VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=1    l=0.5  ad=0.29   as=0.29   pd=2.58 ps=2.58
XMNYN YN   YI VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* ---- timer ---------------------------------------------------------------------------------------
* one PB unit (W=4 L=2, 10 nA) charges TC while YN is low; TC held at VSS while YN is high
* source-side switch W=2 L=0.5: no node charged to VDD dumps into TC at the start
XMPTW TU YN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2    l=0.5  ad=0.58   as=0.58   pd=4.58 ps=4.58
XMPTS TC PB TU  VDD sky130_fd_pr__pfet_01v8_lvt w=4    l=2    ad=1.16   as=1.16   pd=8.58 ps=8.58
XMNTR TC YN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* timing capacitor 5.3 x 5.3 um, about 57 fF (65 fF with the node's devices): planned as 2 us
XCT TC VSS sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3
* detector: nfet W=1 L=0.5 (the NB unit's W/L) against one PB unit: trips at its Vgs at 10 nA
* load cut by YN high after the trip
XMNTD DN TC VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1    l=0.5  ad=0.29   as=0.29   pd=2.58 ps=2.58
XMPTL DN PB DL  VDD sky130_fd_pr__pfet_01v8_lvt w=4    l=2    ad=1.16   as=1.16   pd=8.58 ps=8.58
XMPTX DL YN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1    l=0.5  ad=0.29   as=0.29   pd=2.58 ps=2.58
* DN fast restore while YI is low: pfet W=0.5 L=0.5
XMPTU DN YI VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5  l=0.5  ad=0.145  as=0.145  pd=1.58 ps=1.58
* ---- stage 2: Y = NOT YN -------------------------------------------------------------------------
* pfet W=3 L=0.5, nfet W=2 L=0.35: about 0.7 uA each way at slow, 25 fF in about 20 ns (10..90 %)
XMP2 Y YN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5  ad=0.87 as=0.87 pd=6.58 ps=6.58
XMN2 Y YN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ---- estimated wire loads (0.1 fF/um) ------------------------------------------------------------
* AN, YI, YN, HN, DN, TC 5 um each; Y's route is the bench's 20 fF
Cw_an AN VSS 0.5f
Cw_yi YI VSS 0.5f
Cw_yn YN VSS 0.5f
Cw_hn HN VSS 0.5f
Cw_dn DN VSS 0.5f
Cw_tc TC VSS 0.5f
.ends spikebuf
