# cells/: the soma's blocks, one SPICE subcircuit a file

Hand-written SPICE for ngspice 45 on the SKY130 kit (sky130A, libs.tech/combined).
The kit's model files set `scale = 1e-6`, so W, L, pd, ps are in um and ad, as in um2,
written without unit suffixes.

## Rules every cell keeps

- One block a file: `cells/NAME.spice` holds `.subckt NAME ...` and nothing else but comments.
- Every MOSFET is a kit subcircuit (`XM... d g s b sky130_fd_pr__...`) with ad, as, pd, ps.
  For one finger of width W: ad = as = 0.29*W, pd = ps = 2*(W + 0.29) (cinv.spice gives nf=2).
- A short comment beside each device gives the reason for its size.
- No `m=` on our own subcircuits, and none on kit devices either (copies made with m share
  one mismatch draw): repeat the instance or widen the device.
- Resistors and capacitors are the kit's (res_xhigh_po, cap_mim_m3_1). Plain `C` elements appear
  only as estimated wire loads, named `Cw_<net>`, at 0.1 fF per um of expected route, to VSS.
- No ideal source, switch, delay or amplifier inside or between blocks.
- Every separately biased well and deep n-well carries the kit's parasitic well diode
  (pw2dn, ps2dn and the n-well junction) with an estimated area, so its capacitance and
  leakage are simulated.

## Supplies, bias and levels (the interface between blocks)

| net | meaning |
|---|---|
| VDD, VSS | 0.55..0.65 V rail and ground |
| VREF | 0.3 V reference, fed by the bench through 10 kOhm: only the divider draws DC from it |
| PB | gate line of pfet_01v8_lvt current sources with source at VDD. The bias block's diode is one PB unit: pfet_01v8_lvt W=4 L=2 carrying IBIAS = 10 nA. A consumer's source of k x 10 nA is W=4k L=2 (or k units) |
| NB | gate line of nfet_01v8_lvt current sinks with source at VSS. One NB unit: nfet_01v8_lvt W=4 L=2 carrying 10 nA |
| NS | gate line of S_sh's booster sink alone (boostsh): a diode nfet_01v8_lvt W=2 L=0.5 at 10 nA in the bias block, apart from NB so that the sink's switching never kicks the OTA's tails |
| logic | VSS..VDD; a switch control is active high (high = switch closed) |
| GSH, GFB, GREF | boosted gates from the boosters: about 2*VDD when closed, VSS when open |

## Blocks and ports (port order as written here)

| cell | ports |
|---|---|
| cinv | A Y SP SN BN1 BN2 BP1 BP2 |
| ota | INP INM OUT PB NB VDD VSS |
| integrator | IN OUT CO VREF GSH GFB GREF INT INTB PB NB VDD VSS |
| booster | IN G VDD VSS |
| boostsh | IN G NS VDD VSS (S_sh's booster: the booster with a bias-limited turn-off) |
| comparator | INP INN OUT PB VDD VSS (OUT high while INP < INN) |
| oneshot | FIRE SH FB REF INT INTB SPK VREF PB NB VDD VSS |
| threshold | VREF VTHR T0 T1 T2 T3 T4 VSS (T4 is the MSB; a high bit shorts its segment) |
| spikebuf | A Y PB VDD VSS |
| bias | IBIAS PB NB NS VDD VSS |
| soma | IN VREF IBIAS T0 T1 T2 T3 T4 SPIKE VDD VSS (the top; included by the decks) |

The oneshot has a VREF port beyond the plan's list, meant for a trip referred to VREF; this cut
leaves it unconnected inside and refers its timers to the bias (cells/oneshot.spice says why).

The OTA's wells: each input-pair stack device's well (BN1A, BN2A, BP1A, BP2A) is fed a
bias-derived current of about 1 nA from the far rail and settles forward-biased against its source
rail; the load pair's pfets sit in VDD and its nfets in the substrate (cells/ota.spice says why).
Every cinv device is drawn as two fingers of W/2 (nf=2), the pfet fingers 32 um wide, in the same
model bin as one 64 um finger (cells/cinv.spice gives the drawn diffusions). The improved
composite with pseudo-resistor wells was built and taken out (runs/ota.md).

## Reset sequence (oneshot outputs)

| step | SH | FB | REF | INT |
|---|---|---|---|---|
| integrate | 0 | 0 | 0 | 1 |
| phi1, about 0.15 us | 1 | 1 | 1 | 1, falls 1..10 ns before SH |
| phi2, about 0.33 us | 0 | 1 | 1 | 0 |
| end | FB falls first, REF second, INT rises last (after REF's boosted gate is below 0.35 V) | | | |

REF rises with SH: in phi1, S_sh, S_fb, S_int and S_ref are all closed, so IN, CO and OUT are
written to VREF through switches instead of being slewed there by the OTA's few tens of nA
(docs/design-notes.md, "the reset left the ramp start 40..50 mV low"). CO is held by S_ref
throughout. Both timers start at FIRE and charge a MIM from switched PB units to a bias-derived
(PTAT) step above a diode's level, so phi1 + phi2 lie on one ramp and no gate delay of the first
timer's trip falls inside them (cells/oneshot_gen.py writes cells/oneshot.spice).

SPK is a pulse of the oneshot for each spike (driven into spikebuf). The spikebuf has a PB port
beyond the plan's list: SPIKE rises with SPK and is stretched to about 2.5 us (tt) by a
bias-derived timer, since the counter flop (sky130_fd_sc_hd__dfxtp_1, HVT pfets) needs its clock
high for 0.5..0.75 us at 0 C and 0.6 V; SPIKE's rising edge is the spike's time.

## Design notes by block

Rationale moved here from the cells' file headers, where a reviewer needs it. Figures are
schematic figures from the runs named with them.

### ota (cells/ota.spice)

- Load pair: I2 and I3 share SPB (PB source above) and return their nfet halves to VSS: with both
  rails of both pairs starved, the net current into X and OUT would be a constant and the OTA could
  deliver no signal current. The load source's pfet halves add no gm (common mode on a shared
  source), so it only has to hold X up; its nfet halves take what X asks.
- Load pair nfet halves in the substrate (VSS): without forward bias they are weaker, which lifts X
  (the mirror node, and the level OUT balances at) from 0.25 to about 0.3 V at tt (trip offset
  -1.2 -> +0.5 mV).
- Tails: at tt the composites are too weak to leave the tail devices 0.1 V of headroom: they sit
  near the edge of saturation and share the setting of the current with the composites; at ff they
  take over and cap it. 36 units (W=144, 360 nA when saturated) leave the input pair about 150 nA
  at tt with SPA about 0.53 V, for gm(INM) about 3.4 uS; supply about 225 nA at tt against the
  230 nA budget (W=160 gave 230 nA). The sink equals the source so that the pair's net current is
  nil when both hold.
- Well bias: each well is fed a small bias-derived current and settles where its forward junction
  current (into the stack's source-side diffusions) equals that feed, about 0.25..0.35 V of forward
  bias (more when cold, less when hot, which is the direction needed). A well tied to a 0.3 V line
  through a hard resistor drew about 0.2 uA from it at 70 C (ff), which starved the sink and moved
  the trip by 50 mV; a current feed cannot. The p-well feeds (pfet_01v8_lvt on PB, W=0.84 L=4,
  0.105 of a PB unit, about 1 nA) settle a 0.5 pF well in about 0.2 ms; the four fed wells cost
  4 nA in all.
- Edge dummies: a dummy column at each end of each pair's array (layout/integrator.py), with the
  real columns' wells and taps and one finger at each device's place: the cinv fingers' W and L,
  so that the outer columns (I1a, I1b, I2a, I2b) see the same neighbours as the inner ones. Every
  terminal sits on the dummy's well (BP2A, BP1A, BN1A, BN2A; the load pair's VDD n-well and the
  substrate): off, with no junction biased and no current, so the dummies leave the wells' feed
  balance as it is. Row int_dummies (signoff/integrator.toml) holds the drawn core's dummies to
  these, since LVS sets dummies aside.
- Well diodes: the junction lies between the p-well and the deep n-well (at VDD). The kit's level-3
  diode models give ngspice 45 no operating point when neither terminal is ground (a p-well held
  0.3 V below VDD drifts above VDD or never converges), so each junction is returned to VSS
  instead: VDD and VSS are the same AC ground, and at tt the reverse bias is the same 0.3 V.

### cinv (cells/cinv.spice)

- Self-cascode stacks: the drain-side device is twice as strong as the source-side one, so the
  source-side device takes about Ut ln 3 of Vds and the drain-side device screens the output from it
  (higher output resistance with short channels).
- pfets, L=0.15: pfet_01v8 at |Vgs| 0.3 V conducts only at minimum L (L=0.18 already lost half the
  current and collapsed X in the OTA at tt). W=64: with SP about 0.53 V at tt (tail near its edge)
  the composite carries about 30 nA per cinv; the pfet is the cheap side (0.15 um long).
- Fingers: every device is two fingers of W/2 (nf=2); pfet fingers of 32 um sit in the kit's widest
  pfet_01v8 bin (W >= 7 um), as one finger of 64 would. Diffusions (0.29 um strips between gates,
  each strip's area and perimeter as for one finger): a device of nf=2 has its drain in the one
  strip between its gates, ad = 0.29*W/2, pd = 2*(W/2 + 0.29), and its source in the two outer
  strips, as = 0.29*W, ps = 4*(W/2 + 0.29). MP1a and MP1b are one diffusion of four gates
  (PM Y PM Y PM): each takes its Y strip and one and a half PM strips (the middle one is shared).
- nfets, L=0.35: nfet_01v8 current per um of W is nearly flat in L from 0.35 to 2 (reverse
  short-channel effect), so the shortest L outside the halo's steep region gives the most current
  per gate area: in the OTA at tt, L=0.35 gave gm 3.5 uS, L=0.5 3.4 uS, L=0.25 2.9 uS, and L=0.35
  cuts the gate load on X and INM (the OTA's mirror pole and input capacitance) by 30 % against
  0.5. W=80: about 30 nA per cinv at tt with 0.29 V of gate drive and about 0.3 V of well bias.

### integrator (cells/integrator.spice)

- T-switches: the LVT pfet on the boosted gate is on at gate 0 and off at 2*VDD; it turns on only
  after the nfets are off and off before they turn on.
- Switch devices: at the slow corner (ss, 0 C) with the gate at the booster's 0.99 V and the source
  at VREF, an nfet_01v8 W=10 L=0.35 is near threshold (about 11.6 kOhm a device); an LVT one
  carries about 7x the current (1.6 kOhm at 1.0 V) and moves far less with the gate level. Off
  (gate VSS, source at VREF or CO) its leakage with 3 mV across is the same junction floor as the
  nfet_01v8's (1.4 pA at fast, W=10). Single-device figures, schematic. L=0.35 for both: the LVT
  nfet is stronger at L=0.35 than at 0.15 at ss 0 C, and the nfet_01v8's resistance per um is the
  same at L=0.35, 0.5 and 1 um there and twice as high at L=0.15..0.25.
- Cf: the integrating capacitance is the MIM plus the OTA's own IN-OUT capacitance (the Miller
  overlap of the I4 inverters' drain-side devices: four 250 fF units gave 1.10..1.13 pF from the
  ramp slopes at 1 and 10 nA, tt). The ramp ends at the OTA's trip at low OUT (about 9 mV above
  VREF), and the dead time (about 1.75 us) pulls the 10 nA rate about 8 % below the 100 pA one;
  0.74 pF of MIM puts the untrimmed rates at 100 pA and 10 nA about equally above and below
  5.00 kHz/nA at the default code (0.82 pF gave -4.6 % at 100 pA and -11.5 % at 10 nA).
  9.62 x 9.62 um: 2 fF/um2 x 9.62^2 = 185 fF each. Top plate (c0, the low-parasitic plate) on IN,
  the charge node; the bottom plate's substrate load falls on CO, a driven node.
- S_sh: R_sh <= 8 kOhm at slow (phi1 spans five time constants). W=10 L=0.35 LVT: 3.8 kOhm the
  pair at the booster's 0.99 V (slow), against 23.2 kOhm as nfet_01v8 of the same size
  (integrator bench, schematic, runs/switches.md). Its opening charge lands while S_fb holds IN.
  Its T shunt holds MSH at VREF against nA-level leakage while open.
- S_fb: IN-side device at the least W, L=0.35 (W=1 gave -1.56 fC at tt and moved 0.8 fC over
  0.55..0.65 V; the charge scales with W): its channel is about 1.2 fF x overdrive, half of it to
  IN; the OUT-side device W=4 keeps the series resistance near the IN-side device's alone.
- S_ref: two W=8 L=0.35 LVT in series: 4.4 kOhm at the booster's 0.99 V (slow; 25.5 kOhm as
  nfet_01v8). No shunt: its far end is VREF and what it leaks lands on CO, which the loop drives
  while integrating.
- S_int: at slow (0.55 V, ss, 0 C) both halves are weak in the middle of the range, and with bodies
  at the rails each also carries up to 0.25 V of reverse body bias: W=8/16 gave 14 MOhm at CO
  0.25 V. So both sit in wells tied to CO (the nfet in an isolated p-well over deep n-well, the
  pfet in an n-well of its own): zero body bias, about 5x the current; W=24 (nfet) and W=48 (pfet)
  at L=0.35 (the LVT pfet's shortest L; the LVT nfet is stronger at L=0.35 than at 0.15 at ss 0 C)
  then give about 0.8 MOhm at the worst point. Its charge lands on CO and OUT, which the loop
  rewrites. Its p-well diode is returned to VSS for the same reason as the OTA's (the kit's
  level-3 diodes give no operating point with neither terminal at ground; same AC ground).

### spikebuf (cells/spikebuf.spice)

- The kit's flop has HVT pfets; at 0.6 V and 0 C (tt) it needs its clock high for 0.5..0.75 us to
  toggle, longer than SPK (about 0.45 us), so Y is stretched. The timer (one PB unit into about
  65 fF) gives 2.55 us at tt (spikebuf bench); it runs only while Y is high and is held empty
  while Y is low. Its capacitor was planned as C*Vtrip/10 nA = 2 us.
- Every node is driven by a static gate, so no node is held by a weak device (the leakage trap of
  the one-shot's A node).
- LVT nfets at L=0.35 (about 360 nA/um at the slow corner, against about 60 nA/um at L=0.15);
  pfets at L=0.5 (idle leakage about 0.1 nA/um at tt against 1.4 nA/um at L=0.35).
- Detector: DN falls as TC reaches the nfet's Vgs at 10 nA, a bias-derived level.

### threshold (cells/threshold.spice)

- One instance per leg or segment: each res_xhigh_po is a behavioural subcircuit, and an instance
  per strip doubled every soma transient's run time (design review, L7).
- Lengths: the kit's model is R = rs*(l - 0.0592)/w_e + 2*R_head, with w_e = 0.2712 um for
  w = 0.35 and R_head = 112 Ohm at each end (0.04 % of a strip). For k units,
  l = 0.0592 + 35.9408*k + 0.0304*(k - 1): the last term (2*R_head over rs/w_e, in um) puts the
  k - 1 heads that one instance lacks against k strips into its body, so R(k) = k*R(36 um) at tt.
  At the resistor corners rs moves +-15 % and R_head +-12.5 %: every R(k)/k moves by the same 2e-5
  (computed from the model), so the ratios, and VTHR, hold to 1e-5 at every resistor corner.
- Current from VREF: 29 nA at code 31 with the low resistor corner (-15 %) is within the 30 nA
  budget. The kit's res_xhigh_po carries no temperature coefficient in ngspice; only the ratio
  matters here.
- Order of the lower leg keeps each switch's source low: the highest, T4's, sits at most 15 u of
  string above VSS (73 mV), so every gate sees at least VDD - 73 mV of drive.
- Switches: L = 2 is the best on/off ratio of L = 0.8..8 (at L = 0.8 the off current at ff 70 C
  is 1.9x higher for 8 % less on-resistance); each is four fingers of W = 7. On-resistance at
  ss 0 C, VDD 0.55 V: 3.7 kOhm with the source at VSS, 13 kOhm at 65 mV (T4's worst). Off: about
  4 pA/um at ff 70 C, a conductance of about 4 nS across the segment, which matters only for the
  16 u segment. Both move VTHR with supply and temperature; sized so that each stays at a quarter
  of its drift share or less (simulated over all codes: 0.08 % of gain over 0.55..0.65 V at ss 0 C
  against 0.33 %; 0.13 % over 0..70 C at ff against 1 %).
- Hold capacitor: with the string's 3.4 MOhm Thevenin resistance a 1 fC kick moves VTHR 1 mV and
  is gone (tau 3.4 us) long before the next crossing. Bottom plate is met3 (c1).

### booster (cells/booster.spice)

- Edges: at the slow corner (ss, 0 C, 0.55 V) an LVT nfet at L=0.15 carries only about 60 nA/um at
  Vgs = VDD, at L=0.35 about 360 nA/um (its threshold falls with L there), against about 1 uA/um
  for the LVT pfet; so the nfets are L=0.35 and the turn-off edge is helped by a pfet (MPD, gate
  IN), which pulls B from VDD to about |Vtp| at once: T and G drop by that much, which opens the
  switch. INB = NOR(IN, B) rises only once B is low, so T is never drained through MNP.
- Junctions: MPS and MPC sit in one n-well tied to T, the highest node of the cell (T >= VDD in
  operation), so no p+/n-well junction is forward-biased above VDD; MNP's drain (n+ in the
  p-substrate at VSS) is reverse-biased by up to 2*VDD. Largest device voltage 2*VDD = 1.3 V < 1.8 V.
- Leakage: the pfets that are off while idle or while boosted are long (MPS, MPC L=1; MP6, MPD
  L=0.5): an LVT pfet at L=0.35 leaks about 1.4 nA/um at tt. MPD's L=0.5 limits its leakage while
  IN is high; MPC's L=1 keeps the leakage back to VDD while boosted near 1 nA at fast; MPS's L=1
  cuts the idle leakage T -> G -> MNP.
- MPS W=1 L=1: at |Vgs| = 2*VDD it still carries microamps, so G follows T.
- MPC W=0.5 L=1: only refills G's share of charge (about 70 mV on T) within about 1 us at slow,
  between spikes; a small gate on G, which loads the boost.
- MNP W=1 L=0.5: L=0.5 against drain-induced leakage with its drain at 2*VDD while IN is high, and
  the strongest LVT nfet length at slow; takes 20 fF from VDD to VSS in about 50 ns at slow. The
  switch is already open when it starts.
- CB, 13 x 13 um MIM, about 350 fF: G's load (10 fF gate, 3 fF wire, about 8 fF of MPC gate and
  MNP/MPS drains) and T's parasitics (about 15 fF) take 10 % of it, so G >= 1.8*VDD at cap low
  (-11 %). T is on the top plate (c0, low parasitic).
- Turn-off edge: MP0 (W=1 L=0.35), MPD (W=6) and MN6 (W=4 L=0.35) make the fast edge. S_sh's
  booster is boostsh, with a bias-limited turn-off of its own; the booster's size parameters, whose
  only other values were S_sh's slow turn-off, went with it.

### boostsh (cells/boostsh.spice)

- Why a sink: the sink mirrors the bias block's NS line (10 nA from IBIAS), so G's slope through
  S_sh's cut-off is set by the bias and the load, not by VDD or the corner. The booster's MPD and
  long MN6 follow both: S_sh's cut-off came 4x later at ss, 0 C, 0.55 V than at tt, after FB's
  fall (runs/supply_slow.md). In the soma, B falls at the mirrored 200 nA, so S_sh's cut-off and
  the charge it leaves on IN follow neither VDD nor the corner, and S_sh is open well before FB
  falls at every corner (runs/supply_slow.md, attempt 2).
- Slope: MSK sinks about 200 nA into about 65 fF seen at B (G's load in series with CB), about
  3 mV/ns at B and 2.7 mV/ns at G; G is at 0.75 V (S_sh's cut-off) 33..95 ns and at 0.1 V
  37..224 ns after IN falls over tt, ss 0 C and ff 70 C at 0.55..0.65 V, against phi2 of 0.3 us
  (booster alone with S_sh's gates, schematic; runs/supply_slow.md). A faster sink (300 nA) moved
  the trimmed gain over supply at tt from 0.84 to 1.08 %.
- INB's series pfets are W=2, twice the booster's, because this rise ends G's fall (30 ns less at
  ss 0 C 0.55 V). MN6 W=2 carries about 0.7 uA at slow, so the sink, not MN6, sets B's fall.

### comparator (cells/comparator.spice)

- Clamp: XMC (drain S, gate H, source X) keeps X from falling far below G while INP is above INN,
  so at the crossing X starts near its trip instead of slewing up from VSS (the slewing was most
  of the delay). XMR is its twin on G (drain H, gate H, source G): at X = G the two carry the same
  current, so the clamp adds no offset. H is fed by one PB unit and sits near VDD (that unit is
  then starved, so the clamp's level is not bias-defined: it holds X about 0.1 V below G at tt).
- Stage 2: XM5 (gate X) against XP5, whose gate P5 comes from a replica: XR5 (a copy of XM5 with its
  gate on G) into the pfet diode XP5D. XM5 and XP5 carry the same current exactly when X = G, so
  stage 2 trips at stage 1's balance at every corner, not at a threshold of its own.
- Headroom: inputs 0.05..0.15 V on a 0.55 V rail; the pair's n-well is tied to PB (VDD less one
  unit's |Vgs|), which forward-biases it at slow and tracks the pfet threshold.
- nfets in the substrate (body VSS): with their p-well tied to G (the earlier dynamic-threshold
  mirror), the well's source junctions, forward-biased by G (0.3 V), drew from G alone and moved
  the offset by +1.9 mV (tt) and +2.8 mV (slow) from 0 to 70 C.
- Fingers: a device drawn with nf=2 falls in another model bin (finger width); XN1 with nf=2
  against XN2 with nf=1 gave a systematic offset of about +11 mV at tt.
- Budget: tail 70 nA, clamp 1 unit (partly), replica a few nA: about 75 nA at tt while INP is above
  INN.

### soma (cells/soma.spice)

- The integrator core is the one drawn block: the sign-off decks simulate its extracted netlist
  (capacitance only) in place of cells/integrator.spice unless run with --schematic; every other
  block is simulated from its schematic with its estimated wire loads (Cw_*).

### oneshot (cells/oneshot_gen.py, which writes cells/oneshot.spice)

- Timing: a duration is C*dV/I with I the bias current, C a MIM and dV a PTAT step, so VDD does
  not enter, and the step's rise with temperature offsets the MIM's corner. Every output is one
  gate from the event that ends its phase, since each gate delay at the slow corner (10..30 ns)
  moves about 2x over 0.55..0.65 V. SH falls after INT (a larger load). Power-up: a state with AN
  low runs the timers to the clear, so an operating point lands in the integrate state.
- Memory node AN: the set (two nfets W=8 L=0.35, about 1 uA at the slow corner) works against
  about 150 fF on AN (the timers' switch gates). MPH, one PB unit, is the DC path that holds AN
  high while idle (10 nA only while AN is low). The low keeper's four NB units (about 40 nA) beat
  MPH's 10 nA.
- Start level: MR, a diode of W=8 L=2 fed by four PB units in series (about 2.4 nA, as one source
  of L=8: the timers' idle current). T2 shares T1's diode: a second diode and its 2.4 nA feed would
  only pay for a copy.
- Zeroing switch: a transmission gate; the nfet alone, with its gate 0.2 V above the node at the
  slow corner, left the node 0.1 V high 15 us after a sequence. The two gates' opposite steps at
  the start cancel on the timing node.
- Source switch: a quarter of the present W dropped 3..4.6 mV at 0.55 V against 0.8..1.4 mV at
  0.65 V (ss, 0 C), each mV about 3 % of the sources' current: most of phi1 + phi2's supply move.
  Idle leakage at tt about 0.022 nA per um of W (about 1.4 nA for T1's W=64, 0.5 nA for T2's
  W=24). The node behind it is held at VSS while idle, so the sources are off and no leakage
  reaches the timing node.
- T2's sources, W=8 L=4 on PB (about 6.6 nA): at L=4 the current moves 1.7 %/0.1 V of VDD against
  3.1 % for a PB unit (tt, drain at 0.3 V); a series pair did as well, but its middle node,
  floating while idle, made a sequence 8 % shorter when it followed another within 15 us.
- Detector MD (W=2 L=2, MR's length): at the start it carries MR's current density; it trips when
  it carries the PB unit of its load, about 17x that density, i.e. when the node has risen
  n*Ut*ln(17) above the start. The step is PTAT: over the corners it moves against the MIM's
  capacitance (high at the cold slow corner, low at the hot fast one), so C*dV/I changes little;
  VDD enters neither the start nor the trip. L=2 for a small drain-induced shift (its drain sits
  at VDD). MD's source is at VSS: it draws W_MD/W_MR of MR's current while idle (0.6 nA), since a
  source switch left a state on its source that shortened a sequence that followed another within
  15 us by 8 %. T2's second detector (W=1.5) trips n*Ut*ln(2/1.5) later on the same ramp.
- Detector second stage: the load is cut once the detector trips, so DN snaps low; a pfet
  (W=2 L=0.5) against a NB-derived sink trips as DN falls one pfet Vsg below VDD, a swing that does
  not scale with VDD, so the latency after the trip does not either. The sink (W=8 L=0.5 on NB,
  about 80 nA) is twice the pfet's leakage at ff 70 C; the pfet (0.8 uA at the slow corner) lifts
  the output in a few ns.
- Delay chain (REF's fall to the clear): gate delays that scale over corners and VDD about as the
  boosters' own turn-off does (INT must rise after GREF has fallen: about 16 ns after REF at tt,
  7 at fast, 90 at the slow corner).
- Outputs: SH's series pfets W=4 L=0.5 (about 0.8 uA at the slow corner) charge a booster input
  (about 45 fF) in about 15 ns; its nfet on T1_E (W=2) is weaker than INT's pull-down, so S_int
  opens before S_sh. INT's series nfets are W=12 against SH's single W=2, since INT drives S_int's
  nfet gates (W=24, about 80 fF) and INTB's inverter; INT rises with CLRN's fall, without waiting
  for AN's large swing.
