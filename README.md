# wimqfg

wimqfg is one channel of a power-gated biopotential front end for a wearable ECG and EMG patch on IHP SG13G2. It amplifies the voltage between two electrodes by 40 dB and drives a fully differential output at mid-supply into a 2 pF ADC sampling load, from 0.8 to 1.0 V at 0 to 70 C. The amplifier is a two-stage, Miller-compensated fully differential difference amplifier whose PMOS input pairs are driven on their bulks with quasi-floating gates. The gain is set by a cap_cmim ratio, sub-hertz pseudo-resistors set the DC path, a fast-settle network resets them at wake-up, and a SystemVerilog sequencer on the kit's standard cells runs the wake-up.

```
           Ze            Cin
  INP ───/\/\───┬───────||───── AP ──┐ pair 1 (+)              ┌── OUTP ──┬── 2 pF
                │                     │                         │          │
  INN ───/\/\───┴───────||───── AN ──┤        FDDA + CMFB      ├── OUTN ──┼── 2 pF
   electrodes 51k || 47n              │        (core)           │
                         ┌───── BP ──┤ pair 2 (−)              │
                         │      BN ──┘                          │
                 Cf from OUTP, C2 to VSS, pseudo-resistor to OUTP (same on the N side)
  IREF ── bias bank (x MODE_BIAS) ── tails, loads, second stage, CMFB, VGB, VCM
  CLK, PD, MODE ── seq_aon (VDD) + seq_count (VDDL) ── BIAS_EN, MODE_BIAS, FS_GATE, FS, READY
```

This is the first transistor-level cut of the whole circuit. It works end to end at the typical corner, and every row is measured at the three corners. Several rows are not met yet; they are listed in signoff/pending with their best figures, and the datasheet explains each miss.

## Results

Figures from `signoff run signoff/wimqfg.toml` in CI on 2026-12-25, every block simulated from its schematic with estimated wire loads (no layout is drawn yet). Corners: tt 0.9 V 27 C; slow ss 0.8 V 0 C with wcs passives; fast ff 1.0 V 70 C with bcs passives.

| row | limit | tt | slow | fast | state |
| --- | --- | --- | --- | --- | --- |
| gain_ecg (dB, 20 Hz) | 39.5 to 40.5 | 39.94 | 40.01 | 31.95 | missed at fast |
| gain_emg (dB, 20 Hz) | 39.5 to 40.5 | 39.95 | 40.11 | 33.57 | missed at fast |
| fhigh_ecg (Hz) | at least 150 | 1426 | 1188 | 5188 | met |
| fhigh_emg (Hz) | at least 1000 | 3051 | 2456 | 9440 | met |
| noise (uVrms, 0.5 to 150 Hz) | at most 4 | 103 | 57 | 182 | missed |
| cmrr (dB, 50 Hz, worst of 20 samples) | at least 66 | 52.7 | | | missed |
| wakeup (ms) | at most 2 | 1.09 | not settled | not settled | missed at slow and fast |
| idd_ecg (uA) | at most 8 | 6.02 | | | met |
| idd_pd (nA) | at most 50 | | | 78.8 | missed |
| pm_ecg (deg) | at least 55 | 90.8 | 90.8 | 91.5 | met |
| pm_emg (deg) | at least 55 | 91.2 | 91.3 | 91.0 | met |
| pm_cmfb_ecg (deg) | at least 55 | 66.5 | 70.0 | 63.0 | met |
| pm_cmfb_emg (deg) | at least 55 | 77.6 | 83.4 | 69.0 | met |
| function_tt (dB, whole circuit) | 39.5 to 40.5 | 39.94 | | | met |
| function (dB, whole circuit) | 39.5 to 40.5 | 39.94 | 39.98 | 33.30 | missed at fast |
| hp_ecg (Hz, project row) | at most 1 | 1.66 | 0.23 | 13.5 | missed at tt and fast |
| hp_emg (Hz, project row) | at most 1 | 2.30 | 0.25 | 13.2 | missed at tt and fast |
| model_gain, logic_*, flow_* | | | | | not built yet |

![closed-loop gain at tt](doc/plots/ac_gain.png)

Every miss is in signoff/pending with its reason. "Not settled" means the differential output was still more than 10 mV from the reference instance when the record ended, 2.6 ms after PD fell.

## Tools

The project needs the kit (ihp-sg13g2 under `PDK_ROOT`), ngspice, Yosys with read_slang, Icarus Verilog, tclsh with tcllib, GNU make, and `signoff`, the sign-off command installed on the machine. `signoff` runs the benches at every corner and judges every row of the locked limits; only a run that ends in SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has every failure on the list in signoff/pending.

## Commands

Run the whole front end at the typical corner (the ecg bench: wake-up from a dead supply, then the transient gain on the sequencer's standard cells on transistors):

    make typical

Build everything from source and run every test, including `signoff run` on each configuration in signoff/, ending with a line `N passed, N failed`:

    make test

`.ci/run` installs what is missing from Debian and calls `make test`. `make seq-tran` runs the sequencer alone on transistors (13 checks, about 10 minutes) and is not part of `make test`.

## Layout of the repository

| folder | contents |
| --- | --- |
| ip/ | one hand-written SPICE subcircuit per block (fdda, cmfb, core, caps, fbnet, bias, chan, afe) |
| rtl/ | the sequencer, seq_aon and seq_count, in SystemVerilog |
| syn/ | Yosys synthesis script and the netlist writer, both Tcl |
| benches/ | ngspice decks, one per bench, and their Tcl post scripts |
| tcl/measure/ | the measurement procedures used by the post scripts |
| tests/ | the RTL testbench, the tcltest cases of the measurement procedures, the test runner |
| signoff/ | the configuration, the copy of the locked limits and the list of open items |
| doc/ | datasheet, design review, notes on design failures |
