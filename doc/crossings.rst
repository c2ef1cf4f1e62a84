Corner crossings
================

The specification's corners put slow transistors with the slow supply and temperature and fast with fast. The crossings below combine them otherwise, once each, with the benches named. Each crossing is run by `make crossings` with `signoff sim` on signoff/crossings/crossings.toml, and every verdict is signoff's own. This file is written by tcl/crossings/crossings.tcl and is not edited by hand.

Corners
-------

.. list-table::
   :header-rows: 1
   :widths: 16 10 8 8 24 10

   * - crossing
     - process
     - VDD
     - temperature
     - passives
     - in this run
   * - ss_0v8_70c
     - ss
     - 0.8 V
     - 70 C
     - typ
     - yes
   * - ff_0v8_70c
     - ff
     - 0.8 V
     - 70 C
     - typ
     - yes
   * - sf_0v8_0c
     - sf
     - 0.8 V
     - 0 C
     - typ
     - yes
   * - fs_0v8_0c
     - fs
     - 0.8 V
     - 0 C
     - typ
     - yes
   * - ss_bcs
     - ss
     - 0.8 V
     - 0 C
     - bcs
     - yes
   * - ff_wcs
     - ff
     - 1.0 V
     - 70 C
     - wcs
     - yes

Results
-------

Run of revision ff97f72 with the benches ac, wakeup. Each cell gives the figure and signoff's verdict on the schematics.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - row
     - ss_0v8_70c
     - ff_0v8_70c
     - sf_0v8_0c
     - fs_0v8_0c
     - ss_bcs
     - ff_wcs
   * - gain_ecg
     - 40.05 dB met
     - 39.75 dB met
     - 40.13 dB met
     - 40.13 dB met
     - 40.11 dB met
     - 39.87 dB met
   * - gain_emg
     - 40.15 dB met
     - 40.06 dB met
     - 40.2 dB met
     - 40.2 dB met
     - 40.21 dB met
     - 40.13 dB met
   * - fhigh_ecg
     - 1015 Hz met
     - 1016 Hz met
     - 1223 Hz met
     - 1219 Hz met
     - 1340 Hz met
     - 922.8 Hz met
   * - fhigh_emg
     - 2259 Hz met
     - 2303 Hz met
     - 2683 Hz met
     - 2668 Hz met
     - 2912 Hz met
     - 2110 Hz met
   * - wakeup
     - 0.7401 ms met
     - 0.7401 ms met
     - 0.7401 ms met
     - 0.7401 ms met
     - 0.7401 ms met
     - 0.7401 ms met
   * - wakeup_stretch
     - 0.7401 ms met
     - 0.7401 ms met
     - 0.7401 ms met
     - 0.7401 ms met
     - 0.7401 ms met
     - 0.7401 ms met
   * - hp_ecg
     - 0.6557 Hz met
     - 1.833 Hz missed
     - 0.5411 Hz met
     - 0.6084 Hz met
     - 0.5082 Hz met
     - 0.798 Hz met
   * - hp_emg
     - 1.224 Hz missed
     - 2.282 Hz missed
     - 0.5119 Hz met
     - 0.5951 Hz met
     - 0.4345 Hz met
     - 0.9045 Hz met
   * - hp_ecg_mismatch
     - 1.616 Hz missed
     - 2.654 Hz missed
     - 0.7496 Hz met
     - not measured
     - not measured
     - 1.268 Hz missed
   * - hp_emg_mismatch
     - 2.846 Hz missed
     - 2.971 Hz missed
     - 0.7051 Hz met
     - not measured
     - not measured
     - 1.194 Hz missed

Failures
--------

- ss_0v8_70c: hp_emg missed on the schematic, 1.22404 Hz (at most 1) at ss_0v8_70c
- ss_0v8_70c: hp_ecg_mismatch missed on the schematic, 1.61596 Hz (at most 1) at ss_0v8_70c sample 1; 10 values from 0.64755 to 1.616, 4 outside
- ss_0v8_70c: hp_emg_mismatch missed on the schematic, 2.845624 Hz (at most 1) at ss_0v8_70c sample 1; 10 values from 1.0928 to 2.8456, 10 outside
- ff_0v8_70c: hp_ecg missed on the schematic, 1.833219 Hz (at most 1) at ff_0v8_70c
- ff_0v8_70c: hp_emg missed on the schematic, 2.282331 Hz (at most 1) at ff_0v8_70c
- ff_0v8_70c: hp_ecg_mismatch missed on the schematic, 2.653552 Hz (at most 1) at ff_0v8_70c sample 8; 10 values from 1.7416 to 2.6536, 10 outside
- ff_0v8_70c: hp_emg_mismatch missed on the schematic, 2.971273 Hz (at most 1) at ff_0v8_70c sample 8; 10 values from 2.3336 to 2.9713, 10 outside
- fs_0v8_0c: hp_ecg_mismatch not measured, 4 of 10 runs gave no value: at fs_0v8_0c sample 1, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 7 more; see build/crossings/fs_0v8_0c/spec/ac/fs_0v8_0c_sample_1/run.log
- fs_0v8_0c: hp_emg_mismatch not measured, 5 of 10 runs gave no value: at fs_0v8_0c sample 8, no line 'flow_emg_hz = number' was printed (only: op_ecg_vcm_v, op_ecg_outcm_v, op_ecg_ap_v, op_ecg_bp_v, op_ecg_gap_v, op_ecg_gbp_v, op_ecg_o1p_v, op_ecg_idd_ua and 22 more); see build/crossings/fs_0v8_0c/spec/ac/fs_0v8_0c_sample_8/run.log
- ss_bcs: hp_ecg_mismatch not measured, 8 of 10 runs gave no value: at ss_bcs sample 1, the post of bench ac exited with 1: op: /work/main/build/crossings/ss_bcs/spec/ac/ss_bcs_sample_1/run.log line 43: the DC operating point did not converge ("Note: Transient op started"); see build/crossings/ss_bcs/spec/ac/ss_bcs_sample_1/post.log
- ss_bcs: hp_emg_mismatch not measured, 8 of 10 runs gave no value: at ss_bcs sample 1, the post of bench ac exited with 1: op: /work/main/build/crossings/ss_bcs/spec/ac/ss_bcs_sample_1/run.log line 43: the DC operating point did not converge ("Note: Transient op started"); see build/crossings/ss_bcs/spec/ac/ss_bcs_sample_1/post.log
- ff_wcs: hp_ecg_mismatch missed on the schematic, 1.26843 Hz (at most 1) at ff_wcs sample 8; 10 values from 0.76039 to 1.2684, 2 outside
- ff_wcs: hp_emg_mismatch missed on the schematic, 1.194179 Hz (at most 1) at ff_wcs sample 1; 10 values from 0.88356 to 1.1942, 4 outside
