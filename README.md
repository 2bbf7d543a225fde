# sopifn: an integrate-and-fire neuron soma for SKY130

sopifn is a hard analog macro for the SKY130 process: the soma of a spiking neuron. A synaptic
current of 100 pA to 10 nA, sourced into its input, becomes a train of spikes at 5.00 kHz per nA,
from a single 0.6 V rail (0.55 to 0.65 V, 0 to 70 C), for battery-less sensor chips whose spiking
network runs at 0.6 V. The integrator's OTA is built from composite transistors with forward body
bias: nfet_01v8 stacks in isolated p-wells over deep n-well and pfet_01v8 stacks in n-wells of their
own, their wells fed from the bias, the inverters starved from the bias and doubled for a
common-centroid layout. The improved composite transistor with pseudo-resistor well feeds and a
0.2 V body-bias difference, which the plan asks for, is not in the product yet (see Results).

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
rate is f = I / (Cf * dV + I * T0), about 5 kHz/nA with dV = 0.2 V and a dead time T0
that the specification holds to 1.4 us (2.03 us at tt in this cut; see Results).
SPIKE rises with each reset and is held high for about 2.5 us (a bias-derived stretch in the
spike buffer), long enough to clock the counter's flop at 0 C.

## Results

Figures from `signoff run signoff/soma.toml` started 2026-12-24 20:30 on the circuits of commit
678aa25 (31 min wall, 239 core-minutes), read from its report; the core's figures from
`signoff run signoff/integrator.toml` on the same circuits. Every soma figure is a **schematic**
figure: the integrator core is drawn and extracted (its own configuration passes), but the soma's
benches do not simulate the extracted core yet, and the Verilog-A model is not built. "void" is a
run that ngspice did not finish (signoff/pending says why). Rows marked *own* are the project's block
rows (the plan's budgets), not rows of the specification.

| row | limit | tt (27 C, 0.6 V) | slow (ss, 0 C, 0.55 V) | fast (ff, 70 C, 0.65 V) | status |
|---|---|---|---|---|---|
| function_tt | rate error <= 10 %, tt | 7.88 % | - | - | met |
| function | rate error <= 20 % | 7.88 % | void | 6.15 % | pending (slow) |
| gain | 4.9..5.1 kHz/nA after trim | 4.9916 | 5.0211 | 5.0172 | met |
| gain_mismatch | 4.9..5.1 kHz/nA, 6 seeds, tt | 4.964..5.032 (5 of 6; one void) | - | - | pending |
| trim_mim | 4.9..5.1 kHz/nA, MIM 0.85 / 1.15 | 4.9675 / 4.9839 | 4.9999 / 4.9790 | 5.0229 / 4.9997 | met |
| inl | <= 1 % | 1.497 % | void | 0.922 % | pending |
| dead_time | <= 1.4 us | 2.026 us | void | 1.253 us | pending (runs/dead_time.md) |
| lowend_hot | <= 10 % at 70 C, slow and fast | - | 13.76 % | 0.46 % | pending (slow) |
| lowend_hot_fast | <= 5 % at 70 C, fast (stretch) | - | - | 0.46 % | met |
| tempco | <= 3 % over 0..70 C | 1.787 % | 3.842 % | void | pending |
| supply | <= 1 % over 0.55..0.65 V | 2.02 % | void | void | pending |
| power | <= 260 nW, tt | 191.1 nW | - | - | met |
| model_match | <= 3 % | not built | - | - | pending |
| stability | phase margin >= 60 deg | 83.1 deg | 86.9 deg | 94.7 deg | met |
| startup | <= 10 ms | 0.430 ms | void | 0.362 ms | pending (slow) |
| counter (own) | no missed toggle, tt and fast | 0 | - (the kit's flop needs 40 us of clock) | 0 | met |
| ota_gm, ota_gm_slow (own) | >= 4.5 uS tt, >= 3.5 uS slow | 3.34 uS | 1.12 uS | 2.82 uS | pending |
| ota_tau2, ota_tau2_slow (own) | <= 0.55 us; <= 0.7 us slow | 0.78 us | 2.41 us | 0.97 us | pending |
| ota_cap (own) | C_IN + C_OUT <= 1.2 pF | 1.41 pF | 1.51 pF | 1.52 pF | pending |
| ota_a0, ota_a0_hi (own) | >= 40 dB (OUT 0.05..0.32; 0.2..0.32 V) | 10.7; 34.8 dB | 13.3; 35.8 dB | 4.5; 13.6 dB | pending |
| ota_trip (own) | +-5 mV | +0.30 mV | -12.7 mV | -7.7 mV | pending |
| ota_idd (own) | <= 230 nA, tt | 201 nA | - | - | met |
| int_t0loop (own) | <= 0.3 us; 0.4 us slow | 0.70 us | 0.82 us | 0.56 us | pending |
| int_qinj (own) | +-1.5 fC | -0.21 fC | -0.34 fC | -0.54 fC | met |
| int_rsh / int_rref / int_rint (own) | <= 8 / 8 / 250 kOhm at slow | - | 23.2 / 25.5 / 786 | - | pending |
| cmp_delay (own) | <= 0.15 us (two slopes) | 0.615 us | 1.046 us | 0.273 us | pending |
| cmp_sysoff, cmp_offset (own) | +-3 mV; 3-sigma <= 10 mV (30 seeds, tt) | -0.01 mV; 8.58 mV | -0.46 mV | -2.32 mV | met |
| os_fire_int (own) | <= 0.55 us; 0.65 us slow | 0.526 us | 0.876 us | 0.484 us | pending (slow) |
| os_move (own) | <= 3 % over supply | 1.49 % | 9.94 % | 0.45 % | pending (slow) |
| os_phi1, os_phi2, os_single (own) | >= 0.12 us; 0.3..0.45 us; one sequence | 0.152; 0.332; 1.00 | 0.214; -; 1.00 | 0.139; -; 1.00 | met |

Drawn core (signoff/integrator.toml, kind analog, extracted with capacitance only): zero DRC errors
in the kit's KLayout deck and in Magic, LVS match, 17,035 um2 (as signoff reports it), 2,603 fF of
wiring capacitance, and its row int_qinj on the extracted core: -0.354 fC tt, -0.334 fC slow,
-0.759 fC fast (limit +-1.5 fC). Picture: docs/integrator_layout.png.

This round also built and recorded, then took out again, an OTA of improved composite transistors
with pseudo-resistor wells and 1 pF of MIM: it met the speed budget at tt (tau2 0.51 us) but lost its
gain below OUT = 0.2 V at the fast corner (runs/ota.md, docs/design-notes.md). The crossings of the
corners are in runs/crossings.md (its OTA and integrator lines are of that OTA).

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
    make layout    # draws the integrator core: build/gds/integrator.gds and docs/integrator_layout.png
    make test      # unit tests of measure/ and benches/, then `signoff run` on every configuration in signoff/
    make mismatch  # 30 fixed-seed samples of the trimmed gain at tt, recorded in runs/mismatch.md
    make crossings # the blocks' benches at the corners' crossings, recorded in runs/crossings.md

`.ci/run` installs what the project uses (make from Debian; numpy, pytest and klayout from PyPI
when missing; it fails if ngspice, signoff, magic, netgen or klayout is absent), runs `make test`
and prints signoff/pending.

Run times on this machine (8 cores): the whole `signoff run signoff/soma.toml` of 2026-12-24 20:30
took 31 min 19 s of wall time and 239 core-minutes of CPU (user time, as `time` prints it), with
other work sharing the machine; a trim search at tt measures two or three codes (eight periods at
1 nA and 8 nA, the two currents side by side). The whole CI run (`.ci/run` on a clean clone of
678aa25 with an empty HOME, 2026-12-24) took 1836 s (30.6 min) of wall time and 238 core-minutes
(user plus sys), over the 200 core-minutes that a 2-core machine would allow within CI's limit.

## Layout of the repository

| folder | what |
|---|---|
| cells/ | one block a file, hand-written SPICE; cells/README.md gives ports, bias and levels |
| benches/ | ngspice decks (neuron, deadtime, power, startup, stability, rate), the command benches (trim, linearity, lowend, tempco, supply), the block benches (ota, integrator, comparator, oneshot, booster, threshold, spikebuf) and the drawn core's bench (int_core) |
| layout/ | integrator.py: the drawn integrator core, a klayout.db script (`make layout`) |
| measure/ | Python measurement and trim code: rates, INL, dead time, the trim search, waveform reading |
| tests/ | pytest tests of measure/, with inputs in tests/cases/ |
| signoff/ | soma.toml (kind models, every row), soma.limits.toml (copy of the lock), integrator.toml (kind analog: the drawn core), pending |
| docs/ | review.md (the design review's findings and their checks), design-notes.md (failures, causes, fixes), integrator_layout.png |
| runs/ | records of attempts (dead_time, ota, cmp_delay), crossings (crossings.toml, crossings.md), the mismatch report when run |
| doc/ | design_review.rst (cases from the second review of the plan) |
