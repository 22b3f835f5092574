SHELL := /bin/bash
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all rtl test test-python test-rtl logic-reset synth signoff convert clean

all: rtl

rtl: build/rtl/mustra_ctrl_cosim.vvp

build/rtl/mustra_ctrl_cosim.vvp: rtl/mustra_ctrl.sv rtl/mustra_ctrl_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $^

test: rtl test-python test-rtl signoff

test-python:
	$(PYTHON) -m pytest -q tests

test-rtl: rtl
	@set -eo pipefail; mkdir -p build/rtl; \
	for test in mustra_ctrl_reset_tb:unknown_outputs mustra_ctrl_tb:failures; do \
	  name=$${test%%:*}; figure=$${test##*:}; \
	  iverilog -g2012 -Wall -o build/rtl/$$name.vvp rtl/mustra_ctrl.sv tests/rtl/$$name.sv; \
	  vvp -n build/rtl/$$name.vvp | tee build/rtl/$$name.log; \
	  grep -qx "$$figure = 0" build/rtl/$$name.log; \
	done

logic-reset:
	@out=$${SIGNOFF_DIR:-build/rtl}; mkdir -p $$out; \
	iverilog -g2012 -Wall -o $$out/mustra_ctrl_reset_tb.vvp rtl/mustra_ctrl.sv tests/rtl/mustra_ctrl_reset_tb.sv; \
	vvp -n $$out/mustra_ctrl_reset_tb.vvp

synth:
	mkdir -p build/synth
	yosys -q -l build/synth/yosys.log -c scripts/synth.tcl

signoff: rtl
	@set -e; for config in $(CONFIGS); do signoff run $$config; done

convert: rtl
	signoff sim signoff/mustra.toml conv --corner tt --samples 0

clean:
	rm -rf build
