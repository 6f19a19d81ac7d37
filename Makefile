# norsigma: build, main run and checks
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all deps build loop test pytest signoff pending vco-drift clean

all: loop

# Python packages of the benches and tests
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt

build: build/sequencer.vvp

build/sequencer.vvp: rtl/sequencer.sv
	mkdir -p build
	iverilog -g2012 -Wall -o $@ $<

# main job: the whole loop at tt, vin = +0.5 FS
loop: deps build layout
	signoff sim signoff/norsigma.toml loop --corner tt --at vin=0.5 --samples 0

# the loop near full scale at the two extreme corners, recorded in doc/loop_extremes.md
.PHONY: loop-extremes
loop-extremes: build layout
	mkdir -p build/extremes
	@# both corners run even when the first misses a row, and the target then fails
	failed=0; for corner in ss_cold ff_hot; do \
	  signoff sim signoff/norsigma.toml loop --corner $$corner --at vin=-0.9,0.9 --samples 0 -j 2 \
	    > build/extremes/$$corner.log 2>&1 || failed=1; \
	  cat build/extremes/$$corner.log; \
	done; exit $$failed

# the whole loop with a -3 dBFS tone for 1,024 clocks after READY at one corner and trim code,
# and the model on the same record, recorded in a section of doc/spectrum.md; the loop takes two
# to four hours on one core, and the params bench runs beside it
CORNER ?= tt
CODE ?= 16
SPECTRUM_OUT ?= build/spectrum/$(CORNER)_$(CODE)
# the loop deck's tolerance for a ring's bend (doc/loop_timing.md, settings on the ring's bend)
SPECTRUM_SETTINGS ?= --at looptol=5e-4
SPECTRUM_RUN = signoff sim tb/spectrum/spectrum.toml loop params -D code=$(CODE) --corner $(CORNER) \
  --at vin=0 --at trim=$(CODE) --at tone=0.70795 --at ftone=292968.75 --at tstop=11.4u \
  $(SPECTRUM_SETTINGS) --samples 0 -j 2 --out $(SPECTRUM_OUT)
.PHONY: spectrum spectrum-record
spectrum: build layout
	$(SPECTRUM_RUN)
	$(MAKE) spectrum-record

# doc/spectrum.md from a finished run, without running it again
spectrum-record:
	$(PYTHON) scripts/spectrum.py $(SPECTRUM_OUT) --corner $(CORNER) --code $(CODE) \
	  --command "$(SPECTRUM_RUN)"

pytest: deps build
	$(PYTHON) -m pytest -q tests

# signoff gives each planted fault its share of -j (eight cores and four faults: two runs at a
# time), so a fault whose bench runs at three corners takes two rounds. With -j at one and a
# half times the cores, each fault runs its three corners at once. The spec group then has a
# third more runs than cores side by side, which takes about the same CPU (doc/loop_timing.md).
SIGNOFF_JOBS ?= $(shell echo $$(( $$(nproc) * 3 / 2 )))

signoff: build layout
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config -j $(SIGNOFF_JOBS)"; \
	  signoff run $$config -j $(SIGNOFF_JOBS) || exit 1; \
	done

# frontend GDS from its Magic script (about 5 s, so it is always rebuilt)
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
.PHONY: layout layout-png

layout:
	mkdir -p build/gds
	rm -f build/gds/frontend.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/frontend.tcl < /dev/null > build/gds/frontend.log 2>&1 || (tail -20 build/gds/frontend.log; exit 1)
	test -s build/gds/frontend.gds

# sequencer through the stock ORFS flow, output in build/flow
.PHONY: flow
flow:
	sh flow/run.sh

# picture of the frontend layout for the documents
layout-png: layout
	$(PYTHON_EXE) scripts/layout_png.py build/gds/frontend.gds doc/frontend_layout.png

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# The tests run beside signoff, whose last runs leave cores idle, and their log is printed after
# it. Both must pass.
test: deps build
	$(PYTHON) -m pytest -q tests > build/pytest.log 2>&1 & tests=$$!; \
	$(MAKE) --no-print-directory signoff; checks=$$?; \
	wait $$tests; passed=$$?; \
	echo "== pytest"; cat build/pytest.log; \
	$(MAKE) --no-print-directory pending; \
	test $$checks -eq 0 && test $$passed -eq 0

# VCO drift with the 27 C trim code over supply and temperature (DR2), recorded in doc/
vco-drift: build
	$(PYTHON) scripts/vco_drift.py

# mismatch spread of the short frontend and VCO benches, 30 samples at tt (doc/mismatch.md)
MISMATCH_BENCHES ?= cmfb vco
JOBS ?= 1
.PHONY: mismatch
mismatch:
	-signoff sim tb/mismatch/mismatch.toml $(MISMATCH_BENCHES) --corner tt --samples 30 -j $(JOBS) --out build/mismatch
	$(PYTHON) scripts/mismatch.py build/mismatch --benches $(MISMATCH_BENCHES) \
	  --command "signoff sim tb/mismatch/mismatch.toml $(MISMATCH_BENCHES) --corner tt --samples 30 -j $(JOBS)"

# the vco bench with the quantizers on the phases, at the three corners, outside CI (doc/vco_loop.md)
.PHONY: vco-loop
vco-loop: build
	signoff sim tb/vco_loop/vco_loop.toml vco -j $(JOBS) --out build/vco_loop

# the block benches at the four crossed corners, outside CI (doc/crossed_corners.md)
CROSSED_BENCHES ?= startup cmfb noise quantizer vco trim
.PHONY: crossed
crossed:
	-signoff sim tb/crossed/crossed.toml $(CROSSED_BENCHES) -j $(JOBS) --out build/crossed
	$(PYTHON) scripts/crossed_corners.py build/crossed --benches $(CROSSED_BENCHES) \
	  --command "signoff sim tb/crossed/crossed.toml $(CROSSED_BENCHES) -j $(JOBS)"

# VCO frequency at nine trim codes for each process at 1.8 V and 27 C (doc/trim_curve.md)
TRIM_CURVE_COMMAND = signoff sim tb/trim_curve/trim_curve.toml trim_curve --samples 0 -j 1 --out build/trim_curve
.PHONY: trim-curve
trim-curve: layout
	$(TRIM_CURVE_COMMAND)
	$(PYTHON) scripts/trim_curve.py record build/trim_curve --command "$(TRIM_CURVE_COMMAND)"

# doc/datasheet.md results and doc/plots/ from a signoff run. The transistor spectrum of make
# spectrum is used when build/spectrum holds it; a folder named in SPECTRUM_OUT must hold it.
SIGNOFF_OUT ?= build/signoff/norsigma
SPECTRUM_OUT ?=
MODEL_PARAMS ?=
.PHONY: datasheet
datasheet: deps
	$(PYTHON) scripts/datasheet.py $(SIGNOFF_OUT) $(SPECTRUM_OUT) $(if $(MODEL_PARAMS),--params $(MODEL_PARAMS))

# the trim bench at each corner, then clamped against released frequency at the code it found
# (doc/trim_release.md), about an hour and a half
TRIM_CORNERS ?= tt ss_cold ff_hot
.PHONY: trim-release
trim-release: build layout
	rm -rf build/trim_release build/trim_record
	mkdir -p build/trim_release
	@# every corner runs even when one misses the row, and the target then fails
	failed=0; for corner in $(TRIM_CORNERS); do \
	  signoff sim signoff/norsigma.toml trim --corner $$corner --samples 0 -j 1 --out build/trim_release/$$corner \
	    > build/trim_release/$$corner.log 2>&1 || failed=1; \
	  cat build/trim_release/$$corner.log; \
	done; \
	$(PYTHON) scripts/trim_release.py build/trim_release --corners $(TRIM_CORNERS) && exit $$failed

clean:
	rm -rf build
