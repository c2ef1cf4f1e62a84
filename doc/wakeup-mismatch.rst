Wake-up on mismatch samples
===========================

This page is written by ``make wakeup-mismatch SAMPLES=5 CORNERS="tt slow"``, which runs the wakeup bench on fixed-seed mismatch samples (seeds 1 to 5) at the corners tt, slow, on the core's schematic, because the devices of the extracted core cannot be reached by name. In each sample the reference instance takes the transistor and resistor parameters drawn for the waking channel, so that both are the same part at DC, and both keep the bench's deliberate asymmetry. A sample meets the wake-up row when it is ready and settled within 2.0 ms of PD release. Times are in milliseconds after PD release, and a sample that failed shows the message of the wakeup bench's post script.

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
     - -206.0
     - failed: wakeup: differential output: signal never settles: it is 0.2109151133471 from the reference at the end of the record, beyond 0.010
   * - tt
     - 2
     - --
     - --
     - --
     - --
     - -203.1
     - failed: wakeup: differential output: signal never settles: it is 0.20118645208969999 from the reference at the end of the record, beyond 0.010
   * - tt
     - 3
     - --
     - --
     - --
     - --
     - -185.4
     - failed: wakeup: differential output: signal never settles: it is 0.197849020618 from the reference at the end of the record, beyond 0.010
   * - tt
     - 4
     - --
     - --
     - --
     - --
     - -217.3
     - failed: wakeup: differential output: signal never settles: it is 0.213321396573 from the reference at the end of the record, beyond 0.010
   * - tt
     - 5
     - --
     - --
     - --
     - --
     - -221.9
     - failed: wakeup: differential output: signal never settles: it is 0.2167642397512 from the reference at the end of the record, beyond 0.010
   * - slow
     - 1
     - --
     - --
     - --
     - --
     - -156.4
     - failed: wakeup: differential output: signal never settles: it is 0.11266868837800001 from the reference at the end of the record, beyond 0.010
   * - slow
     - 2
     - --
     - --
     - --
     - --
     - -125.8
     - failed: wakeup: differential output: signal never settles: it is 0.039616948659000006 from the reference at the end of the record, beyond 0.010
   * - slow
     - 3
     - --
     - --
     - --
     - --
     - -108.3
     - failed: wakeup: differential output: signal never settles: it is 0.03991784530800001 from the reference at the end of the record, beyond 0.010
   * - slow
     - 4
     - --
     - --
     - --
     - --
     - -154.7
     - failed: wakeup: differential output: signal never settles: it is 0.07260536595199998 from the reference at the end of the record, beyond 0.010
   * - slow
     - 5
     - --
     - --
     - --
     - --
     - -141.5
     - failed: wakeup: differential output: signal never settles: it is 0.10461689312199998 from the reference at the end of the record, beyond 0.010

0 of 10 samples met the row.
