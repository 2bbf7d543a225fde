# sopifn: integrate-and-fire soma. Needs ngspice, the SKY130 kit in $PDK_ROOT, python3 with
# numpy and pytest, and the sign-off tool `signoff`.
SHELL := /bin/bash
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: neuron test unit signoff pending clean layout

# the soma at tt with 1 nA in: prints the spike rate
neuron:
	signoff sim signoff/soma.toml rate --corner tt

# unit tests of the measurement code, then every signoff configuration
test: unit signoff

unit:
	python3 -m pytest -q tests

signoff: layout
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done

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

pending:
	@cat signoff/pending

clean:
	rm -rf build
