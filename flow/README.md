# Sequencer through the stock OpenROAD flow

`make flow` takes seq_aon and seq_count from RTL to a routed database, each as a block of its own, in the kit's stock OpenROAD flow (OpenROAD-flow-scripts, platform ihp-sg13g2, under `$FLOW_HOME`). flow.tcl writes one config.mk per module under build/flow/MODULE, which includes config.mk of this folder, and calls the flow's Makefile with `WORK_HOME` there. seq_count gets the counts of mk/seq.mk as top-level parameters. seq_aon keeps the grid's supply name VDD, and supply.tcl renames seq_count's supply net and pin to VDDL right after the grid is built. The flow's `make lvs` fails as installed and is not called.

The kit has no Liberty at 0.8 V, so the flow repairs and the figures are judged at the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) corners. Operation at 0.8 to 1.0 V is shown by the whole-circuit benches, which simulate the sequencer's Yosys netlist on the standard cells' transistors. The flow synthesises the RTL with its own script, so its netlists are not the ones of build/seq.

## Settings

| setting | value | reason |
| --- | --- | --- |
| `CORNERS` | slow fast, with the kit's Liberty files | the stock flow repairs one corner otherwise |
| `HOLD_SLACK_MARGIN` | 0.1 ns | hold stays met under the 5 % derate |
| `DIE_AREA`, `CORE_AREA` | 140 um square, 100 um core | the platform's power ring needs a core of about 100 um |
| `CTS_CLUSTER_SIZE`, `CTS_BUF_DISTANCE` | 8, 100 um | the Liberty's fanout limit of 8 also binds the clock tree |
| `FILL_CELLS` | sg13g2_fill_1, sg13g2_fill_2 | decap cells break rule M1.b |
| `NUM_CORES`, `OR_SEED` | 2, 1 | repeatable runs on a shared machine |

Each module has its own SDC. The clock is 32.768 kHz. Every input and output port has a maximum delay of 10 % of the period and a minimum delay of zero. The inputs are seq_aon's bias_en (PD through the always-on gates), seq_count's rst_n (from seq_aon's last flop) and mode (from its pin). The outputs are seq_aon's rst_n and seq_count's four outputs to the clamps.

## Figures

After the flow, each module is judged on its final database:

- violations, the sum of the detailed router's count after its last iteration, the antenna checker's last net and pin counts, the final report's slew, capacitance and fanout counts, and the items of the kit's minimal KLayout deck on the final GDS. The deck's density rules are switched off, because they hold for the whole chip after fill.
- worst setup and hold slack at each corner, from slack.tcl in openroad with that corner's Liberty alone, the flow's final parasitics, propagated clocks and `set_timing_derate -early 0.95 -late 1.05`. A port without a delay or an unconstrained endpoint in `check_setup` fails the run.

The script prints one line of figures per module and then the worse module's figures as `name = number`. A failed step, a missing report or a line that cannot be read stops it with exit status 1 before any figure is printed. reports.tcl reads the reports, and its tests are `make test-flow`.

Results of the flow bench in the clean-clone CI run of revision 6b9be47 (about 2 minutes for both modules on 2 cores, measured on `make flow` runs of the same design). The cell counts are the flow's synthesis report of that run, before placement adds tap, fill and hold cells.

| module | cells after synthesis (flip-flops) | violations | setup slow (ns) | hold slow (ns) | setup fast (ns) | hold fast (ns) |
| --- | --- | --- | --- | --- | --- | --- |
| seq_aon | 3 (2) | 0 | 27464.98 | 0.490 | 27465.41 | 0.145 |
| seq_count | 53 (11) | 0 | 27464.44 | 0.368 | 27465.19 | 0.094 |

The setup slack is the period less the 10 % port budget. In `make flow` runs of the same design the flow put delay cells for hold on the inputs (two in seq_aon, four in seq_count), seq_aon's worst hold path was its reset input at the removal check, and seq_count's was the lowest count bit feeding back to itself.

`make flow-plot` copies the flow's routing pictures of the last run into doc/plots.

![seq_aon routed](../doc/plots/flow_seq_aon.png)

![seq_count routed](../doc/plots/flow_seq_count.png)
