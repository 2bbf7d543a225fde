* ---------------------------------------------------------------------------------------------
* booster.sp: booster block bench: levels, delays, supply current
* ---------------------------------------------------------------------------------------------
* booster block bench: boosted level, low level, delays and static supply current
* IN from a bench source through 10 kOhm with 10 ns edges; G loaded by 10 fF (switch gates);
* a second booster (own supply source, same value) carries the largest expected load, 20 fF.
* IN: low to 1 us, a 0.55 us pulse (a phi2), low, then held high 5..15 us, then low to 25 us.
* Static current: bst_idd_static_na in the resting state (IN low, 21..25 us); bst_idd_high_na while
* held high (11..14.9 us; in use IN is high for at most 0.7 us a spike).
* S_sh's booster (boostsh, third instance, own supply source, 10 fF): its sink's gate NS comes from
* the bias cell (on a supply source of its own), as in the soma; bsh_* figures as bst_*, and
* bsh_cut_ns / bsh_off_ns: IN falling to G at 0.75 V (S_sh's cut-off) and at 0.1 V.
* ---- circuit -------------------------------------------------------------------------------------
vdd  vdd  0   {vdd}
vdd2 vdd2 0   {vdd}
vin inp 0 pwl(0 0 1u 0 1.01u {vdd} 1.55u {vdd} 1.56u 0 5u 0 5.01u {vdd} 15u {vdd} 15.01u 0)
rin  inp  in  10k
rin2 inp  in2 10k
x1 in  g  vdd  0 booster
cl   g    0   10f
x2 in2 g2 vdd2 0 booster
cl2  g2   0   20f
vdd3 vdd3 0   {vdd}
vddb vddb 0   {vdd}
ib   ibias 0  {ibias}
cib  ibias 0  1p
xb ibias pb nb ns vddb 0 bias
rin3 inp  in3 10k
x3 in3 g3 ns vdd3 0 boostsh
cl3  g3   0   10f
* ---- measurement ---------------------------------------------------------------------------------
.control
set num_threads=1
save v(g) v(g2) v(g3) v(in) v(in3) v(vdd) i(vdd) i(vdd3)
tran 1n 25u
meas tran vg_hi min v(g) from=1.45u to=1.55u
meas tran vg2_hi min v(g2) from=1.45u to=1.55u
meas tran vg_hi2 min v(g) from=14.8u to=14.99u
meas tran vg_lo max v(g) from=24u to=25u
meas tran iq_lo avg i(vdd) from=21u to=25u
meas tran iq_hi avg i(vdd) from=11u to=14.9u
let vddv = v(vdd)[0]
meas tran t_in_r when v(in)='0.5*vddv' rise=1
meas tran t_g_r when v(g)='1.5*vddv' rise=1
meas tran t_in_f when v(in)='0.5*vddv' fall=1
meas tran t_g_f when v(g)='1.5*vddv' fall=1
meas tran t_g_f0 when v(g)='0.5*vddv' fall=1
let bst_ton_ns = (t_g_r - t_in_r)*1e9
let bst_toff_ns = (t_g_f - t_in_f)*1e9
let bst_toff_half_ns = (t_g_f0 - t_in_f)*1e9
meas tran vg3_hi min v(g3) from=1.45u to=1.55u
meas tran vg3_lo max v(g3) from=24u to=25u
meas tran iq3_lo avg i(vdd3) from=21u to=25u
meas tran t3_in_f when v(in3)='0.5*vddv' fall=1
meas tran t3_cut when v(g3)=0.75 fall=1
meas tran t3_off when v(g3)=0.1 fall=1
let bsh_high_ratio = vg3_hi/vddv
let bsh_low_mv = vg3_lo*1e3
let bsh_idd_static_na = -iq3_lo*1e9
let bsh_cut_ns = (t3_cut - t3_in_f)*1e9
let bsh_off_ns = (t3_off - t3_in_f)*1e9
let bst_high_ratio = vg_hi/vddv
let bst_high_ratio_20ff = vg2_hi/vddv
let bst_high_ratio_10us = vg_hi2/vddv
let bst_low_mv = vg_lo*1e3
let bst_idd_static_na = -iq_lo*1e9
let bst_idd_high_na = -iq_hi*1e9
echo "bst_high_ratio = $&bst_high_ratio"
echo "bst_high_ratio_20ff = $&bst_high_ratio_20ff"
echo "bst_high_ratio_10us = $&bst_high_ratio_10us"
echo "bst_low_mv = $&bst_low_mv"
echo "bst_idd_static_na = $&bst_idd_static_na"
echo "bst_idd_high_na = $&bst_idd_high_na"
echo "bst_ton_ns = $&bst_ton_ns"
echo "bst_toff_ns = $&bst_toff_ns"
echo "bst_toff_half_ns = $&bst_toff_half_ns"
echo "bsh_high_ratio = $&bsh_high_ratio"
echo "bsh_low_mv = $&bsh_low_mv"
echo "bsh_idd_static_na = $&bsh_idd_static_na"
echo "bsh_cut_ns = $&bsh_cut_ns"
echo "bsh_off_ns = $&bsh_off_ns"
.endc
.end
