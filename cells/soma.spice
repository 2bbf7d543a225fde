* ---------------------------------------------------------------------------------------------
* soma.spice: the top level of sopifn, wiring the blocks
* ---------------------------------------------------------------------------------------------
* Included by every neuron deck (benches/fixture.spice).
* Ports: IN (synapse node), VREF (0.3 V), IBIAS (bench sinks 10 nA), T0..T4 (trim code, T4 the
* MSB), SPIKE (to the counter flop), VDD, VSS.
* Wires between blocks are not drawn: estimated loads Cw_* (0.1 fF/um of expected route, to VSS).
* The integrator core is drawn: the sign-off decks simulate it extracted (capacitance only) in
* place of its schematic, unless run with --schematic.
.include cells/ota.spice
.include cells/integrator.spice
.subckt soma IN VREF IBIAS T0 T1 T2 T3 T4 SPIKE VDD VSS
* ---- blocks --------------------------------------------------------------------------------------
Xbias IBIAS PB NB NS VDD VSS bias
Xint  IN OUT CO VREF GSH GFB GREF INT INTB PB NB VDD VSS integrator
* S_sh's booster turns off at a bias-set slope (boostsh): S_sh is open well before FB falls at
* every corner (runs/supply_slow.md, attempt 2)
Xbsh  SH GSH NS VDD VSS boostsh
Xbfb  FB GFB VDD VSS booster
Xbref REF GREF VDD VSS booster
Xthr  VREF VTHR T0 T1 T2 T3 T4 VSS threshold
Xcmp  CO VTHR FIRE PB VDD VSS comparator
Xos   FIRE SH FB REF INT INTB SPK VREF PB NB VDD VSS oneshot
Xbuf  SPK SPIKE PB VDD VSS spikebuf
* ---- wire loads between blocks (routes estimated from the floorplan sketch) ----------------------
Cw_co   CO   VSS 5f
Cw_vthr VTHR VSS 4f
Cw_fire FIRE VSS 3f
Cw_sh   SH   VSS 3f
Cw_fb   FB   VSS 3f
Cw_ref  REF  VSS 3f
Cw_gsh  GSH  VSS 2f
Cw_gfb  GFB  VSS 2f
Cw_gref GREF VSS 2f
Cw_int  INT  VSS 4f
Cw_intb INTB VSS 4f
Cw_spk  SPK  VSS 3f
Cw_vref VREF VSS 10f
.ends soma
