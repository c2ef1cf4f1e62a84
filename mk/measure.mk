MEASURE_ROOT := $(patsubst %/mk/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
TCLSH ?= tclsh

CROSSINGS_CONFIG  ?= signoff/crossings/crossings.toml
CROSSINGS_CORNERS ?= all
CROSSINGS_BENCHES ?= ac wakeup

.PHONY: test-measure measure-cases crossings
test-measure:
	$(TCLSH) $(MEASURE_ROOT)/tests/all.tcl $(MEASURE_ROOT)/tests/measure

measure-cases:
	$(TCLSH) $(MEASURE_ROOT)/tests/cases/measure/generate.tcl

# outside CI: the shortest bench of every block once at each crossing, ac for the channel and wakeup for the sequencer
crossings: seq extract
	$(TCLSH) $(MEASURE_ROOT)/tcl/crossings/crossings.tcl $(CROSSINGS_CONFIG) build/crossings doc/crossings.rst \
	  '$(CROSSINGS_CORNERS)' $(CROSSINGS_BENCHES)
