Bias currents set by the mirror drain levels
============================================

The IREF mirror gave 126 nA per unit at tt, 105 nA at slow and 148 nA at fast where 100 nA was meant, and the error grew with VDD. Its outputs sat at the core's PMOS diode levels (0.36 V at slow, 0.51 V at tt, 0.68 V at fast) against 0.19 V on the reference diode, and in weak inversion the kit's lv NMOS has a drain conductance of about 0.6 to 1 per volt of its current.

Each mirror unit now has a cascode, and the reference is a stack of two diodes of the same sizes (2u/4u over 2u/2u). An output cascode carries the same current at the same gate voltage as the upper diode, so its source, the mirror drain, sits at the level of the lower diode whatever the output does. A low-voltage cascode biased from the reference stack was tried first; at fast the mirror gate sits only 0.11 V above VSS, which left its reference cascode in triode and the currents 7 % high.

From the operating point of the channel (ac bench setup, ECG and EMG), the units give 99.6 and 298.8 nA at tt, 98.1 and 292.2 nA at slow and 101.2 and 302.6 nA at fast. The lowest output is IB1 at slow in EMG mode, 0.30 V, where the 0.5u enable switch drops 45 mV and the cascode keeps 26 mV across it. With the accurate bias the supply current in ECG mode at tt fell from 6.0 to 4.8 uA.
