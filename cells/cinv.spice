* cinv: composite forward-body-biased inverter, the unit of the OTA (eight of them).
* A: input, Y: output, SP/SN: its starved rails (the OTA's tail source and sink, or a rail).
* BN1/BN2: isolated p-wells (over deep n-well) of the nfet stack devices MN1/MN2.
* BP1/BP2: own n-wells of the pfet stack devices MP1/MP2.
* The stacks are self-cascode composites: the drain-side device is twice as strong as the
* source-side one, so the source-side device takes about Ut ln 3 of Vds and the drain-side
* device screens the output from it (higher output resistance with short channels).
* Both stack devices sit in forward-biased wells (the OTA feeds them about 0.3 V).
* Devices are the specification's nfet_01v8 / pfet_01v8 (not LVT).
.subckt cinv A Y SP SN BN1 BN2 BP1 BP2
* pfet stack: MP2 (source side, one unit) under MP1 (drain side, two parallel units): 2:1.
* L=0.15: pfet_01v8 at |Vgs| 0.3 V conducts only at minimum L (L=0.18 already lost half the
* current and collapsed X in the OTA at tt). W=64: with SP about 0.53 V at tt (tail near its
* edge) the composite carries about 30 nA per cinv; the pfet is the cheap side (0.15 um long).
XMP2 PM A SP BP2 sky130_fd_pr__pfet_01v8 w=64 l=0.15 ad=18.56 as=18.56 pd=128.58 ps=128.58
XMP1a Y A PM BP1 sky130_fd_pr__pfet_01v8 w=64 l=0.15 ad=18.56 as=18.56 pd=128.58 ps=128.58
XMP1b Y A PM BP1 sky130_fd_pr__pfet_01v8 w=64 l=0.15 ad=18.56 as=18.56 pd=128.58 ps=128.58
* nfet stack: MN1 (drain side, one unit) over MN2 (source side, two units in series): 1:2.
* L=0.35: nfet_01v8 current per um of W is nearly flat in L from 0.35 to 2 (reverse short-
* channel effect), so the shortest L outside the halo's steep region gives the most current
* per gate area: in the OTA at tt, L=0.35 gave gm 3.5 uS, L=0.5 3.4 uS, L=0.25 2.9 uS, and L=0.35
* cuts the gate load on X and INM (the OTA's mirror pole and input capacitance) by 30 % against 0.5.
* W=80: about 30 nA per cinv at tt with 0.29 V of gate drive and about 0.3 V of well bias.
XMN1 Y A NM BN1 sky130_fd_pr__nfet_01v8 w=80 l=0.35 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMN2a NM A NM2 BN2 sky130_fd_pr__nfet_01v8 w=80 l=0.35 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMN2b NM2 A SN BN2 sky130_fd_pr__nfet_01v8 w=80 l=0.35 ad=23.2 as=23.2 pd=160.58 ps=160.58
.ends cinv
