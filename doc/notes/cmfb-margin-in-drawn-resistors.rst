CMFB phase margin lost in the drawn sense resistors
===================================================

With the extracted core in the channel, the stability bench at the typical corner gave 54.3 degrees for the common-mode loop in ECG mode (42.2 degrees with fast-settle held), against 66.7 and 55.1 degrees with the core's schematic. The differential loops moved by less than 0.4 degrees. The drawn sense resistors are chains of 0.5u x 169u rhigh units, and each unit carries its own share of the resistor's capacitance to the substrate, so the chain acts as a distributed RC line, where the schematic's single device puts that capacitance at its two ends. In a copy of the extracted netlist with each chain merged back into one device, the margin was 67.1 degrees, which places the loss in the resistors and not in the wiring.

This is not fixed in the core yet. In a further copy of the extracted netlist with the three sense capacitors doubled in area at the same ratio (16.3 um and 29.1 um sides), the margin was 76.2 degrees (ECG) and 108.7 degrees (EMG) at the typical corner. The drawn core passes DRC and LVS with those sizes. The other corners, the fast-settle states and the wake-up were not run with them.
