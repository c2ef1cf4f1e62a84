Supply figures measured past the end of the run
===============================================

The first version of the supply bench hid its awake figures, when the channel was not awake, by moving their averaging window past the end of the run. ngspice did not fail those measurements. It clipped the window to the end of the run and printed 0 for every figure, which would have passed the power-down row with a dead channel.

The bench now measures each state's figures only inside a test of that state. The awake figures are measured only when READY rose after PD release and before the awake window, stayed up through it, and the output common mode stayed within 0.1 V of VDD/2. The power-down figures are measured only when READY stayed low and both outputs stayed below 50 mV. Otherwise the bench prints a line saying which state was missing, and the row has no figure.
