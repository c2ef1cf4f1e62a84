Lower corner above 1 Hz at 0.8 V and 70 C
=========================================

The crossings run of revision 2168acb (``make crossings``, page "Corner crossings") put the ac bench at ss and ff with VDD at 0.8 V and 70 C, which the locked corners do not combine. The lower corner, which the project rows hp_ecg and hp_emg hold to 1 Hz, missed at both:

.. list-table::
   :header-rows: 1

   * - corner
     - lower corner, ECG / EMG (Hz)
     - output common mode, ECG / EMG (V)
     - BP, ECG / EMG (V)
   * - fast (ff 1.0 V 70 C, CI run of 6b9be47)
     - 0.903 / 0.841
     - 0.489 / 0.492
     - 0.391 / 0.456
   * - ff 0.8 V 70 C
     - 1.815 / 2.862
     - 0.390 / 0.394
     - 0.369 / 0.426
   * - ss 0.8 V 70 C
     - 0.635 / 2.049
     - 0.398 / 0.401
     - 0.463 / 0.530

The B-side corner is set by the held-off pseudo-resistors between each B node and its output, whose conductance follows the B node's own DC current and the drop across them. At fast the B node sits 98 mV (ECG) below its output, at ff 0.8 V only 21 mV below it, and at ss 0.8 V 65 mV (ECG) and 130 mV (EMG) above it, so the drop changes sign between the two crossings while both miss in EMG mode. The operating points above are from the ac bench's own prints. The pseudo-resistors' currents and VPR were not printed, so the cause is not established.

No design change had been tried at that revision. The item is listed in signoff/pending as crossing_hp_0v8_70c. A fix will have to hold the pseudo-resistors' operating point against the supply at 70 C without raising the lower corner at the locked fast corner, which was then 0.903 Hz.

With the pseudo-resistors biased from the nodes that they connect (the note on the DC levels of the wells and gates), ``make crossings`` at revision ff97f72 (page "Corner crossings") gave 0.656 and 1.224 Hz in ECG and EMG mode at ss 0.8 V 70 C and 1.833 and 2.282 Hz at ff 0.8 V 70 C. The EMG corner at ss came down from 2.05 Hz, but at ff, 0.8 V and 70 C the junctions of the input devices again outweigh the pseudo-resistors, as at the locked fast corner on mismatch samples, and the item stays listed with this one design change recorded.
