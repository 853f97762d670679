# Medlar-Sense build and tests

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
.DELETE_ON_ERROR:

BUILD := build
LOGIC_BUILD := $(BUILD)/logic
LOGIC_LIB := $(LOGIC_BUILD)/sense_cal_cosim.so
LOGIC_SOURCES := rtl/sense_cal_cosim.v rtl/sense_cal.sv

# Expected smoke results, which follow the threshold in tests/logic/sense_cal_smoke.cir
SMOKE_TRIM := 11
SMOKE_CYCLES := 23
SMOKE_RELEASES := 5

.PHONY: column logic test-logic test-benches signoff test clean dac-mismatch crossings logic-bench flow plots model-mc layout png datasheet

logic: $(LOGIC_LIB)

LAYOUT_GDS := $(BUILD)/gds/sense_core.gds
PYTHON_EXE ?= python3
export PDK_ROOT ?= /opt/pdk

layout: $(LAYOUT_GDS)

# Build the logic and the drawn core, then run the column bench at the typical corner
column: logic layout
	signoff sim signoff/read_path.toml column --corner tt

# Draw the sense core with Magic's device generators
$(LAYOUT_GDS): layout/sense_core.tcl
	@echo "layout: drawing $@"
	@mkdir -p $(BUILD)/gds
	SENSE_CORE_OUT=$(BUILD)/gds magic -dnull -noconsole \
		-rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/sense_core.tcl \
		> $(BUILD)/gds/magic.log 2>&1 || { cat $(BUILD)/gds/magic.log; exit 1; }
	@test -f $@ || { echo "layout: $@ was not written"; exit 1; }

png: doc/sense_core_layout.png

# Render the layout picture
doc/sense_core_layout.png: $(LAYOUT_GDS) layout/plot_layout.py
	$(PYTHON_EXE) layout/plot_layout.py $< $@

# Build the d_cosim library
# vlnggen quits with status 0 even when Verilator or g++ fails, so the library file is checked afterwards.
$(LOGIC_LIB): $(LOGIC_SOURCES)
	@echo "logic: building $@ with vlnggen"
	rm -rf $(LOGIC_BUILD)/sense_cal_cosim_obj_dir $@
	mkdir -p $(LOGIC_BUILD)
	cd $(LOGIC_BUILD) && ngspice vlnggen -- --top-module sense_cal_cosim \
		$(addprefix $(CURDIR)/,$(LOGIC_SOURCES)) > vlnggen.log 2>&1 \
		|| { cat vlnggen.log; exit 1; }
	@test -f $@ || { cat $(LOGIC_BUILD)/vlnggen.log; echo "logic: $@ was not built"; exit 1; }
	@echo "logic: built $@"

test-logic: logic
	@echo "test-logic: Icarus testbench"
	iverilog -g2012 -Wall -Wno-timescale -o $(LOGIC_BUILD)/sense_cal_tb.vvp \
		rtl/sense_cal.sv tests/logic/sense_cal_tb.sv
	vvp -n $(LOGIC_BUILD)/sense_cal_tb.vvp | tee $(LOGIC_BUILD)/sense_cal_tb.log
	@tail -n 1 $(LOGIC_BUILD)/sense_cal_tb.log | grep -qE '^[0-9]+ passed, 0 failed$$' \
		|| { echo "test-logic: testbench summary missing or failures reported"; exit 1; }

	@echo "test-logic: ngspice smoke deck"
	cd tests/logic && OMP_NUM_THREADS=1 ngspice -b sense_cal_smoke.cir \
		> $(CURDIR)/$(LOGIC_BUILD)/sense_cal_smoke.log 2>&1
	@grep '^smoke:' $(LOGIC_BUILD)/sense_cal_smoke.log
	@! grep -iE '^(error|cannot open)|failed to load' $(LOGIC_BUILD)/sense_cal_smoke.log \
		|| { echo "test-logic: ngspice reported errors"; exit 1; }
	@grep -qx 'smoke: trim = $(SMOKE_TRIM)' $(LOGIC_BUILD)/sense_cal_smoke.log \
		|| { echo "test-logic: smoke trim is not $(SMOKE_TRIM)"; exit 1; }
	@grep -qx 'smoke: cycles_to_done = $(SMOKE_CYCLES)' $(LOGIC_BUILD)/sense_cal_smoke.log \
		|| { echo "test-logic: smoke cycles to done is not $(SMOKE_CYCLES)"; exit 1; }
	@grep -qx 'smoke: cal_rel_rises = $(SMOKE_RELEASES)' $(LOGIC_BUILD)/sense_cal_smoke.log \
		|| { echo "test-logic: smoke cal_rel rises are not $(SMOKE_RELEASES)"; exit 1; }
	@echo "test-logic: passed"

test-benches:
	@echo "test-benches: search, pipe and harness tests"
	tclsh tests/tcl/run.tcl

# Run every sign-off configuration whole, then show what stays open
signoff: logic layout
	@for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue ;; esac; \
		echo "signoff: $$config"; \
		signoff run $$config || exit 1; \
	done
	@echo "signoff: open items in signoff/pending"
	@cat signoff/pending

test: test-logic test-benches signoff

# Largest DAC step over five mismatch samples at tt, outside CI because it takes about 20 minutes
dac-mismatch: logic
	signoff sim signoff/read_path.toml dac --corner tt --samples 5 | tee $(BUILD)/dac_mismatch.log

# Shortest bench of each block at the fast and hot crossings with the low supply, outside CI
# The slow and cold crossings are the corners ss_cold and sf_cold themselves.
CROSSING_BENCHES := bias_start core_cal column
crossings: logic
	@mkdir -p $(BUILD)
	@for corner in ff_hot fs_hot; do \
		for bench in $(CROSSING_BENCHES); do \
			echo "crossings: $$bench at $$corner, 1.62 V"; \
			signoff sim signoff/read_path.toml $$bench --corner $$corner --at vdd=1.62 --samples 0 \
				--out build/crossings/$$corner.$$bench || exit 1; \
		done; \
	done 2>&1 | tee $(BUILD)/crossings.log

# Run the logic bench around the model and the reset test, as the sign-off does
logic-bench:
	@mkdir -p $(BUILD)/logic_bench
	SIGNOFF_DIR=$(CURDIR)/$(BUILD)/logic_bench tclsh benches/logic.tcl | tee $(BUILD)/logic_bench.log
	@grep -qx 'failures = 0' $(BUILD)/logic_bench.log || { echo "logic-bench: failed checks"; exit 1; }
	@grep -qx 'unknown_outputs = 0' $(BUILD)/logic_bench.log || { echo "logic-bench: unknown outputs"; exit 1; }

# Take the calibration logic through the stock flow, about a minute on two cores
flow:
	flow/run.sh $(BUILD)/flow

# Residual offset after calibration over 1000 offset draws of the model, outside CI
# The step is the tt fit of the model bench, and the sigma the plan's offset before trim.
MC_SIGMA_MV := 5.0
MC_STEP_MV := 1.888
MC_SEED := 1
model-mc:
	@mkdir -p $(BUILD)/model
	iverilog -g2012 -Wall -Wno-timescale -o $(BUILD)/model/calibration_mc.vvp \
		-Pcalibration_mc.SIGMA_MV=$(MC_SIGMA_MV) -Pcalibration_mc.STEP_MV=$(MC_STEP_MV) \
		-Pcalibration_mc.SEED=$(MC_SEED) \
		rtl/sense_cal.sv model/medlar_sense.sv model/calibration_mc.sv
	vvp -n $(BUILD)/model/calibration_mc.vvp | tee $(BUILD)/model/calibration_mc.log
	@grep -qx 'searches without done: 0' $(BUILD)/model/calibration_mc.log \
		|| { echo "model-mc: a search did not finish"; exit 1; }

# Draw the datasheet's plots from a sign-off run of the read path
# matplotlib is installed into a virtual environment under build, outside CI.
SIGNOFF_RUN ?= $(BUILD)/signoff/read_path
PLOT_ENV := $(BUILD)/plot_env
$(PLOT_ENV)/bin/python:
	python3 -m venv $(PLOT_ENV)
	$(PLOT_ENV)/bin/pip install --quiet matplotlib
plots: $(PLOT_ENV)/bin/python
	$(PLOT_ENV)/bin/python doc/plots.py $(SIGNOFF_RUN) doc

# Write the datasheet's results table and plots from the sign-off runs in build
RUN_NAME ?= the sign-off run in $(BUILD)
datasheet: plots
	for document in doc/datasheet.md README.md; do \
		python3 doc/results_table.py $$document "$(RUN_NAME)" \
			signoff/read_path.toml:$(SIGNOFF_RUN) signoff/sense_core.toml:$(BUILD)/signoff/sense_core || exit 1; \
	done

clean:
	rm -rf $(BUILD)
