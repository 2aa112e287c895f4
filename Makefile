SHELL := /bin/bash
PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build array ramp transition layout picture seq power flow signoff rules pytest test crossings tail linearity spectrum plots clean

all: build
	signoff sim signoff/penrill.toml enable --corner tt

build: array ramp transition seq layout power

array:
	mkdir -p build
	$(PYTHON) scripts/gen_array.py build/penrill_array.sp
	cmp build/penrill_array.sp spice/penrill_array.sp

# the ramp deck's bit sources, typed out by their generator
ramp:
	mkdir -p build
	$(PYTHON) scripts/gen_ramp.py build/ramp_sources.sp
	cmp build/ramp_sources.sp benches/ramp_sources.sp

# the transition deck's sources, from the sequencer's RTL in its scenario testbench
transition:
	mkdir -p build
	$(PYTHON) scripts/gen_transition.py build/transition_sources.sp
	cmp build/transition_sources.sp benches/transition_sources.sp

layout: build/penrill_array.gds

# a script that stops early must leave no stale layout behind
build/penrill_array.gds: layout/penrill_array.tcl
	mkdir -p build
	rm -f $@
	cd build && magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc ../layout/penrill_array.tcl < /dev/null
	test -s $@

picture: build/penrill_array.gds
	$(PYTHON_EXE) scripts/render_array.py build/penrill_array.gds doc/penrill_array.png

seq:
	bash scripts/build_seq.sh

# supply current of the routed sequencer at 10 MHz from report_power, about 2 CPU-minutes
power: build/seq/power.txt

build/seq/power.txt: flow/power.sh flow/config.mk flow/penrill_seq.sdc rtl/penrill_seq.sv tb/penrill_power_tb.sv
	bash flow/power.sh

# sequencer from rtl to a routed layout through the stock openroad flow, about 1.5 minutes
flow:
	signoff sim signoff/penrill.toml flow

signoff: build
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

pytest:
	$(PYTHON) -m pytest -q tests

# own checks of LU.b and the wide-line spacing on the drawn array
rules: build/penrill_array.gds
	$(PYTHON_EXE) scripts/rule_latchup.py build/penrill_array.gds
	$(PYTHON_EXE) scripts/rule_wide_spacing.py build/penrill_array.gds

test: signoff rules pytest

crossings: build
	bash scripts/crossings.sh 2>&1 | tee build/crossings.txt; exit $${PIPESTATUS[0]}

# tail of the code-31 current after the settle switch opens, 1 ms a corner, outside CI
tail: build
	for corner in tt ss_cold ss_hot ff_hot; do signoff sim signoff/penrill.toml tail --corner $$corner || exit 1; done

# records from the model, with its parameters from the block simulations at each corner (outside CI)
linearity: build
	$(PYTHON) model/records.py linearity

spectrum: build
	$(PYTHON) model/records.py spectrum

# datasheet pictures, about 75 minutes on two cores, outside CI
# signoff sim exits 1 when a row misses, and --at sets every row of a bench to the same range, so
# its status is not read here. plots.py fails on any table that is missing, empty or garbled.
PLOTS := build/plots
SIM := signoff sim signoff/penrill.toml

plots: build
	( $(SIM) enable --corner tt -j 1 --out $(PLOTS)/enable_tt; \
	  $(SIM) dnl --corner tt --samples 30 --at high_range=1 -j 1 --out $(PLOTS)/dnl_high_tt ) & \
	( for corner in tt ss_cold ss_hot ff_hot; do \
	    $(SIM) fs --corner $$corner --at high_range=0,1 --samples 0 -j 1 --out $(PLOTS)/fs_$$corner; \
	    $(SIM) noise --corner $$corner --samples 0 -j 1 --out $(PLOTS)/noise_$$corner; \
	  done; \
	  $(SIM) dnl --corner tt --at high_range=0,1 --samples 0 -j 1 --out $(PLOTS)/dnl_nominal_tt; \
	  $(SIM) dnl --corner tt --samples 30 --at high_range=0 -j 1 --out $(PLOTS)/dnl_low_tt ); \
	wait
	$(PYTHON) scripts/plots.py --runs $(PLOTS) --out doc

clean:
	rm -rf build spec
