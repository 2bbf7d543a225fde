* spikebuf: the one-shot's SPK pulse to the SPIKE pin: the clock of a sky130_fd_sc_hd__dfxtp_1
* (toggle flop of the counter) plus 20 fF of route, with edges within 50 ns at every corner.
* Two LVT inverters, Y = A. The first is small (light load on SPK), the second drives about 25 fF.
* LVT nfets at L=0.35 (about 360 nA/um at the slow corner, against about 60 nA/um at L=0.15);
* pfets at L=0.5 (idle leakage about 0.1 nA/um at tt against 1.4 nA/um at L=0.35).
.subckt spikebuf A Y VDD VSS
* stage 1: pfet W=1 L=0.5 / nfet W=0.84 L=0.35: drives stage 2's gates (about 8 fF) in a few ns at slow
XMP1 AN A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN1 AN A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* stage 2: pfet W=3 L=0.5 / nfet W=2 L=0.35: about 0.7 uA each way at slow, so 25 fF swings in
* about 20 ns (10..90 %)
XMP2 Y AN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMN2 Y AN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* wire load (0.1 fF/um): AN 5 um; Y's route is the bench's 20 fF
Cw_an AN VSS 0.5f
.ends spikebuf
