Reset buffer leakage in power-down
==================================

With the redesigned input stage the supply bench gave 54.1 nA in power-down at the fast corner, 32.3 nA of it in the channel, where the previous design had 9.0 nA. A temporary operating-point deck of the channel in power-down at fast, on the schematic, listed each device's current: the reset buffer's pull-up passed 10.6 nA into VGRB and the buffer's 2u/2u output device passed 10.2 nA from VGRB to VSS at Vgs = 0 and Vds = 1.0 V, where a short device leaks most at 70 C. The pull-up is there so that the buffer's output switch holds VGR from femtoamperes while the buffer is off.

The output device and its diode are now 1u/8u and the output device is switched off by a 2u/2u device in series, gated by FSG. The same deck then gave 1.7 nA through the pair and 11.6 nA for the whole channel in power-down. The next largest path is the second stage's PMOS cascode bias, whose NMOS passes 3.4 nA into its diode at fast because the load bias VBN floats a little above VSS in power-down.
