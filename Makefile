PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
KIT_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice
ROOT := $(CURDIR)

RTL := rtl/sequencer.sv rtl/sequencer_cosim.sv

.PHONY: all rtl gmid sim test clean

all: rtl

# SEQUENCER FOR D_COSIM
rtl: build/sequencer.vvp

build/sequencer.vvp: $(RTL)
	mkdir -p build
	iverilog -g2012 -o $@ $(RTL)

# GM/ID TABLES
gmid:
	$(PYTHON) sizing/gmid.py

# COLUMN AT TYPICAL
build/spice/.spiceinit:
	mkdir -p build/spice
	{ echo "set num_threads=1"; \
	  for f in $(KIT_SPICE)/osdi/*.osdi; do echo "osdi $$f"; done; \
	  echo "setcs sourcepath = ( \$$sourcepath $(KIT_SPICE)/models $(ROOT) )"; } > $@

sim: rtl build/spice/.spiceinit
	rm -rf build/sim && mkdir -p build/sim
	$(PYTHON) sim/by_hand.py benches/column.sp build/sim/column.sp --corner tt
	cd build/sim && SPICE_USERINIT_DIR=$(ROOT)/build/spice ngspice -b column.sp > column.log 2>&1 || { tail -20 column.log; exit 1; }
	grep -E '^(channels_ok|power_uw|gain_|out_int_)' build/sim/column.log || true
	$(PYTHON) -m model.plots build/sim doc/column_waveforms.png

# TESTS AND SIGN-OFF
test: rtl
	$(PYTHON) -m pytest -q tests
	signoff run signoff/column.toml

clean:
	rm -rf build
