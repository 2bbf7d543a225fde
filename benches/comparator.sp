* comparator block bench: delay at a 10 mV/us ramp, offset from a slow ramp, supply current
* INN = 0.1 V (VTHR) through 10 kOhm; INP (CO) from a bench source through 10 kOhm.
* Run A (delay): INP holds 0.15 V, then falls at 10 mV/us through INN (crossing at 7 us).
* Run B (offset): INP falls at 0.5 mV/us from 0.13 V to 0.07 V (crossing at 62 us); offset = INP - INN
*   at OUT = VDD/2 (the delay at this slope adds under 0.1 mV).
* Bias from the bias cell on its own supply source, so cmp_idd_na is the comparator alone (INP above INN).
* OUT loads the one-shot's FIRE input, estimated 5 fF.
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
ib ibias 0 {ibias}
cib ibias 0 1p
xb ibias pb nb vddb 0 bias
vinn innp 0 0.1
rinn innp inn 10k
vinp inpp 0 pwl(0 0.15 2u 0.15 27u -0.1)
rinp inpp inp 10k
xc inp inn out pb vdd 0 comparator
cout out 0 5f
vinp2 inpp2 0 pwl(0 0.13 2u 0.13 122u 0.07)
rinp2 inpp2 inp2 10k
vdd2 vdd2 0 {vdd}
xc2 inp2 inn out2 pb vdd2 0 comparator
cout2 out2 0 5f
.control
set num_threads=1
save v(inp) v(inn) v(out) v(out2) v(inp2) v(vdd) i(vdd)
tran 5n 12u
let vh = v(vdd)[0]/2
meas tran t_x when v(inp)=0.1 fall=1
meas tran t_o when v(out)=vh rise=1
meas tran iq avg i(vdd) from=1u to=2u
let cmp_delay_us = (t_o - t_x)*1e6
let cmp_idd_na = -iq*1e9
echo "cmp_delay_us = $&cmp_delay_us"
echo "cmp_idd_na = $&cmp_idd_na"
tran 20n 122u
let vh = v(vdd)[0]/2
meas tran t_o2 when v(out2)=vh rise=1
meas tran vinp_sw find v(inp2) at=t_o2
meas tran vinn_sw find v(inn) at=t_o2
let cmp_offset_mv = (vinp_sw - vinn_sw)*1e3
echo "cmp_offset_mv = $&cmp_offset_mv"
.endc
.end
