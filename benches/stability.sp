* stability: least phase margin of the OTA loop (row stability): phi2 unity feedback through S_fb
* with CO held at VREF, and the integrating loop through S_int and Cf, with OUT at 0.3 V and at
* 0.05 V (the low end of the trim range). The loop is broken at the OTA's inverting input, a gate:
* a 0 V source in series (ac 1) between the switch network's IN and the OTA's INM, so the DC loop
* stays closed and the gate's high impedance keeps the injection accurate. Loop gain
* T = -v(in)/v(inm); pm = 180 + phase(T) where |T| = 1.
* In the integrating loop no switch closes IN at DC: a 1 GOhm bench resistor from OUT to IN gives
* the DC path (its pole, about 160 Hz with Cf, lies far below the crossover), and a bench current
* into IN sets OUT = trip - I*1 GOhm (0 for OUT near 0.3 V, 0.25 nA for OUT near 0.05 V).
.include cells/ota.spice
.include cells/integrator.spice
.param gsh=0 gfb=0 gref=0 gint=0 ibench=0 rdc=1e15
Vdd vdd 0 {vdd}
Vref vref_s 0 {vref}
Rvref vref_s vref 10k
Ibias ibias 0 {ibias}
Cibias ibias 0 1p
Xbias ibias pb nb vdd 0 bias
* switch gates held at their levels for the loop being measured (boosted gates at 2*VDD)
Vgsh gsh 0 {gsh*2*vdd}
Vgfb gfb 0 {gfb*2*vdd}
Vgref gref 0 {gref*2*vdd}
Vint int 0 {gint*vdd}
Vintb intb 0 {(1-gint)*vdd}
Xota vref inm out pb nb vdd 0 ota
Xnet in out co vref gsh gfb gref int intb vdd 0 intnet
Vbrk inm in dc 0 ac 1
Csyn in 0 {csyn}
Ibench 0 in {ibench}
Rdc out in {rdc}
* the comparator on CO, with VTHR at its default level, is CO's load
Vthr vthr 0 0.1
Xcmp co vthr fire pb vdd 0 comparator
.control
* loop 1: phi2, S_fb and S_ref closed, OUT at the trip
alterparam gfb=1
alterparam gref=1
reset
ac dec 40 10 100meg
let t1 = -v(in)/v(inm)
let m1 = mag(t1)
let ph1 = 180 + 180/pi*cph(t1)
meas ac f1 when m1=1 fall=1
meas ac pm1 find ph1 when m1=1 fall=1
* loop 2: integrating, S_int closed, OUT near the trip (0.3 V)
alterparam gfb=0
alterparam gref=0
alterparam gint=1
alterparam rdc=1e9
reset
op
let out2 = v(out)
ac dec 40 10 100meg
let t2 = -v(in)/v(inm)
let m2 = mag(t2)
let ph2 = 180 + 180/pi*cph(t2)
meas ac f2 when m2=1 fall=1
meas ac pm2 find ph2 when m2=1 fall=1
* loop 3: integrating with OUT near 0.05 V
alterparam ibench=0.25n
reset
op
let out3 = v(out)
ac dec 40 10 100meg
let t3 = -v(in)/v(inm)
let m3 = mag(t3)
let ph3 = 180 + 180/pi*cph(t3)
meas ac f3 when m3=1 fall=1
meas ac pm3 find ph3 when m3=1 fall=1
echo "pm_phi2_deg = $&pm1"
echo "pm_int_out0v3_deg = $&pm2"
echo "pm_int_out0v05_deg = $&pm3"
let f1k = f1/1e3
echo "ugf_phi2_khz = $&f1k"
let f2k = f2/1e3
let f3k = f3/1e3
echo "ugf_int_out0v3_khz = $&f2k"
echo "ugf_int_out0v05_khz = $&f3k"
echo "out_int_v = $&out2"
echo "out_low_v = $&out3"
let pmmin = pm1
if pm2 < pmmin
  let pmmin = pm2
end
if pm3 < pmmin
  let pmmin = pm3
end
echo "pm_deg = $&pmmin"
.endc
.end
