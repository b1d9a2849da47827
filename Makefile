# flash_adc builds and tests

NGSPICE_SRC ?= $(abspath $(dir $(shell command -v ngspice))../share/ngspice/scripts/src)

COSIM_DIR := build/cosim
COSIM_LIB := $(COSIM_DIR)/flash_encoder_cosim.so
COSIM_SHIM := $(COSIM_DIR)/src/verilator_shim.cpp
RTL_DIR := build/rtl

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all convert cosim test test-unit signoff test-rtl test-python test-cosim clean

# Main job: the whole converter at the typical corner
all: convert

convert: $(COSIM_LIB) benches/convert.sp
	signoff sim signoff/flash_adc.toml convert --corner tt --out build/sim/convert

benches/convert.sp: benches/convert_stimulus.py
	python3 benches/convert_stimulus.py

test: test-unit signoff

test-unit: test-rtl test-python test-cosim

# Sign-off of every configuration, then the list of what is still open
signoff: $(COSIM_LIB) benches/convert.sp
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done
	@echo "--- signoff/pending"
	@cat signoff/pending

# d_cosim library
cosim: $(COSIM_LIB)

# The stock shim sets input bits with (1 << n) on a plain int, which corrupts bits 31 to 63 of the
# 64-bit input vector. We build from a copy with 64-bit shifts, which vlnggen takes from ./src first.
$(COSIM_SHIM):
	rm -rf $(COSIM_DIR)/src
	mkdir -p $(COSIM_DIR)
	cp -r $(NGSPICE_SRC) $(COSIM_DIR)/src
	sed -i 's/(1 << /((QData)1 << /g' $@
	! grep -n '[^)]1 << ' $@

# vlnggen exits 0 even when Verilator fails, so the library itself is the check
$(COSIM_LIB): rtl/flash_encoder_cosim.v rtl/flash_encoder.sv $(COSIM_SHIM)
	rm -rf $@ $(COSIM_DIR)/flash_encoder_cosim_obj_dir
	cd $(COSIM_DIR) && ngspice vlnggen -- -I../../rtl ../../rtl/flash_encoder_cosim.v > vlnggen.log 2>&1
	@test -f $@ || { tail -20 $(COSIM_DIR)/vlnggen.log; echo "vlnggen did not write $@"; exit 1; }

# Icarus testbench
test-rtl:
	mkdir -p $(RTL_DIR)
	iverilog -g2012 -Wall -o $(RTL_DIR)/flash_encoder_tb tb/flash_encoder_tb.sv rtl/flash_encoder.sv
	vvp -n $(RTL_DIR)/flash_encoder_tb

test-python:
	python3 -m unittest discover -s tests -p 'test_*.py'

# ngspice smoke test of the d_cosim encoder
# A library that fails to load only prints a line and leaves the outputs at zero, so we look for it.
test-cosim: $(COSIM_LIB)
	ngspice -b tests/cases/cosim_smoke.sp > $(COSIM_DIR)/cosim_smoke.log 2>&1; \
	status=$$?; \
	grep -E 'FAIL|failed to load|cosim_smoke:' $(COSIM_DIR)/cosim_smoke.log; \
	if grep -q 'failed to load simulation binary' $(COSIM_DIR)/cosim_smoke.log; then exit 1; fi; \
	grep -q '^cosim_smoke: [0-9]* passed, 0 failed$$' $(COSIM_DIR)/cosim_smoke.log || exit 1; \
	exit $$status

clean:
	rm -rf build
