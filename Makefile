SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

include mk/seq.mk
include mk/measure.mk
include mk/device.mk
include mk/layout.mk
include mk/wakeup.mk
include mk/model.mk
include mk/flow.mk
include mk/logic.mk
include mk/records.mk

.PHONY: all typical signoff test clean

all: seq

# main job: the whole front end at the typical corner
typical: seq layout extract
	$(SIGNOFF) sim signoff/wimqfg.toml ecg --corner tt

signoff: seq layout extract
	@for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

test: seq layout extract
	@tclsh tests/run.tcl $(CONFIGS)

clean:
	rm -rf build

# datasheet curves from the last `make signoff` or `make test` run, kept in doc/plots with their generator
.PHONY: plots
plots:
	mkdir -p doc/plots
	tclsh tcl/plot/plot.tcl build/signoff/wimqfg/spec doc/plots
	for mvg in doc/plots/*.mvg; do magick mvg:$$mvg $${mvg%.mvg}.png && rm $$mvg; done
