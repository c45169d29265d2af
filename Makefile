# Rhotik build and test targets

COSIM_DIR := build/cosim
COSIM_SRC := rtl/rx_trim_ctrl_cosim.sv rtl/rx_trim_ctrl.sv
LOGIC_DIR := build/logic
LOGIC_MODEL_DIR := build/logic_model
LOGIC_RTL := rtl/rx_trim_ctrl.sv

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CROSSINGS := signoff/crossings/rhotik_crossings.toml
JOBS ?= 2
PYDEPS := build/python/installed

.PHONY: all sim check crossings test cosim test-logic test-python lint-logic synth-logic flow layout layout-plot clean

all: cosim

# Whole receiver at the typical corner
sim: cosim $(PYDEPS)
	signoff sim signoff/rhotik.toml receiver --corner tt

# Project tests, then every sign-off configuration, then the open items
check: cosim layout $(PYDEPS)
	$(MAKE) test
	@status=0; \
	for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || status=1; \
	done; \
	echo "Open items (signoff/pending):"; \
	cat signoff/pending; \
	exit $$status

# Short benches at the corner crossings, outside CI
crossings: cosim layout
	python3 scripts/crossings.py $(CROSSINGS) --jobs $(JOBS) --out doc/crossings.md

test: test-python test-logic

# Python packages the scripts import
$(PYDEPS): requirements.txt
	python3 -m pip install --quiet -r requirements.txt
	mkdir -p $(dir $@)
	touch $@

test-python: $(PYDEPS)
	python3 -m pytest -v tests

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

# Controller testbench and the bench around the model, the same scripts that the
# controller and logic benches run
test-logic:
	mkdir -p $(LOGIC_DIR) $(LOGIC_MODEL_DIR)
	SIGNOFF_DIR=$(LOGIC_DIR) sh tests/logic/run_tb.sh | tee $(LOGIC_DIR)/run.out
	@grep -q '^failures = 0$$' $(LOGIC_DIR)/run.out
	SIGNOFF_DIR=$(LOGIC_MODEL_DIR) sh tests/logic/run_logic.sh | tee $(LOGIC_MODEL_DIR)/run.out
	@grep -q '^failures = 0$$' $(LOGIC_MODEL_DIR)/run.out
	@grep -q '^reset_unknowns = 0$$' $(LOGIC_MODEL_DIR)/run.out

lint-logic:
	verilator --lint-only -Wall $(LOGIC_RTL)
	verilator --lint-only -Wall --top-module rx_trim_ctrl_cosim $(COSIM_SRC)

synth-logic:
	mkdir -p $(LOGIC_DIR)
	TMPDIR=/tmp yosys -q -l $(LOGIC_DIR)/synth.log \
		-p "read_slang $(LOGIC_RTL); synth -top rx_trim_ctrl; stat"

# Controller through the stock OpenROAD flow, the same script that the flow bench runs
flow:
	SIGNOFF_DIR=build/flow sh flow/run.sh

# Drawn core from its Magic script, always from scratch
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout:
	rm -rf build/layout
	mkdir -p build
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/rx_core.tcl < /dev/null > build/magic.log 2>&1 || true
	@test -f build/layout/rx_core.mag || { tail -20 build/magic.log; exit 1; }
	@grep -q "rx_core written" build/magic.log || { grep -i error build/magic.log; exit 1; }
	@echo "build/layout/rx_core.mag written"

# Layout plot for the design notes
layout-plot: layout
	klayout -zz -rd gds=build/layout/rx_core.gds -rd png=doc/plots/rx_core_layout.png \
		-r scripts/plot_layout.py

clean:
	rm -rf $(COSIM_DIR) $(LOGIC_DIR) $(LOGIC_MODEL_DIR) build/python build/layout build/flow
