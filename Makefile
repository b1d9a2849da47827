# flash_adc builds and tests

NGSPICE_SRC ?= $(abspath $(dir $(shell command -v ngspice))../share/ngspice/scripts/src)

COSIM_DIR := build/cosim
COSIM_LIBS := $(COSIM_DIR)/flash_encoder_cosim.so $(COSIM_DIR)/flash_range_cosim.so
COSIM_SHIM := $(COSIM_DIR)/src/verilator_shim.cpp
RTL_DIR := build/rtl

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
ARRAY_GDS := build/layout/flash_preamp_array.gds
ARRAY_NETLIST := build/extracted/flash_preamp_array_reduced.spice

.PHONY: all convert cosim crossings layout layout-plot logic flow model noise plots test test-unit signoff test-rtl test-python test-cosim clean

# Main job: the whole converter at the typical corner
all: convert

convert: $(COSIM_LIBS) benches/convert.sp $(ARRAY_NETLIST)
	signoff sim signoff/flash_adc.toml convert --corner tt --out build/sim/convert

benches/convert.sp: benches/convert_stimulus.py
	python3 benches/convert_stimulus.py

test: test-unit signoff

test-unit: test-rtl test-python test-cosim

# Sign-off of every configuration, then the list of what is still open
# The configurations run side by side, each with its own log, so that one configuration's serial steps
# (extraction, DRC, a fault's rebuild) overlap another's benches. The logs are printed whole at the end.
SIGNOFF_LOGS := build/logs

signoff: $(COSIM_LIBS) benches/convert.sp $(ARRAY_GDS) $(ARRAY_NETLIST)
	@mkdir -p $(SIGNOFF_LOGS)
	@pids=""; \
	for config in $(CONFIGS); do \
	    log=$(SIGNOFF_LOGS)/$$(basename $$config .toml).log; \
	    echo "signoff run $$config > $$log"; \
	    { signoff run $$config > $$log 2>&1; echo "exit $$?" >> $$log; } & pids="$$pids $$!"; \
	done; \
	wait $$pids; \
	status=0; \
	for config in $(CONFIGS); do \
	    log=$(SIGNOFF_LOGS)/$$(basename $$config .toml).log; \
	    echo "--- $$config"; \
	    cat $$log; \
	    tail -1 $$log | grep -qx 'exit 0' || status=1; \
	done; \
	echo "--- signoff/pending"; \
	cat signoff/pending; \
	exit $$status

# Drawn preamplifier array; Magic draws each device, the script places and wires them
layout: $(ARRAY_GDS) $(ARRAY_NETLIST)

$(ARRAY_GDS): layout/flash_preamp_array.py
	python3 layout/flash_preamp_array.py --out $@

# The converter's benches simulate Magic's extraction of the array with small couplings moved to ground
# and each device's fingers written as one instance with m, which runs near the schematic's speed.
$(ARRAY_NETLIST): $(ARRAY_GDS) python/reduce_parasitics.py signoff/flash_preamp_array.toml
	signoff extract signoff/flash_preamp_array.toml flash_preamp_array
	python3 python/reduce_parasitics.py build/extracted/flash_preamp_array.spice $@ --group-fingers

# Picture of the drawn array for the docs (KLayout's Python module)
layout-plot: $(ARRAY_GDS)
	$(PYTHON_EXE) layout/plot_layout.py $(ARRAY_GDS) doc/flash_preamp_array.png

# Block benches at the crossings of the ranges, outside CI; writes doc/crossings.md
crossings: $(COSIM_LIBS) $(ARRAY_GDS) $(ARRAY_NETLIST)
	python3 benches/crossings.py

# Datasheet plots from the run folders of the last signoff run of flash_adc; RUN names that run, for
# example make plots RUN="signoff run of 1a2b3c4, 2026-12-22" (needs matplotlib)
plots:
	@test -n "$(RUN)" || { echo 'make plots needs RUN="the run that made build/signoff/flash_adc"'; exit 1; }
	python3 python/plots.py --run build/signoff/flash_adc --label "$(RUN)"

# Model bench at tt, its five mismatch samples (doc/model.md)
model: $(ARRAY_NETLIST)
	signoff sim signoff/flash_adc.toml model --corner tt --out build/sim/model

# Transition noise estimate from .noise at tt and ss_hot, outside CI (doc/noise.md)
noise: $(ARRAY_NETLIST)
	signoff sim signoff/flash_adc.toml noise --corner tt --out build/sim/noise_tt
	signoff sim signoff/flash_adc.toml noise --corner ss_hot --out build/sim/noise_ss_hot

# d_cosim libraries
cosim: $(COSIM_LIBS)

# The stock shim sets input bits with (1 << n) on a plain int, which corrupts bits 31 to 63 of the
# 64-bit input vector, and it frees its VerilatedContext when setup returns, which a second model
# then overwrites. We build from a copy with 64-bit shifts and a context that lives on; vlnggen takes
# the shim from ./src first.
$(COSIM_SHIM):
	rm -rf $(COSIM_DIR)/src
	mkdir -p $(COSIM_DIR)
	cp -r $(NGSPICE_SRC) $(COSIM_DIR)/src
	sed -i 's/(1 << /((QData)1 << /g' $@
	! grep -n '[^)]1 << ' $@
	sed -i 's/const std::unique_ptr<VerilatedContext> contextp{new VerilatedContext};/VerilatedContext *contextp = new VerilatedContext;/; s/new Vlng{contextp.get()}/new Vlng{contextp}/' $@
	grep -q 'VerilatedContext \*contextp = new VerilatedContext;' $@
	! grep -n 'unique_ptr<VerilatedContext>' $@

# d_cosim opens every library with RTLD_GLOBAL, and each one holds a class named Vlng, so the second
# library's calls would land in the first one's model. We relink each library to export only its
# entry point.
$(COSIM_DIR)/cosim.map:
	mkdir -p $(COSIM_DIR)
	printf '{\n  global: Cosim_setup;\n  local: *;\n};\n' > $@

# vlnggen exits 0 even when Verilator fails, so the library itself is the check
$(COSIM_DIR)/%_cosim.so: rtl/%_cosim.v rtl/%.sv $(COSIM_SHIM) $(COSIM_DIR)/cosim.map
	rm -rf $@ $(COSIM_DIR)/$*_cosim_obj_dir
	cd $(COSIM_DIR) && ngspice vlnggen -- -I../../rtl ../../rtl/$*_cosim.v > $*_vlnggen.log 2>&1
	@test -f $@ || { tail -20 $(COSIM_DIR)/$*_vlnggen.log; echo "vlnggen did not write $@"; exit 1; }
	cd $(COSIM_DIR)/$*_cosim_obj_dir && g++ --shared verilator_shim.o verilated.o verilated_threads.o Vlng__ALL.a \
	    -pthread -lpthread -Wl,--version-script=../cosim.map -o ../$*_cosim.so
	test "$$(nm -D --defined-only $@ | grep -c ' T ')" = 1

# Logic bench and reset test around the real-number model; logs in build/logic
logic:
	python3 benches/logic.py

# Stock ORFS run of the encoder and range logic to detailed route, on two threads; products in build/flow
flow:
	python3 flow/run.py

# Icarus testbench
test-rtl:
	mkdir -p $(RTL_DIR)
	iverilog -g2012 -Wall -o $(RTL_DIR)/flash_encoder_tb tb/flash_encoder_tb.sv rtl/flash_encoder.sv
	vvp -n $(RTL_DIR)/flash_encoder_tb
	iverilog -g2012 -Wall -o $(RTL_DIR)/flash_range_tb tb/flash_range_tb.sv rtl/flash_range.sv rtl/flash_encoder.sv
	vvp -n $(RTL_DIR)/flash_range_tb
	iverilog -g2012 -Wall -o $(RTL_DIR)/flash_adc_model_tb tb/flash_adc_model_tb.sv rtl/flash_adc_model.sv rtl/flash_encoder.sv rtl/flash_range.sv
	vvp -n $(RTL_DIR)/flash_adc_model_tb +params=tests/cases/model_ideal.params

test-python:
	python3 -m unittest discover -s tests -p 'test_*.py'

# ngspice smoke tests of the d_cosim libraries
# A library that fails to load only prints a line and leaves the outputs at zero, so we look for it.
SMOKE := cosim_smoke range_smoke

test-cosim: $(COSIM_LIBS)
	@for deck in $(SMOKE); do \
	    ngspice -b tests/cases/$$deck.sp > $(COSIM_DIR)/$$deck.log 2>&1; \
	    status=$$?; \
	    grep -E "FAIL|failed to load|$$deck:" $(COSIM_DIR)/$$deck.log; \
	    if grep -q 'failed to load simulation binary' $(COSIM_DIR)/$$deck.log; then exit 1; fi; \
	    grep -q "^$$deck: [0-9]* passed, 0 failed$$" $(COSIM_DIR)/$$deck.log || exit 1; \
	    [ $$status = 0 ] || exit $$status; \
	done

clean:
	rm -rf build
