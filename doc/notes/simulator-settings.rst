Simulator settings for femtoampere nodes and standard cells on transistors
==========================================================================

The A and B nodes and the quasi-floating gates carry femtoamperes to picoamperes. At the kit's usual reltol of 1e-4 the DC operating point of the channel did not converge, and ngspice fell back to a short pseudo-transient that left those nodes unsettled while reporting success. The AC benches therefore run the operating point with `reltol=1e-2 gmin=1e-14 itl1=1000`, the only setting that converged at 0 C. That tolerance once settled on a false solution (VCM at -0.99 V with fast-settle held in EMG mode), so every AC bench checks its operating point (VCM within 30 mV of VDD/2, output common mode within 50 mV of VCM, A and B above 0.1 V) and writes no data from one that fails. The stability bench runs its fast-settle states with `reltol=1e-3 gmin=1e-13`, and the CMRR bench runs at reltol 1e-3 because a looser tolerance leaves the two halves a few millivolts apart. Every post script fails when the log shows the pseudo-transient fallback. The gmin of 1e-13 to 1e-14 still adds about 0.1 pA to each A and B node at 0.45 V, which matters at 0 C and 27 C, where the real currents are of that order.

Two traps stopped the whole-circuit transients with "timestep too small". A bench clock whose period and edges are not exact in binary put a breakpoint a hair from another at one particular edge; the clocks now use 1/32768 s with edges of 2^-26 s. The standard cells on transistors need `reltol=1e-4 chgtol=1e-16 trtol=1` and a 1 us step limit, and then cost about 0.25 s of simulation per microsecond while the clock runs, so the wakeup and ecg benches stop their clocks 28 periods in. The reference instance of the wakeup bench needs starting guesses (.nodeset) for its femtoampere nodes to reach its operating point at 0 C.

The kit's NWell-to-substrate diode (`ddnwpsub`) is not among the devices that `signoff` knows, so it looks for a subcircuit of that name in the schematic. The wells use the kit's `isolbox` instead, with its isolated-substrate terminal tied to the well, which shorts its inner junction and leaves exactly the `ddnwpsub` diode.

The whole-circuit transients (the wakeup, supply and ecg benches and the sequencer's own transient) ran at ngspice's default gmin of 1e-12 S, which pulled the wakeup reference's A and B nodes from about 0.45 V to 0.23 V at slow and moved its output by 37 mV. Every transient deck now sets gmin=1e-14. The figures below come from one corner of each bench at gmin 1e-14 and, on a copy of the deck, at 1e-15. Every row keeps its verdict. The only figure that moved is the wakeup differential time, because the output enters the 10 mV band while it still drifts by about 2 mV per millisecond, so the reference's 0.6 mV shift moves the crossing by 0.23 ms.

.. list-table::
   :header-rows: 1

   * - bench, corner
     - figure
     - gmin 1e-14
     - gmin 1e-15
   * - supply, fast
     - idd_pd_na
     - 30.843
     - 30.843
   * - supply, fast
     - idd_ecg_ua
     - 5.4802
     - 5.4802
   * - supply, fast
     - pd_sync_na, pd_clamp_na, pd_header_na, pd_channel_na
     - 19.641, 1.609, 0.578, 9.008
     - 19.641, 1.609, 0.578, 9.008
   * - wakeup, tt
     - t_wake_ms (t_ready_ms, t_diff_ms, t_cm_ms)
     - 0.496 (0.496, 0.444, 0.303)
     - 0.677 (0.496, 0.677, 0.303)
   * - wakeup, tt
     - vod_ref_settled_mv
     - 37.30
     - 36.70
   * - ecg, tt
     - gain_db (phase_deg)
     - 39.928 (0.470)
     - 39.929 (0.471)
   * - sequencer transient, tt
     - 14 checks; idd_pd_na, idd_ready_na
     - all passed; 0.544, 11.41
     - all passed; 0.544, 11.50

At gmin 1e-14 the wakeup reference no longer reaches its operating point at reltol 1e-4 (tried at tt and slow), because gmin and source stepping both fail. The bench therefore solves the reference alone at the tolerance of the AC benches (reltol 1e-2) before the transient, checks that point for a false solution as they do, and switches every source of the reference off for the transient, which runs at reltol 1e-4. The settled differential output found this way depends on the solver's path by a few millivolts. Over reltol 1e-2 to 1e-3, with and without the starting guesses and with abstol 1e-15, it ranged from 35.6 to 44.1 mV at slow (35.6 mV with the bench's settings) and from 36.1 to 37.6 mV at tt. The 10 mV differential test of the wakeup row is therefore uncertain by about 4 mV at slow.

The hand-drawn clock gate stopped the sequencer's transient with a timestep too small at the first falling clock edge after wake-up, with the node CLK named as the trouble. A 10 fF wire load on the clock pin, which the front end lacked, cleared it, and the sequencer's transient now uses clock edges of 2^-26 s like the benches.
