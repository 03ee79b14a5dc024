# Kutiq build and checks
SHELL := /bin/bash
BUILD := build
# One worker a core. At half again as many, the loop bench took 46 to 50 minutes a corner in the
# whole run of 4f15a5b, against 15 to 18 minutes beside six to eight other simulations.
JOBS ?= $(shell nproc)

.PHONY: all setup cosim layout layout-plot test model-test signoff check loop loop-words loop-full synth logic crossings qvco-grid startup-grid varactor-cv clean

all: setup cosim layout

# What the benches and the model import, installed where missing. A fresh machine has NumPy
# but not SciPy, and the loop bench stops where it imports the model without it.
setup:
	@command -v tclsh >/dev/null || { apt-get update -q && apt-get install -y -q --no-install-recommends tcl; }
	@python3 -c 'import numpy, scipy' 2>/dev/null \
		|| python3 -m pip install --quiet --disable-pip-version-check numpy scipy \
		|| apt-get install -y -q --no-install-recommends python3-numpy python3-scipy
	@python3 -c 'import numpy, scipy'

# cosim: modulator for ngspice's d_cosim (filled in below)
COSIM_SOURCES := rtl/mash11.sv tb/mash11_cosim.sv

cosim: $(BUILD)/cosim/mash11_cosim.vvp $(BUILD)/cosim/settle_cosim.so $(BUILD)/cosim/cycles_logic.vvp

$(BUILD)/cosim/mash11_cosim.vvp: $(COSIM_SOURCES)
	mkdir -p $(@D)
	iverilog -g2012 -Wall -s mash11_cosim -o $@ $(COSIM_SOURCES)

# the modulator with the bench aids of the loop bench
SETTLE_SOURCES := benches/behavioural/settle_cosim.v benches/behavioural/divider_model.v $(COSIM_SOURCES)
CYCLES_SOURCES := $(COSIM_SOURCES) benches/behavioural/reference_aligner.v benches/behavioural/cycles_logic.v

# vlnggen names the library after the first .v file, works in the current folder and exits
# with status 0 even when Verilator or g++ fails, so the rule checks for the library itself
VLNGGEN := /usr/local/share/ngspice/scripts/vlnggen

$(BUILD)/cosim/settle_cosim.so: $(SETTLE_SOURCES)
	mkdir -p $(@D)
	rm -rf $@ $(@D)/settle_cosim_obj_dir
	cd $(@D) && ngspice -b $(VLNGGEN) -- --top-module settle_cosim \
		$(addprefix $(CURDIR)/,$(SETTLE_SOURCES)) > settle_cosim.log 2>&1 \
		|| { cat settle_cosim.log; exit 1; }
	test -f $@ || { cat $(@D)/settle_cosim.log; exit 1; }

$(BUILD)/cosim/cycles_logic.vvp: $(CYCLES_SOURCES)
	mkdir -p $(@D)
	iverilog -g2012 -Wall -s cycles_logic -o $@ $(CYCLES_SOURCES)

# The drawn 2/3 cell from its Magic script. It is drawn again every time, because a planted
# layout fault patches the script in a copy whose GDS would otherwise look up to date.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

layout:
	mkdir -p $(BUILD)/layout
	rm -f $(BUILD)/layout/cml23.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/cml23.tcl > $(BUILD)/layout/magic.log 2>&1 \
		|| { tail -n 30 $(BUILD)/layout/magic.log; exit 1; }
	test -f $(BUILD)/layout/cml23.gds || { tail -n 30 $(BUILD)/layout/magic.log; exit 1; }
	@grep -E '^cml23:' $(BUILD)/layout/magic.log

# the committed picture of the cell
layout-plot: layout
	$(PYTHON_EXE) layout/plot.py $(BUILD)/layout/cml23.gds doc/cml23_layout.png

# kutiq_ctrl to the kit's cells; fails on a latch
synth:
	mkdir -p $(BUILD)/synth
	SYNTH_DIR=$(BUILD)/synth TMPDIR=/tmp yosys -q -l $(BUILD)/synth/yosys.log -c benches/logic_synth.tcl
	@grep -E "cells$$" $(BUILD)/synth/stat.txt

# synthesis, every case of the testbench and the reset test
logic: setup
	signoff sim signoff/kutiq.toml logic

test: all model-test
	tclsh tests/all.tcl

# the phase-domain model needs numpy and scipy
model-test: setup
	python3 -m unittest discover -s model -p 'test_*.py'

signoff: all
	signoff run signoff/cml23.toml -j $(JOBS)
	signoff run signoff/kutiq.toml -j $(JOBS)
	signoff run signoff/kutiq_range.toml -j $(JOBS)

# what CI runs: unit tests, the whole sign-off of both configurations, then the open items.
# The range corners take two workers beside the synthesizer's run; their report follows it.
check: test
	mkdir -p $(BUILD)
	@signoff run signoff/kutiq_range.toml -j 2 > $(BUILD)/kutiq_range.out 2>&1 & range=$$!; \
	signoff run signoff/cml23.toml -j 3 > $(BUILD)/cml23.out 2>&1 & cell=$$!; \
	signoff run signoff/kutiq.toml -j $(JOBS); synthesizer=$$?; \
	wait $$range; status=$$?; \
	wait $$cell; cellstatus=$$?; \
	echo "Range corners (signoff/kutiq_range.toml):"; cat $(BUILD)/kutiq_range.out; \
	echo "Drawn 2/3 cell (signoff/cml23.toml):"; cat $(BUILD)/cml23.out; \
	test $$synthesizer = 0 && test $$status = 0 && test $$cellstatus = 0
	@echo "Bench wall times (each run's command to its log's last write):"
	@tclsh benches/wall_times.tcl $(BUILD)/signoff/kutiq signoff/kutiq.toml
	@tclsh benches/wall_times.tcl $(BUILD)/signoff/kutiq_range signoff/kutiq_range.toml
	@tclsh benches/wall_times.tcl $(BUILD)/signoff/cml23 signoff/cml23.toml
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# The loop bench at tt prints its figures and rows. A missed row is a result, so this fails
# only where a run gave no value or the bench stopped.
loop: all
	mkdir -p $(BUILD)
	signoff sim signoff/kutiq.toml loop --corner tt | tee $(BUILD)/loop.out || true
	grep -q '^row lock_typical' $(BUILD)/loop.out
	! grep -qE 'not measured|exited with|timed out' $(BUILD)/loop.out

# The loop bench at two more words a corner, three runs at a time (JOBS), about an hour;
# record every figure in doc/, failures too
loop-words: all
	tclsh benches/loop_words.tcl

# hours a corner; record its result in doc/loop_full.rst, whatever it is
loop-full: all
	signoff sim signoff/kutiq.toml loop_full --corner tt

# each block bench once at every crossing corner; record the results in doc/crossings.rst
crossings: setup
	tclsh benches/crossings.tcl

# The QVCO's band ends, gain, swing and tracking reach at every process corner, both supplies,
# both temperature ends and both passive corners, three runs at a time. About 50 minutes;
# record the table in doc/crossings.rst.
qvco-grid: setup
	tclsh benches/qvco_grid.tcl

# The start-up bench at every process corner, both passive corners, both supplies and both
# temperature ends, four runs at a time, about 20 minutes; record the table in doc/startup.rst
startup-grid: setup
	signoff sim benches/grid.toml startup --at vdd=1.71,1.89 --at temp=-40,105 -j 4 \
		--corner tt_low,tt_high,ss_low,ss_high,ff_low,ff_high,sf_low,sf_high,fs_low,fs_high

# Small-signal C(V) of the varactor segments at every process and passive corner and at -40, 27
# and 105 C, one run at a time, about a minute
varactor-cv: setup
	tclsh benches/varactor_cv.tcl

clean:
	rm -rf $(BUILD)
