* area test cells: a made-up top with a parametrised leaf, one MIM, one poly resistor and a wire load
.subckt leaf A B VSS wn=2 ln=1
XM1 A B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l={ln} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XD1 VSS A sky130_fd_pr__model__parasitic__diode_pw2dn area=4 perim=8
.ends leaf
.subckt core A B VSS
XC1 A B sky130_fd_pr__cap_mim_m3_1 w=9 l=4
.ends core
.subckt top A B VSS
Xc A B VSS core
Xl1 A B VSS leaf
Xl2 A B VSS leaf wn=7.5 ln=0.9
XR1 A B VSS sky130_fd_pr__res_xhigh_po_0p35 l=16
Cw_a A VSS 2f
.ends top
