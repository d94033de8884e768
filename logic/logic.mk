# Sequencer builds, its directed test and the logic bench

IVERILOG ?= iverilog
VVP ?= vvp

build/qtc_seq.vvp: logic/qtc_seq.sv
	mkdir -p build
	$(IVERILOG) -g2012 -Wall -s qtc_seq_cosim -o $@ $^

build/qtc_seq_test.vvp: logic/qtc_seq.sv logic/tests/qtc_seq_test.sv
	mkdir -p build
	$(IVERILOG) -g2012 -Wall -s qtc_seq_test -o $@ $^

.PHONY: logic logic-test logic-bench
logic: build/qtc_seq.vvp

logic-test: build/qtc_seq_test.vvp
	$(VVP) -n $<

# the channel testbench and the reset test as signoff runs them, in build/logic
logic-bench:
	$(PYTHON) benches/logic.py
