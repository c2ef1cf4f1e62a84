CMFB phase margin lost in the sense divider
===========================================

The first stability run gave 45 degrees (ECG) and 35 degrees (EMG) for the common-mode loop. The sense node sits behind 6 Mohm and carries the gate of the CMFB pair and the distributed capacitance of 21 mm of rhigh, which put a pole near the loop's 18 to 35 kHz crossover.

Capacitors now bridge the sense resistors in the resistors' own ratio (0.2 pF per output over 0.64 pF), so that the divider is flat in frequency. The margins are now 66 and 77 degrees at the typical corner.
