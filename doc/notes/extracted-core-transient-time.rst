Transients on the extracted core
================================

With the core's extraction in the channel, a 100 ms transient of the swing bench took 54.6 s of analysis at tt against 2.1 s on the schematic, with the same 2009 time points and 4016 iterations, so every iteration cost 25 times more. Magic's netlist holds 2265 capacitors, 207 rhigh units (the five sense and reference chains drawn as 0.5u x 169u units, each an r3_cmc device with internal nodes) and 200 unconnected resistor bodies. Merging the units into their chains took the run to 31.7 s, and leaving out the 694 couplings below 1 fF between two signal nets took it to 2.6 s (temporary copies of the netlist). The whole-circuit benches would have taken hours.

The channel's benches now simulate a reduced copy of Magic's extraction, built by `make extract` (tcl/extract/reduce.tcl on the netlist that `signoff extract signoff/core.toml core` writes) and named by the core's `extracted` key. Chains of resistor units become one device of their summed length, an inner net's capacitance goes half to each end of its chain, and a coupling below 1 fF goes to ground at both of its nets unless it touches a well, a gate, O1, an output or VGR. Every capacitance is kept, so signoff's check that the netlist holds at least half of Magic's wiring passes. A first version that also folded the unconnected resistor bodies into couplings held only 2847 of 6588 fF, which that check refused. The reduced netlist runs the same transient in 4.4 s.

The reduced and the raw extraction agree at tt within 0.001 dB on the gains, 0.1 % on fhigh, 1 % on flow, 0.01 uVrms on the noise and 0.1 deg on the differential margins. The CMFB margin reads 75.2 against 73.6 deg in ECG mode and 85.7 against 105.0 deg in EMG mode, where the schematic gives 85.4 deg.
