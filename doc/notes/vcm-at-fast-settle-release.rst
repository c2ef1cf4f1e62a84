VCM released before it had charged the A nodes
==============================================

The first whole-circuit ECG run gave 33 dB with 59 degrees of phase lead. VCM came from a 1.74 Mohm divider and, during fast-settle, had to charge both A nodes (61 pF each) through the switches, a time constant of 0.2 ms against a fast-settle phase of 0.25 ms. When fast-settle opened, VCM and with it the output common mode jumped by 170 mV, while the A and B nodes stayed behind. Their pseudo-resistors were then forward-biased and low, which put the high-pass corner near 30 Hz for seconds. The wakeup bench did not see it, because its differential and common-mode tests look only at the outputs.

The VCM divider is now 1 Mohm over 1.04 Mohm (0.5 Mohm at VCM, 0.45 uA), and the bias-settle count is 8 instead of 4, which gives about six time constants before fast-settle opens. The ecg bench, the row that catches this failure, then gives 39.94 dB at tt and 39.98 dB at slow; at fast it is limited by the well leakage instead.
