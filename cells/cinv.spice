* ---------------------------------------------------------------------------------------------
* cinv.spice: composite forward-body-biased inverter, the OTA's unit
* ---------------------------------------------------------------------------------------------
* A: input; Y: output; SP/SN: starved rails (the OTA's tail source and sink, or a rail).
* BN1/BN2: isolated p-wells of MN1/MN2; BP1/BP2: own n-wells of MP1/MP2.
* Self-cascode stacks: the drain-side device twice as strong as the source-side one.
* Both stack devices in forward-biased wells (about 0.3 V from the OTA's feeds).
* Devices are the specification's nfet_01v8 / pfet_01v8 (not LVT).
.subckt cinv A Y SP SN BN1 BN2 BP1 BP2
* ---- pfet stack: MP2 (source side) under MP1a, MP1b (drain side), 2:1 ----------------------------
* L=0.15, the minimum: at |Vgs| 0.3 V, L=0.18 already lost half the current (OTA at tt)
* W=64: about 30 nA per cinv at tt; two fingers of 32 um, diffusions as in design notes
XMP2  PM A SP BP2 sky130_fd_pr__pfet_01v8 w=64 l=0.15 nf=2 ad=9.28 as=18.56 pd=64.58 ps=129.16
XMP1a Y  A PM BP1 sky130_fd_pr__pfet_01v8 w=64 l=0.15 nf=2 ad=9.28 as=13.92 pd=64.58 ps=96.87
XMP1b Y  A PM BP1 sky130_fd_pr__pfet_01v8 w=64 l=0.15 nf=2 ad=9.28 as=13.92 pd=64.58 ps=96.87
* ---- nfet stack: MN1 (drain side) over MN2a, MN2b in series (source side), 1:2 -------------------
* L=0.35: most current per gate area (OTA at tt: gm 3.5 uS; 3.4 at L=0.5, 2.9 at L=0.25)
* W=80: about 30 nA per cinv at tt; two fingers of 40 um
XMN1  Y   A NM  BN1 sky130_fd_pr__nfet_01v8 w=80 l=0.35 nf=2 ad=11.6 as=23.2 pd=80.58 ps=161.16
XMN2a NM  A NM2 BN2 sky130_fd_pr__nfet_01v8 w=80 l=0.35 nf=2 ad=11.6 as=23.2 pd=80.58 ps=161.16
XMN2b NM2 A SN  BN2 sky130_fd_pr__nfet_01v8 w=80 l=0.35 nf=2 ad=11.6 as=23.2 pd=80.58 ps=161.16
.ends cinv
