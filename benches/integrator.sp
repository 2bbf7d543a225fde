* ---------------------------------------------------------------------------------------------
* integrator.sp: integrator block bench: reset charge, ramp start, switches
* ---------------------------------------------------------------------------------------------
* integrator block bench: full reset sequences with the boosters, injected charge, ramp start,
* switch resistances at the boosters' own levels, leakage into IN.
* Drive (the oneshot's sequence: REF rises with SH): SH, FB, REF logic pulses (10 ns edges,
* 10 kOhm) into one booster each; INT/INTB at VDD
* levels through 10 kOhm. Synapse: ISYN = 2 nA into IN (from 0.4 us; IN has no DC path at the
* operating point) with {csyn}. VREF = {vref} via 10 kOhm.
* Timeline (us): idle from the operating point; reset A at 0.5 (sets the state); reset B at 2.0
* for the injected charge: INT rises early (2.60) so that S_int ties OUT to CO (held by S_ref),
* FB falls at 2.73, REF at 3.43; reset C at 4.5 with a tight end (FB falls 5.23, REF 5.26,
* INT rises 5.29) for the ramp start; the loop recovers from the end of the reset with a
* time constant near 1 us, so the ramp is fitted 3.7..6.6 us after INT rises.
* Injected charge: the step of V(IN) across FB's fall (2.725 -> 3.05 us, by when OUT has settled
* back through S_int, so the OUT-side charge does not count) against the step from a known 1 fC
* (ISYN + 10 nA for 100 ns at 3.10 us) in the same state (IN floating, CO held by S_ref, OUT tied
* to CO through S_int); the 2 nA background slope (3.25..3.40 us) is taken out of both steps. Ramp start: CO fitted over 9.0..11.9 us,
* extrapolated back to INT's rise, minus VREF.
* T0_loop (instances x3 at 1 nA and x4 at 10 nA, their own boosters, one reset with the plan's
* phases: phi1 0.15 us from 0.5 us, phi2 0.35 us to FB's fall at 1.0 us, REF 1.03, INT 1.06 us):
* the I-dependent charge that phi2 leaves for the next ramp, as time: residue(I) = IN's integrating
* level (fitted over 2.5..4.5 us and extrapolated back to INT's rise) minus IN at FB's fall;
* T0_loop = C_IN,eff * (residue(10 nA) - residue(1 nA))/9 nA, with C_IN,eff the capacitance seen at
* IN measured below (int_cin_pf). tau2 itself is the ota bench's (ota_tau2_us): a fit to IN in phi2
* here reads the switches' kicks, not the small-signal settling.
* IN at the end of phi1 (reset A, SH falling at 0.655 us) minus VREF, at 0.55 and 0.65 V.
* ---- circuit -------------------------------------------------------------------------------------
.include cells/ota.spice
.include cells/integrator.spice
vdd vdd 0 {vdd}
ib ibias 0 {ibias}
cib ibias 0 1p
xb ibias pb nb ns vdd 0 bias
vrefs vrs 0 {vref}
rref vrs vref 10k
isyn 0 in pwl(0 0 300n 0 400n 2n 3100n 2n 3105n 12n 3200n 12n 3205n 2n)
csyn in 0 {csyn}
vsh shs 0 pwl(0 0 500n 0 510n {vdd} 650n {vdd} 660n 0 2000n 0 2010n {vdd} 2150n {vdd} 2160n 0 4500n 0 4510n {vdd} 4650n {vdd} 4660n 0)
vfb fbs 0 pwl(0 0 500n 0 510n {vdd} 1230n {vdd} 1240n 0 2000n 0 2010n {vdd} 2730n {vdd} 2740n 0 4500n 0 4510n {vdd} 5230n {vdd} 5240n 0)
vrf rfs 0 pwl(0 0 500n 0 510n {vdd} 1260n {vdd} 1270n 0 2000n 0 2010n {vdd} 3430n {vdd} 3440n 0 4500n 0 4510n {vdd} 5260n {vdd} 5270n 0)
vit its 0 pwl(0 {vdd} 650n {vdd} 660n 0 1290n 0 1300n {vdd} 2150n {vdd} 2160n 0 2600n 0 2610n {vdd} 4650n {vdd} 4660n 0 5290n 0 5300n {vdd})
vib ibs 0 pwl(0 0 650n 0 660n {vdd} 1290n {vdd} 1300n 0 2150n 0 2160n {vdd} 2600n {vdd} 2610n 0 4650n 0 4660n {vdd} 5290n {vdd} 5300n 0)
rsh shs sh   10k
rfb fbs fb   10k
rrf rfs rf   10k
rit its int  10k
rib ibs intb 10k
* S_sh's booster as in the soma: boostsh, its sink on the bias cell's NS
xbsh sh gsh ns vdd 0 boostsh
xbfb fb gfb  vdd 0 booster
xbrf rf gref vdd 0 booster
x1 in out co vref gsh gfb gref int intb pb nb vdd 0 integrator
* IN of each instance is held at VREF for the operating point: with every switch open it has no
* DC path, and an IN left to float put the OTA at a rail there, so the pseudo-resistor wells (ms to
* settle) started the run at the wrong levels and IN sat 5 mV low in phi2.
.ic v(in)={vref} v(in3)={vref} v(in4)={vref}
* ---- T0_loop instances: 1 nA (x3) and 10 nA (x4), synapse from 0.3 us ----------------------------
isyn3 0 in3 pwl(0 0 300n 0 350n 1n)
csyn3 in3 0 {csyn}
isyn4 0 in4 pwl(0 0 300n 0 350n 10n)
csyn4 in4 0 {csyn}
vsh3 shs3 0 pwl(0 0 500n 0 510n {vdd} 650n {vdd} 660n 0)
vfb3 fbs3 0 pwl(0 0 500n 0 510n {vdd} 995n {vdd} 1005n 0)
vrf3 rfs3 0 pwl(0 0 500n 0 510n {vdd} 1025n {vdd} 1035n 0)
vit3 its3 0 pwl(0 {vdd} 640n {vdd} 650n 0 1055n 0 1065n {vdd})
vib3 ibs3 0 pwl(0 0 640n 0 650n {vdd} 1055n {vdd} 1065n 0)
rsh3 shs3 sh3   10k
rfb3 fbs3 fb3   10k
rrf3 rfs3 rf3   10k
rit3 its3 int3  10k
rib3 ibs3 intb3 10k
rsh4 shs3 sh4   10k
rfb4 fbs3 fb4   10k
rrf4 rfs3 rf4   10k
rit4 its3 int4  10k
rib4 ibs3 intb4 10k
xbsh3 sh3 gsh3 ns vdd 0 boostsh
xbfb3 fb3 gfb3  vdd 0 booster
xbrf3 rf3 gref3 vdd 0 booster
xbsh4 sh4 gsh4 ns vdd 0 boostsh
xbfb4 fb4 gfb4  vdd 0 booster
xbrf4 rf4 gref4 vdd 0 booster
x3 in3 out3 co3 vref gsh3 gfb3 gref3 int3 intb3 pb nb vdd 0 integrator
x4 in4 out4 co4 vref gsh4 gfb4 gref4 int4 intb4 pb nb vdd 0 integrator
* second instance, driven by sources, for the switch resistances and the leakage into IN
vrefx  vrefx 0 {vref}
vin2   in2   0 {vref}
vco2   co2   0 0.05
vout2  out2  0 0.05
vgsh2  gsh2  0 0
vgfb2  gfb2  0 0
vgrf2  gref2 0 0
vint2  int2  0 {vdd}
vintb2 intb2 0 0
x2 in2 out2 co2 vrefx gsh2 gfb2 gref2 int2 intb2 pb nb vdd 0 integrator
* ---- measurement ---------------------------------------------------------------------------------
.control
set num_threads=1
save v(in) v(co) v(in3) v(in4) v(gsh) v(gref) v(gfb) v(vref) v(vdd) i(vin2) i(vco2)
let run = 0
while run lt 3
  if run eq 1
    alterparam vdd = 0.55
    reset
  end
  if run eq 2
    alterparam vdd = 0.65
    reset
  end
  tran 2n 12u
  meas tran vb find v(in) at=2725n
  meas tran va find v(in) at=3050n
  meas tran vc1 find v(in) at=3080n
  meas tran vc2 find v(in) at=3250n
  meas tran vd find v(in) at=3400n
  let slope = (vd - vc2) / 150n
  let ceff = 1e-15 / (vc2 - vc1 - slope * 170n)
  let q = ceff * (va - vb - slope * 325n) * 1e15
  let ctot = ceff
  meas tran vp1 find v(in) at=655n
  meas tran vrp1 find v(vref) at=655n
  let p1r = (vp1 - vrp1)*1000
  if run eq 0
    meas tran a3e find v(in3) at=995n
    meas tran a3f find v(in3) at=2.5u
    meas tran a3g find v(in3) at=4.5u
    meas tran a4e find v(in4) at=995n
    meas tran a4f find v(in4) at=2.5u
    meas tran a4g find v(in4) at=4.5u
    let r3 = (a3f - (a3g - a3f)/2u*(2.5u - 1.06u) - a3e)*1000
    let r4 = (a4f - (a4g - a4f)/2u*(2.5u - 1.06u) - a4e)*1000
    set r3v = "$&r3"
    set r4v = "$&r4"
    let vddc = v(vdd)[0]
    set vddc = "$&vddc"
    set qinj = "$&q"
    let cinp = ctot * 1e12
    set cin = "$&cinp"
    meas tran c1 find v(co) at=9u
    meas tran c2 find v(co) at=11.9u
    meas tran vr0 find v(vref) at=5.2u
    let co0 = c1 - (c2 - c1) / 2.9u * (9u - 5.295u)
    let rs = (co0 - vr0) * 1000
    set rampstart = "$&rs"
    meas tran gshmax max v(gsh) from=4.55u to=4.64u
    meas tran grefmax max v(gref) from=4.8u to=5.2u
    meas tran gfbmax max v(gfb) from=4.8u to=5.2u
    set gshv = "$&gshmax"
    set grefv = "$&grefmax"
    set gfbv = "$&gfbmax"
  end
  if run eq 1
    set qinj55 = "$&q"
    set p155 = "$&p1r"
  end
  if run eq 2
    set qinj65 = "$&q"
    set p165 = "$&p1r"
  end
  let run = run + 1
end
* back to the corner's supply for the static checks on x2
alterparam vdd = $vddc
reset
* leakage into IN while integrating (all boosted switches open, S_int closed, CO = OUT = 0.05 V)
op
let lk = i(vin2) * 1e12
set leak = "$&lk"
* R_sh at the booster's level: IN 0.5 mV above, CO 0.5 mV below VREF
alter vint2 dc = 0
alter vintb2 dc = $vddc
alter vgsh2 dc = $gshv
alter vin2 dc = 0.3005
alter vco2 dc = 0.2995
alter vout2 dc = 0.2995
op
let rsh = 1e-3 / abs(i(vin2)) / 1000
set rshk = "$&rsh"
* R_ref at the booster's level: CO 1 mV below VREF
alter vgsh2 dc = 0
alter vgrf2 dc = $grefv
alter vin2 dc = 0.3
alter vco2 dc = 0.299
op
let rrf = 1e-3 / abs(i(vco2)) / 1000
set rrefk = "$&rrf"
* R_int over CO 0.05..0.3 V (OUT 1 mV below CO), worst value
alter vgrf2 dc = 0
alter vint2 dc = $vddc
alter vintb2 dc = 0
set rmax = 0
foreach vc 0.05 0.1 0.15 0.2 0.25 0.3
  alter vco2 dc = $vc
  let vo = $vc - 1m
  alter vout2 dc = $&vo
  op
  let r = 1e-3 / abs(i(vco2)) / 1000
  if r gt $rmax
    set rmax = "$&r"
  end
end
let t0l = $cin*1e-12*($r4v - $r3v)*1e-3/9n*1e6
echo "int_t0loop_us = $&t0l"
echo "int_residue_1na_mv = $r3v"
echo "int_residue_10na_mv = $r4v"
echo "int_in_phi1_0v55_mv = $p155"
echo "int_in_phi1_0v65_mv = $p165"
echo "int_ramp_start_mv = $rampstart"
echo "int_qinj_fc = $qinj"
echo "int_qinj_fc_0v55 = $qinj55"
echo "int_qinj_fc_0v65 = $qinj65"
let qmove = abs($qinj65 - $qinj55)
echo "int_qinj_move_fc = $&qmove"
echo "int_cin_pf = $cin"
echo "int_gsh_v = $gshv"
echo "int_gfb_v = $gfbv"
echo "int_gref_v = $grefv"
echo "int_rsh_kohm = $rshk"
echo "int_rref_kohm = $rrefk"
echo "int_rint_kohm_max = $rmax"
echo "int_leak_in_pa = $leak"
.endc
.end
