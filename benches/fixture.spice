* ---------------------------------------------------------------------------------------------
* fixture.spice: the soma with its bench around it
* ---------------------------------------------------------------------------------------------
* fixture: the soma with the bench around it (plan, Benches and rows). Included by the
* neuron decks and by the command benches, so that every row sees the same bench.
* Parameters: {vdd} {vref} {ibias} {csyn} come from the corner; isyn (synapse current),
* code (trim code, 0..31) and ramp0 are set here and changed with alterparam. ramp0 = 1 holds
* the supply, reference and bias at their values from t = 0; ramp0 = 0 ramps all three from
* zero over 10 us (the start-up bench).
* ---- circuit -------------------------------------------------------------------------------------
.include cells/soma.spice
* the divider's res_xhigh_po has a false operating point of kilovolts: gmin stepping first.
* Transients: a Newton iteration that fails at a reset edge leaves its last iterate as the start
* of the next try, and the string's behavioural resistors can converge at kilovolts from there
* (docs/design-notes.md). trtol = 1 makes the step follow the truncation error closely through the
* resets and reltol = 1e-4 tightens convergence; with a maximum step of 0.2 us (less at high
* currents) every run at tt converged. Both only make the simulation stricter.
.options noopiter trtol=1 reltol=1e-4
.param isyn = 1e-9
.param code = 19
.param ramp0 = 1
* supply and reference; the reference comes through 10 kOhm
Vdd vdd 0 pwl(0 {vdd*ramp0} 10u {vdd})
Vref vref_s 0 pwl(0 {vref*ramp0} 10u {vref})
Rvref vref_s vref 10k
* bias current sunk from IBIAS, 1 pF on the line
Ibias ibias 0 pwl(0 {ibias*ramp0} 10u {ibias})
Cibias ibias 0 1p
* synapse: current sourced into IN, with its parasitic capacitance
Isyn 0 in {isyn}
Csyn in 0 {csyn}
* The soma is a relaxation oscillator: with a constant current into IN and the one-shot idle,
* IN has no DC path and there is no operating point (Newton put IN at 44 V, every homotopy
* failed and the transient op left garbage). The operating point is therefore taken in the state
* each ramp starts from after reset: IN, the OTA's OUT and CO held at the reference, released at
* t = 0. IN held alone leaves the open-loop OTA at its trip, where OUT can sit anywhere: at the
* slow corner (trip -13 mV) OUT fell to 0.04 V, the comparator fired against the held IN, and
* every homotopy failed there (docs/design-notes.md, "the slow corner's operating point").
* With ramp0 = 0 (uic) every node starts at 0 V.
.ic v(in)={vref*ramp0} v(xsoma.out)={vref*ramp0} v(xsoma.co)={vref*ramp0}
* trim pins through 10 kOhm, 10 ns edges from 0 to the bit's level at the start of a run
Vt0 t0_s 0 pwl(0 0 10n {vdd*(floor(code/1)-2*floor(code/2))})
Vt1 t1_s 0 pwl(0 0 10n {vdd*(floor(code/2)-2*floor(code/4))})
Vt2 t2_s 0 pwl(0 0 10n {vdd*(floor(code/4)-2*floor(code/8))})
Vt3 t3_s 0 pwl(0 0 10n {vdd*(floor(code/8)-2*floor(code/16))})
Vt4 t4_s 0 pwl(0 0 10n {vdd*(floor(code/16)-2*floor(code/32))})
Rt0 t0_s t0 10k
Rt1 t1_s t1 10k
Rt2 t2_s t2 10k
Rt3 t3_s t3 10k
Rt4 t4_s t4 10k
Xsoma in vref ibias t0 t1 t2 t3 t4 spike vdd 0 soma
* SPIKE drives the clock of a toggle flop (the counter's first stage) plus 20 fF
Cspike spike 0 20f
Xff spike d 0 0 vdd vdd q sky130_fd_sc_hd__dfxtp_1
Xffi q 0 0 vdd vdd d sky130_fd_sc_hd__inv_1
