* ---------------------------------------------------------------------------------------------
* power.sp: soma power at 1 nA over whole periods
* ---------------------------------------------------------------------------------------------
* power: the soma at tt with 1 nA; power_nw = mean(VDD*I_VDD + VREF*I_VREF) over whole
* spike periods (row power). The bias reference current is drawn from VDD through the bias diode.
* benches/power_post.py integrates over whole periods between spikes.
* ---- circuit -------------------------------------------------------------------------------------
.include benches/fixture.spice
* ---- measurement ---------------------------------------------------------------------------------
.control
alterparam isyn=1e-9
reset
save v(spike) i(vdd) i(vref)
tran 100n 1.3m 0 0.2u
wrdata power_1n.txt v(spike) i(vdd) i(vref)
.endc
.end
