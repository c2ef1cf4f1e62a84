Loop gain at 20 Hz set by the unity-gain frequency
==================================================

With Cc = 36 pF the amplifier's unity-gain frequency was 57 kHz, so its gain at 20 Hz was only about 2800 even with 80 dB at DC, and the closed-loop gain sat 0.4 dB low. With a loop gain of 1/100, the gain error at 20 Hz is 100 f / GBW.

Cc is now 18 pF (about 110 kHz in ECG mode, 340 kHz in EMG mode), and Cin is 2 % above 100 Cf to make up for the loop gain of about 44 that remains at 20 Hz. The CMFB and the differential loop keep their phase margins with the smaller Cc.
