DC levels of the wells and gates
================================

The A and B nodes (the input wells) and the quasi-floating gates have no DC path other than pseudo-resistors and leakers of teraohms. In the design before this note the B-side pseudo-resistors were held far below their threshold from VPR, a level taken from VCM, and passed about 0.1 pS. Every DC current into a B node (the pair-2 sources sat 60 mV above their wells at 27 C and 185 mV at 0 C) then pushed B above its output until the pseudo-resistor conducted as a source follower from VPR. B then no longer followed its output at DC, the loop's DC gain on the input offset grew, and the settled output of a mismatch sample lay tens to hundreds of millivolts from the state that fast-settle leaves. On four schematic samples at tt the settled output was 38, 82, 147 and −30 mV while fast-settle held 0.1, 7.5, 16.7 and −4.2 mV, and the whole difference was the difference of the two B-side drops (A and the gates moved by less than 2 mV).

The mechanism
-------------

Fast-settle shorts each B node to its output. After it opens, the loop holds BP − BN at the amplifier's offset referred to the wells, which is about five times the threshold offset because the gates do not follow their wells at DC. Each B node carries the junction conductance g_j of its pair-2 devices to nodes that do not follow it differentially (the common source S2 and the cascoded drains), so the pseudo-resistor g_PR must carry g_j times that offset, and the output moves away from what fast-settle stored by about g_j/g_PR times the offset.

g_PR is bounded by the lower corner, g_PR/(2π Cf) with Cf = 0.6 pF, which the project rows hold below 1 Hz: about 3.5 pS at most. The gate-edge junction of the kit's lv PMOS follows its width and, at ff and 70 C, has about 8 pS per 5 um in reverse, 13 pS at zero bias and 57 pS at 100 mV forward; at 27 C it is about 80 times less. Each B well holds two W5/L2 input devices, so g_j is about 1 pS at tt, 0.4 pS at slow and 32 to 64 pS at fast. A designed pseudo-resistor of about 2 pS can therefore hold B at tt and slow, provided that the B junctions carry no current of their own, while at fast the junctions outweigh any pseudo-resistor that the lower corner allows by ten to thirty times. This bound is the reason for the misses at fast below.

Design kept
-----------

Each pseudo-resistor is now biased from the node that it connects, and no junction on a gate node is forward biased.

.. list-table::
   :header-rows: 1

   * - element
     - size
     - reason
   * - B-side pseudo-resistor
     - two lv PMOS 0.15u/78u in series per side, their common node as source, well on the gate cell's upper node
     - the current saturates at about 0.1 pA in either direction, so a 200 mV output swing cannot turn it on, and about 1.8 pS is left at zero bias at 27 C
   * - gate cell (one per B side, one on VCM)
     - NMOS follower from the reference node against a ten-unit NMOS diode, PMOS replica 1.2u/7.3u (0.15u fingers) carrying 0.5 nA from IREF
     - the pseudo-resistor's gate sits one replica Vsg below its own source at every corner, and both thresholds cancel round the loop
   * - A-side pseudo-resistor
     - one lv PMOS 0.15u/27u per side to VCM, gate from the VCM cell
     - about 50 Gohm at 27 C, well below 1 Hz on Cin, long enough that its mismatch does not turn 50 Hz common mode into differential
   * - VGB
     - VCM less an input-device replica and a leaker replica carrying 5 nA (10 nA in EMG mode)
     - the input sources sit near their wells at 70 C; at 27 C and 0 C the chain runs out of room and VGB sits at VSS
   * - leakers
     - 1.7u/57u, each gate's pair in a well on that gate
     - no junction on a gate is forward biased, where the old well on VGB put the gate's p+ 75 to 175 mV forward
   * - VGR0
     - 0.16 VDD from the divider
     - near the level that the gates hold at 27 C

Attempts
--------

Three attempts went after different mechanisms, each on its own working copy with the schematic (none of the copies landed except the kept design). Each was judged with a temporary deck that solves the channel's operating point with fast-settle held and again with it open, on the same fixed-seed sample (drift is the settled output less the held one), and with the ac, noise, swing and stability benches, all through `signoff sim --schematic` with signoff's seeds 1 to 10. The wake_channel bench now measures the same drift in a transient. Schematic noise before the attempts was 35.3, 25.6 and 85.5 uVrms at tt, slow and fast.

.. list-table::
   :header-rows: 1

   * - attempt
     - mechanism and sizes
     - drift at tt, 10 samples (mV)
     - drift at fast, 10 samples (mV)
     - lower corner at fast, 10 samples, ECG / EMG (Hz)
     - noise tt / slow / fast (uVrms)
     - swing tt / slow / fast (mV)
   * - 1 (kept)
     - pseudo-resistors biased from their own nodes, as in the table above
     - −14.1 to 13.1, 7 of 10 within 10, one operating point not plausible
     - −256 to 241
     - 0.92 to 1.75 / 0.85 to 2.05, one not plausible
     - 35.95 / 25.70 / 80.30
     - 9.95 / 8.88 / 8.84
   * - 2
     - input sources at or below their wells: A-side pseudo-resistors return to a replica of the pair-1 source level (3u/2u replica at 1.7 times the tails' density), B side returns to a PMOS source follower (5u/2u) from each output shifted by the same amount, B-side pseudo-resistor 0.15u/265u at about 2 pS, VGB 0.10 VDD in ECG and 0.053 VDD in EMG mode
     - −4.4 to 9.7, all within 10
     - −272 to 326, one operating point not plausible
     - 0.85 to 2.64 / 0.75 to 2.86
     - 36.21 / 26.66 / 84.87
     - 3.47 / 3.09 / 7.96
   * - 3
     - less junction on the wells: input devices of equal area and narrower width (W3/L3.33), then kept at W5/L2 because Vsg rose 40 to 80 mV and the gate tunnelling per area 1.4 to 2.2 times; B-side pseudo-resistors 0.15u/800u with their gates from a replica on each output, VGB from a PMOS diode below VCM
     - −6.5 to 9.1, all within 10
     - −317 to 295, one operating point not plausible
     - 0.61 to 3.02 / 0.43 to 3.75
     - 35.49 / 25.55 / 85.78
     - 3.70 / 5.95 / 6.71

The figures of attempt 1 are those of the design as the attempt left it, with each gate's leakers in a well on that gate. The kept design then moved the leakers' wells to VCM, because power-down pulled the gates 0.2 V below VSS and forward-biased those wells (the note on transients stopped at a well diode), and put the gate cells' source line and cascodes on a supply that power-down opens, which brought the power-down current at fast from 57.7 to 48.1 nA. The leakers' wells on VCM raise the gates by about 50 mV at 27 C, so the input sources sit 63 to 70 mV above their wells there instead of 35 to 38 mV.

Attempts 2 and 3 hold the drift at tt on every sample, but their pseudo-resistors follow the output, so they turn on on one half of a large 20 Hz swing and fail the swing row (4 mV) at tt, which is met today. Attempt 1 keeps the swing and every other met row and brings the drift at tt from up to 130 mV down to within 14 mV, so it is kept. Narrower input devices (attempt 3) cut the junction but raise the noise by 20 % at tt and double it at fast, and no attempt changes the fast corner, where the bound above holds.

Figures of the kept design on the extracted core are in the datasheet and come from the clean-clone CI run named there.
