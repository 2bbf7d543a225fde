* ---------------------------------------------------------------------------------------------
* startup.sp: soma start-up from a supply ramp (row startup)
* ---------------------------------------------------------------------------------------------
* startup: a 10 us ramp of supply, reference and bias with every node starting at 0 V (uic),
* 1 nA in; settle_ms is the time from which every spike period lies within 1% of the period of
* an op-started run (row startup). benches/startup_post.py compares the two runs.
* ---- circuit -------------------------------------------------------------------------------------
.include benches/fixture.spice
* ---- measurement ---------------------------------------------------------------------------------
.control
alterparam isyn=1e-9
reset
save v(spike)
tran 100n 1.3m 0 0.2u
wrdata startup_ref.txt v(spike)
alterparam ramp0=0
reset
save v(spike)
tran 100n 12m 0 0.2u uic
wrdata startup_ramp.txt v(spike)
.endc
.end
