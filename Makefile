# tonebit build

IVERILOG ?= iverilog
PYTHON ?= python3

.PHONY: all rtl test clean

all: rtl

# Compile the logic for the co-simulation benches
rtl: build/rtl/tonebit_dig_cosim.vvp

build/rtl/tonebit_dig_cosim.vvp: rtl/tonebit_dig.sv benches/tonebit_dig_cosim.sv
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s tonebit_dig_cosim -o $@ $^

# Run the measurement tests
test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build/rtl
