* spikebuf block bench: edges into the counter flop's clock
* A from a bench source through 10 kOhm with 10 ns edges; Y loads a sky130_fd_sc_hd__dfxtp_1 clock
* (wired as a toggle flop, as in the soma benches) plus 20 fF.
vdd vdd 0 {vdd}
va ap 0 pwl(0 0 1u 0 1.01u {vdd} 1.76u {vdd} 1.77u 0)
ra ap a 10k
xb a y vdd 0 spikebuf
cy y 0 20f
xff y d 0 0 vdd vdd q sky130_fd_sc_hd__dfxtp_1
xffi q 0 0 vdd vdd d sky130_fd_sc_hd__inv_1
.control
set num_threads=1
save v(y) v(vdd) v(q) i(vdd)
tran 1n 4u
let v1 = 0.1*v(vdd)[0]
let v9 = 0.9*v(vdd)[0]
meas tran tr1 when v(y)=v1 rise=1
meas tran tr9 when v(y)=v9 rise=1
meas tran tf9 when v(y)=v9 fall=1
meas tran tf1 when v(y)=v1 fall=1
meas tran qa find v(q) at=0.9u
meas tran qb find v(q) at=3.9u
meas tran iq avg i(vdd) from=3u to=4u
let sb_rise_ns = (tr9-tr1)*1e9
let sb_fall_ns = (tf1-tf9)*1e9
let sb_toggle = abs(qb-qa)/v(vdd)[0]
let sb_idd_na = -iq*1e9
echo "sb_rise_ns = $&sb_rise_ns"
echo "sb_fall_ns = $&sb_fall_ns"
echo "sb_toggle = $&sb_toggle"
echo "sb_idd_na = $&sb_idd_na"
.endc
.end
