MEASURE_ROOT := $(patsubst %/mk/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
TCLSH ?= tclsh

.PHONY: test-measure measure-cases
test-measure:
	$(TCLSH) $(MEASURE_ROOT)/tests/measure/all.tcl

measure-cases:
	$(TCLSH) $(MEASURE_ROOT)/tests/cases/measure/generate.tcl
