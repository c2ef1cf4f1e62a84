Wake-up on mismatch samples
===========================

This page is written by ``make wakeup-mismatch SAMPLES=2 CORNERS="tt"``, which runs the wakeup bench on fixed-seed mismatch samples (seeds 1 to 2) at the corners tt. In each sample the reference instance takes the transistor and resistor parameters drawn for the waking channel, so that both are the same part at DC, and both keep the bench's deliberate input offset. A sample meets the wake-up row when it is ready and settled within 2.0 ms of PD release. Times are in milliseconds after PD release, and a sample that failed shows the message of the wakeup bench's post script.

.. list-table::
   :header-rows: 1

   * - corner
     - sample
     - wake-up
     - READY
     - differential
     - common mode
     - settled reference (mV)
     - result
   * - tt
     - 1
     - --
     - --
     - --
     - --
     - 25.1
     - failed: wakeup: differential output: signal never settles: it is 0.013580366470999996 from the reference at the end of the record, beyond 0.010
   * - tt
     - 2
     - --
     - --
     - --
     - --
     - 46.2
     - failed: wakeup: differential output: signal never settles: it is -0.015256271622999997 from the reference at the end of the record, beyond 0.010

0 of 2 samples met the row.
