MAGIC  ?= magic
TCLSH  ?= tclsh

LAYOUT_BUILD := build/layout
LAYOUT_RC     = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout test-layout rules-layout layout-plot

layout: $(LAYOUT_BUILD)/core.gds

# Magic exits 0 even when the script stops on an error, so the script writes the GDS only at its very end, and
# the old GDS is removed first so that a failed run cannot leave it to be checked
$(LAYOUT_BUILD)/core.gds: layout/core.tcl
	@test -n '$(PDK_ROOT)' || { echo 'PDK_ROOT must name the PDK folder'; exit 1; }
	@mkdir -p $(LAYOUT_BUILD)
	@rm -f $@
	PDK_ROOT='$(PDK_ROOT)' PDK=ihp-sg13g2 $(MAGIC) -dnull -noconsole -rcfile '$(LAYOUT_RC)' layout/core.tcl \
	  > $(LAYOUT_BUILD)/core.log 2>&1 < /dev/null
	@test -s $@ || { grep -i error $(LAYOUT_BUILD)/core.log | tail -n 5; echo 'layout: no GDS written'; exit 1; }

# the rule script's own tests, then the script on the core
test-layout:
	$(TCLSH) tests/all.tcl tests/layout

rules-layout: $(LAYOUT_BUILD)/core.gds
	$(TCLSH) layout/rules.tcl $(LAYOUT_BUILD)/core.gds

# picture of the drawn core for the documents, kept in doc/plots with its generator
layout-plot: $(LAYOUT_BUILD)/core.gds
	mkdir -p doc/plots
	PDK_ROOT='$(PDK_ROOT)' klayout -zz -r layout/plot.py -rd gds=$(LAYOUT_BUILD)/core.gds -rd png=doc/plots/core_layout.png

# the extracted core for the channel's benches: Magic's extraction through signoff, then reduced for speed
# (resistor units merged into their chains, unconnected metal removed, small couplings away from the
# high-impedance nets taken to ground), because the raw netlist made a transient 25 times slower
SIGNOFF ?= signoff
CORE_KEPT := AP AN BP BN GAP GAN GBP GBN O1P O1N OUTP OUTN xfdda_vgr
.PHONY: extract
extract: build/extracted/core_reduced.spice

build/extracted/core_reduced.spice: $(LAYOUT_BUILD)/core.gds tcl/extract/reduce.tcl mk/layout.mk ip/core.spice ip/fdda.spice ip/cmfb.spice
	@rm -f $@
	$(SIGNOFF) extract signoff/core.toml core
	$(TCLSH) tcl/extract/reduce.tcl build/extracted/core.spice $@ $(CORE_KEPT)

.PHONY: test-extract
test-extract:
	$(TCLSH) tests/all.tcl tests/extract
