# sopifn: integrate-and-fire soma. Needs ngspice, the SKY130 kit in $PDK_ROOT, python3 with
# numpy and pytest, and the sign-off tool `signoff`.
SHELL := /bin/bash
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: neuron test unit signoff pending mismatch clean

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

# the trimmed gain of SAMPLES fixed-seed mismatch samples at tt (and the nominal run, which the
# gain row shares), through signoff; the report, failures too, goes to MISMATCH_MD. Each trim
# runs two ngspice processes at once, so JOBS trims use 2*JOBS cores. `--at mim=1` folds the
# trim_mim row's runs into the nominal one. signoff takes --samples 2 or more.
SAMPLES ?= 30
JOBS ?= 4
MISMATCH_OUT ?= build/mismatch
MISMATCH_MD ?= runs/mismatch.md
MISMATCH_CMD = signoff sim signoff/soma.toml trim --corner tt --at mim=1 --samples $(SAMPLES) -j $(JOBS) --out $(MISMATCH_OUT)
mismatch:
	@mkdir -p build $(dir $(MISMATCH_MD)); set -o pipefail; \
	$(MISMATCH_CMD) 2>&1 | tee build/mismatch.log; status=$$?; \
	python3 benches/mismatch_report.py --out $(MISMATCH_OUT) --log build/mismatch.log \
	  --status $$status --samples $(SAMPLES) --command "$(MISMATCH_CMD)" > $(MISMATCH_MD); rep=$$?; \
	echo "wrote $(MISMATCH_MD)"; [ $$status -eq 0 ] && [ $$rep -eq 0 ]

clean:
	rm -rf build
