* ---------------------------------------------------------------------------------------------
* int_reset.sp: integrator core reset by the real one-shot
* ---------------------------------------------------------------------------------------------
* int_reset block bench: the integrator core reset by the real one-shot and its three boosters, for the model
* Two copies of the soma's reset path, one at 1 nA (suffix 1) and one at 10 nA (suffix 2), each with
* its own bias cell (bench current {ibias} with 1 pF on the line, as benches/fixture.spice), its own VREF
* ({vref} through 10 kOhm, 10 fF of route), the synapse current with {csyn}, the one-shot (cells/oneshot.spice)
* driving the boosters of S_sh, S_fb and S_ref with the instance parameters of cells/soma.spice
* (Xbsh: boostsh, its sink on the bias cell's NS; Xbfb and Xbref default) and S_int's INT/INTB itself, the spike buffer on SPK
* (SPIKE loaded by 20 fF), a copy of the comparator on CO (its INN at 0.1 V through 10 kOhm, its
* output loaded as FIRE's route), and the wire loads of cells/soma.spice. No comparator closes the
* loop: FIRE comes from a source through 10 kOhm (10 ns edges, high 0.3 us from 3 us), and the ramp
* after the reset is watched, not fired.
* Start state: CO and OUT held at 0.1 V (the threshold) and IN at VREF for the operating point, so
* that Cf carries the charge of a finished ramp when FIRE comes, as in the soma.
* Figures (1 nA copy; the 10 nA copy's carry _10na):
*   ir_fire_int_us, ir_fire_int_10na_us: FIRE rising to INT rising, both at VDD/2: the reset as the
*                         integrator sees it
*   ir_slope_1na_mv_us, ir_slope_10na_mv_us: CO's slope, a least-squares line over the ramp's last
*                         50 mV before a 0.1 V threshold (CO from 160 mV down to 110 mV)
*   ir_vext_1na_mv, ir_vext_10na_mv: that line at INT's rise, minus VREF at the window's end
*   ir_cf_eff_pf, ir_cf_eff_10na_pf: the current over CO's slope, the ramp's capacitance there
*   ir_win_*_from_us, ir_win_*_to_us: the window, from INT's rise
* Why the window sits at the ramp's end: the slope is not constant along the ramp. At 1 nA the loop
* recovers from the end of the reset (the kick of INT/INTB and the boosters' turn-off on IN and CO)
* in about 15 us at tt and over more than 40 us at slow, and after that CO's slope still moves with
* OUT (the OTA's gain along its range): 1 nA over the slope reads 0.946 pF over 15..40 us after INT's
* rise and 0.920 pF over the last 50 mV at tt, 1.179 and 1.003 pF at slow (this bench, schematic).
* A line through the ramp's end crosses the threshold where the ramp does, which is what the rate
* follows. At 10 nA the ramp is about 18 us long and the window (about 15..20 us after INT's rise)
* lies after the loop's recovery at tt and slow. runs/model.md (attempt 3) has the waveforms.
* ---- circuit -------------------------------------------------------------------------------------
.include cells/ota.spice
.include cells/integrator.spice
.param t_fire = 3u
vdd vdd 0 {vdd}
vf fire_s 0 pwl(0 0 {t_fire} 0 {t_fire+10n} {vdd} {t_fire+300n} {vdd} {t_fire+310n} 0)
vthr vthr_s 0 0.1
* ---- copy 1: 1 nA --------------------------------------------------------------------------------
ib1 ibias1 0 {ibias}
cib1 ibias1 0 1p
xb1 ibias1 pb1 nb1 ns1 vdd 0 bias
vref1 vref1_s 0 {vref}
rref1 vref1_s vref1 10k
isyn1 0 in1 1n
csyn1 in1 0 {csyn}
x1 in1 out1 co1 vref1 gsh1 gfb1 gref1 int1 intb1 pb1 nb1 vdd 0 integrator
rf1 fire_s fire1 10k
xos1 fire1 sh1 fb1 ref1 int1 intb1 spk1 vref1 pb1 nb1 vdd 0 oneshot
xbsh1 sh1 gsh1 ns1 vdd 0 boostsh
xbfb1 fb1  gfb1  vdd 0 booster
xbrf1 ref1 gref1 vdd 0 booster
xsb1 spk1 spike1 pb1 vdd 0 spikebuf
cspike1 spike1 0 20f
rthr1 vthr_s vthr1 10k
xc1 co1 vthr1 cmpo1 pb1 vdd 0 comparator
cw_co1   co1   0 5f
cw_vthr1 vthr1 0 4f
cw_cmpo1 cmpo1 0 3f
cw_fire1 fire1 0 3f
cw_sh1   sh1   0 3f
cw_fb1   fb1   0 3f
cw_ref1  ref1  0 3f
cw_gsh1  gsh1  0 2f
cw_gfb1  gfb1  0 2f
cw_gref1 gref1 0 2f
cw_int1  int1  0 4f
cw_intb1 intb1 0 4f
cw_spk1  spk1  0 3f
cw_vref1 vref1 0 10f
* ---- copy 2: 10 nA -------------------------------------------------------------------------------
ib2 ibias2 0 {ibias}
cib2 ibias2 0 1p
xb2 ibias2 pb2 nb2 ns2 vdd 0 bias
vref2 vref2_s 0 {vref}
rref2 vref2_s vref2 10k
isyn2 0 in2 10n
csyn2 in2 0 {csyn}
x2 in2 out2 co2 vref2 gsh2 gfb2 gref2 int2 intb2 pb2 nb2 vdd 0 integrator
rf2 fire_s fire2 10k
xos2 fire2 sh2 fb2 ref2 int2 intb2 spk2 vref2 pb2 nb2 vdd 0 oneshot
xbsh2 sh2 gsh2 ns2 vdd 0 boostsh
xbfb2 fb2  gfb2  vdd 0 booster
xbrf2 ref2 gref2 vdd 0 booster
xsb2 spk2 spike2 pb2 vdd 0 spikebuf
cspike2 spike2 0 20f
rthr2 vthr_s vthr2 10k
xc2 co2 vthr2 cmpo2 pb2 vdd 0 comparator
cw_co2   co2   0 5f
cw_vthr2 vthr2 0 4f
cw_cmpo2 cmpo2 0 3f
cw_fire2 fire2 0 3f
cw_sh2   sh2   0 3f
cw_fb2   fb2   0 3f
cw_ref2  ref2  0 3f
cw_gsh2  gsh2  0 2f
cw_gfb2  gfb2  0 2f
cw_gref2 gref2 0 2f
cw_int2  int2  0 4f
cw_intb2 intb2 0 4f
cw_spk2  spk2  0 3f
cw_vref2 vref2 0 10f
.ic v(in1)={vref} v(co1)=0.1 v(out1)=0.1 v(in2)={vref} v(co2)=0.1 v(out2)=0.1
.options noopiter trtol=1 reltol=1e-4
* ---- measurement ---------------------------------------------------------------------------------
.control
set num_threads=1
save v(in1) v(co1) v(out1) v(gsh1) v(gfb1) v(gref1) v(int1) v(fire1) v(vref1)
save v(in2) v(co2) v(out2) v(gsh2) v(gfb2) v(gref2) v(int2) v(fire2) v(vref2) v(vdd)
tran 2n 260u 0 0.1u
wrdata waves.txt v(in1) v(co1) v(out1) v(gsh1) v(gfb1) v(gref1) v(int1) v(fire1) v(in2) v(co2) v(out2) v(gsh2) v(gfb2) v(gref2) v(int2) v(fire2)
let vh = v(vdd)[0]/2
meas tran tf1 when v(fire1)=vh rise=1
meas tran ti1 when v(int1)=vh rise=1 td=3u
meas tran tf2 when v(fire2)=vh rise=1
meas tran ti2 when v(int2)=vh rise=1 td=3u
* window: CO from 160 mV down to 110 mV, the last 50 mV of the ramp before a 0.1 V threshold
meas tran a1 when v(co1)=0.16 fall=1 td=$&ti1
meas tran b1 when v(co1)=0.11 fall=1 td=$&ti1
meas tran a2 when v(co2)=0.16 fall=1 td=$&ti2
meas tran b2 when v(co2)=0.11 fall=1 td=$&ti2
* least-squares line over [a, b]: slope = 12 * int((t - tm)*v dt) / L^3, mean = int(v dt)/L
let m1 = (a1 + b1)/2
let tv1 = (time - m1)*v(co1)
meas tran s1 integ tv1 from=$&a1 to=$&b1
meas tran u1 integ v(co1) from=$&a1 to=$&b1
meas tran r1 find v(vref1) at=$&b1
let m2 = (a2 + b2)/2
let tv2 = (time - m2)*v(co2)
meas tran s2 integ tv2 from=$&a2 to=$&b2
meas tran u2 integ v(co2) from=$&a2 to=$&b2
meas tran r2 find v(vref2) at=$&b2
let l1 = b1 - a1
let k1 = 12*s1/(l1*l1*l1)
let e1 = (u1/l1 - k1*(m1 - ti1) - r1)*1000
let l2 = b2 - a2
let k2 = 12*s2/(l2*l2*l2)
let e2 = (u2/l2 - k2*(m2 - ti2) - r2)*1000
let fi1 = (ti1 - tf1)*1e6
let fi2 = (ti2 - tf2)*1e6
let sl1 = k1*1e-3
let sl2 = k2*1e-3
let cf1 = -1n/k1*1e12
let cf2 = -10n/k2*1e12
let wa1 = (a1 - ti1)*1e6
let wb1 = (b1 - ti1)*1e6
let wa2 = (a2 - ti2)*1e6
let wb2 = (b2 - ti2)*1e6
echo "ir_win_1na_from_us = $&wa1"
echo "ir_win_1na_to_us = $&wb1"
echo "ir_win_10na_from_us = $&wa2"
echo "ir_win_10na_to_us = $&wb2"
echo "ir_fire_int_us = $&fi1"
echo "ir_fire_int_10na_us = $&fi2"
echo "ir_slope_1na_mv_us = $&sl1"
echo "ir_slope_10na_mv_us = $&sl2"
echo "ir_vext_1na_mv = $&e1"
echo "ir_vext_10na_mv = $&e2"
echo "ir_cf_eff_pf = $&cf1"
echo "ir_cf_eff_10na_pf = $&cf2"
.endc
.end
