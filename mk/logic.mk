TCLSH ?= tclsh

.PHONY: logic test-logic

# the self-checking sequencer bench around the model, at no corner, in build/logic
logic: seq
	$(TCLSH) benches/logic/run.tcl

test-logic:
	$(TCLSH) tests/all.tcl tests/logic

# whole-circuit transients outside CI, one run at a time on one core, of a MODE edge just after a clock edge at tt
# and of the counting part started in READY and in an unused state at slow and fast, every run made even when
# another fails
SIGNOFF ?= signoff
LOGIC_TRANSIENTS := signoff/logic/transients.toml
UPSET_CORNERS    ?= slow fast

# instances that benches/logic/upset.sp starts by .ic, with the nets on their Q and Q_N pins
logic_flops := \
  build/seq/seq_aon.spice:Xu1:release_meta \
  build/seq/seq_aon.spice:Xu2:rst_n \
  build/seq/seq_count.spice:Xu48:n50:fs_gate_c \
  build/seq/seq_count.spice:Xu46:n49:fs_c \
  build/seq/seq_count.spice:Xu51:ready_c \
  build/seq/seq_count.spice:Xu49:state_0 \
  build/seq/seq_count.spice:Xu47:count_0 \
  build/seq/seq_count.spice:Xu45:count_1 \
  build/seq/seq_count.spice:Xu44:count_2 \
  build/seq/seq_count.spice:Xu50:count_3 \
  build/seq/seq_count.spice:Xu53:mode_meta \
  build/seq/seq_count.spice:Xu54:mode_sync \
  build/seq/seq_count.spice:Xu52:mode_bias_c

.PHONY: mode-edge upset upset-names

mode-edge: seq extract
	$(SIGNOFF) sim $(LOGIC_TRANSIENTS) mode_edge --corner tt -j 1 --out build/signoff/mode_edge

upset-names: seq
	@for flop in $(logic_flops); do \
	  netlist=$${flop%%:*}; pins=$${flop#*:}; \
	  grep -q "^$$(echo $$pins | tr : ' ') " $$netlist \
	    || { echo "upset: no flip-flop '$$pins' in $$netlist; benches/logic/upset.sp names its instances"; exit 1; }; \
	done

upset: upset-names extract
	@status=0; \
	for corner in $(UPSET_CORNERS); do \
	  $(SIGNOFF) sim $(LOGIC_TRANSIENTS) upset --corner $$corner --at start=0,1,2 -j 1 --out build/signoff/upset_$$corner \
	    || status=1; \
	done; \
	exit $$status
