* ---------------------------------------------------------------------------------------------
* threshold.sp: threshold block bench: VTHR at every trim code
* ---------------------------------------------------------------------------------------------
* threshold block bench: VTHR at every trim code, DC (one operating point a code)
* VREF = {vref} through 10 kOhm as in the soma's benches; T pins from sources through 10 kOhm,
* high = {vdd}. Prints vthr_c00 .. vthr_c31 (V), thr_iref_na (largest current drawn from VREF over
* the codes, nA), thr_step_min_mv and thr_step_max_mv (VTHR(c) - VTHR(c+1), mV; a negative
* minimum means a non-monotonic step). The trim reads VTHR(code) from this same DC run at its corner.
* ---- circuit -------------------------------------------------------------------------------------
VDD   vdd   0    {vdd}
VREFS vrefs 0    {vref}
RREF  vrefs VREF 10k
VT0   t0s   0    0
VT1   t1s   0    0
VT2   t2s   0    0
VT3   t3s   0    0
VT4   t4s   0    0
RT0   t0s   T0   10k
RT1   t1s   T1   10k
RT2   t2s   T2   10k
RT3   t3s   T3   10k
RT4   t4s   T4   10k
Xthr VREF VTHR T0 T1 T2 T3 T4 0 threshold
* The kit's res_xhigh_po turns negative above about 250 V across a strip (its voltage-coefficient term),
* and a plain Newton start can land on that false solution (seen: VTHR = 3 kV at ss 0 C, 0.55 V, code 24).
* noopiter starts every operating point with gmin stepping, which keeps the nodes near their rails.
.options noopiter
* ---- measurement ---------------------------------------------------------------------------------
.control
set num_threads=1
* each op makes a plot of its own; the tables live in the const plot, which every plot sees
op
let hi_ = v(vdd)
let ref_ = v(vrefs)
set pl = $curplot
setplot const
let vhi = {$pl}.hi_
let vref0 = {$pl}.ref_
destroy $pl
let thrv = vector(32)
let iref = vector(32)
let code = 0
while code < 32
  let b4 = floor(code/16)
  let b3 = floor(code/8) - 2*floor(code/16)
  let b2 = floor(code/4) - 2*floor(code/8)
  let b1 = floor(code/2) - 2*floor(code/4)
  let b0 = code - 2*floor(code/2)
  let x4 = b4*vhi
  let x3 = b3*vhi
  let x2 = b2*vhi
  let x1 = b1*vhi
  let x0 = b0*vhi
  alter vt4 dc = $&x4
  alter vt3 dc = $&x3
  alter vt2 dc = $&x2
  alter vt1 dc = $&x1
  alter vt0 dc = $&x0
  op
  let thr_ = v(vthr)
  let ir_ = -i(vrefs)
  set pl = $curplot
  setplot const
  let thrv[code] = {$pl}.thr_
  let iref[code] = {$pl}.ir_
  destroy $pl
  let x = thrv[code]
  * a false operating point of the poly string shows as VTHR outside 0..VREF: fail the run
  if (x < 0) or (x > vref0)
    echo "threshold bench: false operating point at code $&code, VTHR = $&x"
    quit 1
  end
  let code = code + 1
end
let code = 0
while code < 32
  let x = thrv[code]
  if code < 10
    echo "vthr_c0$&code = $&x"
  else
    echo "vthr_c$&code = $&x"
  end
  let code = code + 1
end
let steps = 1000*(thrv[0,30] - thrv[1,31])
let thr_step_min_mv = vecmin(steps)
let thr_step_max_mv = vecmax(steps)
let thr_iref_na = 1e9*vecmax(iref)
echo "thr_iref_na = $&thr_iref_na"
echo "thr_step_min_mv = $&thr_step_min_mv"
echo "thr_step_max_mv = $&thr_step_max_mv"
.endc
.end
