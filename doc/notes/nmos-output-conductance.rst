Open-loop gain limited by NMOS output conductance
=================================================

The first closed-loop gain at 20 Hz was 36.4 dB, from an open-loop gain of 50 dB. In weak inversion at 0.2 V drain voltage the kit's lv NMOS has gds/Id of about 0.6 to 1 per volt even at L = 8 um, so every NMOS current source limits its stage to about 30 dB.

The fix has three parts: the first-stage loads are 8 um long, the second stage has NMOS and PMOS cascodes (they fit at 0.8 V because the output only swings about VDD/2 plus or minus 50 mV), and the CMFB sense resistors are 32 Mohm so that they are no longer the main load of the second stage.
