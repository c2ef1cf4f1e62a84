Design review
=============

The plan was reviewed before design work, and the faults found are kept below with the test or run that covers each one and what the first transistor-level cut showed. A second set of cases (C1 to C5) was found later by reading the plan, and a review of the first transistor cut found F1 to F10. The result column of the plan review gives what the first cut showed; the last table gives the present design, whose core is drawn and whose benches run on its extraction. The full set of figures is in the README and the datasheet.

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
     - Printed beside the locked margins. In the CI run the held differential loop keeps 59.0 / 51.2 deg (ECG / EMG) at tt, 57.9 / 69.0 at slow and 63.9 / 51.6 at fast, and the held CMFB loop 64.1 deg or more (G9).
   * - R8
     - MODE went to the bias bank directly, moving the offset while READY stayed high.
     - risks the logic and function rows
     - Registered MODE_BIAS, moved one edge after READY falls.
     - RTL testbench (MODE changes in every step, MODE_BIAS never moves while READY is high); whole-circuit MODE run later.
     - The logic bench around the model (``signoff sim signoff/wimqfg.toml logic``) changes MODE in every step in both directions and finds MODE_BIAS still while READY is high, with 0 failures in 9019 checks. The whole-circuit run at tt with a MODE edge 1 us after a clock edge (``make mode-edge``, page "Sequencer transients on transistors") passed: READY fell on edge 3, MODE_BIAS moved on edge 4 and READY came back on edge 26 with no glitch.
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
     - The RTL testbench and the logic bench recover from every unused encoding, and the whole-circuit wake-up starts from 0 V. On transistors (``make upset``, page "Sequencer transients on transistors") seq_count started by .ic in the unused encoding 1111 recovered at slow and fast, READY falling at the first edge and returning on edge 24. The start in READY stopped ngspice at its first time point at both corners, because the .ic holds the flip-flops against the synchroniser's reset; it stays a failing case and is listed. A forced unused encoding shows its READY bit until the next clock edge, because the outputs come straight from flip-flop pins.
   * - R11
     - One 20 Hz period after READY costs thousands of clock edges on standard-cell transistors.
     - risks CI time
     - The ecg bench stops its clock a few cycles after READY.
     - CI time of the ecg bench.
     - The ecg and wakeup benches stop their clocks a few periods after READY. On the extracted core the ecg bench at tt came within four minutes of signoff's 30-minute run limit and ran out of time on a slower machine (the note on whole-circuit benches past the run time limit). With chgtol 1e-15, the KLU solver and a 2 us step limit on the ecg record, the CI run of 6b9be47 took 13 min 50 s on 8 cores, its longest runs the supply bench at fast (718 s) and the ecg bench at slow (650 s).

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
     - Met on the nominal part: 0.529, 0.420 and 0.846 Hz in ECG mode and 0.407, 0.362 and 0.906 Hz in EMG mode at tt, slow and fast in the CI run, measured 3 dB below the in-band maximum (F5). Missed on mismatch samples at fast (G4).
   * - C2
     - The wake-up run has no differential error to settle, so its 10 mV test cannot fail.
     - Both the waking and the reference instance get a 2.5 mV input-pair offset and unequal P and N resets, set in the wakeup bench.
     - The bench made its asymmetry with a B-side fast-settle switch ten times wider on the P side until the review of the built design (G1) found that it judged another circuit. The wakeup bench now judges the product as it is, at every corner, and the wake-up row on mismatch samples (G2) gives the differential test a real settled state to reach. The bias-settle count is 16, set from the slow-corner run, where the output common mode settles 0.5 ms after PD release.
   * - C3
     - The CMFB loop closes inside the drawn core, so a probe at the core's outputs cannot open it.
     - The core has CMFB sense inputs of its own (SNP, SNN), joined to the outputs outside the core; the stability probe sits in that connection with the load and Miller caps on the amplifier side.
     - Fixed.
   * - C4
     - One stock-flow run cannot build a sequencer on two supplies.
     - The sequencer is two modules, seq_aon on VDD and seq_count on VDDL, each synthesised on its own with its own supply pins.
     - Fixed in the RTL and synthesis; only the synchroniser of the always-on part is synthesised now, its clamps being drawn by hand (F7). flow/flow.tcl runs both modules through the kit's stock OpenROAD flow, each on its own supply (seq_count's net renamed VDDL), and reports the worse: 0 violations and no negative slack at the slow and fast Liberty corners with a 5 % derate (flow rows, CI run of 6b9be47).
   * - C5
     - Waking in EMG mode, or a MODE change before READY, is undefined.
     - In every awake step the synchronised MODE is compared with MODE_BIAS and a difference restarts settling before READY can rise; BIAS loads MODE.
     - Fixed in the RTL and checked by the RTL testbench in every step, and by the logic bench around the model, which wakes in both modes and changes MODE in every step (0 failures in 9019 checks with the model's noise off, in the CI run that the datasheet names).

Findings of the first-cut review
--------------------------------

Each finding was shown by a run on the first cut. The runs named below are on the present design: ``signoff sim signoff/wimqfg.toml BENCH`` with the drawn core's reduced extraction unless the schematic is named, ``make device`` and ``make floor`` on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 28 22 20 26

   * - #
     - failing case
     - fix
     - test or run
     - result
   * - F1
     - Input noise 57, 103 and 182 uVrms at slow, tt and fast: the gates' tunnelling current on 10 pF and the bulk-driven regime below the gate corner, against a floor that flicker and gate current set together.
     - The floor computed from the project's device figures against area and Cq, three design attempts, the best design kept; the limit stays.
     - ``make device``; ``make floor`` (model within 30 % of .noise at every corner); the noise bench at three corners per attempt (the note on the noise floor of the input).
     - The floor is 29.9 uVrms at tt and 44.9 at fast inside the area budget. The kept design gives 33.0, 25.0 and 63.5 uVrms at tt, slow and fast in the CI run. Not met; listed.
   * - F2
     - The open gate reset carried 9.3 of a gate's 13.9 pA at fast.
     - Resets to a node VGR that floats once they open, driven by a buffer only while FSG is high.
     - floor bench operating point at three corners (``op_gap_reset_pa``).
     - 1.3 fA at tt, 0.12 fA at slow and 0.51 pA at fast (3.5 % of the gate current), from the buffer's output switch, whose leakage at 70 C floats VGR a few millivolts above the gates.
   * - F3
     - The gates were reset to VGB and settled 96 to 152 mV above it over a second, while READY had risen.
     - Reset level VGR0 near the held level; release orders compared.
     - floor bench (held level against VGR0); a temporary deck releasing FS and FS_GATE in either order against an instance at its operating point; ``make wakeup-mismatch``.
     - Held level against VGR0 +24, +80 and −44 mV at tt, slow and fast. On the design of that time the wake-up error was set by another mechanism: the held-off B-side pseudo-resistors carried each B node's leakage with drops that differed by 130 to 280 mV between P and N for a 10 mV input offset (the note on wake-up against an offset that leakage sets). The present design's wake-up on mismatch samples is G2.
   * - F4
     - Transient decks at the default gmin of 1e-12 moved the slow reference by 37 mV.
     - gmin 1e-14 in every transient deck, 1e-15 in every AC deck, starting guesses for the femtoampere nodes.
     - each bench one decade lower at one corner (the note on simulator settings).
     - Every figure within its tolerance one decade lower.
   * - F5
     - ac corners taken from the 20 Hz point.
     - Corners 3 dB below the in-band maximum, measured in the deck, no corner when the maximum sits at a sweep end.
     - deck tests with the maximum away from 20 Hz and at each sweep end.
     - Fixed. On the nominal part the lower corners meet their rows at every corner (0.85 and 0.91 Hz at fast in the CI run); on mismatch samples at fast they miss (G4).
   * - F6
     - The wake-up test passed a dead output, idd_ecg passed a channel that never woke, READY was taken from t = 0.
     - A settled output far from zero, first from a deliberate asymmetry in the bench and, since G1, from mismatch samples in the wake_channel bench; the supply bench measures only an awake or asleep channel; READY taken after PD release.
     - the supply bench with PD never released and with IREF not driven (no figure); ecg.tcl cases with a READY glitch before PD release.
     - Fixed.
   * - F7
     - Gate resets closed in power-down; idd_pd 78.8 nA at fast with 14 nA unexplained.
     - Resets open in power-down; always-on part cut to the synchroniser, clamps drawn by hand; every path printed.
     - supply bench at fast, one figure per path.
     - 48.1 nA at fast in the CI run (synchroniser 19.6, hand-drawn gates 1.6, header 0.6, channel 26.3 nA); met. The reset buffer's output device passed 10 nA of it until it was switched off with the buffer (the note on reset buffer leakage in power-down).
   * - F8
     - Output common mode up to 26 mV from VDD/2 on mismatch samples.
     - Four CMFB loads tried (the note on the output common mode on mismatch samples).
     - project row ``outcm`` on the 20-sample CMRR run at tt.
     - 35.1 mV on the worst sample in the CI run. Not met; listed.
   * - F9
     - Gain at 20 Hz compressed 1.5 dB at 4 mV at slow.
     - B-side pseudo-resistors held off from VPR, so that their resistance no longer follows the signal across them.
     - project row ``swing`` at every corner.
     - 9.87, 8.88 and 8.46 mV at tt, slow and fast in the CI run; met.
   * - F10
     - The IREF mirror outputs sat far above its diode, every bias current 27 % high at tt.
     - Cascoded mirror units whose drains sit at the reference level.
     - bias operating point at three corners (the note on the bias mirror drain level).
     - 99.6, 98.1 and 101.2 nA per unit at tt, slow and fast.

Findings of the review of the whole specification, built
--------------------------------------------------------

Each finding was shown by a run on the built design. The runs named below are on the present design; "CI run" is the clean-clone CI run that the datasheet names, with the drawn core's extraction.

.. list-table::
   :header-rows: 1
   :widths: 4 28 22 20 26

   * - #
     - failing case
     - fix
     - test or run
     - result
   * - G1
     - The wakeup bench widened one B-side fast-settle switch in both instances, so the locked row judged another circuit.
     - No bench alters the product. A dead output fails the common-mode test, and the wake-up row on mismatch samples makes the differential test real.
     - wakeup bench as it stands at the three corners.
     - The nominal product wakes in 0.740 ms at tt, slow and fast, READY-limited, and also at the six crossed corners on the schematics (page "Corner crossings", revision ff97f72). Met.
   * - G2
     - Wake-up on mismatch samples: 1 of 4 at tt and 0 of 4 at fast, because the settled output lay far from what fast-settle stores.
     - Every pseudo-resistor biased from the node that it connects, leakers in wells that keep every gate junction reverse biased, VGB from a replica chain (the note on the DC levels of the wells and gates, three attempts).
     - project row ``wakeup_mismatch``, the channel with the sequencer's outputs replayed, 10 samples at each corner, each against its own settled state; ``make wakeup-mismatch`` on the whole circuit, 5 samples at each corner.
     - The channel wakes within 2 ms on 7 of 10 samples at tt (0.740 ms); sample 5 misses by 11.9 mV of drift and samples 8 and 9 by the output common mode. At fast 1 of 10 wakes (sample 10), the other nine ending 17 to 221 mV from their settled output; at slow none, five operating points not converging and five ending 10 to 82 mV away (CI run). The whole circuit met on 2 of 5 samples at tt (page "Wake-up on mismatch samples"). Not met; listed with three attempts.
   * - G3
     - Output offset before trim σ 46 to 55 mV at tt, up to 231 mV at fast, not reported.
     - As G2.
     - offset_mv of the 20 cmrr samples at each corner, in the datasheet.
     - σ 16.4 mV and worst −37.2 mV at tt, against 46 to 55 mV and ±97 mV before; σ 172 mV and worst −297 mV at fast; worst −29.1 mV at slow on the 6 samples that converge (CI run). Reported in the datasheet, good to about 3 mV (G7).
   * - G4
     - Lower corner on mismatch samples at fast up to 1.48 Hz (ECG) and 1.87 Hz (EMG); VPR from VCM held the B-side pseudo-resistors by only 2.1 mV at fast.
     - Gate cells that hold each pseudo-resistor one replica Vsg below its own source; the ac bench prints every junction level and the cells' margin.
     - project rows ``hp_ecg_mismatch`` and ``hp_emg_mismatch`` on 10 samples at fast; ``make crossings``.
     - 0.80 to 1.76 Hz (ECG, 4 of 10 above 1 Hz) and 0.85 to 1.83 Hz (EMG, 6 of 10) on the samples at fast, 0.85 and 0.91 Hz on the nominal part; 1.83 and 2.28 Hz at ff, 0.8 V, 70 C. The gate cells hold 229, 318 and 116 mV of replica margin at tt, slow and fast, 2 mV short of 4kT/q at fast. Not met; listed with three attempts.
   * - G5
     - CMRR at fast 44.8 dB on the worst of 20 samples; output common mode up to 44.7 mV from VDD/2.
     - The DC design of G2; CMFB loop gain is the next work.
     - cmrr and outcm rows on 20 samples at every corner.
     - Worst CMRR of 20 samples 66.5 dB at tt, 56.6 dB at fast (9 below 66 dB) and 72.2 dB at slow on the 6 samples that converge (CI run); output common mode 35.1 mV from VDD/2 at tt. Not met at slow and fast; listed.
   * - G6
     - EMG mode at 0.8 V: tails out of saturation, CMRR and common mode not taken in EMG.
     - VGB doubles its chain current in EMG mode; the rest is the next work.
     - ac bench operating point in EMG mode at slow.
     - The ac bench prints the EMG operating point: the input sources sit 221 to 241 mV above their wells at slow in EMG mode. CMRR, common mode and wake-up in EMG mode are not taken yet.
   * - G7
     - No deck set abstol; DC figures moved by about 10 mV with the tolerances.
     - abstol 1e-15 in every deck that reads an operating point; each DC figure shown against reltol, abstol and gmin a decade tighter.
     - the table in the note on simulator settings (nominal and samples 1 to 3 at tt and fast).
     - The A, B and gate levels and the cells' margin move by less than 1 mV; the differential output moves by up to 3.4 mV, so the offsets carry that uncertainty, stated where they are given.
   * - G8
     - Extracted against schematic gain 0.17 dB apart at fast.
     - The schematic declared the second stage's sinks and cascodes as one 10u finger where the layout draws two of 5u; the schematic now has two.
     - ac bench on the extracted core and on the schematic at each corner.
     - ECG gain at 20 Hz on the extracted core 40.118, 40.142 and 39.778 dB at tt, slow and fast in the CI run. No recorded run puts the ac bench on the schematic of the present design, so the comparison is not shown; listed in signoff/pending.
   * - G9
     - Differential margin with fast-settle held 48.9 and 50.1 deg in EMG mode; the review table claimed 66 to 83 deg.
     - Stated as it is; the compensation of the fast-settle state is the next work.
     - stability bench fs margins at every corner.
     - Held differential margins 59.0 / 51.2 deg (ECG / EMG) at tt, 57.9 / 69.0 at slow and 63.9 / 51.6 at fast, CMFB 64.1 deg or more. Printed and stated as they are; the EMG margin in the fast-settle state is the next work.
   * - G10
     - Stale comments in fdda and fbnet and a wrong reltol in the note on simulator settings.
     - Mended.
     - read.
     - The tails' comment no longer claims a high mirror, the B-side switch comment gives its real size, and the note gives the cmrr bench's reltol of 1e-2.
   * - G11
     - README and datasheet cited an older circuit's CI run, and the RTL's count defaults were not stated.
     - Figures from the CI run named there; the datasheet states the counts.
     - read.
     - Mended.
