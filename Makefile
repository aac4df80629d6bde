SHELL := /bin/bash
SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out signoff/corners.toml %.limits.toml,$(CONFIGS))
COSIM := build/cosim/kinvo_digital.so
CELL_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog

.PHONY: all build cosim osdi curves layout extracted typical supply-schematic test pytest signoff review crossings signoff-tx clean

all: typical

build: cosim layout extracted osdi

cosim: $(COSIM)

# The wrapper's kit cells come from the kit's functional models with no
# delay. vlnggen names its output after the first .v file it is given, here
# the kit's primitives.v, and the result is renamed.
$(COSIM): rtl/kinvo_seq_cosim.sv rtl/kinvo_digital.sv rtl/kinvo_seq.sv
	rm -rf build/cosim && mkdir -p build/cosim
	cp $^ build/cosim/
	cd build/cosim && ngspice vlnggen -- -DFUNCTIONAL -DUNIT_DELAY= --top-module kinvo_seq_cosim \
	  kinvo_seq_cosim.sv kinvo_digital.sv kinvo_seq.sv $(CELL_VERILOG)/primitives.v $(CELL_VERILOG)/sky130_fd_sc_hd.v \
	  > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	test -f build/cosim/primitives.so || { cat build/cosim/vlnggen.log; exit 1; }
	mv build/cosim/primitives.so $@

OSDI := build/model/kinvo_vco.osdi

osdi: $(OSDI)

$(OSDI): model/kinvo_vco.va
	mkdir -p build/model
	openvaf $< -o $@

# tuning curves of the fitted model at four corners, and the committed figure made from them
CURVE_CORNERS := tt,ss_cold,ss_hot,ff_hot

curves: build
	$(SIGNOFF) sim signoff/kinvo.toml model --corner $(CURVE_CORNERS) --samples 0 -j 1 --out build/signoff/curves
	$(PYTHON) doc/plot_tuning.py doc/tuning.png build/signoff/curves

typical: build
	$(SIGNOFF) sim signoff/kinvo.toml wake --corner tt --samples 0

# the supply current row is judged on the schematic too
supply-schematic: build
	$(SIGNOFF) sim signoff/kinvo.toml wake --corner tt --samples 0 --schematic

# the configurations and the review benches run side by side, so the cores stay busy while the
# longest runs finish
test: build pytest
	$(MAKE) --no-print-directory -j2 signoff review

pytest:
	$(PYTHON) -m pytest -q tests

# Each configuration runs its benches on a few workers of its own, about as many together as
# the host has cores, so the six runs don't crowd each other out: the base design's full
# configuration takes 4, the variant's 2 and the cores' 1 each.
JOBS_kinvo := 4
JOBS_kinvo_tx := 2

signoff: build
	@status=0; pids=""; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  case $$name in kinvo) jobs=$(JOBS_kinvo) ;; kinvo_tx) jobs=$(JOBS_kinvo_tx) ;; *) jobs=1 ;; esac; \
	  ( set -o pipefail; $(SIGNOFF) run $$config -j $$jobs 2>&1 | sed -u "s|^|$$name: |" ) & pids="$$pids $$!"; \
	done; for pid in $$pids; do wait $$pid || status=1; done; exit $$status

# a block bench that no row runs, printed for the design review
REVIEW := osc

review: build
	@status=0; pids=""; for bench in $(REVIEW); do \
	  $(SIGNOFF) sim signoff/kinvo.toml $$bench --corner tt > build/review.$$bench.log 2>&1 & pids="$$pids $$!"; \
	done; for pid in $$pids; do wait $$pid || status=1; done; \
	for bench in $(REVIEW); do cat build/review.$$bench.log; done; exit $$status

# crossings outside CI: every short block bench at every crossing corner
CROSSING_BENCHES := osc tankc det bufloop tune pd
CROSSING_CORNERS := ff_hot_low,ss_low_cold,ss_low_hot,ff_high_cold,ff_high_hot

crossings: build
	mkdir -p build/crossings
	@status=0; for bench in $(CROSSING_BENCHES); do \
	  $(SIGNOFF) sim benches/crossings.toml $$bench --corner $(CROSSING_CORNERS) --samples 0 -j 4 \
	    --out build/signoff/crossings.$$bench > build/crossings/$$bench.log 2>&1 || status=1; \
	  grep "^$$bench " build/crossings/$$bench.log; \
	done; exit $$status

# the transformer variant's full sign-off with the locked rows, outside CI
signoff-tx: build
	mkdir -p build/signoff-tx
	set -o pipefail; $(SIGNOFF) run benches/kinvo_tx_full.toml 2>&1 | tee build/signoff-tx/run.log

# klayout.db comes from the machine's $PYTHON_EXE, or from pip where that is unset
LAYOUT_PYTHON := $(or $(PYTHON_EXE),python3)
LAYOUT := build/layout/kinvo_core.gds
LAYOUT_TX := build/layout/kinvo_core_tx.gds

layout: $(LAYOUT) $(LAYOUT_TX)

$(LAYOUT): layout/kinvo_core.py
	$(LAYOUT_PYTHON) layout/kinvo_core.py

$(LAYOUT_TX): layout/kinvo_core_tx.py layout/kinvo_var_tx.py layout/kinvo_core.py
	$(LAYOUT_PYTHON) layout/kinvo_core_tx.py

# committed pictures of the drawn cores, remade by hand after a layout change
doc/kinvo_core.png: $(LAYOUT) layout/plot_core.py
	$(LAYOUT_PYTHON) layout/plot_core.py

doc/kinvo_core_tx.png: $(LAYOUT_TX) layout/plot_core.py
	$(LAYOUT_PYTHON) layout/plot_core.py $(LAYOUT_TX) $@

# committed wake-up waveform for the datasheet, from the wake bench's run at tt in the last signoff run
doc/wake.png: doc/plot_wake.py
	$(PYTHON) doc/plot_wake.py build/signoff/kinvo/spec/wake/tt $@

# committed amplitude curves for the datasheet, the model and the amp bench at tt of the last signoff run
doc/amplitude.png: doc/plot_amplitude.py
	$(PYTHON) doc/plot_amplitude.py $@ build/signoff/kinvo/spec/model/tt/tuning_tt.csv build/signoff/kinvo/spec/amp/tt

# Magic's extraction with its parallel fingers merged, the netlist that the benches simulate
EXTRACTED := build/extracted/kinvo_core_merged.spice
EXTRACTED_TX := build/extracted/kinvo_core_tx_merged.spice

extracted: $(EXTRACTED) $(EXTRACTED_TX)

$(EXTRACTED): $(LAYOUT) layout/merge_fingers.py spice/kinvo_core.sp spice/kinvo_pair.sp spice/kinvo_tail.sp spice/kinvo_var.sp spice/kinvo_bank.sp
	$(SIGNOFF) extract signoff/core.toml -D merged= kinvo_core
	$(PYTHON) layout/merge_fingers.py build/extracted/kinvo_core.spice $@

$(EXTRACTED_TX): $(LAYOUT_TX) layout/merge_fingers.py spice/kinvo_core_tx.sp spice/kinvo_pair.sp spice/kinvo_tail.sp spice/kinvo_var_tx.sp spice/kinvo_bank.sp
	$(SIGNOFF) extract signoff/core_tx.toml -D merged= kinvo_core_tx
	$(PYTHON) layout/merge_fingers.py build/extracted/kinvo_core_tx.spice $@

clean:
	rm -rf build
