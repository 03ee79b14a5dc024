# Kutiq build and checks
SHELL := /bin/bash
BUILD := build
JOBS ?= $(shell nproc)

.PHONY: all cosim test model-test signoff check loop loop-full clean

all: cosim

# cosim: modulator for ngspice's d_cosim (filled in below)
COSIM_SOURCES := rtl/mash11.sv tb/mash11_cosim.sv

cosim: $(BUILD)/cosim/mash11_cosim.vvp $(BUILD)/cosim/settle_logic.vvp $(BUILD)/cosim/cycles_logic.vvp

$(BUILD)/cosim/mash11_cosim.vvp: $(COSIM_SOURCES)
	mkdir -p $(@D)
	iverilog -g2012 -Wall -s mash11_cosim -o $@ $(COSIM_SOURCES)

# the modulator with the bench aids of the loop bench
SETTLE_SOURCES := $(COSIM_SOURCES) benches/behavioural/divider_model.v benches/behavioural/settle_logic.v
CYCLES_SOURCES := $(COSIM_SOURCES) benches/behavioural/reference_aligner.v benches/behavioural/cycles_logic.v

$(BUILD)/cosim/settle_logic.vvp: $(SETTLE_SOURCES)
	mkdir -p $(@D)
	iverilog -g2012 -Wall -s settle_logic -o $@ $(SETTLE_SOURCES)

$(BUILD)/cosim/cycles_logic.vvp: $(CYCLES_SOURCES)
	mkdir -p $(@D)
	iverilog -g2012 -Wall -s cycles_logic -o $@ $(CYCLES_SOURCES)

test: all model-test
	tclsh tests/all.tcl

# the phase-domain model needs numpy and scipy
model-test:
	python3 -m unittest discover -s model -p 'test_*.py'

signoff: all
	signoff run signoff/kutiq.toml -j $(JOBS)

# what CI runs: unit tests, the whole sign-off, then the open items
check: test
	signoff run signoff/kutiq.toml -j $(JOBS)
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

loop: all
	signoff sim signoff/kutiq.toml loop --corner tt

# hours a corner; record its result in doc/loop_full.rst, whatever it is
loop-full: all
	signoff sim signoff/kutiq.toml loop_full --corner tt

clean:
	rm -rf $(BUILD)
