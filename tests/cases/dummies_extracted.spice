* dummies_extracted.spice: test case of measure/dummies.py, a made-up flat extraction of core
* with one of the inv dummies left out and the VREF dummy drawn in the well BWA
.subckt core IN OUT VREF VDD VSS
X0 MID IN VDD VDD sky130_fd_pr__pfet_01v8 ad=1 pd=1 as=1 ps=1 w=4 l=0.15
X1 MID IN xa_sn_net xbwa sky130_fd_pr__nfet_01v8 w=2 l=0.35
X2 sna sna sna bwa sky130_fd_pr__nfet_01v8 w=1 l=0.35
X3 VREF VSS VREF bwa sky130_fd_pr__nfet_01v8 w=1 l=0.35
X4 IN OUT sky130_fd_pr__cap_mim_m3_1 l=5 w=5
C0 IN VSS 1.5f
.ends
