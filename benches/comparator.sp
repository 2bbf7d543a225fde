* ---------------------------------------------------------------------------------------------
* comparator.sp: comparator block bench: delay, offset and their moves
* ---------------------------------------------------------------------------------------------
* comparator block bench: delay and offset taken apart with two ramp slopes, their moves over
* temperature and supply, and the supply current.
* INN = 0.1 V (VTHR) and INP (CO) from bench sources through 10 kOhm each; OUT loads the one-shot's
* FIRE input, estimated 5 fF. One comparator, so a mismatch sample's delay and offset are one device's.
* INP: holds 0.15 V to 2 us, falls at 10 mV/us through INN (crossing at 7 us), returns to 0.15 V
*   (the comparator un-fires), falls at 10 mV/us to 0.11 V by 16 us, then at 1 mV/us through INN
*   (crossing at 26 us) to 0.09 V at 36 us.
* At firing (OUT = VDD/2), dv = INP - INN. With a delay td and an offset voff (positive = fires
*   early, while INP is still above INN), dv = voff - s*td at slope s; the two slopes give
*   td = (dv_slow - dv_fast)/(s_fast - s_slow) and voff = dv_fast + s_fast*td.
* The run is repeated at 0 and 70 C (the corner's supply) and at 0.55 and 0.65 V (the corner's
*   temperature); the moves are the offset's differences (0..70 C and 0.55..0.65 V).
* Bias from the bias cell on its own supply source, so cmp_idd_na is the comparator alone, taken
*   while INP sits 50 mV above INN (1..2 us).
* ---- circuit -------------------------------------------------------------------------------------
vdd  vdd   0   {vdd}
vddb vddb  0   {vdd}
ib   ibias 0   {ibias}
cib  ibias 0   1p
xb ibias pb nb ns vddb 0 bias
vinn innp  0   0.1
rinn innp  inn 10k
vinp inpp 0 pwl(0 0.15 2u 0.15 9u 0.08 10u 0.15 12u 0.15 16u 0.11 36u 0.09)
rinp inpp  inp 10k
xc inp inn out pb vdd 0 comparator
cout out   0   5f
* ---- measurement ---------------------------------------------------------------------------------
.control
set num_threads=1
save v(inp) v(inn) v(out) v(vdd) i(vdd)
let s_fast = 1e4
let s_slow = 1e3
* runs: 0 nominal; 1 at 0.55 V and 2 at 0.65 V (the corner's temperature); 3 at 0 C and 4 at
* 70 C (the corner's supply)
let voffs = vector(5)
let tds = vector(5)
let vdd0 = 0
let iq0 = 0
let k = 0
while k < 5
  if k = 1
    alter vdd dc = 0.55
    alter vddb dc = 0.55
  end
  if k = 2
    alter vdd dc = 0.65
    alter vddb dc = 0.65
  end
  if k = 3
    alter vdd dc = $&const.vdd0
    alter vddb dc = $&const.vdd0
    option temp = 0
  end
  if k = 4
    option temp = 70
  end
  tran 5n 36u
  if k = 0
    let const.vdd0 = v(vdd)[0]
  end
  let vh = v(vdd)[0]/2
  meas tran to1 when v(out)=vh rise=1 from=2u to=10u
  meas tran to2 when v(out)=vh rise=1 from=16u to=36u
  meas tran vp1 find v(inp) at=to1
  meas tran vn1 find v(inn) at=to1
  meas tran vp2 find v(inp) at=to2
  meas tran vn2 find v(inn) at=to2
  let dv1 = vp1 - vn1
  let dv2 = vp2 - vn2
  let td = (dv2 - dv1)/(const.s_fast - const.s_slow)
  let const.tds[const.k] = td
  let const.voffs[const.k] = dv1 + const.s_fast*td
  if k = 0
    meas tran iq avg i(vdd) from=1u to=2u
    let const.iq0 = iq
  end
  let const.k = const.k + 1
end
setplot const
let cmp_delay_us = tds[0]*1e6
let cmp_offset_mv = voffs[0]*1e3
let cmp_idd_na = -iq0*1e9
let cmp_offset_lowv_mv = voffs[1]*1e3
let cmp_offset_highv_mv = voffs[2]*1e3
let cmp_offset_0c_mv = voffs[3]*1e3
let cmp_offset_70c_mv = voffs[4]*1e3
let cmp_offset_vmove_mv = abs(voffs[2] - voffs[1])*1e3
let cmp_offset_tmove_mv = abs(voffs[4] - voffs[3])*1e3
echo "cmp_delay_us = $&cmp_delay_us"
echo "cmp_offset_mv = $&cmp_offset_mv"
echo "cmp_idd_na = $&cmp_idd_na"
echo "cmp_offset_0c_mv = $&cmp_offset_0c_mv"
echo "cmp_offset_70c_mv = $&cmp_offset_70c_mv"
echo "cmp_offset_lowv_mv = $&cmp_offset_lowv_mv"
echo "cmp_offset_highv_mv = $&cmp_offset_highv_mv"
echo "cmp_offset_tmove_mv = $&cmp_offset_tmove_mv"
echo "cmp_offset_vmove_mv = $&cmp_offset_vmove_mv"
.endc
.end
