Design review
=============

The plan was reviewed before design work, and the faults found are kept below with the test or run that covers each one and what the first transistor-level cut showed. A second set of cases (C1 to C5) was found later by reading the plan. Figures are from the signoff benches on the schematic (no layout yet) at the corner named; the full set of figures is in the README and the datasheet.

Findings of the plan review
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 22 16 18

   * - #
     - failing case
     - severity
     - fix in the plan
     - test or run
     - result of the first cut
   * - R1
     - The input wells are teraohm nodes with a junction to the substrate that the MOS model lacks; its leakage and shot noise with the pseudo-resistor that carries it exceed the noise row at the fast corner.
     - blocks noise at fast
     - Well diode on every input well; Cin 60 pF; well area, Cin and Cq sized together; DC current of every high-impedance node reported.
     - noise bench at tt and fast, with the per-device shares and the operating-point listing of each node's current.
     - The wells carry the isolbox outer diode (ddnwpsub alone). At fast the diode is only 0.46 pA per node, but the input devices' own gate-edge junctions carry 6 to 8 pA into each well (0.07 pA at tt). Noise is far above the row at every corner and is dominated by the quasi-floating gates (R3), not the wells. Not met; listed.
   * - R2
     - The same current lowers each pseudo-resistor to n UT / I and moves the B-side high-pass pole up, costing gain at 20 Hz.
     - blocks gain at fast
     - B-side pole below 3 Hz at 70 C; Cf 0.6 pF.
     - ac bench at fast, printing the low corner (``flow_*_hz``).
     - The low corner is 1.6 Hz at tt and 13.5 Hz at fast, where the gain at 20 Hz falls to about 32 dB. Not met at fast; listed. The leakage has to come down by more than ten times, or Cf go up, in the next cut.
   * - R3
     - Leaker noise and the gates' own tunnelling current enter at the quasi-floating gate, whose capacitance is far below Cin.
     - risks noise at fast
     - Each leaker budgeted against its own gate; Cq made large; gate current read from the operating point.
     - noise bench at tt and fast with the leaker and gate shares; operating point of each gate's current and level.
     - Each gate carries 4 pA (tt) to 14 pA (fast) of tunnelling current. With Cq = 10 pF the gate's corner sits at a few hertz, so its shot noise lands in band and the leakers and resets are the largest shares of the noise. The open reset also shares the gate current, and its threshold mismatch converts common mode to differential (CMRR below 66 dB). VGB was raised to 0.11 VDD so that the reset is reverse-biased. Not met; listed.
   * - R4
     - The noise formula had a factor of two and a floor taken at 27 C.
     - degrades margin
     - Corrected formula, floor at 70 C.
     - noise bench shares at fast.
     - The figure comes from ngspice's own .noise of every device; no budget formula enters it. Covered by the noise bench at fast.
   * - R5
     - In EMG mode IB3 did not scale, so the CMFB could not balance the tripled tails.
     - risks the EMG rows
     - IB3 scales with MODE_BIAS; split loads with a trim share.
     - ac bench operating point in EMG mode (CMC, first-stage output, output common mode) at every corner; stability in EMG mode.
     - All three mirrors scale by three. In EMG mode the output common mode is 445 mV at tt, 417 mV at slow and 488 mV at fast (within 20 mV of VDD/2), CMC is 0.28, 0.31 and 0.24 V, and the EMG CMFB margin is 77.6, 83.4 and 69.0 degrees.
   * - R6
     - A PMOS CMFB pair with gates at 0.25 V starves its tail at 0.8 V, ss, 0 C.
     - degrades margin at slow
     - Sense and reference divided by about 0.38.
     - operating point at slow (CMFB tail node) and pm_cmfb at slow.
     - Both dividers are 0.385. At slow the CMFB tail keeps 0.27 V (ECG) and 0.23 V (EMG), and the CMFB margins are 70.0 and 83.4 degrees.
   * - R7
     - While fast-settle holds, the reset switch and C2 add a pole in the follower loop.
     - risks wakeup
     - Compensation sized for the fast-settle state as well.
     - stability bench, margins with FS held (``fs_*``), differential and common mode, both modes.
     - Printed beside the locked margins. The held differential loop keeps 66 to 83 degrees at the three corners; the held CMFB loop keeps 54.2 degrees at fast in ECG mode, the lowest of all, and 55 to 84 elsewhere.
   * - R8
     - MODE went to the bias bank directly, moving the offset while READY stayed high.
     - risks the logic and function rows
     - Registered MODE_BIAS, moved one edge after READY falls.
     - RTL testbench (MODE changes in every step, MODE_BIAS never moves while READY is high); whole-circuit MODE run later.
     - The RTL testbench passes these checks. The logic bench around the model and the whole-circuit MODE run are not built yet; listed.
   * - R9
     - Counting logic on VDD leaks more than the power-down row allows.
     - risks idd_pd
     - Counting logic behind a header on VDDL.
     - supply bench at fast, with the logic supply as its own figure.
     - At fast the header carries 7 nA, but the 15 always-on cells leak about 43 nA by themselves and the channel 15 nA, so idd_pd is 78.8 nA. Not met; listed.
   * - R10
     - With a header, the gated flip-flops could power up in READY or in an unused state.
     - risks wakeup
     - Always-on PD synchroniser resets the gated logic; clamps from PD; unused states return to power-down.
     - RTL testbench (every unused state deposited); whole-circuit wake-up from a dead supply.
     - The RTL testbench recovers from every unused encoding and the whole-circuit wake-up starts from 0 V. The transistor run with the gated flip-flops started in READY by .ic is not built yet; listed.
   * - R11
     - One 20 Hz period after READY costs thousands of clock edges on standard-cell transistors.
     - risks CI time
     - The ecg bench stops its clock a few cycles after READY.
     - CI time of the ecg bench.
     - The ecg and wakeup benches stop their clocks 28 periods in. The standard cells still need tight tolerances (see the note on simulator settings), so the ecg bench took 887 s at slow and the supply bench, whose clock runs throughout, 964 s at fast, in a whole CI run of 16.3 to 16.7 minutes on 8 cores.

Cases found later by reading the plan
-------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 30 30

   * - #
     - case
     - what was done
     - state
   * - C1
     - The plan accepts a 3 Hz high-pass pole where sub-hertz is wanted, and no row sees it.
     - The ac bench measures the lower -3 dB corner in both modes, gated by the project's rows ``hp_ecg`` and ``hp_emg`` (at most 1 Hz).
     - Still open and listed: 1.6 Hz at tt, 13.5 Hz at fast.
   * - C2
     - The wake-up run has no differential error to settle, so its 10 mV test cannot fail.
     - Both the waking and the reference instance get a 2.5 mV input-pair offset and unequal P and N resets, set in the wakeup bench.
     - Fixed in the bench, and the test now fails: the output settles at 1.09 ms at tt, but at slow and fast it is still 52 and 35 mV from the reference 2.6 ms after PD falls. Still open and listed; the counts are set later from the slow-corner run.
   * - C3
     - The CMFB loop closes inside the drawn core, so a probe at the core's outputs cannot open it.
     - The core has CMFB sense inputs of its own (SNP, SNN), joined to the outputs outside the core; the stability probe sits in that connection with the load and Miller caps on the amplifier side.
     - Fixed.
   * - C4
     - One stock-flow run cannot build a sequencer on two supplies.
     - The sequencer is two modules, seq_aon on VDD and seq_count on VDDL, each synthesised on its own with its own supply pins.
     - Fixed in the RTL and synthesis; the flow script is not built yet and must run both and report the worse figures.
   * - C5
     - Waking in EMG mode, or a MODE change before READY, is undefined.
     - In every awake step the synchronised MODE is compared with MODE_BIAS and a difference restarts settling before READY can rise; BIAS loads MODE.
     - Fixed in the RTL and checked by the RTL testbench in every step; the logic bench around the model is not built yet.
