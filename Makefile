# tonebit build

IVERILOG ?= iverilog
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup rtl decimator layout picture run mismatch sweeps plots flow test pytest signoff clean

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

# Run the decimator's self-checking testbench and reset test in Icarus
decimator:
	bash tests/decimator/run.sh

# Draw the first integrator with Magic's device generators, and extract it for the benches
layout: build/layout/integrator1.gds build/layout/integrator1.spice

# Start from an empty folder, because Magic would read the cells of an earlier run and keep them
build/layout/integrator1.gds: layout/integrator1.tcl layout/lib.tcl
	rm -rf $(@D)
	mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/integrator1.tcl </dev/null >build/layout/magic.log 2>&1
	test -f $@

# Extract the drawn integrator with its capacitances, then flatten it with each device's fingers merged. Magic
# runs with address-space randomisation off, because its extracted capacitances otherwise differ in the last
# printed digit from run to run
build/layout/integrator1.spice: build/layout/integrator1.gds layout/extract.tcl tonebit/extraction.py
	rm -f build/layout/integrator1_cells.spice
	setarch $$(uname -m) -R magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/extract.tcl </dev/null >build/layout/extract.log 2>&1
	$(PYTHON) -m tonebit.extraction flatten build/layout/integrator1_cells.spice --top integrator1 --out $@

# Render the integrator1 layout to the picture kept in doc/
picture: build/layout/integrator1.gds
	$(KLAYOUT_PYTHON) layout/picture.py build/layout/integrator1.gds doc/integrator1_layout.png

# Convert a -6 dBFS sine at typical and keep its spectrum. The modulator runs 2320 clock periods at transistor
# level on one core.
RUN_FOLDER := build/run/signoff
run: setup rtl layout
	@echo "make run: the whole modulator converts a -6 dBFS sine at tt for 2320 clock periods on one core."
	@echo "It takes about 45 minutes on the machine that measured it, and up to three times as long on a slower one."
	@echo "Watch its progress with: wc -l $(RUN_FOLDER)/spec/sine/tt/bits.txt (one line per clock period after pd falls)"
	$(SIGNOFF) sim signoff/tonebit.toml sine --corner tt -j 1 --out $(RUN_FOLDER)
	cp $(RUN_FOLDER)/spec/sine/tt/spectrum.png build/run/spectrum.png
	@echo "spectrum written to build/run/spectrum.png"

# Run the integrators' gain benches over many mismatch samples, outside CI, and print every miss and the tails
MISMATCH_RUN := build/signoff/tonebit.sim.int1_gain+int2_gain
mismatch: setup rtl layout
	mkdir -p build/mismatch
	@for case in "ss_cold 100" "tt 30" "ff_hot 30"; do \
		set -- $$case; \
		echo "int1_gain and int2_gain at $$1, $$2 samples"; \
		$(SIGNOFF) sim signoff/tonebit.toml int1_gain int2_gain --corner $$1 --samples $$2 | tee build/mismatch/$$1.log; \
		cp $(MISMATCH_RUN)/spec/values.csv build/mismatch/$$1.csv || exit 1; \
		$(PYTHON) -m tonebit.tails build/mismatch/$$1.csv || exit 1; \
	done

# Run the model's long sweeps, outside CI. The model bench first measures every corner with the transconductors
# on and off, and ss_cold over 30 mismatch samples, and its parameter files are kept in build/sweeps/parameters.
# Every sweep runs even when another fails, and the target fails at the end if any did.
MODEL_RUN := build/signoff/tonebit.sim.model/spec/model
OFF_RUN := build/signoff/tonebit.sim.model_gmc_off/spec/model_gmc_off
SWEEP_FILES := build/sweeps/parameters
SWEEP_CORNERS := tt ss_cold ff_hot
sweeps: setup rtl layout
	rm -rf $(SWEEP_FILES)
	@for corner in $(SWEEP_CORNERS); do \
		echo "model block runs at $$corner, transconductors on and off"; \
		mkdir -p $(SWEEP_FILES)/on/$$corner $(SWEEP_FILES)/off/$$corner; \
		$(SIGNOFF) sim signoff/tonebit.toml model --corner $$corner >/dev/null; \
		cp $(MODEL_RUN)/$$corner/parameters.txt $(SWEEP_FILES)/on/$$corner/ || exit 1; \
		$(SIGNOFF) sim signoff/tonebit.toml model_gmc_off --corner $$corner >/dev/null; \
		cp $(OFF_RUN)/$$corner/parameters.txt $(SWEEP_FILES)/off/$$corner/ || exit 1; \
	done
	@echo "model block runs at ss_cold, 30 mismatch samples"
	@$(SIGNOFF) sim signoff/tonebit.toml model --corner ss_cold --samples 30 >/dev/null; \
	for sample in $$(seq 1 30); do \
		mkdir -p $(SWEEP_FILES)/mismatch/ss_cold/sample_$$sample; \
		cp $(MODEL_RUN)/ss_cold_sample_$$sample/parameters.txt $(SWEEP_FILES)/mismatch/ss_cold/sample_$$sample/ || exit 1; \
	done
	@failed=""; \
	$(PYTHON) -m tonebit.sweeps level $(foreach corner,$(SWEEP_CORNERS),$(SWEEP_FILES)/on/$(corner)/parameters.txt) || failed="$$failed level"; \
	$(PYTHON) -m tonebit.sweeps gain $(foreach corner,$(SWEEP_CORNERS),$(SWEEP_FILES)/on/$(corner)/parameters.txt) \
		--gmc-off $(foreach corner,$(SWEEP_CORNERS),$(SWEEP_FILES)/off/$(corner)/parameters.txt) || failed="$$failed gain"; \
	$(PYTHON) -m tonebit.sweeps samples $(SWEEP_FILES)/mismatch/ss_cold/sample_*/parameters.txt || failed="$$failed samples"; \
	if [ -n "$$failed" ]; then echo "sweeps failed:$$failed (see build/sweeps)"; exit 1; fi; \
	echo "sweeps written to build/sweeps"

# Draw the datasheet's curves into doc/ from a finished signoff run of signoff/tonebit.toml, make mismatch and
# make sweeps. RUN names the signoff run folder, for example that of a CI clone.
RUN ?= build/signoff/tonebit
plots: setup
	$(PYTHON) -m tonebit.spectrum $(RUN)/spec/sine/tt/bits.txt --points 2048 --tone-bin 5 --plot doc/datasheet_spectrum.png \
		--title "-6 dBFS sine at tt, transistors, integrator1 extracted"
	$(PYTHON) -m tonebit.plots wake $(RUN)/spec/wake/tt/wake_out.txt $(RUN)/spec/wake/tt/release_full.txt --out doc/datasheet_wake.png \
		--title "Wake-up from a settled power-down at tt, input +0.75 FS, transistors, integrator1 extracted"
	$(PYTHON) -m tonebit.plots boost build/mismatch/ss_cold.csv build/mismatch/tt.csv build/mismatch/ff_hot.csv --out doc/datasheet_boost.png \
		--title "Gain boost of integrator1 over mismatch samples, int1_gain, integrator1 extracted"
	cp build/sweeps/level_tt.png doc/datasheet_level.png
	cp build/sweeps/gain_ss_cold.png doc/datasheet_gain.png

# Take the logic through the stock OpenROAD flow and print its route and slack figures
flow:
	bash flow/run.sh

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
