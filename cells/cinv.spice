* cinv: composite forward-body-biased inverter, the unit of the OTA (eight of them).
* A: input, Y: output, SP/SN: its starved rails (the OTA's tail source and sink, or a rail).
* BN1/BN2: isolated p-wells (over deep n-well) of the nfet stack devices MN1/MN2.
* BP1/BP2: own n-wells of the pfet stack devices MP1/MP2.
* Improved composite transistors (Inverter-Based Operational Transconductance Amplifier with
* Improved Composite Transistors for Ultra-Low-Voltage Supplies, sections 2 and 3): in each stack
* the source-side device (MN2, MP2) works in triode and the drain-side device (MN1, MP1) in
* saturation; the drain-side well is forward-biased about 0.2 V more than the source-side one
* (the OTA's pseudo-resistors set both), which screens the source-side device's drain and raises
* the output resistance. The source-side device sets the current, so it is the wider one (2:1).
* Devices are the specification's nfet_01v8 / pfet_01v8 (not LVT).
.subckt cinv A Y SP SN BN1 BN2 BP1 BP2
* pfet stack. L=0.15: pfet_01v8 at |Vgs| 0.3 V conducts only at minimum L.
* Fingers of W=1: the kit's pfet carries 3..5x more current per um in 1 um fingers than in one
* wide finger (ss 0 C, 0.25 V drive: 0.38 nA/um against 0.06), so the pfet side costs a fifth of
* the gate and drain capacitance. W=96 source side: about 60 nA a cinv at tt through the tail.
XMP2 PM A SP BP2 sky130_fd_pr__pfet_01v8 w=96 l=0.15 nf=96 ad=13.92 as=14.21 pd=27.84 ps=30.42
* drain side: half the W (strongest forward bias); 1 um fingers
XMP1 Y A PM BP1 sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=48 ad=6.96 as=7.25 pd=13.92 ps=16.5
* nfet stack. L=0.35: current per um is flat from L=0.35 to 0.5 (reverse short-channel effect),
* so the shortest L outside the halo's steep region gives the most current per gate area.
* W=60 source side: matches the pfet side's current at the slow corner's 0.3 V of gate drive.
XMN2 NM A SN BN2 sky130_fd_pr__nfet_01v8 w=60 l=0.35 nf=4 ad=8.7 as=13.05 pd=1.16 ps=32.48
* drain side: half the W (strongest forward bias)
XMN1 Y A NM BN1 sky130_fd_pr__nfet_01v8 w=30 l=0.35 nf=2 ad=4.35 as=8.7 pd=0.58 ps=31.74
.ends cinv
