# sopifn: integrate-and-fire soma. Needs ngspice, the SKY130 kit in $PDK_ROOT, python3 with
# numpy and pytest, and the sign-off tool `signoff`.
SHELL := /bin/bash
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: neuron test unit signoff pending clean

# the soma at tt with 1 nA in: prints the spike rate
neuron:
	signoff sim signoff/soma.toml rate --corner tt

# unit tests of the measurement code, then every signoff configuration
test: unit signoff

unit:
	python3 -m pytest -q tests

signoff:
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done

pending:
	@cat signoff/pending

clean:
	rm -rf build
