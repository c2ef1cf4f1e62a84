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

Run of revision 2168acb with the benches ac, wakeup. Each cell gives the figure and signoff's verdict on the schematics.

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
     - 40.03 dB met
     - 39.71 dB met
     - 40.11 dB met
     - 40.1 dB met
     - 40.06 dB met
     - 39.85 dB met
   * - gain_emg
     - 40.09 dB met
     - 39.99 dB met
     - 40.19 dB met
     - 40.16 dB met
     - 40.07 dB met
     - 40.11 dB met
   * - fhigh_ecg
     - 975.9 Hz met
     - 980.3 Hz met
     - 1199 Hz met
     - 1214 Hz met
     - 1333 Hz met
     - 893.7 Hz met
   * - fhigh_emg
     - 2191 Hz met
     - 2212 Hz met
     - 2589 Hz met
     - 2638 Hz met
     - 2841 Hz met
     - 2032 Hz met
   * - wakeup
     - not measured
     - not measured
     - not measured
     - not measured
     - not measured
     - not measured
   * - wakeup_stretch
     - not measured
     - not measured
     - not measured
     - not measured
     - not measured
     - not measured
   * - hp_ecg
     - 0.6348 Hz met
     - 1.815 Hz missed
     - 0.1084 Hz met
     - 0.0544 Hz met
     - 0.0717 Hz met
     - 0.7066 Hz met
   * - hp_emg
     - 2.049 Hz missed
     - 2.862 Hz missed
     - 0.1148 Hz met
     - 0.09024 Hz met
     - 0.1287 Hz met
     - 0.6805 Hz met

Failures
--------

- ss_0v8_70c: wakeup not measured, 1 of 1 runs gave no value: at ss_0v8_70c, the post of bench wakeup exited with 1: wakeup: differential output: signal never settles: it is -0.039934867693999995 from the reference at the end of the record, beyond 0.010; see build/crossings/ss_0v8_70c/spec/wakeup/ss_0v8_70c/post.log
- ss_0v8_70c: wakeup_stretch not measured, 1 of 1 runs gave no value: at ss_0v8_70c, the post of bench wakeup exited with 1: wakeup: differential output: signal never settles: it is -0.039934867693999995 from the reference at the end of the record, beyond 0.010; see build/crossings/ss_0v8_70c/spec/wakeup/ss_0v8_70c/post.log
- ss_0v8_70c: hp_emg missed on the schematic, 2.049097 Hz (at most 1) at ss_0v8_70c
- ff_0v8_70c: wakeup not measured, 1 of 1 runs gave no value: at ff_0v8_70c, the post of bench wakeup exited with 1: wakeup: differential output: signal never settles: it is 0.1313279375096 from the reference at the end of the record, beyond 0.010; see build/crossings/ff_0v8_70c/spec/wakeup/ff_0v8_70c/post.log
- ff_0v8_70c: wakeup_stretch not measured, 1 of 1 runs gave no value: at ff_0v8_70c, the post of bench wakeup exited with 1: wakeup: differential output: signal never settles: it is 0.1313279375096 from the reference at the end of the record, beyond 0.010; see build/crossings/ff_0v8_70c/spec/wakeup/ff_0v8_70c/post.log
- ff_0v8_70c: hp_ecg missed on the schematic, 1.815106 Hz (at most 1) at ff_0v8_70c
- ff_0v8_70c: hp_emg missed on the schematic, 2.86204 Hz (at most 1) at ff_0v8_70c
- sf_0v8_0c: wakeup not measured, 1 of 1 runs gave no value: at sf_0v8_0c, the post of bench wakeup exited with 1: wakeup: differential output: signal never settles: it is 0.20694751725935 from the reference at the end of the record, beyond 0.010; see build/crossings/sf_0v8_0c/spec/wakeup/sf_0v8_0c/post.log
- sf_0v8_0c: wakeup_stretch not measured, 1 of 1 runs gave no value: at sf_0v8_0c, the post of bench wakeup exited with 1: wakeup: differential output: signal never settles: it is 0.20694751725935 from the reference at the end of the record, beyond 0.010; see build/crossings/sf_0v8_0c/spec/wakeup/sf_0v8_0c/post.log
- fs_0v8_0c: wakeup not measured, 1 of 1 runs gave no value: at fs_0v8_0c, the post of bench wakeup exited with 1: wakeup: differential output: signal never settles: it is 0.1700939435852 from the reference at the end of the record, beyond 0.010; see build/crossings/fs_0v8_0c/spec/wakeup/fs_0v8_0c/post.log
- fs_0v8_0c: wakeup_stretch not measured, 1 of 1 runs gave no value: at fs_0v8_0c, the post of bench wakeup exited with 1: wakeup: differential output: signal never settles: it is 0.1700939435852 from the reference at the end of the record, beyond 0.010; see build/crossings/fs_0v8_0c/spec/wakeup/fs_0v8_0c/post.log
- ss_bcs: wakeup not measured, 1 of 1 runs gave no value: at ss_bcs, the post of bench wakeup exited with 1: wakeup: differential output: signal never settles: it is 0.09166891183599998 from the reference at the end of the record, beyond 0.010; see build/crossings/ss_bcs/spec/wakeup/ss_bcs/post.log
- ss_bcs: wakeup_stretch not measured, 1 of 1 runs gave no value: at ss_bcs, the post of bench wakeup exited with 1: wakeup: differential output: signal never settles: it is 0.09166891183599998 from the reference at the end of the record, beyond 0.010; see build/crossings/ss_bcs/spec/wakeup/ss_bcs/post.log
- ff_wcs: wakeup not measured, 1 of 1 runs gave no value: at ff_wcs, the post of bench wakeup exited with 1: wakeup: differential output: signal never settles: it is 0.2797487686034 from the reference at the end of the record, beyond 0.010; see build/crossings/ff_wcs/spec/wakeup/ff_wcs/post.log
- ff_wcs: wakeup_stretch not measured, 1 of 1 runs gave no value: at ff_wcs, the post of bench wakeup exited with 1: wakeup: differential output: signal never settles: it is 0.2797487686034 from the reference at the end of the record, beyond 0.010; see build/crossings/ff_wcs/spec/wakeup/ff_wcs/post.log
