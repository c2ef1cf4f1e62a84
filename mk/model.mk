TCLSH   ?= tclsh
SIGNOFF ?= signoff

MODEL_CORNER ?= tt

.PHONY: test-model model

# fitting and measurement procedures of the model bench
test-model:
	$(TCLSH) tests/all.tcl tests/model

# the model bench at one corner: block runs, fitted parameters, the model in Icarus and the transistors' gain
model: seq extract
	$(SIGNOFF) sim signoff/wimqfg.toml model --corner $(MODEL_CORNER)
