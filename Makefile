# tonebit build

IVERILOG ?= iverilog
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all rtl run test pytest signoff clean

all: rtl

# Compile the logic for the co-simulation benches
rtl: build/rtl/tonebit_dig_cosim.vvp

build/rtl/tonebit_dig_cosim.vvp: rtl/tonebit_dig.sv benches/tonebit_dig_cosim.sv
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s tonebit_dig_cosim -o $@ $^

# Convert a -6 dBFS sine at typical and keep its spectrum
run: rtl
	$(SIGNOFF) sim signoff/tonebit.toml sine --corner tt
	mkdir -p build/run
	cp build/signoff/tonebit.sim.sine/spec/sine/tt/spectrum.png build/run/spectrum.png
	@echo "spectrum written to build/run/spectrum.png"

# Run what CI runs
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: rtl
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

clean:
	rm -rf build
