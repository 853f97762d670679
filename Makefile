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

.PHONY: logic test-logic test-benches signoff test clean dac-mismatch crossings

logic: $(LOGIC_LIB)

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
signoff: logic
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

clean:
	rm -rf $(BUILD)
