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
that the specification holds to 1.4 us (2.00 us at tt in this cut; see Results).
SPIKE rises with each reset and is held high for about 2.5 us (a bias-derived stretch in the
spike buffer), long enough to clock the counter's flop at 0 C.

## Results

Figures from `signoff run signoff/soma.toml` started 2026-12-25 01:23 on commit 01c1bb0 (23.6 min
wall, 168 core-minutes), read from its report; the core's own figures from `signoff run
signoff/integrator.toml` on the same circuits. In every soma bench the **integrator core is the
drawn one, extracted** (capacitance only, in the same run); every other block is its schematic
with estimated wire loads. signoff's tables label all of them "schematic", since the configuration
is of kind models. The block benches of the OTA, the comparator and the one-shot judge those
blocks' **schematics** alone; the integrator bench judges the extracted core. The Verilog-A model
is not built yet. Rows marked *own* are the project's block rows (the plan's budgets), not rows of
the specification; signoff/pending gives each unmet row's records.

| row | limit | tt (27 C, 0.6 V) | slow (ss, 0 C, 0.55 V) | fast (ff, 70 C, 0.65 V) | status |
|---|---|---|---|---|---|
| function_tt | rate error <= 10 %, tt | 6.68 % | - | - | met |
| function | rate error <= 20 % | 6.68 % | 13.88 % | 5.55 % | met |
| gain | 4.9..5.1 kHz/nA after trim | 4.996 | 4.988 | 4.968 | met |
| gain_mismatch | 4.9..5.1 kHz/nA, 6 seeds, tt | 4.965..5.020 | - | - | met |
| trim_mim | 4.9..5.1 kHz/nA, MIM 0.85 / 1.15 | 5.029 / 5.007 | 4.991 / 5.004 | 4.967 / 4.995 | met |
| inl | <= 1 % | 1.474 % | 3.44 % | 0.842 % | pending |
| dead_time | <= 1.4 us | 2.00 us | 4.36 us | 1.165 us | pending (runs/dead_time.md) |
| lowend_hot | <= 10 % at 70 C, slow and fast | - | 12.3 % | 1.61 % | pending (slow) |
| lowend_hot_fast | <= 5 % at 70 C, fast (stretch) | - | - | 1.61 % | met |
| tempco | <= 3 % over 0..70 C | 1.072 % | 3.718 % | 4.274 % | pending (slow, fast) |
| supply | <= 1 % over 0.55..0.65 V | 0.837 % | 4.708 % | 1.805 % | pending (slow, fast; runs/drift.md) |
| power | <= 260 nW, tt | 192.3 nW | - | - | met |
| model_match | <= 3 % | not built | - | - | pending |
| stability | phase margin >= 60 deg | 83.1 deg | 86.3 deg | 96.8 deg | met |
| startup | <= 10 ms | 0.321 ms | 0.327 ms | 0.378 ms | met |
| counter (own) | no missed toggle, tt and fast | 0 | - (the kit's flop needs 40 us of clock) | 0 | met |
| ota_gm, ota_gm_slow (own) | >= 4.5 uS tt, >= 3.5 uS slow | 3.42 uS | 1.20 uS | - | pending (runs/ota.md) |
| ota_tau2, ota_tau2_slow (own) | <= 0.55 us; <= 0.7 us slow | 0.715 us | 2.12 us | 1.045 us | pending |
| ota_cap (own) | C_IN + C_OUT <= 1.2 pF | 1.248 pF | 1.341 pF | 1.439 pF | pending |
| ota_a0, ota_a0_hi (own) | >= 40 dB (OUT 0.05..0.32; 0.2..0.32 V) | 10.5; 35.5 dB | 13.6; 37.0 dB | 4.4; 12.5 dB | pending |
| ota_trip (own) | +-5 mV | +0.21 mV | -13.3 mV | -9.2 mV | pending |
| ota_idd (own) | <= 230 nA, tt | 204 nA | - | - | met |
| int_t0loop (own, core extracted) | <= 0.3 us; 0.4 us slow | 0.701 us | 0.854 us | 0.539 us | pending |
| int_qinj (own, core extracted) | +-1.5 fC | -0.32 fC | -0.30 fC | -0.55 fC | met |
| int_qinj_move (own, core extracted) | <= 0.5 fC over supply | 0.40 fC | 0.14 fC | 0.70 fC | pending (fast) |
| int_rsh / int_rref / int_rint (own, core extracted) | <= 8 / 8 / 250 kOhm at slow | - | 4.21 / 4.94 / 787 | - | int_rint pending (runs/switches.md) |
| cmp_delay (own) | <= 0.15 us (two slopes) | 0.615 us | 1.046 us | 0.273 us | pending (runs/cmp_delay.md) |
| cmp_sysoff, cmp_offset (own) | +-3 mV; 3-sigma <= 10 mV (30 seeds, tt) | -0.01 mV; 8.58 mV | -0.46 mV | -2.32 mV | met |
| cmp_offset_tmove / vmove (own) | <= 1.5 / 0.5 mV | 0.01 / 0.44 mV | 0.44 / 0.10 mV | 2.25 / 1.91 mV | pending (fast) |
| os_fire_int (own) | <= 0.55 us; 0.65 us slow | 0.533 us | 0.906 us | 0.489 us | pending (slow; runs/oneshot.md) |
| os_move (own) | <= 3 % over supply | 0.86 % | 4.98 % | 0.85 % | pending (slow) |
| os_phi1, os_phi2, os_int_first (own) | >= 0.12 us; 0.3..0.45 us; INT falls before SH | 0.151; 0.329; -1.5 ns | 0.202; -; -11.6 ns | 0.140; -; -0.9 ns | met |

Drawn core (signoff/integrator.toml, kind analog, extracted with capacitance only; run on the
same circuits, 2026-12-25): zero DRC errors in the kit's KLayout deck and in Magic, LVS match (91
devices, 13 ports), 18,089 um2 (as signoff reports it), 2,365 fF of wiring capacitance, and its
row int_qinj on the extracted core alone: -0.414 fC tt, -0.177 fC slow, -0.806 fC fast (limit
+-1.5 fC). Every cinv device is drawn in two fingers (pfets 32 um, in the schematic's model bin),
so the extraction holds 123 transistors and a soma transient with it runs about 1.3 times as long
as on the schematic. Picture: docs/integrator_layout.png.

The 30-sample mismatch run of the trimmed gain is in runs/mismatch.md; the blocks' benches at the
corners' crossings are in runs/crossings.md; the recorded attempts on each unmet row are in runs/
(ota, switches, cmp_delay, oneshot, drift, dead_time). An OTA of improved composite transistors
with pseudo-resistor wells and 1 pF of MIM was built, recorded and taken out: it met the speed
budget at tt (tau2 0.51 us) but lost its gain below OUT = 0.2 V at the fast corner (runs/ota.md).
The same headroom limit of the OTA in the product sets the slow corner's dead time and the misses
at slow and fast above (docs/design-notes.md, "the slow corner's dead time").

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

Run times on this machine (8 cores): the whole `signoff run signoff/soma.toml` of 2026-12-25 01:23
(commit 01c1bb0) took 23 min 39 s of wall time and 168 core-minutes of CPU (user plus sys, as
`time` prints it), with nothing else running. The command benches of one run share one production
trim per corner and MIM or mismatch setting (benches/somarun.py: keyed on the inputs, computed
once under a lock), and a trim measures two or three codes (eight periods at 1 nA and 8 nA, the two
currents side by side). The CI run (`.ci/run` on a clean clone of 876c95c with an empty HOME and a copy of shared/ beside it, 2026-12-25, nothing else running) took 1342 s (22.4 min) of wall time and 163 core-minutes (user plus sys, as `time` prints it): under the 45 minutes and 200 core-minutes that CI allows; unit tests 129 passed, integrator.toml SIGNOFF PASS, soma.toml SIGNOFF OPEN (29 of 56 spec items met, the rest in signoff/pending).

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
| runs/ | records of attempts (dead_time, ota, switches, cmp_delay, oneshot, drift), crossings (crossings.toml, crossings.md), the mismatch report (mismatch.md) |
| doc/ | design_review.rst (cases from the second review of the plan) |
