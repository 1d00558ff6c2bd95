# Sequencer: bank codes for the benches and the d_cosim library

SEQUENCER_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
SEQUENCER_RTL := $(SEQUENCER_ROOT)/rtl/hoyden_pa_sequencer.sv
SEQUENCER_COSIM_RTL := $(SEQUENCER_ROOT)/rtl/hoyden_pa_sequencer_cosim.sv
SEQUENCER_COSIM_DIR := $(SEQUENCER_ROOT)/build/cosim
SEQUENCER_COSIM_LIB := $(SEQUENCER_COSIM_DIR)/hoyden_pa_sequencer_cosim.so
SEQUENCER_CODES := $(SEQUENCER_ROOT)/build/bank_codes.spice

.PHONY: cosim codes

cosim: $(SEQUENCER_COSIM_LIB)

codes: $(SEQUENCER_CODES)

# vlnggen names the library after the first argument that ends in .v and ignores .sv, so
# the wrapper is linked in under a .v name. Verilator still parses it as SystemVerilog.
# ngspice exits 0 even when vlnggen gives up, so the library itself is checked.
$(SEQUENCER_COSIM_LIB): $(SEQUENCER_RTL) $(SEQUENCER_COSIM_RTL)
	rm -rf $(SEQUENCER_COSIM_DIR)
	mkdir -p $(SEQUENCER_COSIM_DIR)
	ln -s $(SEQUENCER_COSIM_RTL) $(SEQUENCER_COSIM_DIR)/hoyden_pa_sequencer_cosim.v
	cd $(SEQUENCER_COSIM_DIR) && ngspice vlnggen -- --build-jobs 2 -Wall \
		--top-module hoyden_pa_sequencer_cosim \
		hoyden_pa_sequencer_cosim.v $(SEQUENCER_RTL) > vlnggen.log 2>&1 \
		|| { cat vlnggen.log; exit 1; }
	test -f $@ || { cat $(SEQUENCER_COSIM_DIR)/vlnggen.log; echo "vlnggen made no $@"; exit 1; }

$(SEQUENCER_CODES): $(SEQUENCER_RTL) $(SEQUENCER_ROOT)/tests/sequencer/bank_codes_tb.sv \
		$(SEQUENCER_ROOT)/scripts/bank_codes.py
	python3 $(SEQUENCER_ROOT)/scripts/bank_codes.py --output $@
