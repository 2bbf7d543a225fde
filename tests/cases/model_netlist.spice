* the cells of a bench (test case): the drawn core as the netlist holds it
.subckt integrator IN OUT CO VREF GSH GFB GREF INT INTB PB NB VDD VSS
C1 IN CO 1p
.ends integrator
.subckt bias IBIAS PB NB VDD VSS
R1 IBIAS PB 1k
.ends bias
