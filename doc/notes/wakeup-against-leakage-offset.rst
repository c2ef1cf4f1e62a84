Wake-up against an offset that leakage sets
===========================================

The wake-up row compares the output with a reference instance at its operating point, which is the state that the channel reaches seconds after fast-settle opens. Fast-settle shorts the B nodes to the outputs and holds the gates at VGR, so the state it stores has no drop across the B-side pseudo-resistors and the gates at one level. At DC the B-side pseudo-resistors, held off from VPR, carry each B node's own junction and tunnelling current, and with an input offset the two B nodes sit at different levels, so their junction currents and with them the pseudo-resistors' drops differ by a large amount.

A temporary deck held the channel (no sequencer) in fast-settle from its operating point, released FS and FS_GATE 100 us apart in either order, and compared the output with a second instance at its operating point, both with 10 mV added to the threshold of the pair-1 P devices (the offset of the wakeup bench):

.. list-table::
   :header-rows: 1

   * - corner
     - stored output (mV)
     - reference output (mV)
     - OUTP − BP, OUTN − BN in the reference (mV)
     - error 2 ms after release (mV)
   * - tt
     - 50.3
     - 220.0
     - +17, −156
     - −170
   * - slow
     - 49.9
     - 179.1
     - 
     - −129
   * - fast
     - 49.8
     - 325.8
     - +186, −94
     - −270

The stored output is the bulk-driven offset, five times the threshold offset, in either release order, because the gates cannot move in 100 us. The remaining 130 to 280 mV is the difference of the B-side drops, which settles with the B-side corner over seconds. A row that compares a fast wake-up with this reference therefore cannot be met with an offset of this size, whatever the counts. The drops come from the pseudo-resistors being held far off, which the lower corner at fast needs, against currents that depend exponentially on the B level through the pair-2 source junctions. The same mechanism sets the output offset before trim on mismatch samples (the cmrr bench's single-ended outputs spread from 0.41 to 0.48 V at tt).

Three attempts are recorded against the wake-up row. The first cut met it at tt (1.09 ms) with a 2.5 mV input offset and missed at slow and fast (design review, F3). With the redesigned input stage and a 10 mV input offset in the bench, the output was still 314 mV from the reference at tt at the end of the record (signoff's fault check, clean run). The release order was then tried in the temporary deck above, with the result in its table. Because the devices inside the drawn core cannot be altered by name, the wakeup bench now makes its offset with a B-side fast-settle switch ten times wider on the P side in both instances. On the extracted core, with 8 bias-settle edges, the reference settles at −215.5 mV at tt, and the waking output ends 215, 33 and 277 mV from it at tt, slow and fast (``signoff sim signoff/wimqfg.toml wakeup`` at each corner). With the 16 edges that the slow run asked for, the CI run gives 213, 67 and 278 mV, the references settling at −215.6, −129.2 and −288.7 mV. With the solver settings of the note on whole-circuit benches past the run time limit, the CI run of revision 6b9be47 gives 211, 79.9 and 278 mV, the references settling at −213.4, −142.1 and −288.6 mV.

The bench's asymmetry was later removed, because it judged a circuit other than the product, and the B-side pseudo-resistors are now biased from their own nodes (the note on the DC levels of the wells and gates), which made the locked wake-up row on the nominal part settle at every corner.
