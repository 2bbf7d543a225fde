# Design notes: failures met on the way, with cause and fix

Each entry names the block, what failed, why, and what changed. Figures are from schematic
simulations (ngspice 45, SKY130 kit models) at the corner named.

## threshold: false operating point of kilovolts
At ss 0 C, 0.55 V, code 24, the divider's operating point gave VTHR = 3042 V. Cause: the kit's
res_xhigh_po model turns negative above about 250 V across one strip (its voltage-coefficient
term), and plain Newton iteration can settle on that solution; a standalone operating point at the
same condition was fine, so it depends on where Newton starts. Fix: every deck that holds the
divider sets `.options noopiter` (gmin stepping first), and the threshold bench and the trim's DC
run fail unless VTHR lies between 0 and VREF at every code.

## threshold bench: every code read the code-0 value
Each `op` in an ngspice control loop makes a new plot, and the loop's vectors were lost with it, so
every code printed the first result. Fix: the tables live in the `const` plot and each result is
copied out of its own plot.

## trim search: a reachable target reported as out of range
With a synthetic raw gain error of -24 % and a dead-time gain law, the search raised "cannot
bracket" although code 0 was 0.43 % from the target. Cause: at an end of the code range there is
no neighbour beyond to prove it the best. Fix: an end code counts as the trim when the target lies
within half a step (its step to the measured neighbour) of it; otherwise the search raises, with
the best code found attached.

## soma: no operating point with a constant synapse current
The rate deck found no operating point: Newton put IN at 44 V, every homotopy failed, and the
transient operating point that ngspice falls back to left the divider's string at hundreds of
volts (the false solution of the threshold note above) and VREF at 1.78 V. Cause: the soma is a
relaxation oscillator; with a constant current into IN and the one-shot idle, IN has no DC path,
so no DC solution exists. Fix: the bench fixture holds IN at the reference for the operating point
(`.ic v(in)={vref*ramp0}`), the state each ramp starts from, and releases it at t = 0.

## integrator: the reset left the ramp start 40..50 mV low
In the whole soma at tt, 1 nA (schematic, rate deck), the second interval was 173 us against 234 us
for the first, and the loop then fired every 0.7 us. Cause: the plan's phi1 shorts Cf with S_sh
while S_int ties OUT to CO, so IN, CO and OUT meet halfway (IN at 0.3 V, CO near 0.1 V) and only
the OTA, with tens of nA, can bring them back to VREF; phi1 (0.16 us) and phi2 (0.41 us) are far too
short, so IN ended phi2 36 mV high and CO 13 mV low, and the OTA's wells took a 40 mV kick. The
integrator block bench had not shown it: its resets start from CO near VREF. Fix: S_ref closes at
the start of phi1 (oneshot: REF = A AND NOT D4), so IN, CO and OUT are written to VREF through
switches within tens of ns and phi2 only has to settle the OTA's own trip (a few mV). The oneshot
bench now measures phi2 from SH's fall to REF's fall.

## integrator: the integrating capacitance was 1.11 pF, not 1 pF
With four 250 fF MIM units the ramp slopes at 1 nA and 10 nA gave 1.10 and 1.13 pF (tt, rate
deck): the OTA's IN-OUT capacitance (the Miller overlap of the I4 inverters' drain-side devices,
W = 208 um a cinv) adds about 0.11 pF to Cf. Fix: the MIM is sized for the rates, not for 1 pF:
0.82 pF gave -4.6 % at 100 pA and -11.5 % at 10 nA (untrimmed, default code); 0.74 pF (four
9.62 um units) centres 100 pA and 10 nA on 5.00 kHz/nA.

## simulation: the divider's string ran away to kilovolts in transients
Runs of the whole soma ended in "timestep too small" or in a ramp that never ends, with the
string's nodes at +-10 kV in alternating signs. Found by writing every node (ASCII raw file) up to
the failing step: in one step (1 us cut eight times to 3.9 ns at a reset) only the string's nodes
left their values; the rest of the circuit was normal. Cause: a Newton iteration that fails at a
reset edge leaves its last iterate as the start of the next try; the kit's res_xhigh_po body is a
behavioural resistor that turns negative above a few hundred volts, so a string thrown far out in
a failed iteration converges there (ngspice's tolerance scales with the node voltage), and the
comparator then fires on a VTHR of kilovolts. The string alone, driven by VREF steps of several
volts in 10 ns, never left its solution. What was tried at tt (runs of 100 pA, 1 nA, 10 nA):
method=gear (resets not resolved, interval 1620 us for 2095), gear with maxord=1, KLU, pivrel,
rshunt and gshunt, itl4 = 50..100: each still failed in one of the runs. What held: the default
trapezoidal method with trtol = 1 (the timestep follows the truncation error seven times more
closely than ngspice's default) and a maximum step of 0.2 us (0.02 us at 10 nA).

## stability bench: the loop gain never crossed 0 dB
The first run at tt (schematic) found no crossing in the integrating loop: -v(in)/v(inm) with a
voltage source at the OTA's gate levelled off near +1.4 dB up to 100 MHz. Cause: the OTA's own
gate-drain (Miller) capacitance carries the injected voltage from INM straight to OUT and through
Cf back to IN, so a voltage injection alone does not measure the loop here. Fix: Middlebrook's
double injection (a voltage and a current injection at the same point); with it the loop gain
rolls off to -17 dB and the phase margins are 83, 96 and 156 degrees (phi2; integrating with OUT
near 0.3 and 0.06 V).

## trim bench: the MIM override changed nothing
The trim at tt with MIM at 0.85 and 1.15 of nominal searched the same codes and measured the same
rates to five digits as the nominal run. Cause: the override was a plain `.param sw_cap_mim_ca=...`
after the kit's files, and ngspice keeps a .param written with a GAUSS term (the kit's form) over a
later plain one, whatever the order; a three-line deck printing the parameter confirmed it. Fix:
benches/somarun.py writes the override in the kit's own form, `{value} + 0*GAUSS(...)`, which
does take the last definition (checked the same way).

## one-shot: ran free at the fast corner
The neuron deck at fast (ff, 70 C, 0.65 V) spiked every 3 to 4 us at 1 nA with FIRE low and CO
flat near VREF, and so took hours. The oneshot block bench at fast showed it alone: after each
sequence, node A rose again from VSS to AN's trip in about 3.5 us. Cause: the set path (two series
LVT pfets, W=1 L=1 and W=1 L=0.5) leaks several nA at ff and 70 C, more than the 5 nA NB sink that
alone held A low in the idle state; the block bench measured only the first sequence after FIRE and
its 725 nA supply current at fast was taken for leakage. Fix: a low keeper on A, an nfet gated by AN
in series with four NB units (about 40 nA, bias-limited at every corner), and a new figure,
`os_pulses` (SH's high time over 200 us in units of phi1), held to one sequence per FIRE by the row
os_single. A first keeper without the bias limit (nfet W=0.42 L=4 gated by AN) held A at 0.15 V
against FIRE at slow: the set lost. Block bench after the fix (schematic, /tmp runs of
`signoff sim signoff/soma.toml oneshot`): os_pulses 1.008 tt, 0.997 slow, 1.003 fast.

## counter-flop check: spikes at the ends of a run
Two benches failed on the check that the counter flop toggles once per spike, with the soma
working. The trim at tt, mismatch sample 6: a spike rose 0.22 us before the run stopped, and the
flop (0.2 us behind SPIKE) had not toggled yet. The start-up bench at fast: the soma spiked at
6.3 us, during the 10 us supply ramp, and the flop, not yet powered up, toggled twice. Fix
(measure/bench.py, with tests): spikes less than 2 us before the end of a run, and, in the start-up
bench, spikes during the ramp, are neither judged nor used; the interval of the last judged spike
still ends at the next spike, so a dropped spike's toggle is not counted against it (a first cut
counted it and failed the trim at fast: two toggles after the spike at 140 us).

## spike buffer: the counter flop missed every spike at 0 C
The tempco bench at tt stopped at its 0 C run: the counter flop never toggled. SPIKE was SPK
buffered, high for about 0.45 us; the kit's sky130_fd_sc_hd__dfxtp_1 has HVT pfets, and at 0.6 V
and 0 C its slave latch needs the clock high for 0.5..0.75 us (spikebuf deck at tt and 0 C: toggles
with a 0.75 us pulse; the soma deck: never with 0.45 us). Fix: spikebuf stretches SPIKE with a
static latch and a bias-derived timer (one PB unit into a 5.3 x 5.3 um MIM), about 2.5 us; row
sb_width holds it within 1..5 us. Spikebuf bench (schematic): width 2.55 us tt, 3.76 slow, 1.65
fast, 2.80 at tt and 0 C, where the flop now toggles. At the slow corner (ss, 0 C, 0.55 V) the flop
needs its clock high for about 40 us (spikebuf deck with a 40 us pulse), longer than the period at
10 nA; no stretch can serve there, and the slow corner's neuron rows stay open (signoff/pending).

## OTA: a wide pfet finger carried a fifth of the current per um
The first cut of the new composite (pfet_01v8, L=0.15, source-side W=384 in one finger, drain-side
W=128) carried 15 nA at the slow corner (ss, 0 C, 0.55 V, 0.25 V of drive, source-side well 0.3 V
forward), where the single-device table promised about 120 nA. Cause: the kit bins the pfet by
finger width, and a wide finger carries much less per um than a narrow one: 0.325 nA/um at W=1,
0.087 at W=5, 0.061 at W=64 in one finger, 0.378 at W=64 in 64 fingers (scratch runs at the slow
corner, Vds 0.15 V). Fix: every pfet of the composite is drawn in 1 um fingers (nf = W); the same
current costs a fifth of the gate and drain capacitance. The nfet shows no such effect (0.39..0.58
nA/um from W=0.42 to 64 at L=0.35).

## OTA: source-side wells on the far rail took the tail's headroom at fast
With every well fed towards the far rail, the pfets at ff and 70 C were so strong that the tail
node SPA fell to 0.32..0.36 V, a few mV above the input: the input pair's pfet stack had no
headroom, the gain fell below 0 dB over the output range and the trip moved 23..64 mV (ota
characterisation at fast, schematic). Cause: the pfet's current per um moves about 100x from the
slow to the fast corner at the drive the 0.3 V input leaves, the nfet's about 25x. Fix: the
source-side wells, which set the composite's current, sit on the bias lines (nfet p-wells on NB,
pfet n-wells on PB): their forward bias follows the bias devices' thresholds, about 0.3 V at tt,
more at slow and none (pfets: reverse) at fast. Trip at fast: -5.9 mV.

## OTA: pseudo-resistors from the bias lines to the source-side wells starved the pair
Long LVT MOS diodes (W=0.42 L=4) between NB/PB and the source-side wells left those wells 0.17 V
short of the bias lines (BN2 at 0.135 V against NB at 0.30 V, tt): the diodes need that much
gate-source voltage to pass the wells' own junction and diode currents. gm at tt fell from 3.7 to
2.8 uS. Fix: the source-side wells are tied to the bias lines directly; only the drain-side wells
are fed by pseudo-resistors from the far rail.

## integrator bench: IN floating at the operating point left the wells wrong
The first T0_loop run put IN 5 mV below VREF in phi2 at tt. Cause: with every boosted switch open at
t = 0, IN has no DC path, so the operating point floated it to about 0.05 V and the OTA's output
to the rail; the pseudo-resistor wells, which need milliseconds to move, kept the levels of that
state for the whole 12 us run. Fix: the bench holds every IN at VREF for the operating point
(.ic), as the soma's fixture does.

## comparator: two choices between delay and offset
The comparator from the first landing fired 0.38 us after the crossing at tt (two-slope bench),
but its offset moved 4.4 mV over 0..70 C and 2.9 mV over supply, and its 3-sigma offset was 13.8 mV.
The new comparator (clamp on X, a replica-referenced second stage, nfets on VSS) holds its offset
within 0.5 mV over temperature and supply at tt and slow and has a 3-sigma offset of 8.6 mV, but
fires 0.62 us after the crossing. Through the 0.5 %/mV of gain that an offset move costs, the old
one spends most of the supply row (1 %) by itself; the new one adds about 0.3 us to the dead time
(deadtime bench at tt: T0 1.30 us with the old comparator, about 1.60 us with the new one, read
from the spike times since the bench's 10 nA run was too short for three periods with Cf = 1 pF).
The new one is kept: its offset serves the tempco and supply rows, which the dead time does not
reach at slow either way. The delay attempts are in runs/cmp_delay.md.

## comparator: a two-finger mirror device in another model bin
The first landing's mirror had its output device XN1 in two fingers against one on its diode XN2.
The kit bins the model by finger width, so the pair was not matched: about +11..15 mV of static
offset at tt (DC sweep of the comparator alone; +11 mV on a 0.5 mV/us ramp). The old bench read
+0.54 mV because it took delay and offset on two instances. Fix: every matched device is one
finger, the same W and L as its partner; one comparator sees both ramps in the bench.

## comparator: the second stage tripped at a threshold of its own
With the mirror fixed, the delay was 0.64 us at tt and Y fell 0.3 us after X reached balance:
the common-source second stage tripped at its own threshold, not at stage 1's balance. Fix: the
second stage's load is a replica (a copy of XM5 with its gate on G into a pfet diode), so it trips
exactly where stage 1 balances, at every corner.

## comparator: a p-well tied to G leaked at 70 C
The mirror nfets' p-well tied to G (0.3 V) forward-biased their source junctions, which drew from
G alone: the offset moved +1.9 mV (tt) and +2.8 mV (slow) from 0 to 70 C. Fix: nfet bodies at VSS
(no isolated p-well, so no pw2dn diode either); it cost 0.17 us of delay at tt (0.447 -> 0.615 us).

## one-shot: idle current, a timer running free, floating nodes
Reworking the timers met four failures (scratch runs of the one-shot alone): output gates with
pfets at L=0.35 leaked 37 nA at tt (logic pfets now L=0.5, 0.17 against 1.4 nA/um); the timers'
source switch leaked about 1 uA into the timing node at ff and 70 C and the timer ran free (its
source node is now held at VSS while idle); phi1 + phi2 moved 43 % over supply at slow with a
75 fF second-stage node and weak gates, and the second of two FIREs 15 us apart was 8 % shorter
than the first (floating nodes in the detector's source switch and series sources). Fixes: T2 is
started by FIRE together with T1, so no gate delay of T1's trip lies inside phi1 + phi2 (tt move
from 6..8 % to 1.5 %); detector sources at VSS; single long sources; a transmission gate zeroes T2.
INT rose before REF's booster had opened S_ref with a 3-stage chain at tt and fast: 5 inverters at
L=1 now delay it (row os_int_last).

## threshold: one instance per leg and segment
Each res_xhigh_po instance is a behavioural subcircuit, and the 80-strip string doubled every
soma transient (a 1 nA rate run took 75.1 s, against 34.8 s with one instance per leg and segment,
5171.7 against 5171.5 Hz, the old one-shot, tt). The kit's model is R = rs*(l - 0.0592)/0.2712 +
2*112 Ohm; each long instance takes l = 0.0592 + 35.9408*k + 0.0304*(k - 1) um, which puts the
heads that one long strip lacks into its body, so R(k) = k*R(36 um) and the ratios hold at every
resistor corner (threshold bench: every code within 4 uV of the 80-strip string at tt, slow, fast).

## bench: no neuron row was measured at slow
Every neuron-type row at ss, 0 C, 0.55 V stopped at the counter flop's toggle check: the kit's
flop needs about 40 us of clock high there and the period at 10 nA is 20 us. Fix: rates come
from SPIKE's rising edges alone; the flop's misses are their own figure (counter_misses), held by
row counter at tt and fast only. The neuron bench at slow on the first landing's circuit then gave
12.95 % with 18 of 18 spikes missed by the flop.

## runner: an ngspice note inside a printed figure
The first run of the parallel trim failed with "garbled line 'vthr_26 Note: Starting dynamic gmin
stepping'": the runner wrote ngspice's stdout and stderr to one file, and an unbuffered stderr note
landed inside a buffered echo line. The garbled-line check caught it. Fix: stdout and stderr go to
separate files and are joined afterwards (unit test in tests/test_runner.py).

## integrator: the ramp starts above VREF, by an amount that grows with I
Waveforms of the whole soma at tt (10 nA and 1 nA; IN, OUT, CO, FIRE and the phases) show where the
dead time beyond the comparator and the one-shot comes from. S_sh's opening at the end of phi1
drops IN by about 6.5 mV (its IN-side device's channel charge, about 12 fC on 1.8 pF); phi2 settles
it with tau2 = 0.45..0.5 us (an OTA step in unity feedback settles as one pole: 63 % in 0.47 us), so
0.33 us of phi2 leaves about half of it, plus half of the I/gm that IN must reach. After S_int
closes, the loop raises IN to its integrating level by pushing CO up through Cf: the ramp starts
4 mV (1 nA) to 8 mV (10 nA) above VREF. The integrator bench's T0_loop figure, 0.49 us at tt and
0.91 us at slow, is that difference as time. Opening S_ref after S_int closes (instead of before)
halved the CO kick but left the ramp where it was (integrator bench, 1 and 10 nA): the charge lands
on Cf's plates either way. Not fixed: the kick needs a compensating device on IN with an anti-phase
boosted gate, or a faster OTA (runs/ota.md, runs/dead_time.md).

## OTA: the composite OTA lost its gain at the fast corner, and was taken out again
The OTA of improved composite transistors (1 um pfet fingers, drain-side wells fed by MOS-diode
pseudo-resistors from the far rail, source-side wells on NB and PB; runs/ota.md) with 1 pF of MIM
met its speed budget at tt (tau2 0.51 us, T0_loop 0.49 us) but not elsewhere. A whole sign-off run
of it (2026-12-24, schematic, `signoff run signoff/soma.toml`, 25 min) gave: untrimmed error 17.8 %
at tt (row function_tt, 10 %); the trim out of range at slow (best code 0 gives 4.54 kHz/nA) and at
tt with the MIM at 1.15 (4.71 kHz/nA); the fast corner's rates 36 % low at every current; no
unity-gain crossing of the integrating loop at fast with OUT near 0.05 V. Cause, from the whole
soma's waveforms at fast and 1 nA: below OUT = 0.2 V the input pair's nfet halves have no headroom
over the saturated NB sink (SNA 0.04..0.06 V at ff and 70 C), the gain falls under 0 dB, and IN
rises 70 mV over each ramp; that 70 mV times Cf plus IN's own capacitance is about 110 fC a spike
on top of Cf*dV. Four further attempts (tails of 16..24 units, weaker drain-side well feeds, pfet
fingers of 2 um, one wide finger) moved the static input move at fast only between 22 and 75 mV.
With 1 pF of MIM the first landing's OTA gives about -20 % untrimmed at tt, no better. The first
landing's OTA and its 0.74 pF of MIM were therefore restored: with them the rates at fast are 6.1 %
off (neuron bench, fast, this round's one-shot and comparator), and every row that the first
landing met can be met again. Rows ota_*, int_t0loop and the MIM of 1 pF (review finding L3) stay
open in signoff/pending. The drawn core follows the restored schematic.

## bench: the slow corner's operating point
Every soma deck at ss, 0 C, 0.55 V failed its operating point (dynamic and true gmin stepping, then
source stepping), and the divider's res_xhigh_po body overflowed on the way ("out of range for ^"),
which voided function, inl, dead_time, supply and startup there; the transient op that followed
started the bias in its zero state. The fast corner at 70 C and 0.6 V failed the same way (tempco).
Cause: the fixture held IN alone at VREF, which leaves the open-loop OTA at its trip, where OUT can
sit anywhere between the rails. At slow (trip -13 mV) OUT fell to 0.04 V, under VTHR, so the
comparator fired and the one-shot closed S_fb against the held IN: an ill-conditioned state that
no homotopy reached. ngspice's HSPICE compatibility mode (the one signoff sets) took a different
path from the plain mode, where the same deck converged. Fix: the fixture holds OUT and CO at VREF
too, the state each ramp starts from after reset. Scratch runs of the operating point alone
(ngspice, hs a mode) at tt, slow and fast, each at 0, 27 and 70 C and 0.55, 0.6 and 0.65 V: 27 of
27 converged by dynamic gmin stepping with no error, against 21 of 27 before; the slow rate deck
(`signoff sim signoff/soma.toml rate --corner slow`) ran in 23 s instead of 47 s, 4.866 kHz at 1 nA.

## layout: the drawn OTA was not the schematic's OTA, and simulated 6.5x slower
With the integrator listed with its layout in soma.toml, a 1 nA soma transient at tt (`signoff sim
signoff/soma.toml rate --corner tt`) took 168 s against 29 s on the schematic and gave 4834 Hz
against 4964 Hz. Scratch runs of 300 us with the extracted core (capacitances kept, then all
removed) took 41 s and 40 s of CPU against 6.3 s: the time follows the transistor count, not the
wiring. Cause: the core was drawn with the cinv pfets in fingers of 1 um (MP2) and 2 um (MP1) and
the nfets in fingers of 10 um, so the extraction holds 1,247 transistors where the schematic has
about 90; LVS merges parallel fingers and passed. The fingers also sit in other bins of the kit's
pfet_01v8 model (bins by finger width: 7 um and up, 5, 3, ...) than the schematic's 64 um single
fingers, so the drawn OTA carries another current per um at the same bias. Fix: few wide fingers
(pfet fingers of 7 um or more, in the schematic's bin) and the schematic stating the drawn
fingers (nf); see the next note for what was drawn.
Drawn now: every cinv device in two fingers (pfets 32 um, in the schematic's bin; nfets 40 um),
the two devices of a stack side by side in each column, a tap strip along each device (Magic's
latch-up rules, 136 errors with taps only at the well ends), and cells/cinv.spice giving nf=2 with
the drawn drain and source strips. The extraction holds 123 transistors instead of 1,247; the
same 1 nA transient took 35 s extracted against 26 s on the schematic, 4998.7 Hz against 5068.3 Hz
(`signoff sim signoff/soma.toml rate --corner tt`, with and without --schematic). The nf=2
diffusions cut the OTA's C_OUT from 0.58 to 0.43 pF (ota bench, tt) and raised the schematic rate
by 2.1 %. `signoff run signoff/integrator.toml`: SIGNOFF PASS, 18,089 um2.

## bench: `.if` in a deck stops ngspice with this kit
Taking the integrator bench's two T0_loop cores out of the runs that do not read them, with a
`.param` and `.if` around their instances, stopped ngspice at once ("Undefined parameter [rrdl]",
then rcrdlcon, cp1f, cl1f): with `.if` in a deck ngspice evaluates every model card, used or not,
and the kit's typical resistor and capacitor file does not define those parameters. The bench is
left as it was (its x3 and x4 cores run in all three supply runs, read in the first only).

## soma: the slow corner's dead time
Measured at last at slow (`signoff sim signoff/soma.toml deadtime --corner slow`, schematic): T0
4.33 us, f(1 nA) 4866 Hz, f(10 nA) 40.9 kHz. Waveforms at 10 nA through a reset: the ramp ends
with IN at 0.306 V (the OTA's gain at OUT 0.1 V is about 13 dB at slow, so IN follows OUT); the
reset ends with IN, CO and OUT near 0.283 V, 20 mV under the input level of the ramp; for 3 us
after S_int closes, IN climbs back at 10 nA over about 2 pF (Csyn and the OTA's input) while OUT
hardly moves. The loop's gain, not the switches or the one-shot, sets the slow corner's dead time
(the OTA rows in runs/ota.md, review V1).

## comparator: the offset moves at the fast corner
At ff, 70 C, 0.65 V the offset reads -2.32 mV against -0.08 mV at 0 C and -0.42 mV at 0.55 V
(comparator bench, schematic). Causes: the clamp pair's drains sit at different levels (XMR on H,
which follows VDD; XMC on S, 0.07 V above X), about -0.9 mV; and stage 1's gain falls to about 3
at 70 C, so the first inverter's trip, which moves half as much with VDD as the replica level P5,
shows through (about -1.2 mV). Both drains on S with a defined H, and a third stage of replica
devices that trips at P5, met both move rows at every corner; with shorter stage-2 devices to win
the delay back (attempt 3e) the 3-sigma offset rose from 8.58 to 9.63 mV with one of 30 samples
outside the bench's ramp. Not kept: the offset spread is the trim's budget (second review, case
3). Records: runs/cmp_delay.md.

## one-shot: S_int opened after S_sh once its bench carried the real gates
The one-shot bench loaded GSH, GFB, GREF, INT and INTB with 10 fF each; the integrator's switch
gates are about 80 fF (S_int's nfet) and 140 fF (its pfet). With copies of the switches' devices as
the bench's load, INT fell 0.30 ns after SH at tt (row os_int_first, INT before SH: -1.46 ns with
10 fF), so S_int and S_sh were closed together for a moment. Fix: INT's series pull-down nfets W=6
to W=12 and INTB's inverter W=2/2 to W=6/4: INT now falls 1.5 ns (tt), 11.6 ns (slow) and 0.87 ns
(fast) before SH (`signoff sim signoff/soma.toml oneshot --corner tt,slow,fast`, schematic). Cost:
FIRE to INT at slow 0.868 to 0.906 us (row os_fire_int_slow, already missed), 0.533 us at tt.
The timers' source switches (4x wider, T2 on T1's start level; runs/oneshot.md attempt 3) halve
os_move at slow (9.94 to 4.98 %) and raise the one-shot's idle current at ff, 70 C from 484 to
707 nA (leakage of the wider switches; the power row holds at tt).

## integrator: S_sh and S_ref too resistive at slow; S_int's opening charge
S_sh and S_ref read 23.2 and 25.5 kOhm at slow (integrator bench, schematic; budget 8 kOhm): an
nfet_01v8 on a 0.99 V boosted gate at ss, 0 C sits near its threshold (9.8 kOhm for W=10 alone).
Fix: the same sizes as nfet_01v8_lvt, 3.8 and 4.4 kOhm (1.6 kOhm for W=10 alone; a 3x wider
nfet_01v8 would have needed a 3x larger booster capacitor); drawn under lvtn, the core's sign-off
passes. S_int (786 kOhm at slow, budget 250 kOhm) was widened three ways and met its budget
(167..225 kOhm), but the larger charge of its opening lands on OUT, phi2 does not settle it at
slow (tau2 2.1 us against 0.35 us), and the untrimmed rate moved by -4..+8 %: not kept
(runs/switches.md).

## booster: S_sh's gate fell in 20 ns and left a charge that follows VDD
The supply row read 2.02 % at tt. A budget from whole-soma waveforms (runs/drift.md): the charge
that S_sh's and S_int's openings leave on IN at the end of phi1 moves IN by 3.9 mV between 0.55
and 0.65 V (the boosted level follows VDD), -2.7 % of gain; the OTA's trip enters twice and
cancels; the comparator's and reset's faster timing at 0.65 V hide about 1.2 %. Fix: S_sh's
booster turns off slowly (its INN pull-up and B's pull-down at W=0.42, L=0.5), so S_sh's channel
empties into both sides: 0.48 % at tt on the schematic before the LVT switches and the stronger
INT driver landed; with them, see the pending list and runs/drift.md.
Round 2 (runs/drift.md): with S_sh as LVT and the stronger INT driver, the supply bench read
1.584 % at tt (schematic). MN6 of S_sh's booster at L=4 slows the last part of GSH's fall, through
S_sh's cut-off: 0.926 % at tt, tempco at slow 2.73 % (schematic). Open: the slowness grows about
4x from tt to slow, and at ss, 0 C, 0.55 V GSH is still at 0.83 V when FB falls and reaches 0.1 V
11 ns after INT rises (scratch deck, 8 nA, schematic), so S_sh is not fully open when S_fb opens
there (signoff/pending, ssh_turnoff). A turn-off whose slope does not follow the corner (a
bias-limited pull-down) is the fix not yet built.

## soma: the trimmed gain falls 4 % from 27 to 70 C at the fast corner
Taken apart from whole-soma runs at ff (runs/drift.md round 3, schematic): the charge per spike
rises 6.3 % (183.5 to 195.0 fC) and the dead time falls 1.48 to 1.11 us. IN starts each ramp 5.7 mV
lower at 70 C: phi2 (0.3 us) stops partway while the OTA in unity feedback pulls IN toward its trip
(-9.2 mV at fast, tau2 1.05 us), and S_sh's opening charge grows. Holding IN with S_sh through
phi2 (its booster on FB) met tempco at fast (2.34 %) but S_sh's opening charge, which follows VDD,
then lands on a floating IN: supply at fast 3.40 %. Not kept; both rows want an S_sh opening whose
charge does not follow VDD (ssh_turnoff).

## make mismatch: one run mixed two circuits
The first 30-sample run (started 00:53 on 42a4aca) went on while S_sh's booster of runs/drift.md
round 2 was merged: the decks read cells/ as it stands when each ngspice run begins, so samples
27..30 ran partly or wholly on the new booster. The report named the commit at its end and did not
see it. Fix: the report takes the commit at the start and fails when any file the decks read
differs from it at the end (git diff; unit test); the run was repeated with nothing changing
(runs/mismatch.md). Its format tests then read the checkout's git state and failed while any
input was modified; they now pass the start commit and the changed files in.

## soma: the 100 pA rate at 70 C sits 12 % above the trimmed line at the slow corner
Taken apart from the periods at 1 and 8 nA at code 7 (runs/lowend.md; core extracted, other blocks
schematic, ss, resistors and capacitors high): the 12.3 % is almost all the trim's own chord. At
ss, 27 C, 0.6 V the dead time is 2.71 us (comparator 0.88, reset 0.64, the integrating loop 1.20),
so the chord (f(8 nA) - f(1 nA))/7 nA sits 14.0 % under I/Q, while the 100 pA rate is nearly I/Q;
Q's moves with temperature (+1.5 %) and supply (-1.4 %) cancel and leakage at 70 C takes 1.3 %.
The row needs T0 <= 2.25 us there. Three comparator input pairs at the same 48 um2 (W/L 4/12,
12/4, 16/3) moved T0 by +0.10 to -0.05 us: W=4 L=12 sits in moderate inversion at 35 nA a side
and lost more gm than it saved in capacitance; W=16 L=3 gave 12.08 % at slow but took the fast
corner's 100 pA rate 6.2 % under the line (the stretch row lowend_hot_fast, 5 %, then failed).
None kept. Fix not built: the loop's 1.2 us is the OTA's gm against IN's capacitance, in the core.

## booster of S_sh: its turn-off came four times later at the slow corner
The slow turn-off that met supply at tt (MPD and INN's pull-up at W=0.42, MN6 at L=4) was slow
through devices driven by VDD, so its slowness grew about 4x from tt to ss, 0 C, 0.55 V: there GSH
was still at 0.83 V when FB fell, S_sh held IN at VREF through phi2 at just the supply where the
OTA's balance level is lowest, and the trimmed gain moved 4.71 % over supply at slow
(runs/supply_slow.md; core extracted, other blocks schematic). Fix: a booster of its own for S_sh,
boostsh, whose plate B falls at a bias-set 200 nA (a 20:1 mirror), so G's slope through S_sh's
cut-off follows neither VDD nor the corner: GSH reaches 0.1 V 42 ns before FB falls at slow 0.55 V;
supply 2.614 % at slow (from 4.708), 0.794 % at tt, 1.736 % at fast. A 300 nA sink made the edge at
tt twice as fast and took supply at tt to 1.078 %; not kept. The sink's 10 nA reference, first a PB
unit inside boostsh, moved to the bias block as its own line NS, where the bias budget (30 nA with
the reference) has room and the one-shot's 20 nA does not; the oneshot and integrator benches now
drive S_sh through boostsh as the soma does (before, they used the plain booster at its default
sizes, unlike the soma).

## neuron bench: the counter flop toggled twice on one spike at the fast corner
Sign-off run of 598eacb: counter_misses 1 at fast (1 nA, second spike). In a scratch rerun of the
deck (schematic, ff, 70 C, 0.65 V) Q toggled on SPIKE's rise and again 1.7 us later with SPIKE
still high: the master and slave nodes of the kit's sky130_fd_sc_hd__dfxtp_1 (a_466_413#,
a_634_159#, a_891_413#) all changed in one 51 ns time step while both latches were held by their
clocked keepers, which no current in the circuit drives: a numerical flip of the trapezoidal rule.
Fix: the neuron bench integrates with Gear (.options method=gear); with it, and with a 0.1 us
maximum step instead, the same run toggles once per spike. Counter misses 0 at tt and fast, and
function_tt 6.74 % (6.75 % before), same netlists.

## comparator: the 3-sigma offset moved past 10 mV with no change to the comparator
Adding the NS branch to the bias cell (two devices that every comparator sample instantiates)
changed which fixed-seed draws fall on the comparator: 3 sigma of 30 samples went from 8.58 mV
to 9.40 mV about a mean of -0.80 mV, -10.20 mV at its low end (limit 10). Cause: no margin against
the sampling spread of a 30-sample sigma (about 13 %). Three attempts on the pair and the mirror
(runs/cmp_offset.md) either moved samples out of the bench's second ramp or, with the mirror at
W=6 (8.05 mV), took the systematic offset at fast to -3.003 mV against its 3 mV row. Not fixed.

## model: the ramp start from the integrator bench missed the soma by 3.5 % (tt) to 16 % (slow)
First cut (runs/model.md, attempts 1 and 2): Q from the integrator bench, whose reset phases come
from sources through 10 kOhm, gave the model 3.54 % (tt), 16.0 % (slow) and 3.57 % (fast) off the
transistor soma at 1 nA. Cause: the soma's own reset (the one-shot's INT/INTB edges and the
boosters' turn-off) kicks IN about 15 mV and CO about 20 mV below VREF at INT's rise, which that
bench lacks (CO's ramp extrapolates to VREF + 13.4 mV in the soma at tt, +8.1 mV in the bench),
and at slow its fit windows fell inside the loop's recovery (tau2 2.1 us). Fix: a block bench of
the core reset by the real one-shot and boosters (benches/int_reset.sp) and a fit over the ramp's
last 50 mV before the threshold, where the ramp crosses as the rate sees it (the slope still moves
with OUT after the recovery: 0.946 pF over 15..40 us, 0.920 pF at the end, tt): model_match
0.20 % (tt), 0.03 % (slow), 0.68 % (fast).

## model: continuous elements that stalled, rang or skipped a spike
In the model's first runs (model/soma.va, scratch decks): a reset conductance proportional to the
latch state leaked the whole 1 nA at a latch of 5e-5 and stalled the ramp at the threshold; a timer
driven by the latch held both at a stable middle state; the trapezoidal rule rang on the latch's
edges; a 100 pA run stepped over a whole reset. Fixes: the switches close through a steep step of
the latch; the timer holds between its charging and discharging levels; the model decks use Gear;
a step bound near the threshold and during the reset. Later, in `make sweep` at tt (trimmed code
15, 383 pA), one FIRE in eight ended with the latch half set and CO lifted 20 mV with no spike: the
switches' step sat at the latch's own regeneration point (0.5), so S_ref released the comparator
while the latch was still deciding. Fix: the step at 0.75; all 25 points then give periods equal
to 0.06 % (scratch rerun of the sweep's deck).

## planted faults: two patches no longer applied after the house-style pass
The CI run of 560d1a9 failed its faults check: the patches of the comparator's and the divider's
faults were written against the files before the style pass had realigned their device lines, and
the pass's new patches had been made but not committed. Cause: patches are text, so any edit of the
lines they touch breaks them; a dry run (`patch -p1 --dry-run` on `git archive HEAD`) was made on
the working tree, not on the commit. Fix: the patches made again and committed (ebfe69a); the dry
run is taken on the commit that CI clones.

## soma: the trimmed gain rises 3 % from 0 to 70 C at the slow corner
Taken apart from the tempco bench's rates at ss, 0.6 V, code 7 (runs/tempco_slow.md; core
extracted, other blocks schematic): Q rises 3 % but T0 falls 1.22 us (3.30 to 2.08 us), and the
chord's T0 term wins: 4.894, 4.979, 5.046 kHz/nA at 0, 27, 70 C (3.035 %). Of the fall, 0.82 us
is the OTA loop's residue, 0.32 us the comparator (its clamp holds X a threshold below VDD, lower
at 0 C, and its tail leaves saturation at 0 C), 0.08 us the one-shot. A smaller clamp pair (W=0.42
L=1) met slow (2.927 %) but lifted the fast corner's 0 C gain with the same cut and took tempco at
fast from 4.292 to 4.445 %. Not kept; a fix must leave fast's T0 at 0 C alone, or be in the core.

## soma: the trimmed gain falls 1.7 % over supply at the fast corner
Taken apart at ff, 70 C, code 22 (runs/supply_fast.md; core extracted, other blocks schematic): the
charge per spike rises 3.1 fC from 0.55 to 0.65 V, most of it the comparator's offset, which moves
from 0.43 to 2.61 mV with supply (its clamp's gate sits at VDD and the pair has about 2.5 kT/q of
drain there), the rest the OTA's balance level and S_fb's opening. A pair at W=6 L=8, the clamp fed
by a quarter PB unit and stage 2's replica pfets at L=2 halved the offset's move (0.90 mV) and met
supply at fast (0.974 %, tt 0.517 %), but moved the offset's mean under mismatch by -1.3 mV, and
3 sigma at tt reached -10.13 mV against 10. Not kept.

## layout: the OTA array's edge dummies were not drawn
The drawn core held only the switch row's two dummies; the OTA schematic's 14 (W=1, drain, gate
and source on the source rails, the load pair's pfet dummies in two NB-fed wells of their own) were
not drawn, so the outer columns I1a, I1b, I2a, I2b had no neighbour on their outer side. Cause: LVS
sets devices with drain and source on one net aside before it compares, and no row counted them.
Fix: row int_dummies (benches/dummies.py, signoff/integrator.toml) compares the dummies of the
extraction and of the schematic by model, size, well and net (14 missing before the fix); each
pair's array gained a dummy column at each end, with a real column's wells and taps and one finger
of the cinv devices' W and L at each device's place, every terminal on its well, so that no
junction is biased and the wells' feed balance stays as it was (16 dummies). The load pair's pfet
dummies sit in its VDD n-well, so the wells BP1B, BP2B, their feeds and their diodes went, and the
OTA's well diodes took the wells' drawn areas and perimeters (six pieces each; the old perimeters
were about a fifth of the drawn ones). Core 18,089 -> 21,991 um2. Against the same commit's
parent run here (3da9877, `signoff run signoff/soma.toml`, both on this machine): 31 of 58 items
met in both, and no row that held before fails. C_IN + C_OUT rose 1.248 -> 1.288 pF at tt (+2..4 %
at each corner; the wells' junction perimeters: 1.249 pF with the old ones) and the trip moved
+0.209 -> +0.225 mV (the B feeds gone); the untrimmed gain 4.698 -> 4.707 kHz/nA at tt. Rows that
moved by over 2 % and over 0.02 of their unit: function 6.74 -> 6.56 % (tt), 5.81 -> 6.06 %
(fast); int_qinj -0.544 -> -0.511 fC (fast); model_match 0.212 -> 0.237 % (tt), 0.728 -> 0.771 %
(fast); ota_move_tmove 0.941 -> 0.966 mV (slow, limit 1); ota_trip_tmove 1.49 -> 1.46 mV and
ota_trip_vmove 1.28 -> 1.21 mV (tt); supply 0.764 -> 0.815 % (tt, limit 1). Tempco at slow went
3.036 -> 2.995 % and now meets 3 %. No listed miss is worse by a tenth. The soma run took 12 % more
CPU (137 transistors in the extraction instead of 123). On the way, the first draw of the dummies
failed DRC (3008 m1.4 errors in KLayout's deck, LVS open): mos() drew a strip's met1 from the
diffusion's bottom to its track, so strips taken down to a track below the diffusion left their
contacts bare; mos() now spans the whole strip and the track whichever side the track lies.
