Whole-circuit benches past the run time limit
=============================================

Once every bench simulated the core's extraction, the ecg bench took 1577 s at tt, the supply bench 1505 s and the wakeup bench 1032 to 1128 s in the clean-clone CI run of revision e5eb904 on this machine (28 minutes in all). The project's CI run of revision d6abaeb on another machine of the same kind stopped after 2020 s with the signoff run failed. `signoff` ends any run after 30 minutes unless its bench sets `minutes`, and the ecg bench at tt had been left less than four minutes of margin, so a machine about 20 % slower ran it out of time and the row function failed as a run that could not finish.

The time went into the clock edges. Each edge of the standard cells on transistors took 250 to 500 time steps of 5 to 50 ps, which `chgtol=1e-16` asks for on the cells' femtofarad nodes, and the ecg bench's 50 ms record after the clock stops ran at the 1 us step limit that `.tran 1u` sets. Runs of the ecg deck's first 0.5 ms at tt (copies of the deck that signoff wrote) gave:

.. list-table::
   :header-rows: 1

   * - options
     - time steps
     - seconds
     - result
   * - chgtol 1e-16, trtol 1, Sparse (the decks before)
     - 12711
     - 288
     - ran
   * - the same with KLU
     - 12752
     - 231
     - ran
   * - chgtol 1e-15, trtol 1, KLU
     - 7636
     - 139
     - ran
   * - chgtol 3e-16, trtol 1, KLU
     - 10155
     - 183
     - ran
   * - chgtol 1e-16, trtol 2, KLU
     - 10244
     - 193
     - ran
   * - chgtol 1e-14 (default), trtol 1, KLU
     - 801
     - 20
     - timestep too small at 99 us
   * - chgtol 1e-16, trtol 7 (default), KLU
     - 1483
     - 33
     - timestep too small at 130 us

Clock edges of 1.9 ns in place of 15 ns took as many steps, so the slow edge was not the cause. Every run that stopped did so at the NWell-to-substrate diode of the A well (the kit's `dsub_mod` behind its 500 kOhm series resistance) within the first clock edges after PD release. A step limit of 10 us stopped the full-length ecg deck in the same way at every corner, with `chgtol` 1e-15 or 1e-16, and at tt also with `itl4=100`.

The ecg, supply and wakeup decks now run with `chgtol=1e-15` and KLU, and the ecg deck with a 2 us step limit (`.tran 2u`). Full-length runs of the new decks at their corners (copies of the decks that signoff wrote for revision e5eb904, six to nine runs sharing the machine with other work) gave the same figures as before:

.. list-table::
   :header-rows: 1

   * - bench, corner
     - figure
     - before
     - after
   * - ecg, tt / slow / fast
     - gain_db
     - 40.111 / 40.110 / 39.699
     - 40.112 / 40.107 / 39.700
   * - supply, tt
     - idd_ecg_ua, idd_pd_na
     - 4.8381, 6.2080
     - 4.8380, 6.2080
   * - supply, fast
     - idd_ecg_ua, idd_pd_na
     - 5.4870, 45.461
     - 5.4870, 45.460
   * - wakeup, tt / slow / fast
     - distance from the reference at the end of the record (mV)
     - 213 / 67 / 278
     - 211 / 80 / 278

The wakeup row is not met either way. Its slow figure moved with the reference instance's operating point, which is solved at reltol 1e-2 and which the simulator settings note already gives as uncertain by a few millivolts. It came out at -142.1 mV against -129.2 mV before.

In those runs the ecg deck took 629 to 658 s (43,000 time steps against 81,000), the supply deck 674 s at tt and 717 s at fast, and the wakeup deck 555 to 579 s.

With these settings the time steps near the clock edges fall below 1e-14 s, and in the CI run of revision 820e648 the slow wakeup record held two rows whose times printed alike at ngspice's default of 11 digits, which the post script refuses as a time that does not increase. The ecg and wakeup decks now print 15 digits (`set numdgt=15`). The slow wakeup deck of that run, rerun with 15 digits, wrote 18,608 rows with every time increasing (smallest step 8.7e-15 s), and ended 79.9 mV from its reference. The CI run of revision 6b9be47, with 15 digits in both decks, read every record and gave the same 79.9 mV at slow. In that run, the whole CI took 13 min 50 s on 8 cores, and its longest runs were the supply bench at fast (718 s) and the ecg bench at slow (650 s).
