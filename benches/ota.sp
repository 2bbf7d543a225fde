* ota block bench: trip offset, gm at INM, least A0 over OUT 0.05..0.32 V, supply current
* DUT1 sweeps INM around INP = VREF with OUT open (trip, A0, supply current);
* DUT2 sees the same INM with OUT held at VDD/2 (gm = dI(OUT)/dINM at the trip).
* Mid-range of OUT is VDD/2.
.include cells/ota.spice
vddb vddb 0 {vdd}
vdd1 vdd1 0 {vdd}
vdd2 vdd2 0 {vdd}
ib ibias 0 {ibias}
cib ibias 0 1p
xb ibias pb nb vddb 0 bias
vref vr 0 {vref}
rref vr inp 10k
* INM = VREF + delta; delta is swept
vref2 vr2 0 {vref}
vinm inm vr2 0
vhalf half 0 {vdd/2}
xdut1 inp inm out pb nb vdd1 0 ota
xdut2 inp inm out2 pb nb vdd2 0 ota
vout2 out2 half 0
.control
set num_threads=1
dc vinm -0.15 0.15 0.1m
let vo = v(out)
let vh = v(half)
let ad = -deriv(v(out))
let gd = deriv(i(vout2))
let id1 = -i(vdd1)
let dvi = v(inm) - v(inp)
let n = length(vo)
let k = 0
let a0min = 1e12
let best = 1e12
let trip = 1
let gmv = 0
let idd = 0
while k < n
  if vo[k] ge 0.05
    if vo[k] le 0.32
      if ad[k] lt a0min
        let a0min = ad[k]
      end
    end
  end
  if abs(vo[k] - vh[k]) lt best
    let best = abs(vo[k] - vh[k])
    let trip = dvi[k]
    let gmv = gd[k]
    let idd = id1[k]
  end
  let k = k + 1
end
meas dc tripx find v(inm) when v(out)=v(half) cross=1
let ota_trip_offset_mv = (tripx - v(inp)[0]) * 1000
let ota_gm_us = abs(gmv) * 1e6
let ota_a0_db_min = 20 * log10(a0min)
let ota_idd_na = idd * 1e9
echo "ota_trip_offset_mv = $&ota_trip_offset_mv"
echo "ota_gm_us = $&ota_gm_us"
echo "ota_a0_db_min = $&ota_a0_db_min"
echo "ota_idd_na = $&ota_idd_na"
.endc
.end
