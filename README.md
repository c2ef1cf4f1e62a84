# wimqfg

wimqfg is one channel of a power-gated biopotential front end for a wearable ECG and EMG patch on IHP SG13G2. It amplifies the voltage between two electrodes by 40 dB and drives a fully differential output at mid-supply into a 2 pF ADC sampling load, from 0.8 to 1.0 V at 0 to 70 C. The amplifier is a two-stage, Miller-compensated fully differential difference amplifier whose PMOS input pairs are driven on their bulks with quasi-floating gates. The gain is set by a cap_cmim ratio, sub-hertz pseudo-resistors set the DC path, a fast-settle network resets them at wake-up, and a SystemVerilog sequencer on the kit's standard cells runs the wake-up.

```
           Ze            Cin
  INP ───/\/\───┬───────||───── AP ──┐ pair 1 (+)              ┌── OUTP ──┬── 2 pF
                │                     │                         │          │
  INN ───/\/\───┴───────||───── AN ──┤        FDDA + CMFB      ├── OUTN ──┼── 2 pF
   electrodes 51k || 47n              │        (core, drawn)    │
                         ┌───── BP ──┤ pair 2 (−)              │
                         │      BN ──┘                          │
                 Cf from OUTP, C2 to VSS, pseudo-resistor to OUTP (same on the N side)
  IREF ── bias bank (x MODE_BIAS) ── tails, loads, second stage, CMFB, VGB, VGR0, VCM, VPR
  CLK, PD, MODE ── seq_aon + hand-drawn clamps (VDD), seq_count (VDDL) ── BIAS_EN, MODE_BIAS, FS_GATE, FS, READY
```

The core (the amplifier with its common-mode feedback) is drawn by a Magic script and signs off on its own (signoff/core.toml: DRC, LVS and an open-loop gain row). Every bench of the channel simulates the core's extraction; the capacitors, the gain network, the bias bank and the sequencer are simulated from their schematics with estimated wire loads. Each pseudo-resistor is biased from the node that it connects, so the DC level of every well is set by design (the note on the DC levels of the wells and gates). The input-referred noise is far above the specification's 4 uVrms: the kit's thin-oxide input devices tunnel picoamperes into the quasi-floating gates, and the note on the noise floor of the input computes a floor of 30 to 45 uVrms for this input on this kit. At 70 C the input devices' junctions outweigh any pseudo-resistor that a sub-hertz corner allows, so on mismatch samples at the fast corner the output offset reaches hundreds of millivolts and the CMRR, the lower corner and the wake-up against the settled state miss their rows. On mismatch samples the wake-up also misses at slow and on some samples at tt, and the output common mode misses at tt. Every miss is in signoff/pending with its figure and the note that records its attempts.

## Results

Figures from `signoff run` in the clean-clone CI run of revision 690121a on 2026-12-26 (32 minutes on 8 cores; the commits after 690121a change only documents, plots and the reasons in signoff/pending), with the drawn core's extraction in every circuit bench and the other blocks as schematics with estimated wire loads. The model row compares the real-number model, fitted to block runs at each corner, with the transistors; the logic rows come from the sequencer's RTL around the model in Icarus, and the flow rows from the kit's stock OpenROAD flow at the kit's slow (1.08 V 125 C) and fast (1.32 V -40 C) Liberty corners with a 5 % derate. Corners: tt 0.9 V 27 C; slow ss 0.8 V 0 C with wcs passives; fast ff 1.0 V 70 C with bcs passives. Mismatch rows are judged on fixed-seed samples, each part against itself.

| row | limit | tt | slow | fast | state |
| --- | --- | --- | --- | --- | --- |
| gain_ecg (dB, 20 Hz) | 39.5 to 40.5 | 40.12 | 40.14 | 39.78 | met |
| gain_emg (dB, 20 Hz) | 39.5 to 40.5 | 40.20 | 40.23 | 40.10 | met |
| fhigh_ecg (Hz) | at least 150 | 1140 | 1093 | 1135 | met |
| fhigh_emg (Hz) | at least 1000 | 2524 | 2370 | 2589 | met |
| noise (uVrms, 0.5 to 150 Hz) | at most 4 | 33.0 | 25.0 | 63.5 | missed |
| cmrr (dB, 50 Hz, worst of 20 samples) | at least 66 | 66.5 | | | met |
| cmrr_corners (dB, project row, worst of 20 samples) | at least 66 | | 72.2 on the 6 samples that converge, 14 do not | 56.6, 9 of 20 below 66 | missed |
| wakeup (ms) | at most 2 | 0.740 | 0.740 | 0.740 | met |
| wakeup_mismatch (ms, project row, 10 samples) | at most 2 | 0.740 on 7 of 10 | 0 of 10 | 0.740 on 1 of 10 | missed |
| idd_ecg (uA) | at most 8 | 4.96 | | | met |
| idd_pd (nA) | at most 50 | | | 48.1 | met |
| pm_ecg (deg) | at least 55 | 90.9 | 90.9 | 93.0 | met |
| pm_emg (deg) | at least 55 | 91.0 | 91.2 | 91.0 | met |
| pm_cmfb_ecg (deg) | at least 55 | 75.2 | 80.2 | 70.2 | met |
| pm_cmfb_emg (deg) | at least 55 | 86.5 | 93.7 | 78.0 | met |
| function_tt (dB, whole circuit) | 39.5 to 40.5 | 40.12 | | | met |
| function (dB, whole circuit) | 39.5 to 40.5 | 40.12 | 40.13 | 39.76 | met |
| hp_ecg (Hz, project row) | at most 1 | 0.529 | 0.420 | 0.846 | met |
| hp_emg (Hz, project row) | at most 1 | 0.407 | 0.362 | 0.906 | met |
| hp_ecg_mismatch, hp_emg_mismatch (Hz, project rows, 10 samples) | at most 1 | | | 1.76, 1.83 | missed |
| outcm (mV, project row, worst of 20 samples) | at most 20 | 35.1 | | | missed |
| swing (mV peak, project row) | at least 4 | 9.87 | 8.88 | 8.46 | met |
| core_gain (dB, signoff/core.toml, extracted core alone) | at least 45 | 59.6 | 60.5 | 49.8 | met |
| model_gain (dB, model against transistors, ECG gain at 20 Hz) | at most 0.3 | 0.0047 | 0.0049 | 0.0025 | met |
| logic_failures, logic_checks (logic bench) | 0, at least 1 | 0, 9019 | | | met |
| logic_reset (unknown outputs after reset, Icarus) | 0 | 0 | | | met |
| flow_violations (both sequencer modules routed) | 0 | 0 | | | met |
| flow setup / hold slack (ns, worse module) | at least 0 | | 27464.440 / 0.368 | 27465.188 / 0.094 | met |

On the nominal part READY rises 0.740 ms after PD release at every corner, with the output settled before it. On mismatch samples, each judged against its own settled state, the wake-up misses on 9 of the 10 samples at fast, on every sample at slow (five of whose operating points do not converge) and on 3 of the 10 at tt. The output offset before trim has σ 16.4 mV at tt (worst −37.2 mV of 20 samples) and σ 172 mV at fast (worst −297 mV). At slow 6 of the 20 operating points converge, the worst of them at −29.1 mV. At 70 C the input devices' junctions outweigh any pseudo-resistor that a sub-hertz lower corner allows, which is why the mismatch rows miss at the fast corner.

![closed-loop gain, ECG mode, three corners](doc/plots/ac_gain_ecg.png)

![drawn core](doc/plots/core_layout.png)

## Tools

The project needs the kit (ihp-sg13g2 under `PDK_ROOT`), ngspice, Magic, KLayout (the layout picture and the flow's DRC), Yosys with read_slang, Icarus Verilog, OpenROAD with OpenROAD-flow-scripts (under `FLOW_HOME`), tclsh with tcllib, GNU make, and `signoff`, the sign-off command installed on the machine. `signoff` runs the benches at every corner, checks the drawn core's DRC and LVS and judges every row of the locked limits; only a run that ends in SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has every failure on the list in signoff/pending.

## Commands

Run the whole front end at the typical corner (the ecg bench: wake-up from a dead supply, then the transient gain on the sequencer's standard cells on transistors and the drawn core's extraction):

    make typical

Build everything from source and run every test, including `signoff run` on each configuration in signoff/, ending with a line `N passed, N failed`:

    make test

`.ci/run` installs what is missing from Debian and calls `make test`. These targets are not part of `make test`:

| target | what it does |
| --- | --- |
| `make device` | the device bench of the lv PMOS input device at three corners (gate tunnelling, well junctions, gate following, flicker) |
| `make floor` | the noise floor model against the channel's .noise at three corners, on the schematic |
| `make layout`, `make extract`, `make layout-plot` | the core's GDS, its reduced extraction for the benches, and the layout picture |
| `make crossings` | the ac and wakeup benches at six crossed corners, written to doc/crossings.rst |
| `make wakeup-mismatch SAMPLES=5 CORNERS="tt slow fast" JOBS=3` | the whole-circuit wakeup bench on fixed-seed mismatch samples, each against a reference with the same draws, written to doc/wakeup-mismatch.rst with its failures |
| `make seq-tran` | the sequencer alone on transistors with the front end's always-on gates and header (14 checks) |
| `make model MODEL_CORNER=tt` | the model bench at one corner: block runs, fitted parameters, the model in Icarus against the transistors' gain |
| `make logic` | the self-checking logic bench of the sequencer around the model, with its reset test |
| `make flow`, `make flow-plot` | seq_aon and seq_count through the kit's stock OpenROAD flow at the slow and fast Liberty corners, and the routing pictures |
| `make mode-edge`, `make upset` | whole-circuit sequencer transients on transistors: a MODE edge 1 us after a clock edge at tt, and seq_count started in READY (by .ic against the reset, or from a state that holds before a PD pulse) and in an unused state at slow and fast, recorded in doc/sequencer-transients.rst |
| `make plots` | the datasheet's curves from the last `make test` or `make signoff` run |
| `make model-noise` | a long noise record on the model at three corners against .noise, written to doc/model-records.rst |
| `make model-ecg` | a 10 s ECG trace with wake-up on the model, its gain and baseline recovery, with a plot |
| `make model-linearity` | 20 Hz gain compression on the model |

## Layout of the repository

| folder | contents |
| --- | --- |
| ip/ | one hand-written SPICE subcircuit per block (fdda, cmfb, core, caps, fbnet, bias, chan, afe) |
| layout/ | the Magic Tcl script that draws the core, the own rule script for LU.b and wide-metal spacing, and the layout picture's script |
| rtl/ | the sequencer, seq_aon and seq_count, and seq_clamp, the RTL model of the hand-drawn clamps |
| model/ | the real-number SystemVerilog model of the front end (afe_model around the sequencer's RTL, chan_model for the channel) |
| flow/ | the stock OpenROAD flow's configuration, the two modules' constraints, the flow script and its report reader |
| syn/ | Yosys synthesis script and the netlist writer, both Tcl |
| benches/ | ngspice decks, one per bench, and their Tcl post scripts; the model and logic command benches |
| tcl/ | the measurement procedures, the noise floor model, the extraction reducer, the crossings and wake-up mismatch runners, the plot writer |
| tests/ | the RTL testbench, tcltest cases of every Tcl procedure, the planted faults, the test runner |
| signoff/ | the configurations, the copy of the locked limits, the list of open items, and the configurations for the floor and crossings runs |
| doc/ | datasheet, design review, layout, notes on design failures |
