* neuron: the soma at the default trim code; rates at 100 pA, 1 nA and 10 nA (rows function_tt, function)
* The spike and flop waveforms go to files; benches/neuron_post.py turns them into rates.
* Run lengths: 2 periods at 100 pA, 4 at 1 nA and 10 nA, from the first spike on (the first ramp,
* from the operating point, is not a period; every period starts from a reset). Maximum step
* 0.2 us (0.05 us at 10 nA): the resets must be resolved (fixture.spice).
.include benches/fixture.spice
.control
alterparam isyn=1e-10
reset
save v(spike) v(q)
tran 1u 6.5m 0 0.2u
wrdata neuron_100p.txt v(spike) v(q)
alterparam isyn=1e-9
reset
save v(spike) v(q)
tran 100n 1.2m 0 0.2u
wrdata neuron_1n.txt v(spike) v(q)
alterparam isyn=1e-8
reset
save v(spike) v(q)
tran 10n 130u 0 0.05u
wrdata neuron_10n.txt v(spike) v(q)
.endc
.end
