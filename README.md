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
rate is f = I / (Cf * dV + I * T0), about 5 kHz/nA with dV = 0.2 V and a dead time T0
that the specification holds to 1.4 us (1.65 us at tt in this first cut; see Results).
SPIKE rises with each reset and is held high for about 2.5 us (a bias-derived stretch in the
spike buffer), long enough to clock the counter's flop at 0 C.

## Results

Every figure here is a **schematic** figure (no core is drawn, so none is from an extracted
layout, and the Verilog-A model is not built). They come from the CI run of commit f4b2fdd
(`.ci/run` on a clean clone, 2026-12-24: `signoff run signoff/soma.toml`, verdict SIGNOFF OPEN,
20 of 36 rows passed, every other one on the pending list), read from its report and bench logs.
"n/m" is not measured: at the slow corner's 0 C and 0.55 V the bench's counter flop does not
toggle (signoff/pending, slow_counter_flop). Rows marked *own* are the project's block rows (plan's
budgets and the second review's cases), not rows of the specification. Pending rows are listed,
with reasons, in signoff/pending.

| row | limit | tt (27 C, 0.6 V) | slow (ss, 0 C, 0.55 V) | fast (ff, 70 C, 0.65 V) | status |
|---|---|---|---|---|---|
| function_tt | rate error <= 10 %, tt | 4.07 % (519.1 Hz, 5171.8 Hz, 47964 Hz) | - | - | met |
| function | rate error <= 20 % | 4.07 % | n/m | 7.58 % | pending (slow) |
| gain | 4.9..5.1 kHz/nA after trim | 4.9995 (code 17; 4.832 untrimmed) | 5.0122 (code 10; 4.395) | 4.9634 (code 22; 5.294) | met |
| gain_mismatch | 4.9..5.1 kHz/nA, 6 seeds, tt | 4.962..5.019 (codes 16..18) | - | - | met |
| trim_mim | 4.9..5.1 kHz/nA, MIM 0.85 / 1.15 | 5.0485 / 4.9890 | 4.9840 / 4.9693 | 5.0605 / 4.9887 | met |
| inl | <= 1 % | 1.261 % | n/m | 0.837 % | pending |
| dead_time | <= 1.4 us | 1.646 us | n/m | 1.178 us | pending (out of reach, runs/dead_time.md) |
| lowend_hot | <= 10 % at 70 C, slow and fast | - | 9.54 % | 0.53 % | met |
| lowend_hot_fast | <= 5 % at 70 C, fast (stretch) | - | - | 0.53 % | met |
| tempco | <= 3 % over 0..70 C | 1.392 % | n/m | 8.17 % | pending |
| supply | <= 1 % over 0.55..0.65 V | 1.126 % | n/m | 4.66 % | pending |
| power | <= 260 nW, tt | 190.6 nW | - | - | met |
| model_match | <= 3 % | not built | - | - | pending |
| stability | phase margin >= 60 deg | 83.1 deg | 86.9 deg | 94.7 deg | met |
| startup | <= 10 ms | 0.328 ms | n/m | 0.286 ms | pending (slow) |
| ota_gm, ota_gm_slow (own) | >= 3 uS tt, >= 1.5 uS slow | 3.34 uS | 1.13 uS | - | pending (slow) |
| ota_a0 (own) | >= 40 dB | 9.2 dB | 12.4 dB | 3.3 dB | pending |
| ota_trip (own) | +-5 mV | +0.30 mV | -12.6 mV | -13.6 mV | pending |
| ota_idd (own) | <= 230 nA, tt | 201 nA | - | - | met |
| int_qinj (own) | +-1.5 fC | -0.26 fC | -3.39 fC | -0.71 fC | pending (slow) |
| int_qinj_move (own) | <= 0.5 fC over supply | 0.70 fC | 0.40 fC | 0.91 fC | pending |
| int_rsh / int_rref (own) | <= 20 / 30 kOhm | 4.57 / 4.47 | 23.2 / 25.7 | 2.19 / 2.29 | pending (int_rsh, slow) |
| int_rint, int_leak (own) | <= 1000 kOhm; +-2 pA | 24 kOhm; -0.61 pA | 786 kOhm; -0.60 pA | 1.9 kOhm; -1.76 pA | met |
| cmp_delay (own) | <= 0.2 us at 10 mV/us | 0.319 us | 0.313 us | 0.762 us | pending |
| cmp_offset (own) | 3-sigma <= 10 mV, 30 seeds, tt | 13.8 mV | - | - | pending |
| cmp_idd (own) | <= 80 nA, tt | 76.9 nA | - | - | met |
| os_phi12 (own) | <= 0.75 us | 0.431 us | 0.703 us | 0.297 us | met |
| os_move (own) | <= 3 % over supply | 9.9 % | 24.4 % | 4.4 % | pending |
| os_single (own) | one sequence per FIRE (0.9..1.1 phi1) | 1.006 | 0.997 | 1.002 | met |
| os_idd (own) | <= 20 nA, tt | 8.68 nA | - | - | met |
| thr_iref (own) | <= 30 nA | 24.3 nA | 21.1 nA | 28.6 nA | met |
| sb_rise, sb_fall, sb_width (own) | <= 50 ns; 1..5 us | 3.1 / 3.3 ns; 2.55 us | 19.3 / 20.1 ns; 3.76 us | 1.6 / 1.6 ns; 1.65 us | met |

Parts not built yet (signoff/pending, keys without a colon): the drawn and extracted integrator
core, the Verilog-A model, the planted faults, the datasheet, the runs at the corners' crossings,
and the well diodes' open part (second review, case 4).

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

Run times on this machine (8 cores): one trim search at tt (the divider's DC run, then the gain at
codes 19, 17, 16 and 18, each from 1 nA and 8 nA runs, then the comparator's offset) took 8 min
15 s of wall time, read from the file times of its run on 2026-12-24 (09:17:41 to 09:25:56, with
eight ngspice runs sharing the cores); it is a measured figure, not a timed test. The whole CI run
(`.ci/run` on a clean clone) took 2957 s (49 min), on 2026-12-24 for commit f4b2fdd, with an empty HOME.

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
