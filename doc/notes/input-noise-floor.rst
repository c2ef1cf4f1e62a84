Noise floor of the quasi-floating-gate input
=============================================

The kit's lv PMOS tunnels through its 1.97 nm gate oxide, so every quasi-floating gate carries a DC current that its leakers must take away. The shot noise of that current lands on the gate, and the leaker conductance that carries it sets a gate corner below which the gate stops following its well and the stage becomes bulk-driven. Flicker wants input-device area, and area raises the gate current. The input-referred noise therefore has a floor over area and Cq, computed here from the project's own device figures and checked against the channel's .noise. The floor lies far above the specification's 4 uVrms, and three design attempts confirm it. The limit stays 4 uVrms, and the noise row stays open with the best figures below.

Device figures
--------------

``make device`` runs benches/device.sp at the three corners (the device bench has no supply). The figures below are from that run on the committed bench, one W10/L2 lv PMOS at 1 uA with its well at 0.45 V, drain at 0.2 V and gate at 0.1 V, and W5/L2 devices for the junctions. Currents are in pA, flicker in uVrms over 0.5 to 150 Hz referred to the well.

.. list-table::
   :header-rows: 1

   * - quantity
     - tt 27 C
     - slow (ss 0 C)
     - fast (ff 70 C)
   * - gate current, total (channel, source overlap, drain overlap)
     - 6.31 (3.97, 1.95, 0.39)
     - 2.47 (1.88, 0.51, 0.08)
     - 19.3 (9.27, 7.80, 2.19)
   * - channel part at L = 0.5 and 8 um, same current
     - 0.38, 46.5
     - 0.18, 21.3
     - 0.89, 112
   * - drain to well, 0.05, 0.25 and 0.5 V reverse
     - 0.0066, 0.027, 0.052
     - 0.0002, 0.0009, 0.0017
     - 0.55, 2.22, 4.23
   * - source into well, 0.1, 0.2 and 0.3 V forward
     - 0.041, 0.31, 2.29
     - 0.0015, 0.013, 0.12
     - 2.86, 17.9, 104
   * - gate following its well at 0.5 and 5 Hz (Cq 10 pF, first-cut leakers)
     - 0.12, 0.76
     - 0.30, 0.94
     - 0.036, 0.30
   * - flicker, gate on its well, 20, 101 and 405 um2 (W/L 5)
     - 10.6, 4.71, 2.33
     - 10.4, 4.63, 2.29
     - 11.0, 4.88, 2.42
   * - flicker, gate held, same sizes
     - 65.6, 28.6, 12.6
     - 64.5, 28.1, 12.3
     - 67.3, 29.3, 12.9

The drain leakage is almost all the gate-edge junction part, which follows W. Forward source current and reverse drain leakage have nearly the same ratio at the three corners (1.5, 1.7 and 1.3 for 0.1 V forward against 0.25 V reverse), which the third attempt uses. The flicker scales as 1/area within 3 %, so a gate-referred coefficient Kg = v² A / ln(300) · ((gm + gmb)/gm)² describes it: 5.6e-10 V² um² at tt.

Model
-----

Each input device side has its well A on Cin (the B wells sit on Cf + C2, which equals Cin) and its gate G coupled by Cq. H = v(G)/v(A) is the gate-following ratio, which the noise bench measures by an AC run of the channel, and r = gmb/gm. A noise current on the gate sees the admittance jωCq(1/H − k), with k = Cq/(Cin + Cq), because Cq reaches ground through Cin and not directly. Referred to the electrodes, one side contributes

    S(f) = [ Kg/(A f) + S_G (1 + r k)² / (ω² Cq² |1/H − k|²) ] · |1 + (Cq/Cin)(1 − H)|² / |H + r|²

where S_G = 2q Σ|I| over every DC current on the gate (tunnelling, leaker, open reset) plus the leakers' own flicker, gl² Kg/(A_L f), with gl their transconductance and A_L their area. A well node contributes 2q Σ|I| / (ωCin)² over every DC current on it. The channel's noise is the sum over the four sides and four wells, integrated from 0.5 to 150 Hz. The second stage, the loads and the pseudo-resistors' thermal noise are left out, and the model reads low by about that much.

tcl/floor/floor.tcl evaluates the model from a device run and a run of the floor bench (benches/floor.sp, the noise bench with the operating point of every device on the gates and wells and an AC run of the gate-following ratio), with tcllib's Romberg integration in ln f. ``make floor`` runs both at the three corners on the schematic, through signoff/floor/floor.toml, and prints the model beside .noise and the floor table. On the kept design, with the cascoded bias mirror, it gives 31.5 uVrms against .noise's 35.5 at tt (0.89), 63.1 against 86.0 at fast (0.73) and 23.6 against 25.7 at slow, so it agrees within 30 % at every corner (``make floor``).

Floor against area and Cq
-------------------------

For the floor the leaker carries the gate current alone, S_G = 4qIg, its conductance is Ig/(nUT) with n = 1.3, and Ig = j·A with j the tunnelling current per um² of the channel's own input devices at their bias (0.21 pA/um² at tt and 0.73 pA/um² at fast, from the kept design's operating point in ``make floor``). H follows from Cq, the gate capacitance (5 fF/um² of input device) and that conductance. The wells are left out, so this is a lower bound for the input devices alone, in uVrms over 0.5 to 150 Hz for four sides. Area is per side.

The area budget is four Cq of at most 80 pF, 0.21 mm² of cap_cmim at 1.5 fF/um², which with Cin, C2 and the Miller capacitors keeps the channel's capacitors near 0.4 mm².

.. list-table:: floor at tt (uVrms)
   :header-rows: 1

   * - Cq \\ area (um²)
     - 2.5
     - 5
     - 10
     - 20
     - 40
     - 80
     - 160
   * - 10 pF
     - 65.8
     - **57.9**
     - 62.9
     - 77.5
     - 93.9
     - 104.9
     - 109.8
   * - 20 pF
     - 61.7
     - 48.0
     - **44.2**
     - 50.1
     - 63.0
     - 76.9
     - 86.1
   * - 40 pF
     - 60.4
     - 44.6
     - 36.4
     - **36.2**
     - 43.7
     - 56.3
     - 69.2
   * - 80 pF
     - 59.9
     - 43.4
     - 33.3
     - **29.9**
     - 33.4
     - 42.9
     - 56.6

.. list-table:: floor at fast (uVrms)
   :header-rows: 1

   * - Cq \\ area (um²)
     - 2.5
     - 5
     - 10
     - 20
     - 40
     - 80
     - 160
   * - 10 pF
     - **85.2**
     - 91.4
     - 107.6
     - 121.3
     - 127.0
     - 127.4
     - 125.3
   * - 20 pF
     - 70.9
     - **65.4**
     - 73.3
     - 88.2
     - 100.1
     - 105.2
     - 105.8
   * - 40 pF
     - 65.9
     - **54.0**
     - 54.1
     - 64.6
     - 79.7
     - 91.3
     - 96.3
   * - 80 pF
     - 64.0
     - 49.5
     - **44.9**
     - 50.6
     - 64.4
     - 81.1
     - 93.6

The minimum inside the budget is 29.9 uVrms at tt (20 um² per side) and 44.9 uVrms at fast (10 um²), both at Cq = 80 pF. Cq beyond Cin helps little, because the gate noise sees Cq in series with Cin. The specification's 4 uVrms is seven to eleven times below the floor of this input on this kit, before the wells, the leakers' flicker and the rest of the amplifier are counted.

Attempts
--------

Each attempt was run on the schematic with the noise bench at the three corners and builds on the one before. The first cut gave 103, 57 and 182 uVrms at tt, slow and fast.

.. list-table::
   :header-rows: 1

   * - attempt
     - sizes
     - noise tt / slow / fast (uVrms)
     - other rows
   * - 1, gate current against Cq
     - Cq 10 to 80 pF (231 um square, 0.21 mm² for four); input devices kept at two W5/L2 halves per side (20 um², the floor's optimum at tt); leakers 0.3/10 to 1/100 (100 um² each), so that their own flicker, the largest share in the first cut, falls ten times
     - 32.6 / 24.8 / 101
     - at fast the open NMOS resets still carry 9.3 pA of a gate's 13.9 pA and the gain at 20 Hz is 32 dB
   * - 2, gate DC path
     - resets NMOS 0.15/4 to a node VGR that floats once they open, driven only while FSG is high by a 0.5 uA buffer from VGR0 = 0.22 VDD (the level the gates hold at tt); the buffer's output switch is a stack of two 0.15/4 devices
     - 33.2 / 24.9 / 80.6
     - open reset carries 1.6 fA at tt, 0.1 fA at slow and 0.5 pA (4 % of the gate current) at fast, against 0.54 pA, 0.01 pA and 9.3 pA before; reset level against held level −30, −85 and +40 mV, against −96 to −152 mV for the first cut's reset to VGB; the gain at fast is still 33 dB
   * - 3, well current on the A and B nodes
     - input drains cascoded on VGB (W60/L2 per output, a third of the input density), VGB 0.10 VDD and VGR0 0.22 VDD, fast-settle PMOS switches 0.5u and 2u to 0.3u, B-side pseudo-resistors 0.15/800 with their gates on VPR from a device of their kind (W/L 45) carrying 0.5 nA from VCM
     - 37.1 / 25.9 / 90.5
     - A and B node currents at fast 6.2 and 1.1 pA (sum of magnitudes) against 13.8 and 13.5 pA; gain at fast 39.74 dB (ECG) and 39.98 dB (EMG); lower corner at fast 0.86 Hz (ECG) and 0.95 Hz (EMG); worst CMRR of 20 samples 71.3 dB
   
The third attempt is kept, because it is the only one that meets the gain rows at every corner. Its noise is 4 uVrms above the second attempt's at tt and 10 uVrms at fast, because the cascodes need the sources higher, which raises the tunnelling current by half there. VGB was lowered from 0.13 to 0.10 VDD, because the source junctions' forward bias in EMG mode lifted the lower corner at fast above 1 Hz.

After the bias mirror was cascoded, which lowered every bias current by about a fifth at tt, the kept design gives 35.5, 25.7 and 86.0 uVrms on the schematic (``make floor``) and 33.2, 25.2 and 81.2 uVrms on the drawn core's extraction at tt, slow and fast (the clean-clone CI run). The open resets carry 1.3 fA, 0.12 fA and 0.51 pA, and the held gate level sits +24, +80 and −44 mV from VGR0.
