* ---------------------------------------------------------------------------------------------
* spikebuf.sp: spikebuf block bench: edges and stretched width
* ---------------------------------------------------------------------------------------------
* spikebuf block bench: edges into the counter flop's clock, and the stretched pulse's width
* A from a bench source through 10 kOhm with 10 ns edges, high 0.75 us (SPK's length at slow);
* Y loads a sky130_fd_sc_hd__dfxtp_1 clock (wired as a toggle flop, as in the soma benches) plus
* 20 fF. PB from the bias cell on its own supply source, so sb_idd_na is the buffer's own current.
* sb_width_us: Y high at VDD/2 (the timer's stretch, row sb_width).
* ---- circuit -------------------------------------------------------------------------------------
vdd  vdd   0 {vdd}
vddb vddb  0 {vdd}
ib   ibias 0 {ibias}
cib  ibias 0 1p
xbias ibias pb nb ns vddb 0 bias
va ap 0 pwl(0 0 1u 0 1.01u {vdd} 1.76u {vdd} 1.77u 0)
ra   ap    a 10k
xb    a     y  pb vdd  0 spikebuf
cy   y     0 20f
xff y d 0 0 vdd vdd q sky130_fd_sc_hd__dfxtp_1
xffi q 0 0 vdd vdd d sky130_fd_sc_hd__inv_1
* ---- measurement ---------------------------------------------------------------------------------
.control
set num_threads=1
save v(y) v(vdd) v(q) i(vdd)
tran 1n 8u
let v1 = 0.1*v(vdd)[0]
let v9 = 0.9*v(vdd)[0]
meas tran tr1 when v(y)=v1 rise=1
meas tran tr9 when v(y)=v9 rise=1
meas tran tf9 when v(y)=v9 fall=1
meas tran tf1 when v(y)=v1 fall=1
meas tran qa find v(q) at=0.9u
meas tran qb find v(q) at=7.9u
meas tran iq avg i(vdd) from=7u to=8u
let vh = v(vdd)[0]/2
meas tran tyr when v(y)=vh rise=1
meas tran tyf when v(y)=vh fall=1
let sb_rise_ns = (tr9-tr1)*1e9
let sb_fall_ns = (tf1-tf9)*1e9
let sb_toggle = abs(qb-qa)/v(vdd)[0]
let sb_idd_na = -iq*1e9
let sb_width_us = (tyf-tyr)*1e6
echo "sb_rise_ns = $&sb_rise_ns"
echo "sb_fall_ns = $&sb_fall_ns"
echo "sb_toggle = $&sb_toggle"
echo "sb_idd_na = $&sb_idd_na"
echo "sb_width_us = $&sb_width_us"
.endc
.end
