* ---------------------------------------------------------------------------------------------
* deadtime.sp: the soma's dead time from 1 and 10 nA
* ---------------------------------------------------------------------------------------------
* deadtime: the soma at the default code; T0 = (10/f(10 nA) - 1/f(1 nA))/9 from rates over
* three periods each (row dead_time; runs long enough for a soma 30 % slow), from SPIKE's rising
* edges; maximum step 0.2 us (0.05 us at 10 nA), fixture.spice.
* benches/deadtime_post.py computes it and fails if a rate is missing.
* ---- circuit -------------------------------------------------------------------------------------
.include benches/fixture.spice
* ---- measurement ---------------------------------------------------------------------------------
.control
alterparam isyn=1e-9
reset
save v(spike)
tran 100n 1.45m 0 0.2u
wrdata dead_1n.txt v(spike)
alterparam isyn=1e-8
reset
save v(spike)
tran 10n 135u 0 0.05u
wrdata dead_10n.txt v(spike)
.endc
.end
