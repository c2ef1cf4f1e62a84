Outputs coupled onto the quasi-floating gates
=============================================

The first drawn core passed DRC and LVS, but with its extracted netlist in the channel the ac bench gave 40.78 dB of closed-loop gain at the typical corner (ECG mode), against 39.94 dB with the core's schematic and above the specification's 40.5 dB. The tracks of every channel were ordered by name and ran up to 200 um to trunks beyond the widest row, so GBP lay beside OUTN (21 fF), GAP beside GBN (88 fF) and OUTP beside VGB (23 fF). Through Cq the pair-2 gate carries about a hundredth of the output, and 21 fF from the opposite output onto a gate of about 10 pF adds a fifth of that in opposite phase, which is enough to explain a rise of this size.

The high-impedance nets (AP, AN, BP, BN, the four gates, VGB and the CMFB reference) now run between VSS shields as tracks and as trunks, and every row ends at the trunks, which keeps the tracks short. No gate now couples more than 3 fF to any net but VSS, and the same run gives 39.87 dB (ECG) and 39.91 dB (EMG), within 0.07 dB of the schematic.
