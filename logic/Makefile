BUILD := ../build/logic
FLOW_HOME ?= /opt/orfs/flow
PDK_ROOT ?= /opt/pdk
PYTHON ?= python3

CELL_DIR := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
CELL_MODELS := $(CELL_DIR)/sg13g2_udp.v $(CELL_DIR)/sg13g2_stdcell.v
SYNTH := $(abspath $(BUILD))/synth
SYNTH_NETLIST := $(SYNTH)/results/ihp-sg13g2/cendual_seq/base/1_2_yosys.v
NUM_CORES := $(shell nproc)

.PHONY: all test bench synth flow cosim clean

all: test cosim

# SEQUENCER BENCH
# RTL and the flow's synthesised netlist run side by side against the reference model.
# bench prints the failure count for signoff and fails only when a tool fails; test also
# fails on any failure.
bench: $(BUILD)/tb_cendual_seq.log
	@grep '^FAIL' $< || true
	@grep -E '^failures = [0-9]+$$' $<

test: bench
	@grep -q '^failures = 0$$' $(BUILD)/tb_cendual_seq.log

# Always rerun, because benches share no results.
.PHONY: $(BUILD)/tb_cendual_seq.log
$(BUILD)/tb_cendual_seq.log: $(BUILD)/tb_cendual_seq.vvp
	vvp -n $< > $@
	test $$(grep -cE '^failures = [0-9]+$$' $@) -eq 1

$(BUILD)/tb_cendual_seq.vvp: cendual_seq.sv cendual_seq_model.sv tb_cendual_seq.sv synth | $(BUILD)
	iverilog -g2012 -gspecify -Wall -Wno-timescale -DGATE_LEVEL -o $@ \
		cendual_seq.sv cendual_seq_model.sv tb_cendual_seq.sv \
		$(BUILD)/cendual_seq_gate.v $(CELL_MODELS) 2> $(BUILD)/iverilog.log \
		|| (cat $(BUILD)/iverilog.log; false)

# GATE-LEVEL NETLIST
# The flow's own synthesis step, renamed so that it runs beside the RTL.
synth: | $(BUILD)
	rm -rf $(SYNTH)
	env -u MAKEFLAGS -u MAKELEVEL $(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/flow.mk \
		WORK_HOME=$(SYNTH) NUM_CORES=$(NUM_CORES) synth > $(BUILD)/synth.log 2>&1 \
		|| (tail -20 $(BUILD)/synth.log; false)
	sed 's/^module cendual_seq(/module cendual_seq_gate(/' $(SYNTH_NETLIST) > $(BUILD)/cendual_seq_gate.v
	test $$(grep -c '^module cendual_seq_gate(' $(BUILD)/cendual_seq_gate.v) -eq 1

# ROUTED FLOW
flow:
	$(PYTHON) flow.py

# VERILATOR SHARED OBJECT FOR D_COSIM
# vlnggen names the library after the first .v file and writes it to the working directory.
cosim: $(BUILD)/cendual_seq_cosim.so

$(BUILD)/cendual_seq_cosim.so: cendual_seq.sv cendual_seq_cosim.v | $(BUILD)
	rm -rf $(BUILD)/cendual_seq_cosim_obj_dir
	cd $(BUILD) && ngspice vlnggen -- --top-module cendual_seq_cosim \
		$(CURDIR)/cendual_seq.sv $(CURDIR)/cendual_seq_cosim.v
	test -f $@

$(BUILD):
	mkdir -p $@

clean:
	rm -rf $(BUILD)
