SHELL := /bin/bash
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
LAYOUTS := $(wildcard layout/mustra_*.py)
GDS := $(patsubst layout/%.py,build/gds/%.gds,$(LAYOUTS))
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup rtl gds layout-png test test-python test-rtl logic synth signoff convert clean crossed mismatch

all: rtl gds

# python packages that the scripts and tests import
setup: build/requirements.stamp

build/requirements.stamp: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

rtl: build/rtl/mustra_ctrl_cosim.vvp

build/rtl/mustra_ctrl_cosim.vvp: rtl/mustra_ctrl.sv rtl/mustra_ctrl_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $^

gds: $(GDS)

build/gds/%.gds: layout/%.py
	mkdir -p build/gds
	$(KLAYOUT_PYTHON) $< $@

# the committed plots of the drawn blocks
layout-png: $(GDS)
	for gds in $(GDS); do name=$$(basename $$gds .gds); \
	  $(KLAYOUT_PYTHON) layout/plot_layout.py $$gds doc/$${name}_layout.png || exit 1; done

test: setup rtl gds test-python test-rtl signoff

test-python: setup
	$(PYTHON) -m pytest -q tests

test-rtl: rtl
	@set -eo pipefail; mkdir -p build/rtl; \
	for test in mustra_ctrl_reset_tb:unknown_outputs mustra_ctrl_tb:failures; do \
	  name=$${test%%:*}; figure=$${test##*:}; \
	  iverilog -g2012 -Wall -o build/rtl/$$name.vvp rtl/mustra_ctrl.sv tests/rtl/$$name.sv; \
	  vvp -n build/rtl/$$name.vvp | tee build/rtl/$$name.log; \
	  grep -qx "$$figure = 0" build/rtl/$$name.log; \
	done

# sign-off judges the counts that both benches print, so only a failed compile or run stops the target
MODEL_PARAMS ?= model/params_tt.txt

logic:
	@set -e; out=$${SIGNOFF_DIR:-build/rtl}; mkdir -p $$out; \
	iverilog -g2012 -Wall -o $$out/mustra_ctrl_reset_tb.vvp rtl/mustra_ctrl.sv tests/rtl/mustra_ctrl_reset_tb.sv; \
	vvp -n $$out/mustra_ctrl_reset_tb.vvp; \
	iverilog -g2012 -Wall -o $$out/mustra_logic_tb.vvp rtl/mustra_ctrl.sv model/mustra_analog.sv tests/rtl/mustra_logic_tb.sv; \
	vvp -n $$out/mustra_logic_tb.vvp +model_params=$(MODEL_PARAMS)

synth:
	mkdir -p build/synth
	yosys -q -l build/synth/yosys.log -c scripts/synth.tcl

# the configurations run side by side, each into its own build/signoff/NAME, and each log is
# printed whole once all have ended
signoff: setup rtl gds
	@echo "signoff/pending:"; if [ -s signoff/pending ]; then cat signoff/pending; else echo "(empty)"; fi
	@mkdir -p build/logs; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  ( signoff run $$config > build/logs/signoff-$$name.log 2>&1; echo $$? > build/logs/signoff-$$name.status ) & \
	done; wait; \
	status=0; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "==== signoff run $$config"; cat build/logs/signoff-$$name.log; \
	  [ "$$(cat build/logs/signoff-$$name.status 2>/dev/null)" = 0 ] || { echo "signoff run $$config failed" >&2; status=1; }; \
	done; exit $$status

convert: setup rtl gds
	signoff sim signoff/mustra.toml conv --corner tt --samples 0

clean:
	rm -rf build

# CROSSED_BENCHES="comparator" runs those benches only; the others keep their last record
CROSSED_BENCHES ?=

crossed: rtl gds
	$(PYTHON) scripts/crossed.py configure $(CROSSED_BENCHES)
	xargs -P 3 -L 1 $(PYTHON) scripts/crossed.py run < build/crossed/runs.txt
	$(PYTHON) scripts/crossed.py table

# 30 samples of the conv bench take about 3 CPU-hours
MISMATCH_JOBS ?= 5
MISMATCH_OUT ?= build/signoff/mismatch_conv
export MISMATCH_JOBS MISMATCH_OUT

mismatch: rtl gds
	@set -o pipefail; $(PYTHON) scripts/mismatch.py --state || exit 1; \
	signoff sim signoff/mustra.toml conv --corner tt --samples 30 -j $(MISMATCH_JOBS) --out $(MISMATCH_OUT) \
	  | tee build/mismatch/signoff.log; status=$$?; \
	$(PYTHON) scripts/mismatch.py || exit 1; exit $$status

# control logic through the kit's stock OpenROAD flow, from scratch each time.
# Its lvs step fails as installed, so the run stops after the final report.
FLOW_WORK ?= $(abspath $(or $(SIGNOFF_DIR),build)/flow)
FLOW_CORES ?= 2

.PHONY: flow flow-figures

flow:
	@rm -rf $(FLOW_WORK); mkdir -p $(FLOW_WORK)
	@cd $(FLOW_WORK) && $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile \
	  DESIGN_CONFIG=$(CURDIR)/flow/config.mk WORK_HOME=$(FLOW_WORK) NUM_CORES=$(FLOW_CORES) \
	  > flow.log 2>&1 || { tail -n 40 flow.log >&2; echo "flow failed, see $(FLOW_WORK)/flow.log" >&2; exit 1; }

flow-figures: flow
	@$(PYTHON) scripts/flow_figures.py $(FLOW_WORK)

# real-number model and its testbench
MODEL_TB := build/model/mustra_model_tb.vvp
DENSITY_SEEDS ?= 1 2 3 4 5
DENSITY_HITS ?= 40000
DENSITY_JOBS ?= 2

.PHONY: model density-sweep

model: $(MODEL_TB)

$(MODEL_TB): rtl/mustra_ctrl.sv model/mustra_analog.sv model/mustra_model_tb.sv
	mkdir -p build/model
	iverilog -g2012 -Wall -o $@ $^

# 200,000 hits through the model at tt, five records with their own seeds; rewrites doc/density-sweep.md
density-sweep: $(MODEL_TB)
	$(PYTHON) scripts/density_sweep.py --binary $(MODEL_TB) --params model/params_tt.txt \
	  --hits $(DENSITY_HITS) --seeds $(DENSITY_SEEDS) --jobs $(DENSITY_JOBS) --doc doc/density-sweep.md
