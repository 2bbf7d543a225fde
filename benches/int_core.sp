* ---------------------------------------------------------------------------------------------
* int_core.sp: injected charge of the integrator core alone
* ---------------------------------------------------------------------------------------------
* int_core: the integrator bench's injected-charge measurement on the core alone (for the drawn
* core's own configuration, signoff/integrator.toml, where the core is the extracted netlist).
* Same timeline as benches/integrator.sp up to its reset B, at the corner's own supply, but with
* no other block: the boosted gates GSH, GFB, GREF come from sources through 10 kOhm with 10 ns
* edges, at 1.8*VDD (the boosters' level: 1.06..1.13 V at tt, integrator bench), INT/INTB
* through 10 kOhm; PB and NB are one bias unit each (the bias cell's diodes: pfet_01v8_lvt and
* nfet_01v8_lvt W=4 L=2 at {ibias}, 1 pF on each line); ISYN = 2 nA into IN from 0.4 us with
* {csyn}; VREF = {vref} via 10 kOhm.
* Reset A at 0.5 us sets the state; reset B at 2.0 us: INT rises at 2.60 us (S_int ties OUT to CO,
* held by S_ref), FB falls at 2.73 us, REF at 3.43 us.
* Injected charge: the step of V(IN) across FB's fall (2.725 -> 3.05 us) against the step from a
* known 1 fC (ISYN + 10 nA for 100 ns at 3.10 us) in the same state; the 2 nA background slope
* (3.25..3.40 us) is taken out of both. The known step also gives the capacitance seen at IN.
* ---- circuit -------------------------------------------------------------------------------------
.include cells/ota.spice
.include cells/integrator.spice
vdd   vdd 0    {vdd}
ipb   pb  0    {ibias}
xpb pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
cpb   pb  0    1p
inb   vdd nb   {ibias}
xnb nb nb 0   0   sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
cnb   nb  0    1p
vrefs vrs 0    {vref}
rref  vrs vref 10k
isyn 0 in pwl(0 0 300n 0 400n 2n 3100n 2n 3105n 12n 3200n 12n 3205n 2n)
csyn  in  0    {csyn}
vsh shs 0 pwl(0 0 500n 0 510n {1.8*vdd} 650n {1.8*vdd} 660n 0 2000n 0 2010n {1.8*vdd} 2150n {1.8*vdd} 2160n 0)
vfb fbs 0 pwl(0 0 500n 0 510n {1.8*vdd} 1230n {1.8*vdd} 1240n 0 2000n 0 2010n {1.8*vdd} 2730n {1.8*vdd} 2740n 0)
vrf rfs 0 pwl(0 0 500n 0 510n {1.8*vdd} 1260n {1.8*vdd} 1270n 0 2000n 0 2010n {1.8*vdd} 3430n {1.8*vdd} 3440n 0)
vit its 0 pwl(0 {vdd} 650n {vdd} 660n 0 1290n 0 1300n {vdd} 2150n {vdd} 2160n 0 2600n 0 2610n {vdd})
vib ibs 0 pwl(0 0 650n 0 660n {vdd} 1290n {vdd} 1300n 0 2150n 0 2160n {vdd} 2600n {vdd} 2610n 0)
rsh   shs gsh  10k
rfb   fbs gfb  10k
rrf   rfs gref 10k
rit   its int  10k
rib   ibs intb 10k
x1 in out co vref gsh gfb gref int intb pb nb vdd 0 integrator
* IN held at VREF for the operating point (no DC path with every switch open)
.ic v(in)={vref}
* ---- measurement ---------------------------------------------------------------------------------
.control
set num_threads=1
save v(in) v(out) v(co)
tran 2n 3.45u
meas tran vb find v(in) at=2725n
meas tran va find v(in) at=3050n
meas tran vc1 find v(in) at=3080n
meas tran vc2 find v(in) at=3250n
meas tran vd find v(in) at=3400n
let slope = (vd - vc2) / 150n
let ceff = 1e-15 / (vc2 - vc1 - slope * 170n)
let q = ceff * (va - vb - slope * 325n) * 1e15
let cinp = ceff * 1e12
echo "int_qinj_fc = $&q"
echo "int_cin_pf = $&cinp"
.endc
.end
