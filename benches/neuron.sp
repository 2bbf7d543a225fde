* neuron: the soma at the default trim code; rates at 100 pA, 1 nA and 10 nA (rows function_tt, function)
* The spike and flop waveforms go to files; benches/neuron_post.py turns them into rates.
* Run lengths: the first spike is skipped, then 4 periods at 100 pA and 8 at 1 nA and 10 nA.
.include benches/fixture.spice
.control
alterparam isyn=1e-10
reset
save v(spike) v(q)
tran 1u 13m 0 2u
wrdata neuron_100p.txt v(spike) v(q)
alterparam isyn=1e-9
reset
save v(spike) v(q)
tran 100n 2.3m 0 0.5u
wrdata neuron_1n.txt v(spike) v(q)
alterparam isyn=1e-8
reset
save v(spike) v(q)
tran 10n 250u 0 0.1u
wrdata neuron_10n.txt v(spike) v(q)
.endc
.end
