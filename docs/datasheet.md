# sopifn datasheet: integrate-and-fire neuron soma, SKY130, 0.6 V

Figures in this datasheet come from the runs named beside them. Each says whether it comes from
the schematic, from the extracted layout of the integrator core (the soma's benches simulate the
core as drawn and extracted, capacitance only, with every other block as its schematic) or from the
Verilog-A model.

## 1. Description

sopifn turns a synaptic current of 100 pA to 10 nA, sourced into IN, into a train of spikes at
5.00 kHz per nA, from one 0.6 V rail (0.55 to 0.65 V, 0 to 70 C). It is a hard analog macro for
battery-less sensor chips whose spiking network runs at 0.6 V.

The input current discharges a MIM feedback capacitor Cf from the 0.3 V reference towards a
threshold near 0.1 V. At the threshold the comparator fires; a one-shot resets Cf in two
non-overlapping phases through boosted switches, and the spike buffer stretches the spike for a
counter flop. The rate follows

    f = I / (Q + I * T0),    Q = Cf * (VREF - VTHR),    T0 = the dead time of each spike

so that f is 5.00 kHz/nA at Q = 0.2 pC. A five-bit trim of the threshold divider sets Q in
production (section 5). The integrator's OTA is a single-stage inverter OTA whose inverters are
composite transistors with forward body bias: nfet_01v8 stacks in isolated p-wells over deep
n-well, pfet_01v8 stacks in n-wells of their own.

```
          VREF 0.3 V                                  IBIAS (10 nA sunk by the host)
             |        |                                    |
             |   +----+------------+                  +----+----+
             |   | threshold       |<-- T4..T0        |  bias   |--> PB, NB to every block, NS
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

## 2. Pins

The macro has eleven pins; the table gives each one's direction and level.

| pin | direction | description |
|---|---|---|
| IN | input, current | synaptic current, 100 pA to 10 nA sourced into the pin; held near VREF by the OTA |
| VREF | input, supply | 0.3 V reference; only the threshold divider draws DC from it (at most 30 nA) |
| IBIAS | input, current | bias current, 10 nA sunk from the pin by the host; every block's bias is mirrored from it |
| T4..T0 | input, logic | trim code (T4 the MSB), VSS or VDD levels; a high bit shorts its divider segment |
| SPIKE | output, logic | one pulse of about 2.5 us per spike, VSS to VDD, for a counter flop |
| VDD | supply | 0.55 to 0.65 V |
| VSS | supply | ground |

## 3. Operating conditions

The rows of section 4 are judged over the conditions below, at the typical corner and the two
extremes; section 10 says which rows this release does not meet.

| condition | value |
|---|---|
| supply VDD | 0.55 to 0.65 V (0.6 V typical) |
| temperature | 0 to 70 C (27 C typical) |
| VREF | 0.3 V, source impedance 10 kOhm (as simulated) |
| IBIAS | 10 nA sunk, with 1 pF on the pin (as simulated) |
| synaptic current | 100 pA to 10 nA, with 0.2 pF of synapse capacitance on IN (as simulated) |
| SPIKE load | one sky130_fd_sc_hd__dfxtp_1 toggle flop and 20 fF |
| corners | tt: tt, 0.6 V, 27 C; slow: ss, 0.55 V, 0 C, resistors and capacitors high; fast: ff, 0.65 V, 70 C, resistors and capacitors low |

## 4. Electrical characteristics

The table below holds every row of the specification (the locked limits) and the project's own
block rows, with each row's limit and its figure at the three corners. Figures are from
the sign-off run `signoff run signoff/soma.toml` of 738ff40 (2026-12-25 18:21): transistor level, the integrator core drawn and extracted (capacitance
only) in every soma bench, every other block its schematic with estimated wire loads. The block
rows of the OTA, comparator, one-shot, threshold and spike buffer judge those blocks' schematics,
the integrator's rows the extracted core; model_match and inl25 compare the Verilog-A model (model/soma.va) with the
transistors. "n/a" marks a corner that the row does not name; a range is the spread over the
row's conditions (MIM factor, temperature, mismatch samples). The table is printed by
benches/datasheet_table.py from that run's spec/values.csv. Rows marked missed are open and
listed, each with its records, in signoff/pending (section 10).

| row | what | limit | tt | slow | fast | status |
|---|---|---|---|---|---|---|
| function_tt | Rate at 100 pA, 1 nA and 10 nA against 5.00 kHz/nA, untrimmed, typical | <= 10 % | 6.56 | n/a | n/a | met |
| function | Rate at 100 pA, 1 nA and 10 nA against 5.00 kHz/nA, untrimmed, inside the trim range | <= 20 % | 6.56 | 14.92 | 6.058 | met |
| gain | Rate gain after trim, 27 C and 0.6 V, every process corner | 4.9..5.1 kHz/nA | 5.001 | 4.988 | 4.985 | met |
| gain_mismatch | Rate gain after trim under mismatch, six fixed seeds, typical | 4.9..5.1 kHz/nA | 4.961..5.022 | n/a | n/a | met |
| trim_mim | Rate gain after trim with the MIM capacitance at 0.85 and 1.15 of nominal, every process corner | 4.9..5.1 kHz/nA | 5.011..5.038 | 4.995..5.004 | 4.984..5.009 | met |
| inl | Nonlinearity after trim at 100 pA, 300 pA, 1 nA, 3 nA and 10 nA against a least-squares line, % of the 10 nA rate | <= 1 % | 1.477 | 3.244 | 0.859 | missed |
| dead_time | Dead time per spike, comparator delay plus refractory: T0 from the rates at 1 nA and 10 nA | <= 1.4 us | 2.003 | 4.211 | 1.191 | missed |
| lowend_hot | Rate at 100 pA at 70 C against the trimmed gain line (trim at 27 C, 0.6 V) | <= 10 % | n/a | 12.15 | 1.469 | missed |
| lowend_hot_fast | Rate at 100 pA at 70 C against the trimmed gain line, fast corner (stretch) | <= 5 % | n/a | n/a | 1.469 | met (stretch) |
| tempco | Trimmed gain movement over 0 to 70 C, each process corner | <= 3 % | 1.136 | 2.995 | 4.305 | missed |
| supply | Trimmed gain movement over 0.55 to 0.65 V | <= 1 % | 0.8146 | 2.634 | 1.737 | missed |
| power | Power with 1 nA input, reference and bias currents included, typical | <= 260 nW | 198.2 | n/a | n/a | met |
| model_match | Verilog-A model rate against the transistors at 1 nA | <= 3 % | 0.2371 | 0.04344 | 0.7711 | met |
| stability | Least phase margin of the OTA loop, in reset and integrating | >= 60 deg | 83.35 | 86.15 | 97.42 | met |
| startup | Supply ramp to a settled spike period at 1 nA, every node starting at 0 V | <= 10 ms | 0.3234 | 0.3285 | 0.3777 | met |
| counter | Spikes at 100 pA, 1 nA and 10 nA after which the bench's counter flop does not toggle exactly once | <= 0 spikes | 0 | n/a | 0 | met |
| ota_gm | OTA transconductance from INM, OUT at 0.3 V | >= 4.5 uS | 3.438 | n/a | n/a | missed |
| ota_gm_slow | OTA transconductance from INM at the slow corner | >= 3.5 uS | n/a | 1.209 | n/a | missed |
| ota_cap | OTA input plus output capacitance (gate, overlap and junction; not Cf) | <= 1.2 pF | 1.288 | 1.371 | 1.489 | missed |
| ota_tau2 | Phi2 settling time constant (csyn + C_IN + Cf + C_OUT)/gm | <= 0.55 us | 0.7235 | n/a | 1.062 | missed |
| ota_tau2_slow | Phi2 settling time constant at the slow corner | <= 0.7 us | n/a | 2.127 | n/a | missed |
| ota_a0 | OTA DC gain, least over OUT 0.05..0.32 V | >= 40 dB | 10.48 | 13.59 | 4.406 | missed |
| ota_a0_hi | OTA DC gain, least over OUT 0.2..0.32 V | >= 40 dB | 35.61 | 37.09 | 12.57 | missed |
| ota_trip | OTA trip (INM in unity feedback) minus INP, systematic | -5..5 mV | 0.2252 | -13.15 | -9.092 | missed |
| ota_trip_tmove | Move of the OTA trip over 0..70 C | <= 2 mV | 1.457 | 12.32 | 9.285 | missed |
| ota_trip_vmove | Move of the OTA trip over 0.55..0.65 V | <= 1 mV | 1.213 | 13.83 | 2.553 | missed |
| ota_move_tmove | Move over 0..70 C of the static input move between OUT = VREF and OUT = 0.1 V | <= 1 mV | 2.748 | 0.9661 | 7.618 | missed |
| ota_move_vmove | Move over 0.55..0.65 V of the static input move between OUT = VREF and OUT = 0.1 V | <= 1 mV | 0.17 | 0.8487 | 1.734 | missed |
| ota_idd | OTA supply current | <= 230 nA | 203.2 | n/a | n/a | met |
| int_qinj | Net charge into IN when S_fb opens | -1.5..1.5 fC | -0.3284 | -0.2837 | -0.5111 | met |
| int_qinj_move | Move of the charge into IN over VDD 0.55..0.65 V | <= 0.5 fC | 0.3958 | 0.2619 | 0.6848 | missed |
| int_rsh | S_sh resistance at its booster's level | <= 8 kOhm | n/a | 4.344 | n/a | met |
| int_rref | S_ref resistance at its booster's level | <= 8 kOhm | n/a | 4.927 | n/a | met |
| int_rint | S_int resistance, worst over CO 0.05..0.3 V | <= 250 kOhm | n/a | 786.6 | n/a | missed |
| int_t0loop | I-dependent residue of IN left by the reset at 1 and 10 nA, as time | <= 0.3 us | 0.7156 | n/a | 0.5459 | missed |
| int_t0loop_slow | I-dependent residue of IN left by the reset, as time, slow corner | <= 0.4 us | n/a | 0.8533 | n/a | missed |
| int_leak | Leakage into IN while integrating | -2..2 pA | n/a | n/a | -1.763 | met |
| cmp_delay | Comparator delay, taken apart from the offset with two ramp slopes (10 and 1 mV/us) | <= 0.15 us | 0.6152 | 1.046 | 0.2736 | missed |
| cmp_sysoff | Comparator systematic offset (INP - INN at firing, from two ramp slopes) | -3..3 mV | -0.00976 | -0.4601 | -2.324 | met |
| cmp_offset_tmove | Move of the comparator offset over 0..70 C | <= 1.5 mV | 0.01148 | 0.4402 | 2.247 | missed |
| cmp_offset_vmove | Move of the comparator offset over 0.55..0.65 V | <= 0.5 mV | 0.4424 | 0.1006 | 1.908 | missed |
| cmp_offset | Comparator offset under mismatch, 3 sigma about the mean, 30 fixed seeds | -10..10 mV | -10.2..8.602 | n/a | n/a | missed |
| cmp_idd | Comparator supply current | <= 80 nA | 72.42 | n/a | n/a | met |
| os_phi12 | Reset length phi1 + phi2 (SH rising to REF falling) | <= 0.75 us | 0.4805 | 0.5276 | 0.4668 | met |
| os_fire_int | FIRE rising to INT rising: the whole reset as the integrator sees it | <= 0.55 us | 0.5322 | n/a | 0.4885 | met |
| os_fire_int_slow | FIRE rising to INT rising at the slow corner | <= 0.65 us | n/a | 0.9058 | n/a | missed |
| os_phi1 | Phi1 (SH high): five time constants of the writing path | >= 0.12 us | 0.1508 | 0.2024 | 0.14 | met |
| os_phi2 | Phi2 (SH falling to REF falling) | 0.3..0.45 us | 0.3296 | n/a | n/a | met |
| os_int_last | INT rises after REF's boosted gate has fallen below 0.35 V (S_ref open before S_int closes) | >= 0 ns | 20.16 | 213.6 | 6.051 | met |
| os_int_first | INT falling minus SH falling: S_int opens just before S_sh does (within 50 ns) | -50..0 ns | -0.922 | -7.299 | -0.68 | met |
| os_move | Move of phi1 + phi2 over VDD 0.55..0.65 V | <= 3 % | 0.9647 | 5.564 | 0.8186 | missed |
| os_single | One reset sequence per FIRE over 200 us: SH's high time in units of phi1 | 0.9..1.1 phi1 | 1.003 | 0.9969 | 0.9973 | met |
| os_idd | One-shot, three boosters and spike buffer, average supply current at 5 kHz | <= 20 nA | 14.55 | n/a | n/a | met |
| thr_iref | Divider current from VREF, worst code | <= 30 nA | 24.28 | 21.1 | 28.56 | met |
| thr_top | VTHR at code 0: swing at -25 % of 0.2 V | 0.148..0.152 V | 0.1499 | 0.1499 | 0.1498 | met |
| thr_bottom | VTHR at code 31: swing at +25 % of 0.2 V | 0.048..0.052 V | 0.05014 | 0.05029 | 0.0501 | met |
| sb_rise | SPIKE rise time into the counter flop and 20 fF | <= 50 ns | 3.094 | 19.3 | 1.626 | met |
| sb_fall | SPIKE fall time into the counter flop and 20 fF | <= 50 ns | 3.32 | 20.08 | 1.619 | met |
| sb_width | SPIKE high time: long enough for the counter flop at 0 C (it needs 0.5..0.75 us at tt), short against the 20 us period at 10 nA | 1..5 us | 2.549 | 3.765 | 1.646 | met |
| inl25 | Model's 25-point sweep, 100 pA to 10 nA log-spaced at the trimmed code: largest residual from a least-squares line with intercept, % of the 10 nA rate (stretch) | <= 1 % | 2.245 | 4.748 | 1.551 | missed (stretch) |

## 5. Trim procedure

The production trim measures the rate at 1 nA and 8 nA, over eight periods each, at the default
code (19, VTHR near VREF/3), at 27 C and 0.6 V. The gain is the chord g = (f(8 nA) - f(1 nA)) / 7 nA.
Since g ~ 1 / (VREF - VTHR), the swing that 5.00 kHz/nA needs is dV(default) * g / 5.00; the code
whose VTHR, from a DC run of the divider at the same corner, gives the nearest swing is programmed
and measured. A neighbouring code is measured only if that gain misses 5.00 kHz/nA by more than
half a step. Two or three codes are measured in all (benches/trim.py, measure/trim.py).

The trim reaches VTHR from VREF/2 (code 0) to VREF/6 (code 31), a swing of 0.15 to 0.25 V, so it
corrects raw gains from 0.8 to 1.33 times nominal. It converges at every corner, with the MIM
capacitance also at 0.85 and 1.15 of the kit's nominal (row trim_mim).

## 6. Curves

Figure 1 shows the spike rate against the synaptic current at the trimmed code at the three
corners: the model's 25-point sweep (lines) and the transistor soma's five linearity points
(circles), from `make sweep` (runs/sweep.md names its run). The model's parameters come from block
benches at each corner only (int_reset, comparator and the divider's DC run; benches/model.py).

![rate against current](rate_vs_current.png)

Figure 2 shows the trimmed gain at 0, 27 and 70 C and 0.6 V at each corner's process (tempco
bench, trim at 27 C and 0.6 V; the grey band is the gain row's 4.9..5.1 kHz/nA), and Figure 3 each
linearity point's residual from the least-squares line with intercept, as % of the 10 nA rate, at
each corner's own temperature and supply (linearity bench; the grey band is the inl row's 1 %). Both are drawn by benches/plots.py from
the sign-off run `signoff run signoff/soma.toml` of 738ff40 (2026-12-25 18:21) (transistor level, core extracted).

![gain against temperature](gain_vs_temp.png)

![linearity residuals](inl.png)

## 7. Power

The soma draws 198.2 nW at tt, 0.6 V and 27 C with 1 nA in, the reference current included
(row power, limit 260 nW; power bench, whole spike periods, the sign-off run `signoff run signoff/soma.toml` of 738ff40 (2026-12-25 18:21)). The blocks'
own benches give the split at tt (schematic): the OTA 203.2 nA (row ota_idd), the comparator 72.4 nA
(cmp_idd), the one-shot with its three boosters and the spike buffer 14.5 nA averaged at 5 kHz
(os_idd), the bias block 30 nA by design (the 10 nA reference and two 10 nA branches, PB's NB line
and S_sh's booster sink line NS), and the divider 24.3 nA from VREF at its worst code (thr_iref).

At the fast corner (ff, 70 C) the boosters' and the one-shot's idle leakage grows to about
0.7 uA (oneshot bench, os_idd at fast: 710 nA, schematic); the specification bounds power at tt
only, and no row bounds it at fast.

## 8. Area

The drawn integrator core measures 21,991 um2 as signoff reports it (integrator.area_um2 of
`signoff run signoff/integrator.toml` on 738ff40), its dummy columns included. The other blocks
are not drawn. Their area is an estimate, not a layout: each block's device footprint from its
schematic, times the ratio of area to footprint of the drawn core (3.07), by
benches/area_estimate.py (measure/area.py gives the footprint rules). The soma as drawn core plus
that estimate is about 45,200 um2 (0.045 mm2). The dummy columns raised the core's ratio of area
to footprint from 2.82 to 3.07, which also raises the estimate of the undrawn blocks.

| block | device footprint, um2 | area, um2 |
|---|---|---|
| integrator (drawn) | 7165 | 21991 |
| threshold | 4936 | 15150 (estimate) |
| oneshot | 1289 | 3956 (estimate) |
| comparator | 314 | 964 (estimate) |
| booster (two in the soma) | 259 | 795 each (estimate) |
| boostsh | 314 | 963 (estimate) |
| spikebuf | 114 | 349 (estimate) |
| bias | 66 | 203 (estimate) |

The plan's area budget (soma 0.02 mm2, drawn core 0.01 mm2) is not met: the core's OTA array
(eight composite inverters with wide two-finger devices in separate wells, between four dummy
columns) and the divider's poly string (about 2.8 mm of res_xhigh_po strip) take most of it.

## 9. Layout

The integrator core (OTA, Cf, the reset switches and their dummies) is drawn by layout/integrator.py,
a klayout.db script (`make layout`): the eight composite inverter halves in common centroid (ABBA
for each pair), the nfet p-wells over a deep n-well with its ring, the pfet n-wells apart, Cf as a
2x2 common-centroid MIM, and the switch row with its edge dummies. Each pair's four columns stand
between two dummy columns, D I1a I4a I4b I1b D and D I2a I3a I3b I2b D: the same wells and taps as
a real column and one finger of the cinv devices' W and L at each device's place, every terminal
on its well (off, no junction biased), so that the outer columns see the same neighbours as the
inner ones; 16 dummies in all, and two in the switch row. signoff/integrator.toml finds no DRC
error in the kit's KLayout deck or in Magic, an LVS match, and row int_dummies: no edge dummy
differs between the extraction and the schematic (LVS sets dummies aside, so this row counts them
by model, size, well and net).

![integrator core layout](integrator_layout.png)

## 10. Limits of this release

Rows that this release does not meet stand in signoff/pending, each with its best figure and its
recorded attempts in runs/; CI prints the list. In short:

- Dead time, linearity, low-end at 70 C, temperature and supply drift: the first landing's OTA
  loses its gain below OUT = 0.2 V (stack headroom), so each reset leaves IN off its balance level
  and the dead time is 2.0 us at tt and 4.2 us at slow (limit 1.4 us). dead_time, inl, lowend_hot
  (slow), tempco (fast; slow meets it with 0.005 % to spare) and supply (slow, fast) miss with it
  (docs/design-notes.md).
- The OTA's own budgets (gm, capacitance, tau2, A0, trip and its moves), the comparator's delay and
  offset moves at fast, the one-shot's length at slow and its move over supply at slow, S_int's
  resistance at slow, the loop residue and the injection's move at fast.
- The comparator's 3-sigma offset over 30 samples: 10.2 mV at its worst end against 10 mV.
- Not built: Cf is 0.74 pF of MIM rather than the specification's 1 pF, and the OTA is the first
  landing's (current-fed wells) rather than the improved composite transistor with pseudo-resistor
  wells (both built, recorded in runs/ota.md and taken out). The isolated p-wells' diodes are
  returned to VSS in simulation (well_diodes).
- The kit's counter flop cannot toggle at ss, 0 C, 0.55 V within a 20 us spike period, so the
  counter row holds at tt and fast only; the rates at slow come from SPIKE.

The soma holds no synthesised logic; the logic checks (Icarus reset test, OpenROAD flow, a planted
logic fault) have nothing to judge.
