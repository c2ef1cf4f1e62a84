Wake-up on mismatch samples
===========================

This page is written by ``make wakeup-mismatch SAMPLES=5 CORNERS="tt slow fast"``, which runs the wakeup bench on fixed-seed mismatch samples (seeds 1 to 5) at the corners tt, slow, fast, on the core's schematic, because the devices of the extracted core cannot be reached by name. In each sample the reference instance takes the transistor and resistor parameters drawn for the waking channel, so that both are the same part at DC. A sample meets the wake-up row when it is ready and settled within 2.0 ms of PD release. Times are in milliseconds after PD release, and a sample that failed shows the message of the wakeup bench's post script. Run of revision a7f0fd9-dirty.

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
     - -4.8
     - failed: wakeup: output common mode: signal never settles: it is -0.030500271358915088 from the reference at the end of the record, beyond 0.020
   * - tt
     - 2
     - --
     - --
     - --
     - --
     - 12.0
     - failed: wakeup: output common mode: signal never settles: it is 0.024082045988823575 from the reference at the end of the record, beyond 0.020
   * - tt
     - 3
     - 0.740
     - 0.740
     - 0.096
     - 0.472
     - 15.2
     - met
   * - tt
     - 4
     - 0.740
     - 0.740
     - 0.000
     - 0.628
     - 6.8
     - met
   * - tt
     - 5
     - --
     - --
     - --
     - --
     - -11.3
     - failed: wakeup: output common mode: signal never settles: it is 0.023139705625654594 from the reference at the end of the record, beyond 0.020
   * - slow
     - 1
     - --
     - --
     - --
     - --
     - --
     - failed
   * - slow
     - 2
     - --
     - --
     - --
     - --
     - --
     - failed
   * - slow
     - 3
     - --
     - --
     - --
     - --
     - 14.2
     - failed: wakeup: differential output: signal never settles: it is -0.1215739092043234 from the reference at the end of the record, beyond 0.010
   * - slow
     - 4
     - --
     - --
     - --
     - --
     - --
     - failed
   * - slow
     - 5
     - --
     - --
     - --
     - --
     - --
     - failed
   * - fast
     - 1
     - --
     - --
     - --
     - --
     - -19.0
     - failed
   * - fast
     - 2
     - --
     - --
     - --
     - --
     - 111.7
     - failed: wakeup: differential output: signal never settles: it is -0.10440101317276708 from the reference at the end of the record, beyond 0.010
   * - fast
     - 3
     - --
     - --
     - --
     - --
     - 192.5
     - failed: wakeup: differential output: signal never settles: it is -0.18140541295243906 from the reference at the end of the record, beyond 0.010
   * - fast
     - 4
     - --
     - --
     - --
     - --
     - 182.0
     - failed: wakeup: differential output: signal never settles: it is -0.17510677491506352 from the reference at the end of the record, beyond 0.010
   * - fast
     - 5
     - --
     - --
     - --
     - --
     - -137.3
     - failed: wakeup: differential output: signal never settles: it is 0.13093196860680828 from the reference at the end of the record, beyond 0.010

2 of 15 samples met the row.
