Operating point of the core alone with open gate resets
=======================================================

The first runs of the core's DC gain bench on the extracted core did not reach an operating point at the slow corner. Gmin and source stepping failed, ngspice fell back to a pseudo-transient and left a false point with the first-stage outputs at 0.43 V and the output common mode 60 mV below VCM. At the typical corner the same bench sat in gmin stepping for minutes without finishing. With the gate resets open, each quasi-floating gate is held only by its leakers and its own tunnelling current, both femtoamperes, and the extracted netlist with its 200 resistor units and 2,100 capacitors made the stepping fail where the schematic had passed at a reltol of 1e-3.

The bench now closes the gate resets (FSG at VDD through 10 kohm), which puts the gates at VGB as fast-settle does. The operating point then converges directly at every corner in about 15 s, and the gain moves by less than 0.001 dB with gmin a decade lower. The bench still checks its operating point and gives no figure from an implausible one.
