* ---------------------------------------------------------------------------------------------
* stability.sp: phase margin of the OTA loops (row stability)
* ---------------------------------------------------------------------------------------------
* stability: least phase margin of the OTA loop (row stability): phi2 unity feedback through S_fb
* with CO held at VREF, and the integrating loop through S_int and Cf, with OUT at 0.3 V and at
* 0.05 V (the low end of the trim range). The loop is broken at the OTA's inverting input, a gate:
* a 0 V source in series (ac 1) between the switch network's IN and the OTA's INM, so the DC loop
* stays closed. A voltage injection alone reads wrong here: the OTA's own gate-drain (Miller)
* capacitance carries the injected voltage from INM to OUT and on through Cf, so -v(in)/v(inm)
* levels off near 0 dB at high frequency and never crosses it (first run of this bench, tt).
* So the loop gain is Middlebrook's, from a voltage and a current injection at the same point:
* Tv = -v(in)/v(inm) (Vbrk ac 1), Ti = -i_y/i_x (Ibrk ac 1 into INM; i_x = 1 - i(vbrk) into the gate,
* i_y = -i(vbrk) arriving from the network, both along the loop),
* T = (Tv*Ti - 1)/(Tv + Ti + 2); pm = 180 + phase(T) where |T| = 1.
* In the integrating loop no switch closes IN at DC: a 1 GOhm bench resistor from OUT to IN gives
* the DC path (its pole, about 160 Hz with Cf, lies far below the crossover), and a bench current
* into IN sets OUT = trip - I*1 GOhm (0 for OUT near 0.3 V, 0.25 nA for OUT near 0.05 V).
* ---- circuit -------------------------------------------------------------------------------------
.include cells/ota.spice
.include cells/integrator.spice
.param gsh=0 gfb=0 gref=0 gint=0 ibench=0 rdc=1e15 av=1 ai=0
Vdd    vdd    0    {vdd}
Vref   vref_s 0    {vref}
Rvref  vref_s vref 10k
Ibias  ibias  0    {ibias}
Cibias ibias  0    1p
Xbias ibias pb  nb ns vdd 0  bias
* switch gates held at their levels for the loop being measured (boosted gates at 2*VDD)
Vgsh   gsh    0    {gsh*2*vdd}
Vgfb   gfb    0    {gfb*2*vdd}
Vgref  gref   0    {gref*2*vdd}
Vint   int    0    {gint*vdd}
Vintb intb 0 {(1-gint)*vdd}
Xota vref inm out pb nb vdd 0 ota
Xnet in out co vref gsh gfb gref int intb vdd 0 intnet
Vbrk  inm   in  dc 0   ac {av}
Ibrk  0     inm dc 0   ac {ai}
Csyn   in     0    {csyn}
Ibench 0      in   {ibench}
Rdc    out    in   {rdc}
* the comparator on CO, with VTHR at its default level, is CO's load
Vthr   vthr   0    0.1
Xcmp co vthr fire pb vdd 0 comparator
* ---- measurement ---------------------------------------------------------------------------------
.control
* loop 1: phi2, S_fb and S_ref closed, OUT at the trip
alterparam gfb=1
alterparam gref=1
alterparam av=1
alterparam ai=0
reset
ac dec 40 10 100meg
let tv = -v(in)/v(inm)
set pv = "$curplot"
alterparam av=0
alterparam ai=1
reset
ac dec 40 10 100meg
let ti = i(vbrk)/(1 - i(vbrk))
let t1 = ({$pv}.tv*ti - 1)/({$pv}.tv + ti + 2)
let m1 = mag(t1)
let ph1 = 180 + 180/pi*cph(t1)
meas ac f1 when m1=1 fall=1
meas ac pm1 find ph1 when m1=1 fall=1
set pm1v = "$&pm1"
let f1k = f1/1e3
set f1v = "$&f1k"
* loop 2: integrating, S_int closed, OUT near the trip (0.3 V)
alterparam gfb=0
alterparam gref=0
alterparam gint=1
alterparam rdc=1e9
alterparam av=1
alterparam ai=0
reset
op
let out2 = v(out)
set out2v = "$&out2"
ac dec 40 10 100meg
let tv = -v(in)/v(inm)
set pv = "$curplot"
alterparam av=0
alterparam ai=1
reset
ac dec 40 10 100meg
let ti = i(vbrk)/(1 - i(vbrk))
let t2 = ({$pv}.tv*ti - 1)/({$pv}.tv + ti + 2)
let m2 = mag(t2)
let ph2 = 180 + 180/pi*cph(t2)
meas ac f2 when m2=1 fall=1
meas ac pm2 find ph2 when m2=1 fall=1
set pm2v = "$&pm2"
let f2k = f2/1e3
set f2v = "$&f2k"
* loop 3: integrating with OUT near 0.05 V
alterparam ibench=0.25n
alterparam av=1
alterparam ai=0
reset
op
let out3 = v(out)
set out3v = "$&out3"
ac dec 40 10 100meg
let tv = -v(in)/v(inm)
set pv = "$curplot"
alterparam av=0
alterparam ai=1
reset
ac dec 40 10 100meg
let ti = i(vbrk)/(1 - i(vbrk))
let t3 = ({$pv}.tv*ti - 1)/({$pv}.tv + ti + 2)
let m3 = mag(t3)
let ph3 = 180 + 180/pi*cph(t3)
meas ac f3 when m3=1 fall=1
meas ac pm3 find ph3 when m3=1 fall=1
set pm3v = "$&pm3"
let f3k = f3/1e3
set f3v = "$&f3k"
echo "pm_phi2_deg = $pm1v"
echo "pm_int_out0v3_deg = $pm2v"
echo "pm_int_out0v05_deg = $pm3v"
echo "ugf_phi2_khz = $f1v"
echo "ugf_int_out0v3_khz = $f2v"
echo "ugf_int_out0v05_khz = $f3v"
echo "out_int_v = $out2v"
echo "out_low_v = $out3v"
let pmmin = $pm1v
if $pm2v < pmmin
  let pmmin = $pm2v
end
if $pm3v < pmmin
  let pmmin = $pm3v
end
echo "pm_deg = $&pmmin"
.endc
.end
