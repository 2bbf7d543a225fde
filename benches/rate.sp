* rate: the soma at the default code with 1 nA in (make neuron); prints the spike rate
.include benches/fixture.spice
.control
alterparam isyn=1e-9
reset
save v(spike)
tran 100n 1.2m 0 0.2u
wrdata rate_1n.txt v(spike)
.endc
.end
