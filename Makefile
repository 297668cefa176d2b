VENV := .venv
PYTHON := $(VENV)/bin/python
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
KIT_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice
ROOT := $(CURDIR)

RTL := rtl/sequencer.sv rtl/sequencer_cosim.sv rtl/clock_gate_model.v

.PHONY: all rtl gmid layout plot sim test clean crossings records datasheet mutants sine frequency-response recovery

all: rtl layout

# PYTHON PACKAGES
$(PYTHON):
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir --quiet numpy scipy matplotlib pytest gdstk

# SEQUENCER FOR D_COSIM
rtl: build/sequencer.vvp

build/sequencer.vvp: $(RTL)
	mkdir -p build
	iverilog -g2012 -o $@ $(RTL)

# DRAWN INTEGRATOR CORE
layout: build/gds/integrator_core.gds

build/gds/integrator_core.gds: layout/integrator_core.py $(PYTHON)
	mkdir -p build/gds
	$(PYTHON) layout/integrator_core.py $@

# LAYOUT PLOT
# TopMetal1 of the built GDS coloured by net, labelled with the script revision it was built from
plot: doc/integrator_core_layout.png

doc/integrator_core_layout.png: build/gds/integrator_core.gds layout/plot.py layout/nets.py
	$(PYTHON) -m layout.plot $< $@

# GM/ID TABLES
gmid: $(PYTHON)
	$(PYTHON) sizing/gmid.py

# COLUMN AT TYPICAL
build/spice/.spiceinit:
	mkdir -p build/spice
	{ echo "set num_threads=1"; \
	  for f in $(KIT_SPICE)/osdi/*.osdi; do echo "osdi $$f"; done; \
	  echo "setcs sourcepath = ( \$$sourcepath $(KIT_SPICE)/models $(ROOT) )"; } > $@

sim: rtl $(PYTHON) build/spice/.spiceinit
	rm -rf build/sim && mkdir -p build/sim
	$(PYTHON) -m sim.by_hand benches/column.sp build/sim/column.sp --corner tt
	cd build/sim && SPICE_USERINIT_DIR=$(ROOT)/build/spice ngspice -b column.sp > column.log 2>&1 || { tail -20 column.log; exit 1; }
	grep -E '^(channels_ok|power_uw|gain_|out_int_)' build/sim/column.log || true
	$(PYTHON) -m model.plots build/sim doc/column_waveforms.png

# TESTS AND SIGN-OFF
test: rtl layout $(PYTHON)
	$(PYTHON) -m pytest -q tests
	PATH=$(ROOT)/$(VENV)/bin:$$PATH signoff run signoff/column.toml
	PATH=$(ROOT)/$(VENV)/bin:$$PATH signoff run signoff/integrator_core.toml
	$(PYTHON) -m pytest -q tests/drawn_core.py

clean:
	rm -rf build

# CROSSINGS
# Each block's short bench at the crossings of the ranges that the sign-off corners leave out.
# Written to build/crossings/record.txt; run outside CI.
CROSSING_BENCHES := hpf buffer noise headroom vrst_settling out_int
CROSSING_CORNERS := ss_cold_vdump_high ff_hot_vdd_low tt_passives_wcs tt_passives_bcs

crossings: rtl layout $(PYTHON)
	mkdir -p build/crossings
	: > build/crossings/record.txt
	for bench in $(CROSSING_BENCHES); do for corner in $(CROSSING_CORNERS); do \
	  PATH=$(ROOT)/$(VENV)/bin:$$PATH signoff sim sim/crossings.toml $$bench --corner $$corner \
	    >> build/crossings/record.txt 2>&1 || echo "$$bench $$corner: run failed" >> build/crossings/record.txt; \
	done; done
	grep -v '^Not a sign-off' build/crossings/record.txt

# LONG RECORDS
# One-second noise records, the full-scale sweep and THD over amplitude from the model parameters that
# the model bench of the last sign-off run left at each corner, with their table in the datasheet. Run
# outside CI.
records: $(PYTHON)
	$(PYTHON) -m model.records build/signoff/column/spec/model build/records doc/noise_spectrum.png doc/datasheet.md

# DATASHEET
# The characteristics table and the gain plot from the last sign-off run of the column, named by RUN
# (for example RUN="signoff run at 1234abc").
datasheet: $(PYTHON)
	test -n "$(RUN)" || { echo "name the sign-off run: make datasheet RUN=..."; exit 1; }
	$(PYTHON) -m sim.characteristics build/signoff/column/spec "$(RUN)" doc/datasheet.md
	$(PYTHON) -m model.datasheet_plots build/signoff/column/spec doc/gain_corners.png

# FREQUENCY RESPONSE
# Record and fast mode from the model parameters that the model bench of the last sign-off run left at
# tt, named by RUN, with the transistor point of `make sine` where build/sine holds one. MODEL_PARAMETERS
# may name another run's file, for example a `signoff sim` run's. Run outside CI.
MODEL_PARAMETERS ?= build/signoff/column/spec/model/tt/model_parameters.json

frequency-response: $(PYTHON)
	test -n "$(RUN)" || { echo "name the sign-off run: make frequency-response RUN=..."; exit 1; }
	$(PYTHON) -m model.frequency_response $(MODEL_PARAMETERS) "$(RUN)" doc/frequency_response.png build/sine/sine.txt

# SINE AT 7.5 KHZ
# Channel 4 of the schematic column at tt with a full-scale 7.5 kHz sine, its gain read by a fit. Run
# outside CI; about 11 CPU minutes at tt.
sine: rtl $(PYTHON) build/spice/.spiceinit
	rm -rf build/sine && mkdir -p build/sine
	$(PYTHON) -m sim.by_hand benches/sine.sp build/sine/sine.sp --corner tt
	cd build/sine && SPICE_USERINIT_DIR=$(ROOT)/build/spice ngspice -b sine.sp > sine.log 2>&1 || { tail -20 sine.log; exit 1; }
	$(PYTHON) -m model.sine build/sine "make sine at $$(git describe --always --dirty), tt" > build/sine/sine.txt
	cat build/sine/sine.txt

# MUTANTS
# Each planted bug under tests/cases/mutants applied to its own copy of the tree in a temporary folder,
# with the model's tests run against it. Survivors are listed, not failed. Run outside CI.
mutants: $(PYTHON)
	$(PYTHON) tests/mutants.py

# PIXEL RECOVERY AFTER RESET
# The recovery bench at every corner, written to build/recovery/record.txt; run outside CI.
recovery: rtl layout $(PYTHON)
	mkdir -p build/recovery
	: > build/recovery/record.txt
	for corner in tt ss_cold ss_hot ff_cold ff_hot; do \
	  PATH=$(ROOT)/$(VENV)/bin:$$PATH signoff sim signoff/column.toml recovery --corner $$corner --out build/recovery/$$corner \
	    >> build/recovery/record.txt 2>&1 || echo "recovery $$corner: run failed" >> build/recovery/record.txt; \
	done
	grep -v '^Not a sign-off' build/recovery/record.txt
