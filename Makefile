# EmergePVTMonitor build

SHELL := /bin/bash
BUILD := build
CONFIG := signoff/pvtmon.toml

.PHONY: all rtl layout rules sim test sweep nodeset cmpdelay rampload margins settle crossings pinwait comparator ptatmm ptatchop forcechannel forcenormal flow model lawfit datasheet clean

all: rtl layout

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

# Latch-up and wide-line space on the drawn blocks
rules: layout
	python3 layout/rules.py $(BUILD)/layout/mirror.gds $(BUILD)/layout/replica_core.gds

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

# Block benches at the crossings of the ranges, table in doc/
crossings: rtl
	python3 scripts/crossings.py

# Comparator under ripple and its auto-zero settling at the three corners
comparator:
	signoff sim benches/outside.toml cmpripple cmpaz cmpdelay --corner tt,ss_cold,ff_hot --samples 0 -j 3 --out $(BUILD)/comparator

# PTAT loop offset and temperature ratio over 30 mismatch samples at tt, mean of the chop states
ptatmm:
	signoff sim benches/outside.toml ptat_mismatch --corner tt --samples 30 -j 4 --out $(BUILD)/ptatmm

# PTAT core with the chop lines running against its static chop states at tt
ptatchop:
	signoff sim benches/outside.toml ptat_chop --corner tt --samples 0 --out $(BUILD)/ptatchop

# Force mode with the temperature channel selected, as the trim runs it, at tt
forcechannel: rtl
	signoff sim benches/outside.toml force_channel --corner tt --samples 0 -j 2 --out $(BUILD)/forcechannel

# Force-mode settling from a test pin at 0 V, at ss_cold and ff_hot
pinwait:
	signoff sim benches/outside.toml pin_wait --corner ss_cold,ff_hot --samples 0 -j 2 --out $(BUILD)/pinwait

# Force mode, the hold-off and one normal frame on transistors at typical
forcenormal: rtl
	signoff sim benches/outside.toml force_then_normal --corner tt --samples 0 --out $(BUILD)/forcenormal

# Model records at the three corners and at the other corners, doc/model_records.md and its pictures
model: rtl
	python3 model/records.py

# Readout law from a plain model run at tt, into model/readout_law.json
lawfit: rtl
	signoff sim signoff/pvtmon.toml model --corner tt --samples 0 --out $(BUILD)/lawfit
	python3 model/fit_law.py $(BUILD)/lawfit/spec/model/tt/model_parameters.json --run "commit $$(git rev-parse --short HEAD) (make lawfit)"

# Datasheet curves from the benches, in doc/datasheet/
datasheet: rtl
	python3 scripts/datasheet_curves.py

# OpenROAD flow of the sequencer, results in build/flow/
flow:
	bash flow/run.sh

# What CI runs
test: all
	bash scripts/test.sh

clean:
	rm -rf $(BUILD)
