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
     - no
   * - ff_0v8_70c
     - ff
     - 0.8 V
     - 70 C
     - typ
     - no
   * - sf_0v8_0c
     - sf
     - 0.8 V
     - 0 C
     - typ
     - no
   * - fs_0v8_0c
     - fs
     - 0.8 V
     - 0 C
     - typ
     - no
   * - ss_bcs
     - ss
     - 0.8 V
     - 0 C
     - bcs
     - no
   * - ff_wcs
     - ff
     - 1.0 V
     - 70 C
     - wcs
     - yes

Results
-------

Run of revision 99cecd4 with the benches ac. Each cell gives the figure and signoff's verdict on the schematics.

.. list-table::
   :header-rows: 1
   :widths: 16 14

   * - row
     - ff_wcs
   * - gain_ecg
     - 33.42 dB missed
   * - gain_emg
     - 34.87 dB missed
   * - fhigh_ecg
     - 1327 Hz met
   * - fhigh_emg
     - 2820 Hz met
   * - hp_ecg
     - 35.28 Hz missed
   * - hp_emg
     - 29.46 Hz missed

Failures
--------

- ff_wcs: gain_ecg missed on the schematic, 33.42022 dB (at least 39.5, at most 40.5) at ff_wcs
- ff_wcs: gain_emg missed on the schematic, 34.8733 dB (at least 39.5, at most 40.5) at ff_wcs
- ff_wcs: hp_ecg missed on the schematic, 35.28039 Hz (at most 1) at ff_wcs
- ff_wcs: hp_emg missed on the schematic, 29.45907 Hz (at most 1) at ff_wcs
