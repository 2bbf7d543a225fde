* ---------------------------------------------------------------------------------------------
* ota.sp: OTA block bench: gm, capacitances, gain and trip
* ---------------------------------------------------------------------------------------------
* ota block bench: transconductance, input and output capacitance, tau2, gain over the output range,
* trip, the static input move, their moves over temperature and supply, supply current, and the
* input pair's well levels (drain-side BN1A/BP1A, source-side BN2A/BP2A).
* DUT1 (xo) is in unity feedback through a 1 GH inductor (a DC short, open at every AC frequency used
* here) with a level shift vsh between OUT and INM: INM = OUT + vsh. vsh = 0 gives the trip (INM with
* OUT = INM, as in phi2); vsh = VREF - 0.1 V puts OUT at 0.1 V (the ramp's end at the default code),
* so INM there minus the trip is the static input move over the ramp.
* DUT2 (xo2) has INM and OUT held by sources: AC on INM gives gm = dI(OUT)/dINM and C_IN, AC on
* OUT gives g_out and C_OUT (at 100 kHz), both at INM = the trip and OUT at each level of 0.05..0.32 V.
* tau2 = (csyn + C_IN + Cf + C_OUT)/gm with Cf = 1 pF: the phi2 settling time constant.
* INP is VREF through 10 kOhm; the bias cell is on its own supply so ota_idd_na is the OTA alone.
* ---- circuit -------------------------------------------------------------------------------------
.include cells/ota.spice
.param vsup = {vdd}
vddb vddb  0   {vsup}
vdd1 vdd1  0   {vsup}
vdd2 vdd2  0   {vsup}
ib   ibias 0   {ibias}
cib  ibias 0   1p
xb ibias pb nb ns vddb 0 bias
vrs  vrs   0   {vref}
rref vrs   inp 10k
xo  inp inm out  pb nb vdd1 0 ota
lfb  out   n1  1e9
vsh  inm   n1  0
vin2  in2  0 {vref} ac 0
vout2 out2 0 {vref} ac 0
xo2 inp in2 out2 pb nb vdd2 0 ota
* the synapse capacitance, as a voltage read by the control block
vcs  ncs   0   {csyn}
* ---- measurement ---------------------------------------------------------------------------------
.control
set num_threads=1
* ---- trip and static move at the corner's own temperature and supply -----------------------------
op
let trip0 = v(inm) - v(inp)
let vt = v(inm)
let idd = -i(vdd1)*1e9
let bn1 = v(xo.bn1a)
let bn2 = v(xo.bn2a)
let bp1 = v(xo.bp1a)
let bp2 = v(xo.bp2a)
let vpb = v(pb)
let vnb = v(nb)
set vtv = "$&vt"
set tripv = "$&trip0"
set iddv = "$&idd"
let vd0 = v(vdd1)
set vd0v = "$&vd0"
let cs = v(ncs)*1e12
set csv = "$&cs"
echo "ota_bn1_v = $&bn1"
echo "ota_bn2_v = $&bn2"
echo "ota_bp1_v = $&bp1"
echo "ota_bp2_v = $&bp2"
echo "ota_nb_v = $&vnb"
echo "ota_pb_v = $&vpb"
let shv = v(inp) - 0.1
set shvv = "$&shv"
alter vsh dc = $shvv
op
let mv0 = (v(inm) - v(inp)) - $tripv
set mvv = "$&mv0"
alter vsh dc = 0
* ---- gm, C_IN at OUT = VREF ----------------------------------------------------------------------
alter vin2 dc = $vtv
set a0min = 1000
set a0hi = 1000
foreach lv 0.3 0.05 0.1 0.15 0.2 0.25 0.32
  alter vout2 dc = $lv
  alter vin2 ac = 1
  alter vout2 ac = 0
  ac lin 1 100k 100k
  let cin = -imag(i(vin2))/(2*pi*1e5)
  set cinv = "$&cin"
  ac lin 1 10 10
  let gm = abs(real(i(vout2)))
  set gmv = "$&gm"
  alter vin2 ac = 0
  alter vout2 ac = 1
  ac lin 1 10 10
  let go = abs(real(i(vout2)))
  set gov = "$&go"
  ac lin 1 100k 100k
  let cout = -imag(i(vout2))/(2*pi*1e5)
  set coutv = "$&cout"
  let a0 = 20*log10($gmv/$gov)
  if $lv eq 0.3
    set gm3 = "$gmv"
    set cin3 = "$cinv"
    set cout3 = "$coutv"
  end
  if a0 lt $a0min
    set a0min = "$&a0"
  end
  if $lv ge 0.2
    if a0 lt $a0hi
      set a0hi = "$&a0"
    end
  end
end
* ---- the trip and the static move at 0.55 and 0.65 V, then at 0 and 70 C (corner's supply) -------
foreach vs 0.55 0.65
  alter vdd1 dc = $vs
  alter vddb dc = $vs
  alter vsh dc = 0
  op
  let tr = v(inm) - v(inp)
  set trx = "$&tr"
  alter vsh dc = $shvv
  op
  let mvt = (v(inm) - v(inp)) - $trx
  if $vs eq 0.55
    set trv55 = "$trx"
    set mvv55 = "$&mvt"
  else
    set trv65 = "$trx"
    set mvv65 = "$&mvt"
  end
end
alter vdd1 dc = $vd0v
alter vddb dc = $vd0v
foreach tc 0 70
  option temp = $tc
  alter vsh dc = 0
  op
  let tr = v(inm) - v(inp)
  set trx = "$&tr"
  alter vsh dc = $shvv
  op
  let mvt = (v(inm) - v(inp)) - $trx
  if $tc eq 0
    set tr0 = "$trx"
    set mv0c = "$&mvt"
  else
    set tr70 = "$trx"
    set mv70c = "$&mvt"
  end
end
let ota_gm_us = $gm3*1e6
let ota_cin_pf = $cin3*1e12
let ota_cout_pf = $cout3*1e12
let ota_cin_cout_pf = ota_cin_pf + ota_cout_pf
let ota_tau2_us = ($csv + ota_cin_cout_pf + 1)/ota_gm_us
let ota_trip_offset_mv = $tripv*1000
let ota_trip_tmove_mv = 1000*abs($tr70 - $tr0)
let ota_trip_vmove_mv = 1000*abs($trv65 - $trv55)
let ota_vin_move_mv = $mvv*1000
let ota_vin_move_tmove_mv = 1000*abs($mv70c - $mv0c)
let ota_vin_move_vmove_mv = 1000*abs($mvv65 - $mvv55)
echo "ota_gm_us = $&ota_gm_us"
echo "ota_cin_pf = $&ota_cin_pf"
echo "ota_cout_pf = $&ota_cout_pf"
echo "ota_cin_cout_pf = $&ota_cin_cout_pf"
echo "ota_tau2_us = $&ota_tau2_us"
echo "ota_a0_db_min = $a0min"
echo "ota_a0_db_min_hi = $a0hi"
echo "ota_trip_offset_mv = $&ota_trip_offset_mv"
echo "ota_trip_tmove_mv = $&ota_trip_tmove_mv"
echo "ota_trip_vmove_mv = $&ota_trip_vmove_mv"
echo "ota_vin_move_mv = $&ota_vin_move_mv"
echo "ota_vin_move_tmove_mv = $&ota_vin_move_tmove_mv"
echo "ota_vin_move_vmove_mv = $&ota_vin_move_vmove_mv"
echo "ota_idd_na = $iddv"
.endc
.end
