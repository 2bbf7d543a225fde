# sopifn: an integrate-and-fire neuron soma for SKY130

sopifn is a hard analog macro for the SKY130 process: the soma of a spiking neuron. A synaptic
current of 100 pA to 10 nA, sourced into its input, becomes a train of spikes at 5.00 kHz per nA,
from a single 0.6 V rail (0.55 to 0.65 V, 0 to 70 C), for battery-less sensor chips whose spiking
network runs at 0.6 V. The integrator's OTA is built from composite transistors with forward body
bias: nfet_01v8 stacks in isolated p-wells over deep n-well and pfet_01v8 stacks in n-wells of their
own, their wells fed by pseudo-resistors, the inverters starved from the bias and doubled for a
common-centroid layout.

## Block diagram

```
          VREF 0.3 V                                  IBIAS (10 nA sunk by the host)
             |        |                                    |
             |   +----+------------+                  +----+----+
             |   | threshold       |<-- T4..T0        |  bias   |--> PB, NB to every block
             |   | res_xhigh_po    |    (trim pins)   +---------+
             |   +--------+--------+
             |            | VTHR 0.05..0.15 V
 IN --+--  +-v------------|--------------+
synapse   | integrator   |               | CO   +------------+ FIRE +----------+ SPK +----------+
          | OTA (8 composite FBB         |----->| comparator |----->| oneshot  |---->| spikebuf |--> SPIKE
          | inverters), Cf 0.74 pF MIM,  |      +------------+      | phi1/phi2|     +----------+
          | S_sh, S_fb, S_ref, S_int     |                          +-+--+--+--+
          +----^-------^-------^---------+                            |SH|FB|REF, INT/INTB
               |GSH    |GFB    |GREF                                  |  |  |
          3 x booster (gates to about 2*VDD) <------------------------+--+--+
```

The input current discharges Cf from VREF (0.3 V) down to VTHR (about 0.1 V); the comparator
fires, and the one-shot resets Cf in two phases (phi1: Cf shorted and IN, CO and OUT written to
VREF through the switches; phi2: Cf's output plate held at VREF while the OTA, in unity feedback,
settles IN at its own trip), so each ramp starts at the reference. The
rate is f = I / (Cf * dV + I * T0), about 5 kHz/nA with dV = 0.2 V and a dead time T0 under 1 us.

## Results

RESULTS_TABLE

## Sign-off

`signoff` is a tool this project needs: the project's sign-off, installed on the machine (not in
this repository). `signoff run signoff/soma.toml` runs every bench of the specification's rows at
the typical, slow and fast corners, with a fixed-seed mismatch run where a row asks for one, and
holds each figure to the locked limits (signoff/soma.limits.toml, a copy of the lock). Its last line
is the verdict, and only **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that
failed stands on the pending list, signoff/pending, which CI prints.

The IP holds no synthesised logic: the one-shot's latch and gates are transistor-level circuits
inside `oneshot`, simulated with everything else. The checks for synthesised logic (a reset test
in Icarus, the OpenROAD flow, a planted logic fault) therefore have nothing to judge.

## Use

On a fresh machine with ngspice, the SKY130 kit in `$PDK_ROOT`, Python 3 with numpy, and `signoff`:

    make neuron    # the soma at tt with 1 nA in: prints the spike rate
    make test      # unit tests of measure/, then `signoff run` on every configuration in signoff/

`.ci/run` installs what the project uses (make from Debian, pytest from PyPI when missing), runs
`make test` and prints signoff/pending.

TIMING_NOTES

## Layout of the repository

| folder | what |
|---|---|
| cells/ | one block a file, hand-written SPICE; cells/README.md gives ports, bias and levels |
| benches/ | ngspice decks (neuron, deadtime, power, startup, stability, rate), the command benches (trim, linearity, lowend, tempco, supply) and the block benches (ota, integrator, comparator, oneshot, booster, threshold) |
| measure/ | Python measurement and trim code: rates, INL, dead time, the trim search, waveform reading |
| tests/ | pytest tests of measure/, with inputs in tests/cases/ |
| signoff/ | soma.toml (kind models, every row), soma.limits.toml (copy of the lock), pending |
| docs/ | review.md (the design review's findings and their checks), design-notes.md (failures, causes, fixes) |
| doc/ | design_review.rst (cases from the second review of the plan) |
