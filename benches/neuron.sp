* ---------------------------------------------------------------------------------------------
* neuron.sp: soma rates at 100 pA, 1 nA, 10 nA
* ---------------------------------------------------------------------------------------------
* neuron: the soma at the default trim code; rates at 100 pA, 1 nA and 10 nA (rows function_tt,
* function) and the counter flop's misses (row counter). The SPIKE and Q waveforms go to files;
* benches/neuron_post.py takes the rates from SPIKE's rising edges alone and counts, apart, the
* spikes after which Q does not toggle exactly once.
* Run lengths: 2 periods at 100 pA, 4 at 1 nA and 10 nA, from the first spike on (the first ramp,
* from the operating point, is not a period; every period starts from a reset), with room for a
* soma about 35 % slow (a 1 pF Cf tried this round ran 12..18 % low at tt), so that a slow
* corner gives a figure, not a missing rate.
* Maximum step 0.2 us (0.05 us at 10 nA): the resets must be resolved (fixture.spice).
* ---- circuit -------------------------------------------------------------------------------------
.include benches/fixture.spice
* Gear integration: with the trapezoidal rule the counter flop's latches once flipped together in
* one time step with the clock held high (fast corner, 1 nA, second spike: a numerical toggle)
.options method=gear
* ---- measurement ---------------------------------------------------------------------------------
.control
alterparam isyn=1e-10
reset
save v(spike) v(q)
tran 1u 9m 0 0.2u
wrdata neuron_100p.txt v(spike) v(q)
alterparam isyn=1e-9
reset
save v(spike) v(q)
tran 100n 1.6m 0 0.2u
wrdata neuron_1n.txt v(spike) v(q)
alterparam isyn=1e-8
reset
save v(spike) v(q)
tran 10n 170u 0 0.05u
wrdata neuron_10n.txt v(spike) v(q)
.endc
.end
