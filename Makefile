# tonebit build

IVERILOG ?= iverilog
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup rtl layout run test pytest signoff clean

all: rtl

# Install the Python packages that the benches and tests import
setup: build/setup.stamp

build/setup.stamp: requirements.txt
	mkdir -p $(@D)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# Compile the logic for the co-simulation benches
rtl: build/rtl/tonebit_dig_cosim.vvp

build/rtl/tonebit_dig_cosim.vvp: rtl/tonebit_dig.sv benches/tonebit_dig_cosim.sv
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s tonebit_dig_cosim -o $@ $^

# Draw the first integrator with Magic's device generators, and extract it for the benches
layout: build/layout/integrator1.gds build/layout/integrator1.spice

# Start from an empty folder, because Magic would read the cells of an earlier run and keep them
build/layout/integrator1.gds: layout/integrator1.tcl layout/lib.tcl
	rm -rf $(@D)
	mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/integrator1.tcl </dev/null >build/layout/magic.log 2>&1
	test -f $@

# Magic's flat netlist of the drawn integrator with its capacitances, parallel fingers merged
build/layout/integrator1.spice: build/layout/integrator1.gds layout/extract.tcl
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/extract.tcl </dev/null >build/layout/extract.log 2>&1
	test -f $@

# Convert a -6 dBFS sine at typical and keep its spectrum
run: setup rtl
	$(SIGNOFF) sim signoff/tonebit.toml sine --corner tt
	mkdir -p build/run
	cp build/signoff/tonebit.sim.sine/spec/sine/tt/spectrum.png build/run/spectrum.png
	@echo "spectrum written to build/run/spectrum.png"

# Run what CI runs
test: pytest signoff

pytest: setup
	$(PYTHON) -m pytest -q tests

signoff: setup rtl layout
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

clean:
	rm -rf build
