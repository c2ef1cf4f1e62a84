TCLSH ?= tclsh

.PHONY: logic test-logic

# the self-checking sequencer bench around the model, at no corner, in build/logic
logic: seq
	$(TCLSH) benches/logic/run.tcl

test-logic:
	$(TCLSH) tests/all.tcl tests/logic
