* dummies_schematic.spice: test case of measure/dummies.py, a made-up hierarchy
* core: two inv halves (each one dummy on SN in its well BW) and one dummy on VREF of its own
.subckt inv A Y SP SN BW
XP Y A SP SP sky130_fd_pr__pfet_01v8 w=4 l=0.15
XN Y A SN BW sky130_fd_pr__nfet_01v8 w=2 l=0.35
XD SN SN SN BW sky130_fd_pr__nfet_01v8 w=1 l=0.35
.ends inv
.subckt core IN OUT VREF VDD VSS
Xa IN  MID VDD SNA BWA inv
Xb MID OUT VDD SNA BWA inv
XDM VREF VSS VREF VSS sky130_fd_pr__nfet_01v8 w=1
+ l=0.35
XC1 IN OUT sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XDW VSS BWA sky130_fd_pr__model__parasitic__diode_pw2dn area=10 perim=4
Cw_in IN VSS 2f
.ends core
