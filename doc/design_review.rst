Second review of the plan: cases that held
==========================================

Cases found by reading the plan (architecture.md of the project's plan) and the specification,
with no simulation behind them. Each entry says, in short, what the case is, whether it held for the
plan, and where the project now answers it. Figures quoted in the project's other documents name
the run that made them.

1. The gain rows could pass without the extracted core
------------------------------------------------------
Held for the plan. The specification asks for rate gain on transistors with the extracted integrator
core inside the whole neuron; the plan judged the neuron and trim benches in the schematic
configuration only, and dropped the Cw_* wire loads once a block was drawn, so coupling added by
the layout (GFB or OUT onto IN) would never reach a gain row.

Rule adopted: once the core is drawn, the neuron and trim decks of signoff/soma.toml simulate the
integrator netlist extracted in the same CI run in place of its schematic, and the Cw_* loads stay
wherever a schematic is still simulated. Status: not built yet (the core is not drawn); the case
stands in signoff/pending under extracted_core.

2. With both rails of both pairs starved, the OTA delivers no signal current
----------------------------------------------------------------------------
Held for the plan. If I2/I3 share a starved source and a starved sink as I1/I4 do, the currents
into X and OUT sum to the difference of the source and sink currents, a constant, whatever the
input does; only a starving device leaving saturation (the slow corner) lets the output move, and
then the bias no longer sets current, gm or power.

Fix in cells/ota.spice: the load pair's nfet halves return to VSS, its pfet halves stay starved
from PB; both rails of the input pair stay starved. The ota block bench prints gm(INM) and A0
over OUT 0.05..0.32 V at each corner.

3. The trim budget left out comparator offset
---------------------------------------------
Held for the plan. The threshold trim must also absorb the comparator's offset, which the plan's
list of raw errors omitted; with MIM at 1.15 and T0 = 1 us a comparator firing 25 mV early leaves
the gain stuck near -5 %, and no row combined offset with MIM spread.

Rule adopted: the comparator's 3-sigma offset is at most 10 mV, with all other raw errors within
20 %; a row of signoff/soma.toml (cmp_offset) checks it by a fixed-seed mismatch run (30 samples)
of the comparator's block bench. Status: still open; at tt the 3-sigma offset is 13 mV
(signoff sim, comparator bench, schematic), listed in signoff/pending.

4. The junctions of the floating wells were missing from the simulated circuit
------------------------------------------------------------------------------
Held for the plan. The netlist rules gave source and drain junctions (ad/as/pd/ps) and wire loads,
but not the isolated p-well to deep n-well, deep n-well to substrate and n-well to substrate
junctions, so neither their capacitance nor their leakage was simulated; both matter for start-up
through pseudo-resistors carrying sub-pA, and for the well bias when hot.

Fix: every separately biased well and deep n-well carries the kit's parasitic well diode with an
estimated area (cells/README.md states the rule), to be kept in the netlist used after extraction.
Open part: the kit's diode models give no operating point with neither terminal at ground, so the
diodes of wells whose far side is VDD (an isolated p-well over its deep n-well) are returned to VSS:
the capacitance is there, but such a diode leaks out of the p-well where the real junction leaks
into it. The comparator's isolated p-well has no diode at all. Both are listed in signoff/pending.
