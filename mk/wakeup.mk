SAMPLES ?= 5
CORNERS ?= tt slow
JOBS    ?= 2

.PHONY: wakeup-mismatch

# the wakeup bench on fixed-seed mismatch samples, outside CI; writes its table even when samples fail
wakeup-mismatch: seq
	WAKEUP_JOBS=$(JOBS) $(TCLSH) tcl/wakeup/mismatch.tcl $(SAMPLES) '$(CORNERS)' build/wakeup-mismatch doc/wakeup-mismatch.rst
