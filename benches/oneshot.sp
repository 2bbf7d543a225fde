* ---------------------------------------------------------------------------------------------
* oneshot.sp: one-shot block bench: phases, current, supply move
* ---------------------------------------------------------------------------------------------
* oneshot block bench: phase lengths, gap, supply current, and the move of phi1+phi2 over supply
* FIRE from a pulse source through 10 kOhm with 10 ns edges, high 0.3 us (the comparator's OUT is high
* until the ramp is reset, during phi2). SH, FB, REF each drive a booster, whose G drives its switch's
* gates; INT and INTB drive S_int's gates (copies of the integrator's devices, plus the wire loads
* of cells/soma.spice); SPK drives the spike buffer (Y loaded by 20 fF).
* Bias from the bias cell on its own supply source, so os_idd_na is the one-shot, its three boosters
* and the spike buffer: the average supply current over 200 us with one spike (a 5 kHz rate).
* os_pulses: SH's high time over the 200 us in units of the first phi1, 1 for one sequence a FIRE
* (the one-shot ran free at fast once: docs/design-notes.md).
* Phases at VDD/2 of the oneshot's outputs: phi1 = SH high; phi2 = SH falling to REF falling (the gap
* included); REF rises with SH (S_ref closes in phi1). os_ref_sh_ns = SH rising - REF rising.
* os_fire_int_us: FIRE rising to INT rising (both at VDD/2), the whole reset as the integrator sees it.
* os_gref_int_ns: INT rising - GREF falling below 0.35 V (S_ref open at its VREF side): INT must rise
* after REF's booster has opened S_ref, so a negative figure is a fault of the sequence.
* The run is repeated at 0.55 V and 0.65 V (alterparam) for the supply move.
* ---- circuit -------------------------------------------------------------------------------------
.param vsup = {vdd}
vdd  vdd    0 {vsup}
vddb vddb   0 {vsup}
vref vref_s 0 {vref}
rref vref_s vref 10k
ib ibias 0 {ibias}
cib ibias 0 1p
xb ibias pb nb ns vddb 0 bias
vf firep 0 pwl(0 0 2u 0 2.01u {vsup} 2.3u {vsup} 2.31u 0)
rf firep fire 10k
xo fire sh fb ref int intb spk vref pb nb vdd 0 oneshot
* S_sh's booster as in the soma: boostsh, its sink on the bias cell's NS
xbsh sh gsh ns vdd 0 boostsh
xbfb fb  gfb  vdd 0 booster
xbrf ref gref vdd 0 booster
* the switches' gates as the integrator has them (cells/integrator.spice), drains and sources on
* VREF, where S_sh, S_fb, S_ref and S_int sit at the start of a reset
xlsh1  vref gsh  vref 0    sky130_fd_pr__nfet_01v8_lvt w=10   l=0.35 ad=2.9    as=2.9    pd=20.58 ps=20.58
xlsh2  vref gsh  vref 0    sky130_fd_pr__nfet_01v8_lvt w=10   l=0.35 ad=2.9    as=2.9    pd=20.58 ps=20.58
xlsht  vref gsh  vref vdd  sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 ad=0.29   as=0.29   pd=2.58  ps=2.58
xlfb1  vref gfb  vref 0    sky130_fd_pr__nfet_01v8     w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xlfb2  vref gfb  vref 0    sky130_fd_pr__nfet_01v8     w=4    l=0.35 ad=1.16   as=1.16   pd=8.58  ps=8.58
xlfbt  vref gfb  vref vdd  sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 ad=0.29   as=0.29   pd=2.58  ps=2.58
xlrf1  vref gref vref 0    sky130_fd_pr__nfet_01v8_lvt w=8    l=0.35 ad=2.32   as=2.32   pd=16.58 ps=16.58
xlrf2  vref gref vref 0    sky130_fd_pr__nfet_01v8_lvt w=8    l=0.35 ad=2.32   as=2.32   pd=16.58 ps=16.58
xlint  vref int  vref vref sky130_fd_pr__nfet_01v8_lvt w=24   l=0.35 ad=6.96   as=6.96   pd=48.58 ps=48.58
xlintb vref intb vref vref sky130_fd_pr__pfet_01v8_lvt w=48   l=0.35 ad=13.92  as=13.92  pd=96.58 ps=96.58
* wire loads of the undrawn routes to the core (cells/soma.spice)
cgsh  gsh  0 2f
cgfb  gfb  0 2f
cgrf  gref 0 2f
cint  int  0 4f
cintb intb 0 4f
xsb spk spike pb vdd 0 spikebuf
cspike spike 0 20f
* ---- measurement ---------------------------------------------------------------------------------
.control
set num_threads=1
save v(fire) v(sh) v(fb) v(ref) v(int) v(gref) v(vdd) i(vdd)
tran 2n 202u
let vh = v(vdd)[0]/2
meas tran tsh_r when v(sh)=vh rise=1 td=1.9u
meas tran tsh_f when v(sh)=vh fall=1 td=1.9u
meas tran tref_r when v(ref)=vh rise=1 td=1.9u
meas tran tref_f when v(ref)=vh fall=1 td=1.9u
meas tran tfb_f when v(fb)=vh fall=1 td=1.9u
meas tran tint_f when v(int)=vh fall=1 td=1.9u
meas tran tint_r when v(int)=vh rise=1 td=1.9u
meas tran tfire_r when v(fire)=vh rise=1 td=1.9u
meas tran tgref_f when v(gref)=0.35 fall=1 td=1.9u
meas tran iavg avg i(vdd) from=1u to=201u
* one FIRE must give one sequence: the time SH is high over the run, in units of phi1
let shhi = v(sh) gt vh
meas tran tshhi integ shhi from=1u to=201u
let os_phi1_us = (tsh_f - tsh_r)*1e6
let os_ref_sh_ns = (tsh_r - tref_r)*1e9
let os_phi2_us = (tref_f - tsh_f)*1e6
let os_phi12_us = os_phi1_us + os_phi2_us
let os_fb_ref_ns = (tref_f - tfb_f)*1e9
let os_ref_int_ns = (tint_r - tref_f)*1e9
let os_int_sh_ns = (tint_f - tsh_f)*1e9
let os_idd_na = -iavg*1e9
let os_fire_int_us = (tint_r - tfire_r)*1e6
let os_gref_int_ns = (tint_r - tgref_f)*1e9
echo "os_phi1_us = $&os_phi1_us"
echo "os_ref_sh_ns = $&os_ref_sh_ns"
echo "os_phi2_us = $&os_phi2_us"
echo "os_phi12_us = $&os_phi12_us"
echo "os_fb_ref_ns = $&os_fb_ref_ns"
echo "os_ref_int_ns = $&os_ref_int_ns"
echo "os_int_sh_ns = $&os_int_sh_ns"
echo "os_idd_na = $&os_idd_na"
echo "os_fire_int_us = $&os_fire_int_us"
echo "os_gref_int_ns = $&os_gref_int_ns"
let os_pulses = tshhi/(tsh_f - tsh_r)
echo "os_pulses = $&os_pulses"
set p12 = $&os_phi12_us
alterparam vsup = 0.55
reset
tran 2n 5u
let vh = v(vdd)[0]/2
meas tran a_sh_r when v(sh)=vh rise=1 td=1.9u
meas tran a_sh_f when v(sh)=vh fall=1 td=1.9u
meas tran a_ref_r when v(ref)=vh rise=1 td=1.9u
meas tran a_ref_f when v(ref)=vh fall=1 td=1.9u
let os_phi12_us_0v55 = (a_ref_f - a_sh_r)*1e6
echo "os_phi12_us_0v55 = $&os_phi12_us_0v55"
set p55 = $&os_phi12_us_0v55
alterparam vsup = 0.65
reset
tran 2n 5u
let vh = v(vdd)[0]/2
meas tran b_sh_r when v(sh)=vh rise=1 td=1.9u
meas tran b_sh_f when v(sh)=vh fall=1 td=1.9u
meas tran b_ref_r when v(ref)=vh rise=1 td=1.9u
meas tran b_ref_f when v(ref)=vh fall=1 td=1.9u
let os_phi12_us_0v65 = (b_ref_f - b_sh_r)*1e6
echo "os_phi12_us_0v65 = $&os_phi12_us_0v65"
let os_phi12_move_pct = 100*abs(os_phi12_us_0v65 - $p55)/$p12
echo "os_phi12_move_pct = $&os_phi12_move_pct"
.endc
.end
