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
| logic | VSS..VDD; a switch control is active high (high = switch closed) |
| GSH, GFB, GREF | boosted gates from the boosters: about 2*VDD when closed, VSS when open |

## Blocks and ports (port order as written here)

| cell | ports |
|---|---|
| cinv | A Y SP SN BN1 BN2 BP1 BP2 |
| ota | INP INM OUT PB NB VDD VSS |
| integrator | IN OUT CO VREF GSH GFB GREF INT INTB PB NB VDD VSS |
| booster | IN G VDD VSS |
| boostsh | IN G PB VDD VSS (S_sh's booster: the booster with a bias-limited turn-off) |
| comparator | INP INN OUT PB VDD VSS (OUT high while INP < INN) |
| oneshot | FIRE SH FB REF INT INTB SPK VREF PB NB VDD VSS |
| threshold | VREF VTHR T0 T1 T2 T3 T4 VSS (T4 is the MSB; a high bit shorts its segment) |
| spikebuf | A Y PB VDD VSS |
| bias | IBIAS PB NB VDD VSS |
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
