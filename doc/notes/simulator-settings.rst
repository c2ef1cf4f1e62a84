Simulator settings for femtoampere nodes and standard cells on transistors
==========================================================================

The A and B nodes and the quasi-floating gates carry femtoamperes to picoamperes. At the kit's usual reltol of 1e-4 the DC operating point of the channel did not converge, and ngspice fell back to a short pseudo-transient that left those nodes unsettled while reporting success. The AC benches therefore run the operating point with `reltol=1e-2 gmin=1e-14 itl1=1000`, the only setting that converged at 0 C. That tolerance once settled on a false solution (VCM at -0.99 V with fast-settle held in EMG mode), so every AC bench checks its operating point (VCM within 30 mV of VDD/2, output common mode within 50 mV of VCM, A and B above 0.1 V) and writes no data from one that fails. The stability bench runs its fast-settle states with `reltol=1e-3 gmin=1e-13`, and the CMRR bench runs at reltol 1e-3 because a looser tolerance leaves the two halves a few millivolts apart. Every post script fails when the log shows the pseudo-transient fallback. The gmin of 1e-13 to 1e-14 still adds about 0.1 pA to each A and B node at 0.45 V, which matters at 0 C and 27 C, where the real currents are of that order.

Two traps stopped the whole-circuit transients with "timestep too small". A bench clock whose period and edges are not exact in binary put a breakpoint a hair from another at one particular edge; the clocks now use 1/32768 s with edges of 2^-26 s. The standard cells on transistors need `reltol=1e-4 chgtol=1e-16 trtol=1` and a 1 us step limit, and then cost about 0.25 s of simulation per microsecond while the clock runs, so the wakeup and ecg benches stop their clocks 28 periods in. The reference instance of the wakeup bench needs starting guesses (.nodeset) for its femtoampere nodes to reach its operating point at 0 C.

The kit's NWell-to-substrate diode (`ddnwpsub`) is not among the devices that `signoff` knows, so it looks for a subcircuit of that name in the schematic. The wells use the kit's `isolbox` instead, with its isolated-substrate terminal tied to the well, which shorts its inner junction and leaves exactly the `ddnwpsub` diode.
