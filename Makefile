# ---------------------------------------------------------------------------------------------
# Makefile: build, test and sign-off targets of sopifn
# ---------------------------------------------------------------------------------------------
# sopifn: integrate-and-fire soma. Needs ngspice, the SKY130 kit in $PDK_ROOT, python3 with
# numpy and pytest, and the sign-off tool `signoff`.
SHELL := /bin/bash
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: neuron test unit signoff pending mismatch crossings crossings-sim clean layout model sweep

# ---- simulation and tests ------------------------------------------------------------------------
# the soma at tt with 1 nA in: prints the spike rate
neuron: layout
	signoff sim signoff/soma.toml rate --corner tt

# unit tests of the measurement code, then every signoff configuration
test: unit signoff

unit: model
	python3 -m pytest -q tests

signoff: layout model
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done

# ---- layout of the drawn core --------------------------------------------------------------------
# the drawn integrator core: GDS, a picture for docs/, and the schematic that LVS compares, which
# is cells/ without the estimated parasitics (the Cw_* wire loads and the kit's parasitic well
# diodes): the extraction stands for the wires, and no extractor draws a well junction as a device
LVS_CELLS := integrator ota cinv
layout: build/gds/integrator.gds $(LVS_CELLS:%=build/lvs/%.spice)

build/gds/integrator.gds: layout/integrator.py
	mkdir -p build/gds
	$${PYTHON_EXE:-python3} layout/integrator.py $@ docs/integrator_layout.png

build/lvs/%.spice: cells/%.spice
	mkdir -p build/lvs
	grep -v -e '^Cw_' -e 'sky130_fd_pr__model__parasitic__diode_' $< > $@

# ---- Verilog-A model and its sweep ---------------------------------------------------------------
# the soma's Verilog-A model, compiled from source (benches/model.py loads it into ngspice)
model: build/model/soma.osdi

build/model/soma.osdi: model/soma.va
	mkdir -p build/model
	openvaf model/soma.va -o $@

# the model's 25-point sweep at tt, slow and fast beside the transistors' 5 points at the trimmed
# code (signoff's model and linearity benches), recorded in runs/sweep.md, failures too, and drawn
# as docs/rate_vs_current.png
SWEEP_OUT ?= build/sweep
SWEEP_CMD = signoff sim signoff/soma.toml model linearity --corner tt,slow,fast --samples 0 -j 1 --out $(SWEEP_OUT)
sweep: layout model
	@python3 -c 'import matplotlib' 2>/dev/null || python3 -m pip install matplotlib
	@mkdir -p build runs; set -o pipefail; \
	started=$$(python3 benches/mismatch_report.py --commit); \
	$(SWEEP_CMD) 2>&1 | tee build/sweep.log; status=$$?; \
	python3 benches/sweep.py --out $(SWEEP_OUT) --log build/sweep.log --status $$status \
	  --command "$(SWEEP_CMD)" --png docs/rate_vs_current.png --started "$$started" > runs/sweep.md; rep=$$?; \
	echo "wrote runs/sweep.md"; [ $$status -eq 0 ] && [ $$rep -eq 0 ]

# ---- sign-off status, mismatch and crossings records ---------------------------------------------
pending:
	@cat signoff/pending

# the trimmed gain of SAMPLES fixed-seed mismatch samples at tt (and the nominal run, which the
# gain row shares), through signoff; the report, failures too, goes to MISMATCH_MD. Each trim
# runs two ngspice processes at once, so JOBS trims use 2*JOBS cores. `--at mim=1` folds the
# trim_mim row's runs into the nominal one. signoff takes --samples 2 or more.
SAMPLES ?= 30
JOBS ?= 4
MISMATCH_OUT ?= build/mismatch
MISMATCH_MD ?= runs/mismatch.md
MISMATCH_CMD = signoff sim signoff/soma.toml trim --corner tt --at mim=1 --samples $(SAMPLES) -j $(JOBS) --out $(MISMATCH_OUT)
mismatch: layout
	@mkdir -p build $(dir $(MISMATCH_MD)); set -o pipefail; \
	started=$$(python3 benches/mismatch_report.py --commit); \
	$(MISMATCH_CMD) 2>&1 | tee build/mismatch.log; status=$$?; \
	python3 benches/mismatch_report.py --out $(MISMATCH_OUT) --log build/mismatch.log \
	  --status $$status --samples $(SAMPLES) --command "$(MISMATCH_CMD)" --started "$$started" \
	  > $(MISMATCH_MD); rep=$$?; \
	echo "wrote $(MISMATCH_MD)"; [ $$status -eq 0 ] && [ $$rep -eq 0 ]

# the blocks' own benches at the corners' crossings (runs/crossings.toml: C1 slow and cold, C2 fast
# and hot at 0.55 V, C3 and C4 passives against transistors), outside `make signoff`. One bench at a
# time, its four crossings on XJOBS cores (one ngspice each); the record, failures too, goes to
# CROSSINGS_MD, read against the rows of signoff/soma.toml.
XBENCHES ?= ota integrator comparator oneshot threshold booster spikebuf stability
XJOBS ?= 2
CROSSINGS_OUT ?= build/crossings
CROSSINGS_MD ?= runs/crossings.md
crossings-sim:
	@mkdir -p $(CROSSINGS_OUT); set -o pipefail; for b in $(XBENCHES); do \
	  echo "== signoff sim runs/crossings.toml $$b --corner C1,C2,C3,C4"; \
	  signoff sim runs/crossings.toml $$b --corner C1,C2,C3,C4 -j $(XJOBS) --out $(CROSSINGS_OUT)/$$b \
	    2>&1 | tee $(CROSSINGS_OUT)/$$b.log; echo "exit $$?" >> $(CROSSINGS_OUT)/$$b.log; done
crossings: crossings-sim
	@python3 benches/crossings_report.py --out $(CROSSINGS_OUT) --config signoff/soma.toml \
	  --benches "$(XBENCHES)" > $(CROSSINGS_MD); rep=$$?; echo "wrote $(CROSSINGS_MD)"; \
	  [ $$rep -eq 0 ] || echo "crossings: some cases break (see $(CROSSINGS_MD))"; exit $$rep

# ---- housekeeping --------------------------------------------------------------------------------
clean:
	rm -rf build
