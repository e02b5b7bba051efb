# Sequencer: cosimulation library, self-checking testbench and reset test

SEQ_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
SEQ_BUILD := $(SEQ_ROOT)/build
SEQ_RTL := $(SEQ_ROOT)/rtl/motnull_seq.sv
SEQ_COSIM_TOP := $(SEQ_ROOT)/rtl/motnull_cosim.sv
SEQ_TESTS := $(SEQ_ROOT)/tests/logic
SEQ_PINS := $(SEQ_TESTS)/motnull_pins.sv
SEQ_BENCH := $(SEQ_TESTS)/motnull_model.sv $(SEQ_TESTS)/motnull_seq_tb.sv
SEQ_RESET_BENCH := $(SEQ_TESTS)/motnull_reset_tb.sv
SEQ_IVERILOG := iverilog -g2012

COSIM_DIR := $(SEQ_BUILD)/cosim
COSIM_LIB := $(COSIM_DIR)/motnull_cosim.so

.PHONY: cosim logic reset

cosim: $(COSIM_LIB)

# vlnggen names its library after the first .v file it is given, so the
# wrapper is linked in as motnull_cosim.v and read as SystemVerilog (-sv).
# The netlist assumes one input vector and three outputs in declaration order,
# so the generated headers are checked before the library is kept.
$(COSIM_LIB): $(SEQ_COSIM_TOP) $(SEQ_RTL) $(SEQ_ROOT)/rtl/rtl.mk
	@rm -rf $(COSIM_DIR)
	@mkdir -p $(COSIM_DIR)
	@ln -s $(SEQ_COSIM_TOP) $(COSIM_DIR)/motnull_cosim.v
	@cd $(COSIM_DIR) && ngspice -b vlnggen -- -sv -Wno-ASCRANGE --top-module motnull_cosim \
		motnull_cosim.v $(SEQ_RTL) > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	@test -f $(COSIM_DIR)/motnull_cosim.so || { cat $(COSIM_DIR)/vlnggen.log; \
		echo "cosim: vlnggen made no library"; exit 1; }
	@printf 'VL_DATA(,in_vec,18,0)\n' > $(COSIM_DIR)/inputs.expected
	@printf 'VL_DATA(,out_a,24,0)\nVL_DATA(,out_b,24,0)\nVL_DATA(,out_c,24,0)\n' \
		> $(COSIM_DIR)/outputs.expected
	@grep -v '^/\*' $(COSIM_DIR)/motnull_cosim_obj_dir/inputs.h | diff - $(COSIM_DIR)/inputs.expected \
		&& grep -v '^/\*' $(COSIM_DIR)/motnull_cosim_obj_dir/outputs.h | diff - $(COSIM_DIR)/outputs.expected \
		|| { rm -f $(COSIM_DIR)/motnull_cosim.so; echo "cosim: port order differs from the netlist"; exit 1; }
	@echo "cosim: $(COSIM_LIB)"

# A failed check is counted in the figures. A bench that does not compile,
# crashes or stops early exits non-zero.
logic:
	@rm -rf $(SEQ_BUILD)/logic
	@mkdir -p $(SEQ_BUILD)/logic
	@$(SEQ_IVERILOG) -o $(SEQ_BUILD)/logic/bench.vvp $(SEQ_PINS) $(SEQ_RTL) $(SEQ_COSIM_TOP) \
		$(SEQ_BENCH) > $(SEQ_BUILD)/logic/compile.log 2>&1 || { cat $(SEQ_BUILD)/logic/compile.log; exit 1; }
	@cd $(SEQ_BUILD)/logic && vvp -n bench.vvp +log=logic.log > run.log 2>&1 \
		|| { cat run.log; echo "logic: bench crashed"; exit 1; }
	@grep -q '^logic bench complete$$' $(SEQ_BUILD)/logic/logic.log \
		&& grep -q '^failures = [0-9][0-9]*$$' $(SEQ_BUILD)/logic/run.log \
		&& grep -q '^screen_failures = [0-9][0-9]*$$' $(SEQ_BUILD)/logic/run.log \
		|| { cat $(SEQ_BUILD)/logic/run.log; echo "logic: bench did not finish"; exit 1; }
	@grep -E '^(failures|screen_failures) = [0-9]+$$' $(SEQ_BUILD)/logic/run.log

reset:
	@rm -rf $(SEQ_BUILD)/reset
	@mkdir -p $(SEQ_BUILD)/reset
	@$(SEQ_IVERILOG) -o $(SEQ_BUILD)/reset/reset.vvp $(SEQ_PINS) $(SEQ_RTL) $(SEQ_COSIM_TOP) \
		$(SEQ_RESET_BENCH) > $(SEQ_BUILD)/reset/compile.log 2>&1 || { cat $(SEQ_BUILD)/reset/compile.log; exit 1; }
	@cd $(SEQ_BUILD)/reset && vvp -n reset.vvp +log=reset.log > run.log 2>&1 \
		|| { cat run.log; echo "reset: test crashed"; exit 1; }
	@grep -q '^reset test complete$$' $(SEQ_BUILD)/reset/reset.log \
		&& grep -q '^unknown_outputs = [0-9][0-9]*$$' $(SEQ_BUILD)/reset/run.log \
		|| { cat $(SEQ_BUILD)/reset/run.log; echo "reset: test did not finish"; exit 1; }
	@grep -E '^unknown_outputs = [0-9]+$$' $(SEQ_BUILD)/reset/run.log
