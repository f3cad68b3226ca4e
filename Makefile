# ======================================================================
# Makefile  Fine-gain stage: main run, tests and sign-off
# ======================================================================

SHELL   := /bin/bash
PYTHON  ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
SIGNOFF ?= signoff
JOBS    ?= $(shell nproc)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all stage layout extraction picture plots register logic test pytest signoff mismatch crossings column contributors wake_up leakage driver input_range lock pending clean

all: stage

# Drawn capacitor array, from its script
layout: build/layout/capacitor_array.gds

build/layout/capacitor_array.gds: layout/capacitor_array.py
	$(KLAYOUT_PYTHON) layout/capacitor_array.py $@

# Extracted array with parallel devices merged, for the stage benches.
# It is kept apart from layout because the planted fault rebuilds layout
# alone, and a faulty array must not reach the stage benches.
extraction: build/layout/capacitor_array.reduced.spice

build/layout/capacitor_array.reduced.spice: build/layout/capacitor_array.gds cells/capacitor_array.spice \
		signoff/capacitor_array.toml layout/reduce_netlist.py gainmodel/netlist.py
	$(SIGNOFF) extract signoff/capacitor_array.toml capacitor_array
	$(PYTHON) -m layout.reduce_netlist build/extracted/capacitor_array.spice $@

# Picture of the drawn array for the documents
picture: build/layout/capacitor_array.gds
	$(KLAYOUT_PYTHON) doc/capacitor_array_picture.py $< doc/capacitor_array_layout.png

# Datasheet plots from the records of the last whole sign-off run
plots:
	$(PYTHON) doc/datasheet_plots.py build/signoff/finegain/spec doc

# Stage control logic through the OpenROAD flow, and its gate-level
# netlist for the stage decks
REGISTER_PORTS := clk p1 reset_n pd gain3 gain2 gain1 gain0 code3 code2 code1 code0 \
                  park_sample park_amplify standby hold
REGISTER_RTL   := logic/gain_register.sv logic/power_down.sv logic/stage_control.sv

register:
	$(PYTHON) logic/flow/run_flow.py build/flow
	$(PYTHON) logic/netlist_to_spice.py build/flow/results/sky130hd/stage_control/base/6_final.v \
		cells/stage_control.spice --ports "$(REGISTER_PORTS)" --rtl $(REGISTER_RTL)

# Icarus benches of the stage control logic
logic:
	$(PYTHON) logic/tests/run_benches.py build/logic

# Whole stage at the typical corner, gain per code
# The supply is set, because the function row at 1.62 V would otherwise add
# a second run at tt.
stage: extraction
	$(SIGNOFF) sim signoff/finegain.toml function --corner tt --samples 0 --at vdd=1.8

# Measurement tests, then every sign-off configuration
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: extraction
	@mkdir -p build; status=0; \
	for config in $(CONFIGS); do \
		$(SIGNOFF) run -j $(JOBS) $$config | tee build/signoff-$$(basename $$config .toml).log; \
		result=$${PIPESTATUS[0]}; \
		tail -n 1 build/signoff-$$(basename $$config .toml).log | grep -q '^SIGNOFF \(PASS\|OPEN\)' || status=1; \
		[ $$result -eq 0 ] || status=1; \
	done; \
	echo "Open items (signoff/pending):"; \
	grep -v '^\s*\(#\|$$\)' signoff/pending || true; \
	exit $$status

# ----------------------------------------------------------------------
# Longer runs outside continuous integration
# ----------------------------------------------------------------------
# Their configurations stand in sweeps/, so that the sign-off of
# signoff/*.toml does not pick them up. They take three jobs by default to
# leave cores free on a shared machine.
SWEEP_JOBS ?= 3

mismatch: extraction
	@mkdir -p build
	set -o pipefail; $(SIGNOFF) run -j $(SWEEP_JOBS) sweeps/mismatch.toml | tee build/mismatch.log

crossings: extraction
	@mkdir -p build
	set -o pipefail; $(SIGNOFF) run -j $(SWEEP_JOBS) sweeps/crossings.toml | tee build/crossings.log

# Many mismatch draws of a short whole-stage run, as a column array holds
column: extraction
	@mkdir -p build
	set -o pipefail; $(SIGNOFF) run -j $(SWEEP_JOBS) sweeps/column.toml | tee build/column.log
	$(PYTHON) -m finegain.column build/signoff/column/spec/column | tee build/column-statistics.txt

# The same run at tt with mismatch in one block at a time, and in all
CONTRIBUTOR_BLOCKS  ?= ota bias cmfb capacitor_array
CONTRIBUTOR_SAMPLES ?= 20

contributors: extraction
	set -e; for block in $(CONTRIBUTOR_BLOCKS); do \
		$(PYTHON) sweeps/quiet_blocks.py $$block build/contributors/$$block; \
		$(SIGNOFF) sim -j $(SWEEP_JOBS) --out build/contributors/$$block/run sweeps/column.toml column \
			--corner tt --samples $(CONTRIBUTOR_SAMPLES) -D blocks=build/contributors/$$block \
			-D array=build/contributors/$$block/capacitor_array.reduced.spice; \
	done; \
	$(SIGNOFF) sim -j $(SWEEP_JOBS) --out build/contributors/all/run sweeps/column.toml column \
		--corner tt --samples $(CONTRIBUTOR_SAMPLES)
	$(PYTHON) -m finegain.column $(foreach block,$(CONTRIBUTOR_BLOCKS) all,build/contributors/$(block)/run/spec/column) \
		| tee build/contributors.txt

# Wake-up with pd falling at points across one clock period, at every
# corner, to fix the clock point of the wake_up deck
wake_up: extraction
	@mkdir -p build
	set -o pipefail; $(SIGNOFF) run -j $(SWEEP_JOBS) sweeps/wake_up.toml | tee build/wake_up.log

# Standby supply current of each block, with a meter on each block's supply
leakage: extraction
	$(PYTHON) sweeps/split_supplies.py build/leakage
	set -o pipefail; $(SIGNOFF) run -j $(SWEEP_JOBS) sweeps/leakage.toml | tee build/leakage.log

# Source impedance of the input driver: the function bench over the
# impedances, step linearity and THD at the one stated, every corner
driver: extraction
	@mkdir -p build
	set -o pipefail; $(SIGNOFF) run -j $(SWEEP_JOBS) sweeps/driver.toml | tee build/driver.log
	set -o pipefail; $(PYTHON) -m finegain.driver build/signoff/driver/spec | tee build/driver-impedance.txt

# Code 0 at full scale with the input common mode at each end of its range
input_range: extraction
	@mkdir -p build
	set -o pipefail; $(SIGNOFF) run -j $(SWEEP_JOBS) sweeps/input_range.toml | tee build/input_range.log

lock:
	$(SIGNOFF) lock

pending:
	@grep -v '^\s*\(#\|$$\)' signoff/pending

clean:
	rm -rf build
