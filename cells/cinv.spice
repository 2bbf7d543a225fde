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
* Drawn as two fingers of W/2 each (nf=2): pfet fingers of 32 um sit in the kit's widest
* pfet_01v8 bin (W >= 7 um), as one finger of 64 would. Diffusions (0.29 um strips between gates,
* each strip's area and perimeter as for one finger): a device of nf=2 has its drain in the one
* strip between its gates, ad = 0.29*W/2, pd = 2*(W/2 + 0.29), and its source in the two outer
* strips, as = 0.29*W, ps = 4*(W/2 + 0.29). MP1a and MP1b are one diffusion of four gates
* (PM Y PM Y PM): each takes its Y strip and one and a half PM strips (the middle one is shared).
XMP2 PM A SP BP2 sky130_fd_pr__pfet_01v8 w=64 l=0.15 nf=2 ad=9.28 as=18.56 pd=64.58 ps=129.16
XMP1a Y A PM BP1 sky130_fd_pr__pfet_01v8 w=64 l=0.15 nf=2 ad=9.28 as=13.92 pd=64.58 ps=96.87
XMP1b Y A PM BP1 sky130_fd_pr__pfet_01v8 w=64 l=0.15 nf=2 ad=9.28 as=13.92 pd=64.58 ps=96.87
* nfet stack: MN1 (drain side, one unit) over MN2 (source side, two units in series): 1:2.
* L=0.35: nfet_01v8 current per um of W is nearly flat in L from 0.35 to 2 (reverse short-
* channel effect), so the shortest L outside the halo's steep region gives the most current
* per gate area: in the OTA at tt, L=0.35 gave gm 3.5 uS, L=0.5 3.4 uS, L=0.25 2.9 uS, and L=0.35
* cuts the gate load on X and INM (the OTA's mirror pole and input capacitance) by 30 % against 0.5.
* W=80: about 30 nA per cinv at tt with 0.29 V of gate drive and about 0.3 V of well bias.
* Drawn as two fingers of 40 um each (nf=2), drains between the gates (same rule as the pfets).
XMN1 Y A NM BN1 sky130_fd_pr__nfet_01v8 w=80 l=0.35 nf=2 ad=11.6 as=23.2 pd=80.58 ps=161.16
XMN2a NM A NM2 BN2 sky130_fd_pr__nfet_01v8 w=80 l=0.35 nf=2 ad=11.6 as=23.2 pd=80.58 ps=161.16
XMN2b NM2 A SN BN2 sky130_fd_pr__nfet_01v8 w=80 l=0.35 nf=2 ad=11.6 as=23.2 pd=80.58 ps=161.16
.ends cinv
