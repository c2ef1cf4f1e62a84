Core bias diodes floating in power-down
=======================================

The first supply run gave 144 nA in power-down at the fast corner. With the IB1 to IB3 mirrors switched off, the core's PMOS bias diodes carried no current and settled a little below VDD, so the tails, the second stage and the CMFB tail, all mirrored from them, leaked about 65 nA at 70 C.

The bias bank now pulls IB1 to IB3 to VDD while BIAS_EN is low. That left 78.8 nA at fast, most of it in the always-on logic and the closed gate resets (see the note on power-down current in the always-on cells and the closed gate resets).
