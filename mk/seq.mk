YOSYS    ?= yosys
TCLSH    ?= tclsh
IVERILOG ?= iverilog
VVP      ?= vvp
NGSPICE  ?= ngspice

N_BIAS ?= 16
N_GATE ?= 2
N_FS   ?= 4

SEQ_BUILD     := build/seq
SEQ_KIT        = $(PDK_ROOT)/ihp-sg13g2
SEQ_LIBERTY    = $(SEQ_KIT)/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
SEQ_CELLS      = $(SEQ_KIT)/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
SEQ_SPICEINIT  = $(SEQ_KIT)/libs.tech/ngspice/.spiceinit
SEQ_COUNTS     = N_BIAS=$(N_BIAS) N_GATE=$(N_GATE) N_FS=$(N_FS)
SEQ_RTL       := rtl/seq_clamp.sv rtl/seq_aon.sv rtl/seq_count.sv rtl/seq.sv
SEQ_NETLISTS  := $(SEQ_BUILD)/seq_aon.spice $(SEQ_BUILD)/seq_count.spice
SEQ_TRAN      := $(SEQ_BUILD)/tran

seq_counts_seq_aon   :=
seq_counts_seq_count  = $(SEQ_COUNTS)
seq_need_pdk          = $(if $(PDK_ROOT),,$(error PDK_ROOT must name the PDK folder))

.PHONY: seq test-seq seq-tran seq-counts
.SECONDARY: $(SEQ_BUILD)/seq_aon.json $(SEQ_BUILD)/seq_count.json

seq: $(SEQ_NETLISTS)

# rewritten only when the counts change, so that seq_count and the testbench follow them
$(SEQ_BUILD)/counts: seq-counts
	@mkdir -p $(@D)
	@echo '$(SEQ_COUNTS)' | cmp -s - $@ || echo '$(SEQ_COUNTS)' > $@

# synthesis
$(SEQ_BUILD)/%.json: rtl/%.sv syn/synth.tcl $(SEQ_BUILD)/counts
	$(seq_need_pdk)
	SEQ_TOP=$* SEQ_SOURCE=$< SEQ_PARAMS='$(seq_counts_$*)' SEQ_LIBERTY='$(SEQ_LIBERTY)' \
	SEQ_JSON=$@ SEQ_STAT=$(SEQ_BUILD)/$*.stat TMPDIR=/tmp \
	$(YOSYS) -q -l $(SEQ_BUILD)/$*.yosys.log -c syn/synth.tcl

# netlist
$(SEQ_BUILD)/%.spice: $(SEQ_BUILD)/%.json syn/write_spice.tcl
	$(seq_need_pdk)
	$(TCLSH) syn/write_spice.tcl -json $< -cells '$(SEQ_CELLS)' -top $* -source rtl/$*.sv \
	  -note '$(seq_counts_$*)' -out $@

# rtl testbench
$(SEQ_BUILD)/seq_tb.vvp: $(SEQ_RTL) tests/seq/seq_tb.sv $(SEQ_BUILD)/counts
	$(IVERILOG) -g2012 -Pseq_tb.N_BIAS=$(N_BIAS) -Pseq_tb.N_GATE=$(N_GATE) -Pseq_tb.N_FS=$(N_FS) \
	  -o $@ $(SEQ_RTL) tests/seq/seq_tb.sv

test-seq: $(SEQ_BUILD)/seq_tb.vvp
	@rm -f $(SEQ_BUILD)/seq_tb.log
	@$(VVP) -n $< > $(SEQ_BUILD)/seq_tb.log 2>&1; status=$$?; \
	cat $(SEQ_BUILD)/seq_tb.log; \
	test $$status -eq 0 || { echo "test-seq: vvp exited with $$status"; exit 1; }; \
	grep -Eq '^checks = [1-9][0-9]*$$' $(SEQ_BUILD)/seq_tb.log \
	  && grep -q '^failures = 0$$' $(SEQ_BUILD)/seq_tb.log \
	  && grep -q '^x_outputs = 0$$' $(SEQ_BUILD)/seq_tb.log \
	  || { echo "test-seq: summary missing or not clean"; exit 1; }

# transistor-level transient
seq-tran: $(SEQ_NETLISTS) tests/seq/seq_tran.sp tests/seq/check_tran.tcl
	$(seq_need_pdk)
	@mkdir -p $(SEQ_TRAN)
	@rm -f $(SEQ_TRAN)/seq_tran.log
	cp tests/seq/seq_tran.sp $(SEQ_TRAN)/seq_tran.sp
	cp '$(SEQ_SPICEINIT)' $(SEQ_TRAN)/.spiceinit
	PDK_ROOT='$(PDK_ROOT)' PDK=ihp-sg13g2 OMP_NUM_THREADS=1 \
	  $(NGSPICE) -b $(SEQ_TRAN)/seq_tran.sp -o $(SEQ_TRAN)/seq_tran.log > $(SEQ_TRAN)/seq_tran.out 2>&1 \
	  || { tail -n 20 $(SEQ_TRAN)/seq_tran.log; exit 1; }
	$(TCLSH) tests/seq/check_tran.tcl $(SEQ_TRAN)/seq_tran.log $(N_BIAS) $(N_GATE) $(N_FS)
