# norsigma: build, main run and checks
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all build loop test pytest signoff pending vco-drift clean

all: loop

build: build/sequencer.vvp

build/sequencer.vvp: rtl/sequencer.sv
	mkdir -p build
	iverilog -g2012 -Wall -o $@ $<

# main job: the whole loop at tt, vin = +0.5 FS
loop: build
	signoff sim signoff/norsigma.toml loop --corner tt --at vin=0.5

pytest: build
	$(PYTHON) -m pytest -q tests

signoff: build
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

test: pytest signoff pending

# VCO drift with the 27 C trim code over supply and temperature (DR2), recorded in doc/
vco-drift: build
	$(PYTHON) scripts/vco_drift.py

clean:
	rm -rf build
