# EmergePVTMonitor build

SHELL := /bin/bash
BUILD := build
CONFIG := signoff/pvtmon.toml

.PHONY: all rtl layout sim test sweep nodeset cmpdelay rampload margins clean

all: rtl

# RTL for d_cosim
RTL_SOURCES := rtl/pvtmon_seq.sv rtl/pvtmon_cosim.sv

rtl: $(BUILD)/rtl/pvtmon_cosim.vvp

$(BUILD)/rtl/pvtmon_cosim.vvp: $(RTL_SOURCES)
	mkdir -p $(BUILD)/rtl
	iverilog -g2012 -o $@ -s pvtmon_cosim $(RTL_SOURCES)

# Drawn mirror and replica core, GDS in build/layout/
layout:
	python3 layout/mirror.py
	python3 layout/replica_core.py

# Whole channel at typical
sim: rtl
	signoff sim $(CONFIG) channel --corner tt --samples 0

# Mirror cascode bias sweep, results in doc/
sweep:
	python3 scripts/mirror_sweep.py

# Operating-point guesses for the benches, rewrites benches/nodeset/
nodeset:
	python3 scripts/nodeset.py

# Comparator delay and ramp loading at the three corners
cmpdelay:
	python3 scripts/run_deck.py benches/cmpdelay.sp

rampload:
	python3 scripts/run_deck.py benches/rampload.sp

# Saturation margins of the sinks on the schematic at the three corners
margins:
	python3 scripts/run_deck.py benches/margins.sp

# Codes at 100, 200 and 400 settle cycles at ss_cold and ff_hot, table in doc/
settle:
	python3 scripts/settle_cycles.py

# What CI runs
test: all
	bash scripts/test.sh

clean:
	rm -rf $(BUILD)
