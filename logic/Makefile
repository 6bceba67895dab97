BUILD := ../build/logic

.PHONY: all test cosim clean

all: test cosim

# ICARUS BENCH
test: $(BUILD)/tb_cendual_seq.vvp
	vvp -n $< | tee $(BUILD)/tb_cendual_seq.log
	grep -q '^failures = 0$$' $(BUILD)/tb_cendual_seq.log

$(BUILD)/tb_cendual_seq.vvp: cendual_seq.sv tb_cendual_seq.sv | $(BUILD)
	iverilog -g2012 -Wall -o $@ cendual_seq.sv tb_cendual_seq.sv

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
