* The cells of bench tempco
* cinv
.subckt cinv A Y SP SN BN1 BN2 BP1 BP2
XMP2 PM A SP BP2 sky130_fd_pr__pfet_01v8 w=64 l=0.15 ad=18.56 as=18.56 pd=128.58 ps=128.58
XMN2 PM A SN BN2 sky130_fd_pr__nfet_01v8 w=80 l=0.35 ad=23.2 as=23.2 pd=160.58 ps=160.58
.ends cinv
