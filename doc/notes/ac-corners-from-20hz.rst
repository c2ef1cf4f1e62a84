Band corners taken from the 20 Hz gain
======================================

The ac bench took both -3 dB corners 3 dB below the gain at 20 Hz. That is right only when 20 Hz lies in the flat part of the band. At the fast corner the B-side pseudo-resistors leak so much that the response peaks at 39.56 dB near 266 Hz, and the gain at 20 Hz is already 7.6 dB below that. The corners came out as 13.5 Hz and 5188 Hz, where the response really falls 3 dB from its maximum at 42.9 Hz and 1636 Hz (`signoff sim signoff/wimqfg.toml ac --corner fast`, revision 92b620b). The old figure passed fhigh_ecg by a wide margin that the circuit does not have, and understated the hp_ecg miss by a factor of three.

The deck now measures the corners itself with `meas`, as the first rise and the last fall of the gain through 3 dB below its maximum over the sweep. A mode whose maximum sits at either end of the sweep gets no corner, because the band may then extend beyond the data. `gain_*_db` remains the gain at 20 Hz. The maximum and its frequency are printed as `peak_*_db` and `fpeak_*_hz`. The same runs at the other corners gave the figures below.

.. list-table::
   :header-rows: 1
   :widths: 20 14 14 14

   * - figure
     - tt
     - slow
     - fast
   * - peak_ecg_db at fpeak_ecg_hz
     - 39.96 at 45 Hz
     - 40.12 at 1.5 Hz
     - 39.56 at 266 Hz
   * - flow_ecg_hz
     - 1.66
     - 0.240
     - 42.9
   * - fhigh_ecg_hz
     - 1421
     - 1158
     - 1636
   * - flow_emg_hz
     - 2.32
     - 0.259
     - 35.9
   * - fhigh_emg_hz
     - 3027
     - 2395
     - 3475

These runs used gmin = 1e-14. The bench now runs at 1e-15 (see the note on simulator settings).
