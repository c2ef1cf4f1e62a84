Transients stopped with a timestep too small
============================================

Two whole-circuit transients at the fast corner stopped with "Timestep too small", the step cut to 1.25e-18 s, and ngspice named the well diode of AP (the outer junction of its isolbox) as the element in trouble. In both, AP was at a steady level and no node had moved by more than a millivolt when the step collapsed, so the named diode is only where the last convergence test failed. The stop came at an edge of the logic, where ngspice shortens the step and Newton's method must converge across the standard cells and the femtoampere nodes at once.

A run that stops this way is a failed run. signoff voids a run whose log shows the message, and ``make wakeup-mismatch`` lists such a sample as failed with the rest of its table.

Wake-up on a mismatch sample
----------------------------

``make wakeup-mismatch SAMPLES=4 CORNERS=fast`` at revision 1eb6b01 (the design before the note on the DC levels of the wells and gates) stopped sample 1 at 663.76 us, on the clock's falling edge 21.75 periods into the record, between the release of the gate resets and that of fast-settle. Samples 2 to 4 ran to the end. Copies of that sample's deck gave:

.. list-table::
   :header-rows: 1

   * - change to the deck
     - result
   * - none
     - stopped at 663.76 us
   * - a 1e15 ohm shunt on every node
     - stopped at 663.76 us, at the same diode's inner junction
   * - the default charge tolerance instead of 1e-15
     - stopped at 68.7 us
   * - a 0.5 us step limit instead of 1 us
     - ran to the end of the record

On the kept design the same sample (seed 1 at fast) stopped on the same clock edge in ``make wakeup-mismatch SAMPLES=5 CORNERS="tt slow fast"`` (revision a7f0fd9), this time naming the node VDD, and four of the five samples at slow stopped in the fallback that follows a failed operating point of their reference instance. The page "Wake-up on mismatch samples" lists all five as failed.

Power-down of the awake channel
-------------------------------

With the gate cells and leakers of that note, the supply bench stopped at fast in the first nanoseconds of the PD edge that powers the awake channel down. A copy of the deck that powers down ten periods after PD release, stopped at the same place, gave:

.. list-table::
   :header-rows: 1

   * - change to the deck
     - result
   * - none, a 0.5 us step limit, no KLU, gmin 1e-12, reltol 1e-3 or trtol 7
     - stopped at the PD edge
   * - PD rising in 1 us instead of 15 ns
     - passed the edge
   * - trapezoidal integration instead of gear
     - passed the edge

With the leakers' wells still on their own gates, the deck with the 1 us PD edge stopped 2.3 us later instead, at FS_GATE, while the output clamps pulled B and, through Cq, each gate to 0.2 V below VSS, which forward-biased the gate's well to the substrate. The wells were moved to VCM for that reason.

The supply bench now integrates trapezoidally and keeps its 15 ns PD edge, and ran through the edge at every corner in the CI run named in the datasheet. The wakeup and ecg benches keep gear, since they have no PD edge while the channel is awake. The whole-circuit wake-up on mismatch samples keeps its 1 us step limit, so a sample that stops is listed as failed in its table rather than hidden by a setting chosen for it.
