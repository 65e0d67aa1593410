COSIM_DIR := build/cosim
COSIM_LIB := $(COSIM_DIR)/abc_calibration_cosim.so
COSIM_OFFSET_DIR := build/cosim_offset
COSIM_OFFSET_LIB := $(COSIM_OFFSET_DIR)/abc_calibration_cosim.so
COSIM_SOURCES := rtl/abc_calibration_cosim.sv rtl/abc_calibration.sv rtl/abc_reset_sync.sv rtl/abc_clock_gate.sv
COSIM_BANK_DIR := build/cosim_bank
COSIM_BANK_LIB := $(COSIM_BANK_DIR)/abc_bank_calibration_cosim.so
COSIM_BANK_SOURCES := rtl/abc_bank_calibration_cosim.sv rtl/abc_calibration.sv rtl/abc_reset_sync.sv rtl/abc_clock_gate.sv
COSIM_B_DIR := build/cosim_b
COSIM_B_LIB := $(COSIM_B_DIR)/abc_calibration_cosim.so
COSIM_B_OFFSET_DIR := build/cosim_b_offset
COSIM_B_OFFSET_LIB := $(COSIM_B_OFFSET_DIR)/abc_calibration_cosim.so
VENV := build/venv
CONFIG := signoff/channel.toml
CLOSURE := closure/channel.toml
BANK_CLOSURE := closure/bank.toml
BANK_B_BENCHES := ac_b reach_b dr_b envelope_b loops_b ripple_b model_b silence_b release_b offset_b
MISMATCH_CORNERS := slow_cold fast_hot
CROSSING_CORNERS := fast_hot_low_supply slow_cold_high_supply slow_hot_high_mim fast_cold_low_mim
CROSSING_BENCHES := reach loops silence offset
SAMPLES := 30
# cores for each of the closure's runs, which run side by side; a signoff sim run can end non-zero
# for rows that --corner moved to a corner not theirs, so the summaries after the runs judge them,
# and a run that gave no figure fails them
CLOSURE_JOBS := 4

# the benches and tests run on the project's own python, which every target below finds first
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all venv cosim cosim-bank layout test check channel signoff sound-case sound-case-analytic calibrate-mismatch crossings convergence bank-calibrate bank-benches clean flow

all: cosim

venv: $(VENV)/bin/pytest

$(VENV)/bin/pytest:
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check numpy pytest

cosim: $(COSIM_LIB) $(COSIM_OFFSET_LIB)

# the bank's logic and channel B's, for the runs of closure/bank.toml
cosim-bank: $(COSIM_BANK_LIB) $(COSIM_B_LIB) $(COSIM_B_OFFSET_LIB)

# vlnggen names its output after a .v source only, so with .sv sources it writes a bare .so
$(COSIM_LIB): $(COSIM_SOURCES)
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && ngspice vlnggen -- --top-module abc_calibration_cosim $(addprefix ../../,$(COSIM_SOURCES))
	mv $(COSIM_DIR)/.so $@

# the offset bench starts from a settled operating point, so its trim starts after the first period
$(COSIM_OFFSET_LIB): $(COSIM_SOURCES)
	rm -rf $(COSIM_OFFSET_DIR)
	mkdir -p $(COSIM_OFFSET_DIR)
	cd $(COSIM_OFFSET_DIR) && ngspice vlnggen -- --top-module abc_calibration_cosim -GTRIM_START=1 $(addprefix ../../,$(COSIM_SOURCES))
	mv $(COSIM_OFFSET_DIR)/.so $@

# the bank's logic, channel A then channel B
$(COSIM_BANK_LIB): $(COSIM_BANK_SOURCES)
	rm -rf $(COSIM_BANK_DIR)
	mkdir -p $(COSIM_BANK_DIR)
	cd $(COSIM_BANK_DIR) && ngspice vlnggen -- --top-module abc_bank_calibration_cosim $(addprefix ../../,$(COSIM_BANK_SOURCES))
	mv $(COSIM_BANK_DIR)/.so $@

# the single channel's logic with channel B's tone of 16 clocks, for the benches of channel B alone
$(COSIM_B_LIB): $(COSIM_SOURCES)
	rm -rf $(COSIM_B_DIR)
	mkdir -p $(COSIM_B_DIR)
	cd $(COSIM_B_DIR) && ngspice vlnggen -- --top-module abc_calibration_cosim -GTONE_CLOCKS=16 $(addprefix ../../,$(COSIM_SOURCES))
	mv $(COSIM_B_DIR)/.so $@

$(COSIM_B_OFFSET_LIB): $(COSIM_SOURCES)
	rm -rf $(COSIM_B_OFFSET_DIR)
	mkdir -p $(COSIM_B_OFFSET_DIR)
	cd $(COSIM_B_OFFSET_DIR) && ngspice vlnggen -- --top-module abc_calibration_cosim -GTONE_CLOCKS=16 -GTRIM_START=1 $(addprefix ../../,$(COSIM_SOURCES))
	mv $(COSIM_B_OFFSET_DIR)/.so $@

# the drawn filter core, about a second; always rebuilt, so a patched script takes effect
layout:
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/abc_filter_core.tcl

test: venv
	python3 -m pytest -q tests

# the whole channel at the typical corner, every bench once
channel: venv cosim layout
	signoff sim $(CONFIG) calibrate ac reach dr envelope loops silence offset comparator ripple --corner tt --samples 0

signoff: cosim
	signoff run $(CONFIG)

# outside CI: calibrate at tt with a steady tone at fc 20 dB below the calibration tone, about 25
# minutes of cpu and more with repeats
sound-case: cosim layout
	mkdir -p build/closure
	CALIBRATE_SOUND=1 signoff sim $(CONFIG) calibrate --corner tt --samples 0 --out build/closure/sound_case_tt | tee build/closure/sound_case_tt.log

# a steady sound 43 Hz above the tone during calibration, logic and a behavioural channel only;
# it prints its errors and gates nothing
sound-case-analytic:
	mkdir -p build
	iverilog -g2012 -o build/sound_case.vvp tests/cases/sound_during_calibration/tb_channel.sv rtl/abc_calibration.sv rtl/abc_reset_sync.sv rtl/abc_clock_gate.sv
	vvp -n build/sound_case.vvp +target=23.3 +sound=0.25 +df_start=43 +df_count=1 +phases=8

# corner closure, outside CI: calibrate with 30 fixed-seed samples at each extreme, about 8 minutes of cpu
# a sample; SAMPLES=N runs the first N
calibrate-mismatch: cosim layout
	mkdir -p build/closure
	for corner in $(MISMATCH_CORNERS); do \
	  signoff sim $(CLOSURE) calibrate --corner $$corner --samples $(SAMPLES) -j $(CLOSURE_JOBS) --out build/closure/calibrate_$$corner > build/closure/calibrate_$$corner.log 2>&1 & \
	done; wait
	for corner in $(MISMATCH_CORNERS); do \
	  cat build/closure/calibrate_$$corner.log; \
	  python3 benches/summarise.py build/closure/calibrate_$$corner/spec/calibrate $$corner --limit 5 | tee build/closure/calibrate_$$corner.md; \
	done

# corner closure, outside CI: each block's shortest bench once at every crossing of the ranges
crossings: cosim layout
	mkdir -p build/closure
	for corner in $(CROSSING_CORNERS); do \
	  signoff sim $(CLOSURE) $(CROSSING_BENCHES) --corner $$corner --samples 0 --out build/closure/crossings_$$corner | tee build/closure/crossings_$$corner.log; \
	done

# outside CI: calibrate and offset at the CI numerics and at the reference (reltol 1e-4, 0.2 us
# steps, trtol 1) on the same chips, at tt and on mismatch samples 1 and 2 at slow_cold (signoff
# takes no single sample)
convergence: venv cosim layout
	mkdir -p build/closure
	for numerics in ci reference; do \
	  ABC_NUMERICS=$$numerics signoff sim $(CLOSURE) calibrate offset --corner tt --samples 0 -j 2 --out build/closure/convergence_tt_$$numerics > build/closure/convergence_tt_$$numerics.log 2>&1 & \
	  ABC_NUMERICS=$$numerics signoff sim $(CLOSURE) calibrate offset --corner slow_cold --samples 2 -j 2 --out build/closure/convergence_slow_cold_$$numerics > build/closure/convergence_slow_cold_$$numerics.log 2>&1 & \
	done; wait
	cat build/closure/convergence_*.log
	for corner in tt slow_cold; do \
	  python3 benches/convergence.py build/closure/convergence_$${corner}_ci build/closure/convergence_$${corner}_reference | tee build/closure/convergence_$$corner.md; \
	done

# outside CI: the whole bank's calibrate at tt, about 2,200 s of cpu, and the supply current of
# every block after DONE
bank-calibrate: cosim-bank layout
	mkdir -p build/closure
	signoff sim $(BANK_CLOSURE) calibrate blocks --corner tt --samples 0 -j 2 --out build/closure/bank_tt | tee build/closure/bank_tt.log

# outside CI: every bench of channel B at every corner, its mismatch rows with 30 samples, about
# 14,000 s of cpu
bank-benches: venv cosim-bank layout
	mkdir -p build/closure
	signoff sim $(BANK_CLOSURE) $(BANK_B_BENCHES) --corner tt --samples 0 -j 2 --out build/closure/bank_b_tt > build/closure/bank_b_tt.log 2>&1 & \
	for corner in $(MISMATCH_CORNERS); do \
	  signoff sim $(BANK_CLOSURE) $(BANK_B_BENCHES) --corner $$corner -j 3 --out build/closure/bank_b_$$corner > build/closure/bank_b_$$corner.log 2>&1 & \
	done; wait
	cat build/closure/bank_b_*.log

# everything from source, the tests, then every configuration in signoff/ and what stays open
check: venv cosim layout test sound-case-analytic
	set -e; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do signoff run $$config; done
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build

# the logic through the kit's OpenROAD flow, then its slack at slow and fast and its power after DONE
flow:
	signoff sim $(CONFIG) flow --samples 0
