TCLSH ?= tclsh

FLOW_BUILD := build/flow

.PHONY: flow test-flow flow-plot

# both sequencer modules through the stock OpenROAD flow, with the counts of mk/seq.mk
flow:
	$(TCLSH) flow/flow.tcl $(FLOW_BUILD) N_BIAS=$(N_BIAS) N_GATE=$(N_GATE) N_FS=$(N_FS)

test-flow:
	$(TCLSH) tests/all.tcl tests/flow

# the flow's own routing pictures of the last `make flow`, kept in doc/plots with this rule
flow-plot:
	mkdir -p doc/plots
	for module in seq_aon seq_count; do \
	  magick $(FLOW_BUILD)/$$module/reports/ihp-sg13g2/$$module/base/final_routing.webp.png -resize 600x \
	    doc/plots/flow_$$module.png || exit 1; \
	done
