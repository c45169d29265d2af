# Rhotik build and test targets

COSIM_DIR := build/cosim
COSIM_SRC := rtl/rx_trim_ctrl_cosim.sv rtl/rx_trim_ctrl.sv
LOGIC_DIR := build/logic
LOGIC_RTL := rtl/rx_trim_ctrl.sv

.PHONY: all cosim test-logic lint-logic synth-logic clean

all: cosim

# Controller model for d_cosim
cosim: $(COSIM_DIR)/rx_trim_ctrl.so

# vlnggen names its library after the last .v source and exits 0 on errors,
# so build in a fresh folder, check for its ".so" and rename it.
$(COSIM_DIR)/rx_trim_ctrl.so: $(COSIM_SRC)
	rm -rf $(COSIM_DIR)/vlnggen
	mkdir -p $(COSIM_DIR)/vlnggen
	cd $(COSIM_DIR)/vlnggen && ngspice vlnggen -- --top-module rx_trim_ctrl_cosim \
		$(abspath $(COSIM_SRC)) > build.log 2>&1
	@test -f $(COSIM_DIR)/vlnggen/.so || { cat $(COSIM_DIR)/vlnggen/build.log; exit 1; }
	mv $(COSIM_DIR)/vlnggen/.so $@

# Controller testbench
test-logic: $(LOGIC_DIR)/tb_rx_trim_ctrl.vvp
	vvp -n $< | tee $(LOGIC_DIR)/tb_rx_trim_ctrl.log
	@tail -n 1 $(LOGIC_DIR)/tb_rx_trim_ctrl.log | grep -q '^[0-9]* passed, 0 failed$$'

$(LOGIC_DIR)/tb_rx_trim_ctrl.vvp: $(LOGIC_RTL) tests/logic/tb_rx_trim_ctrl.sv
	mkdir -p $(LOGIC_DIR)
	iverilog -g2012 -Wall -o $@ $^

lint-logic:
	verilator --lint-only -Wall $(LOGIC_RTL)
	verilator --lint-only -Wall --top-module rx_trim_ctrl_cosim $(COSIM_SRC)

synth-logic:
	mkdir -p $(LOGIC_DIR)
	TMPDIR=/tmp yosys -q -l $(LOGIC_DIR)/synth.log \
		-p "read_slang $(LOGIC_RTL); synth -top rx_trim_ctrl; stat"

clean:
	rm -rf $(COSIM_DIR) $(LOGIC_DIR)
