* ---------------------------------------------------------------------------------------------
* rate.sp: the soma's spike rate at 1 nA
* ---------------------------------------------------------------------------------------------
* rate: the soma at the default code with 1 nA in (make neuron); prints the spike rate
* ---- circuit -------------------------------------------------------------------------------------
.include benches/fixture.spice
* ---- measurement ---------------------------------------------------------------------------------
.control
alterparam isyn=1e-9
reset
save v(spike)
tran 100n 1.2m 0 0.2u
wrdata rate_1n.txt v(spike)
.endc
.end
