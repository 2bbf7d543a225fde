# sopifn: an integrate-and-fire neuron soma for SKY130

sopifn is a hard analog macro for the SKY130 process: the soma of a spiking neuron. A synaptic
current of 100 pA to 10 nA, sourced into its input, becomes a train of spikes at 5.00 kHz per nA,
from a single 0.6 V rail (0.55 to 0.65 V, 0 to 70 C), for battery-less sensor chips whose spiking
network runs at 0.6 V. The integrator's OTA is built from composite transistors with forward body
bias: nfet_01v8 stacks in isolated p-wells over deep n-well and pfet_01v8 stacks in n-wells of their
own, their wells fed from the bias, the inverters starved from the bias and doubled for a
common-centroid layout. The improved composite transistor with pseudo-resistor well feeds and a
0.2 V body-bias difference, which the plan asks for, is not in the product yet (see Results).
A Verilog-A model (model/soma.va) reproduces the rate from block figures, and docs/datasheet.md is
the datasheet (pins, conditions, every row with its figures, trim, curves, power, area).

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
          3 x booster (gates to about 2*VDD; S_sh's: boostsh) <-------+--+--+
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

Figures from the sign-off run `signoff run signoff/soma.toml` of 738ff40 (2026-12-25 18:21, this machine, nothing else running), read from its
spec/values.csv; the core's own figures from `signoff run signoff/integrator.toml` on the same
commit. In every soma bench the **integrator core
is the drawn one, extracted** (capacitance only, in the same run); every other block is its
schematic with estimated wire loads. signoff's tables label all of them "schematic", since the
configuration is of kind models. The block benches of the OTA, the comparator and the one-shot
judge those blocks' **schematics** alone; the integrator bench judges the extracted core;
model_match and inl25 compare the **Verilog-A model** with the transistors. Rows marked *own* are
the project's block rows (the plan's budgets), not rows of the specification; signoff/pending gives
each unmet row's records. docs/datasheet.md holds every row.

| row | limit | tt (27 C, 0.6 V) | slow (ss, 0 C, 0.55 V) | fast (ff, 70 C, 0.65 V) | status |
|---|---|---|---|---|---|
| function_tt | rate error <= 10 %, tt | 6.56 % | - | - | met |
| function | rate error <= 20 % | 6.56 % | 14.92 % | 6.06 % | met |
| gain | 4.9..5.1 kHz/nA after trim | 5.001 | 4.988 | 4.985 | met |
| gain_mismatch | 4.9..5.1 kHz/nA, 6 seeds, tt | 4.961..5.022 | - | - | met |
| trim_mim | 4.9..5.1 kHz/nA, MIM 0.85 / 1.15 | 5.038 / 5.011 | 4.995 / 5.004 | 4.984 / 5.009 | met |
| inl | <= 1 % | 1.477 % | 3.244 % | 0.859 % | pending |
| dead_time | <= 1.4 us | 2.00 us | 4.211 us | 1.191 us | pending (runs/dead_time.md) |
| lowend_hot | <= 10 % at 70 C, slow and fast | - | 12.15 % | 1.469 % | pending (slow; runs/lowend.md) |
| lowend_hot_fast | <= 5 % at 70 C, fast (stretch) | - | - | 1.469 % | met |
| tempco | <= 3 % over 0..70 C | 1.136 % | 2.995 % | 4.305 % | pending (fast; runs/drift.md; slow met, runs/tempco_slow.md) |
| supply | <= 1 % over 0.55..0.65 V | 0.815 % | 2.634 % | 1.737 % | pending (slow, fast; runs/supply_slow.md, runs/supply_fast.md) |
| power | <= 260 nW, tt | 198.2 nW | - | - | met |
| model_match (model) | <= 3 % at 1 nA | 0.237 % | 0.043 % | 0.771 % | met |
| inl25 (model, stretch) | <= 1 %, 25 points | 2.245 % | 4.748 % | 1.551 % | printed |
| stability | phase margin >= 60 deg | 83.4 deg | 86.1 deg | 97.4 deg | met |
| startup | <= 10 ms | 0.323 ms | 0.329 ms | 0.378 ms | met |
| counter (own) | no missed toggle, tt and fast | 0 | - (the kit's flop needs 40 us of clock) | 0 | met |
| ota_gm, ota_gm_slow (own) | >= 4.5 uS tt, >= 3.5 uS slow | 3.44 uS | 1.21 uS | - | pending (runs/ota.md) |
| ota_tau2, ota_tau2_slow (own) | <= 0.55 us; <= 0.7 us slow | 0.723 us | 2.13 us | 1.062 us | pending |
| ota_cap (own) | C_IN + C_OUT <= 1.2 pF | 1.288 pF | 1.371 pF | 1.489 pF | pending |
| ota_a0, ota_a0_hi (own) | >= 40 dB (OUT 0.05..0.32; 0.2..0.32 V) | 10.5; 35.6 dB | 13.6; 37.1 dB | 4.4; 12.6 dB | pending |
| ota_trip (own) | +-5 mV | +0.23 mV | -13.1 mV | -9.1 mV | pending |
| ota_idd (own) | <= 230 nA, tt | 203 nA | - | - | met |
| int_t0loop (own, core extracted) | <= 0.3 us; 0.4 us slow | 0.716 us | 0.853 us | 0.546 us | pending |
| int_qinj (own, core extracted) | +-1.5 fC | -0.33 fC | -0.28 fC | -0.51 fC | met |
| int_qinj_move (own, core extracted) | <= 0.5 fC over supply | 0.40 fC | 0.26 fC | 0.68 fC | pending (fast) |
| int_rsh / int_rref / int_rint (own, core extracted) | <= 8 / 8 / 250 kOhm at slow | - | 4.34 / 4.93 / 787 | - | int_rint pending (runs/switches.md) |
| cmp_delay (own) | <= 0.15 us (two slopes) | 0.615 us | 1.046 us | 0.274 us | pending (runs/cmp_delay.md) |
| cmp_sysoff (own) | +-3 mV | -0.01 mV | -0.46 mV | -2.32 mV | met |
| cmp_offset (own) | 3-sigma <= 10 mV (30 seeds, tt) | -10.20..+8.60 mV | - | - | pending (runs/cmp_offset.md) |
| cmp_offset_tmove / vmove (own) | <= 1.5 / 0.5 mV | 0.01 / 0.44 mV | 0.44 / 0.10 mV | 2.25 / 1.91 mV | pending (fast) |
| os_fire_int (own) | <= 0.55 us; 0.65 us slow | 0.532 us | 0.906 us | 0.488 us | pending (slow; runs/oneshot.md) |
| os_move (own) | <= 3 % over supply | 0.96 % | 5.56 % | 0.82 % | pending (slow) |
| os_phi1, os_phi2, os_int_first (own) | >= 0.12 us; 0.3..0.45 us; INT falls before SH | 0.151; 0.330; -0.9 ns | 0.202; -; -7.3 ns | 0.140; -; -0.7 ns | met |
| thr_top, thr_bottom (own) | VTHR 0.148..0.152 V at code 0, 0.048..0.052 V at code 31 | 0.1499; 0.0501 V | 0.1499; 0.0503 V | 0.1498; 0.0501 V | met |

Drawn core (signoff/integrator.toml, kind analog, extracted with capacitance only; SIGNOFF PASS on
738ff40): zero DRC errors in the kit's KLayout deck and in Magic, LVS match, 21,991 um2 (as signoff
reports it), its row int_qinj on the extracted core alone: -0.395 fC tt, -0.181 fC slow, -0.777 fC
fast (limit +-1.5 fC), and its row int_dummies: 0 edge dummies differ between the extraction and
the schematic (LVS sets dummies aside, so this row counts them). Each pair's four columns stand
between two dummy columns (the same wells and taps, one finger at each device's place, every
terminal on its well), so that the outer columns see the inner ones' neighbours. Every cinv device
is drawn in two fingers (pfets 32 um, in the schematic's model bin), so the extraction holds 137
transistors, 18 of them edge dummies. Picture: docs/integrator_layout.png.

The Verilog-A model (model/soma.va, compiled by OpenVAF with `make model`) is built from continuous
elements only: the charge balance on Cf with the OTA's share in the ramp's capacitance, a tanh
comparator behind a first-order lag, and the one-shot as a smooth latch with a timer. It follows
f = I/(Q + I*T0) with Q = Cf_eff*(VREF + V_start - VTHR - V_off) and T0 = t_cmp + t_FIRE-INT +
T0_loop, each a figure of a block bench that benches/model.py runs at the same corner (int_reset:
the core reset by the real one-shot and boosters; comparator; the divider's DC run); the
transistor rate is never used to set a parameter. `make sweep` records the model's 25-point sweep
beside the transistors in runs/sweep.md (docs/rate_vs_current.png).

Records: `make mismatch` ran 30 fixed-seed samples of the trimmed gain at tt on 81309c8 (30 of 30
within the row, 4.962..5.028 kHz/nA, sigma 0.021; runs/mismatch.md); the blocks' benches at the
corners' crossings are in runs/crossings.md (all eight run again on 738ff40, with the dummy
columns); the recorded attempts on
each unmet row are in runs/ (ota, switches, cmp_delay, cmp_offset, oneshot, drift, dead_time,
lowend, supply_slow, supply_fast, tempco_slow, model). An OTA of improved composite transistors with pseudo-resistor wells
and 1 pF of MIM was built, recorded and taken out: it met the speed budget at tt (tau2 0.51 us)
but lost its gain below OUT = 0.2 V at the fast corner (runs/ota.md). The same headroom limit of
the OTA in the product sets the slow corner's dead time and most misses above
(docs/design-notes.md, "the slow corner's dead time").

## Sign-off

`signoff` is a tool this project needs: the project's sign-off, installed on the machine (not in
this repository). `signoff run signoff/soma.toml` runs every bench of the specification's rows at
the typical, slow and fast corners, with a fixed-seed mismatch run where a row asks for one, and
holds each figure to the locked limits (signoff/soma.limits.toml, a copy of the lock). Its last line
is the verdict, and only **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that
failed stands on the pending list, signoff/pending, which CI prints.

Planted faults ([[fault]] entries, each a patch in tests/faults/ that signoff applies to a copy;
their first lines say they are deliberate test bugs): in circuits, the comparator's mirror output
with nf=2 (row cmp_sysoff must fail; the comparator's offset is a parameter of the model) and the
divider's fixed leg too short (row thr_top must fail; VTHR is the model's threshold), both in
signoff/soma.toml; in the layout, an edge dummy of the switch row drawn on IN instead of VREF
(LVS of signoff/integrator.toml must fail) and the load pair's right dummy column left out (LVS
passes it; row int_dummies must fail).

The IP holds no synthesised logic: the one-shot's latch and gates are transistor-level circuits
inside `oneshot`, simulated with everything else. The checks for synthesised logic (a reset test
in Icarus, the OpenROAD flow, a planted logic fault) therefore have nothing to judge.

## Use

On a fresh machine with ngspice, the SKY130 kit in `$PDK_ROOT`, Python 3 with numpy, and `signoff`:

    make neuron    # the soma at tt with 1 nA in: prints the spike rate
    make layout    # draws the integrator core: build/gds/integrator.gds and docs/integrator_layout.png
    make model     # compiles the Verilog-A model: build/model/soma.osdi (OpenVAF)
    make test      # unit tests of measure/ and benches/, then `signoff run` on every configuration in signoff/
    make mismatch  # 30 fixed-seed samples of the trimmed gain at tt, recorded in runs/mismatch.md
    make crossings # the blocks' benches at the corners' crossings, recorded in runs/crossings.md
    make sweep     # the model's 25-point sweep beside the transistors: runs/sweep.md, docs/rate_vs_current.png
    python3 benches/plots.py                 # the datasheet's gain and INL curves from a sign-off run
    python3 benches/area_estimate.py 21991   # the soma's area estimate from the drawn core's area

`.ci/run` installs what the project uses (make from Debian; numpy, pytest and klayout from PyPI
when missing; it fails if ngspice, signoff, magic, netgen, klayout or openvaf is absent), runs
`make test` and prints signoff/pending. `make sweep` and benches/plots.py also need matplotlib
(`make sweep` installs it from PyPI when missing); CI draws no plots.

Run times. The command benches of one run share one production trim per corner and MIM or
mismatch setting (benches/somarun.py: keyed on the inputs, computed once under a lock), and a trim
measures two or three codes (eight periods at 1 nA and 8 nA, the two currents side by side). The
last CI run, `.ci/run` on a clean clone of 3f437d8 with an empty HOME and a copy of shared/ beside
it (2026-12-25 19:35, nothing else running; 8 cores of a 2.0 GHz Xeon), exited 0 in 2928 s (48.8
min) of wall time with 352 core-minutes (user plus sys): unit tests 153 passed; integrator.toml
SIGNOFF PASS (both layout faults caught: LVS, int_dummies); soma.toml SIGNOFF OPEN (31 of 58 spec
items met, the rest in signoff/pending; both circuit faults caught); its figures equal those of the
run of 738ff40 quoted above, value for value (spec/values.csv compared). **That is over the 45
minutes and 200 core-minutes that CI allows.** On this machine the soma run of the commit before
the dummy columns (3da9877) already took 47 min 26 s and 335 core-minutes, where the same circuits
took 22 min 41 s and 160 core-minutes on the machine of the earlier CI runs (1095 s, 130
core-minutes for the whole CI of 5a12149); the dummy columns add about 12 % of CPU (137 transistors
in the extraction instead of 123).

## Layout of the repository

| folder | what |
|---|---|
| cells/ | one block a file, hand-written SPICE (cells/oneshot.spice typed out by cells/oneshot_gen.py); cells/README.md gives ports, bias, levels and design notes by block |
| benches/ | ngspice decks (neuron, deadtime, power, startup, stability, rate), the command benches (trim, linearity, lowend, tempco, supply, model), the block benches (ota, integrator, int_reset, comparator, oneshot, booster, threshold, spikebuf), the drawn core's benches (int_core, and dummies, a command bench counting its edge dummies), and the datasheet's scripts (datasheet_table, plots, area_estimate, sweep) |
| model/ | soma.va: the Verilog-A rate model (`make model`) |
| layout/ | integrator.py: the drawn integrator core, a klayout.db script (`make layout`) |
| measure/ | Python measurement and trim code: rates, INL, dead time, the trim search, waveform reading, device footprints, edge-dummy counts |
| tests/ | pytest tests of measure/ and benches/, with inputs in tests/cases/; the planted faults in tests/faults/ |
| signoff/ | soma.toml (kind models, every row), soma.limits.toml (copy of the lock), integrator.toml (kind analog: the drawn core), pending |
| docs/ | datasheet.md, review.md (the design review's findings and their checks), design-notes.md (failures, causes, fixes), the datasheet's plots and integrator_layout.png |
| runs/ | records of attempts (dead_time, ota, switches, cmp_delay, cmp_offset, oneshot, drift, lowend, supply_slow, supply_fast, tempco_slow, model), crossings (crossings.toml, crossings.md), the mismatch report (mismatch.md), the model's sweep (sweep.md) |
| doc/ | design_review.rst (cases from the second review of the plan) |
