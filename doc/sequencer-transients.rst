Sequencer transients on transistors
===================================

Two whole-circuit transients check the sequencer where the logic bench cannot, on the synthesised netlists of seq_aon and seq_count simulated on the kit's standard-cell transistors, with the hand-drawn always-on gates, the header, the drawn core's extraction and the other blocks as schematics. They take 10 to 20 minutes each on one core, so they are make targets outside CI and were each run once. The decks are benches/logic/mode_edge.sp and benches/logic/upset.sp, run by `signoff sim` on signoff/logic/transients.toml, which adds them to the front end's configuration. Clock edges are counted from the first rising clock edge after the event, which is edge 1, and a level counts as high above VDD/2.

MODE edge while READY is high
-----------------------------

The mode_edge deck wakes the channel in ECG mode from a dead supply with the clock running throughout, and raises MODE 2^-20 s (0.95 us) after the clock edge at 34.25 periods, eight periods after READY rose. The synchroniser must lower READY and raise FS_GATE and FS on edge 3, move MODE_BIAS on edge 4 while READY is low, and raise READY again on edge 26, with no level crossing VDD/2 between these edges.

Run by ``make mode-edge`` (``signoff sim signoff/logic/transients.toml mode_edge --corner tt``) at revision 8bfdf72, at tt, in about 19 minutes. It passed (mode_edge_pass = 1).

.. list-table::
   :header-rows: 1

   * - figure
     - expected
     - tt
   * - READY falls (edge)
     - 3
     - 3.0005
   * - FS_GATE and FS rise (edge)
     - 3
     - 3.0008, 3.0005
   * - MODE_BIAS rises (edge)
     - 4
     - 4.0005
   * - READY rises again (edge)
     - 26
     - 26.001
   * - lowest READY from its first rise to its fall (V)
     - above 0.45
     - 0.89994
   * - highest READY while low (mV)
     - below 450
     - 0.074
   * - lowest READY after its return (V)
     - above 0.45
     - 0.89993
   * - highest MODE_BIAS before its edge (mV)
     - below 450
     - 0.30
   * - lowest MODE_BIAS after its edge (V)
     - above 0.45
     - 0.89991

The first READY rose 0.740 ms after PD release, on edge 25. The deck was not run at slow or fast, nor with a falling MODE edge.

Counting part started in an unused state or in READY
----------------------------------------------------

The upset deck starts with the supply up, PD low and the clock's first edge a quarter period in, and sets the flip-flops by .ic on their slave nodes. With the parameter unused = 1 the synchroniser is released and seq_count holds the unused encoding 1111 with its count at 15 and the MODE synchroniser at 0. READY then shows the encoding's READY bit until edge 1, where seq_count returns to power-down, and must rise again on edge 24 and stay low in between. With unused = 0 PD has just been released, the synchroniser is in reset and seq_count holds READY, as VDDL could come up. READY must then stay low until edge 25. The instance names that the .ic lines use are those of the present netlists, and ``make upset`` checks them before it runs.

Run by ``make upset`` (``signoff sim signoff/logic/transients.toml upset --corner slow`` and ``--corner fast``, with ``--at unused=0,1``). The unused encoding was run at revision 8bfdf72, whose deck held the same .ic values and checks as unused = 1 of revision 499eba2, in 12 minutes at slow and 10 minutes at fast. It passed at both corners (upset_pass = 1).

.. list-table::
   :header-rows: 1

   * - figure, unused encoding
     - expected
     - slow
     - fast
   * - READY at 1 ns (V)
     - high
     - 0.79999
     - 0.99998
   * - READY falls (us)
     - at edge 1, 7.6
     - 7.650
     - 7.640
   * - READY rises again (edge)
     - 24
     - 24.001
     - 24.000
   * - highest READY from edge 1 until then (mV)
     - below VDD/2
     - 0.054
     - 0.091
   * - lowest READY after its return (V)
     - above VDD/2
     - 0.79996
     - 0.99989

The start in READY (unused = 0, revision 499eba2) failed at both corners. ngspice stopped at its first time point with "Timestep too small; initial timepoint: trouble with xdut.xch.xcaps.xdap.xdpwdnw", so it gave no figure. The .ic values of that case hold seq_count's slave nodes against the reset that rst_n asserts on every flip-flop of seq_count, and a 20 us trial at slow of the same deck without any .ic line ran past its first time point, so the failure lies in the start that the .ic lines set. Whether a READY state survives the first instants of that reset on transistors is therefore not shown by this run. The deck was not run at tt. A second attempt on a copy of the deck with the solver settings of the note on whole-circuit benches past the run time limit (chgtol 1e-15 with KLU), at slow and fast with `signoff sim signoff/logic/transients.toml upset --at unused=0` (revision 6b9be47), stopped at the first time point in the same way, now at the inner diode of the same well's isolbox.

A third attempt starts seq_count in READY from a state that holds at DC, with the synchroniser released (start = 2 in the deck, which now names its three starts 0, 1 and 2), and raises PD for 2 us from 1 us on, so that the PD pin resets both parts as it would a READY state at power-up. READY must fall during the pulse and return on edge 25 after PD release, low in between. Run by ``signoff sim signoff/logic/transients.toml upset --at start=2`` at slow and fast, on the working copy of revision ff97f72 with the gate cells' power-down pull-up that 7e4bcd5 then committed. At fast it passed (upset_pass = 1): READY fell 1.01 us into the run, stayed below 0.6 mV and rose again on edge 25. At slow the initial operating point failed again (gmin and source stepping failed, then "Timestep too small; initial timepoint" at the inner diode of AP's well), so the start in READY is still not shown at slow. Every start in READY that failed had fast-settle open at the initial point, with the A and B nodes left to their pseudo-resistors; the start in the unused encoding, which holds fast-settle closed, converged at both corners. The item stays listed with these three records.
