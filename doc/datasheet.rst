wimqfg datasheet
================

wimqfg is one channel of a biopotential front end for ECG and EMG on IHP SG13G2. It takes two electrodes through on-chip input capacitors, amplifies their difference by 40 dB and drives a fully differential output at VDD/2 into a 2 pF ADC sampling load. It runs from 0.8 to 1.0 V at 0 to 70 C, draws its bias from a 100 nA reference current, and powers down to leakage between recordings. The core (the amplifier with its common-mode feedback) is drawn. Every circuit figure below comes from ngspice with the core's extracted netlist and the other blocks as schematics with estimated wire loads. A real-number SystemVerilog model of the whole front end, fitted to block runs at each corner, is provided for chip-level simulation, and the sequencer has been taken through the kit's stock OpenROAD flow.

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - function
   * - VDD, VSS
     - supply
     - 0.8 to 1.0 V; PD must be high while VDD ramps
   * - INP, INN
     - analog in
     - electrodes, AC-coupled inside by 61.2 pF each
   * - IREF
     - current in
     - 100 nA into the pin, sunk to VSS, also in power-down
   * - CLK
     - digital in
     - 32.768 kHz, may run in power-down (gated at its first gate)
   * - MODE
     - digital in
     - low for ECG, high for EMG (bias times three)
   * - PD
     - digital in
     - high for power-down, asynchronous
   * - OUTP, OUTN
     - analog out
     - differential, common mode at VDD/2; clamped to VSS in power-down
   * - READY
     - digital out
     - high once the output has settled after wake-up or a MODE change

Operation
---------

The amplifier is a two-stage fully differential difference amplifier. Its output is A[(AP - AN) - (BP - BN)]. Pair 1 takes the electrodes through Cin (61.8 pF) on the wells of its input devices (AP, AN), and pair 2 takes the outputs through the divider Cf (0.6 pF, output to B) and C2 (61.2 pF, B to VSS) on its wells (BP, BN). Each input device is two 5u/2u PMOS halves in wells of their own, and an 80 pF capacitor Cq couples each well to its device's gate. A pair of 1.7u/57u PMOS leakers, in a well on VCM so that no junction on the gate is forward biased, holds each gate above VGB and carries the gate's own tunnelling current, 4 pA at 27 C and 15 pA at 70 C on the fast corner. VGB is VCM less the Vsg of an input-device replica and a leaker replica carrying 5 nA (10 nA in EMG mode), so that the input sources sit near their wells at 70 C; at 27 C and 0 C the chain runs out of room and VGB sits at VSS. The input drains are cascoded on VGB. The passband gain is Cin/Cf, set 3 % above 100 to make up for the loop gain at 20 Hz, which is lowest at 70 C.

Pseudo-resistors set the DC level of every well: the A nodes to VCM, the B nodes to their outputs, so the DC gain is one and the electrode offset is blocked. Each is biased from the node that it connects. A B-side pseudo-resistor is two 0.15u/78u PMOS in series whose common node is their source, and a gate cell holds their gates one replica Vsg below that node, so the pair leaves about 1.8 pS at zero bias at 27 C and its current saturates near 0.1 pA in either direction, whatever the output swing. An A-side pseudo-resistor is one 0.15u/27u PMOS to VCM, about 50 Gohm at 27 C, from a cell on VCM. Each cell is an NMOS follower from its reference node against a ten-unit NMOS diode and a PMOS replica of the pseudo-resistors carrying 0.5 nA from IREF, so that both thresholds cancel round its loop, and the cells' source line and cascodes are on a supply that power-down opens. The lower corner is g/(2 pi Cf) of the B-side pair, about 0.5 Hz at 27 C.

The first stage runs 1 uA per pair into NMOS loads split between a fixed half and a half trimmed by the common-mode feedback. The second stage is an NMOS common-source stage with NMOS and PMOS cascodes, 0.8 uA per side, compensated by 18 pF Miller capacitors with rhigh nulling resistors. The CMFB senses the output common mode through 32 Mohm rhigh resistors divided to 0.385 of it, with 0.4 pF and 1.27 pF sense capacitors at the same ratio, compares it with the same fraction of VCM in a PMOS pair, and drives the trim half of the first-stage loads. The sense inputs are core ports of their own (SNP, SNN), joined to the outputs outside the core, so that the common-mode loop can be opened at the outputs.

Each gate has an NMOS reset (0.15u/4u) to a node VGR. While FS_GATE is high, a small buffer drives VGR to VGR0 (0.16 VDD, near the level that the gates hold at 27 C); when FS_GATE falls the buffer switches off and VGR floats, so that an open reset has almost no voltage across it.

The bias bank mirrors IREF into IB1, IB2 and IB3 with one 0.1 uA unit each in ECG mode and three in EMG mode. Each unit is cascoded so that its drain sits at the level of the reference stack, which holds every bias current within 3 % of 0.1 uA at the three corners. VCM is VDD/2 from a rhigh divider (0.5 Mohm at VCM), and VGR0 comes from another. A fourth unit feeds VPR, the 0.5 nA sink line of the gate cells and of the VGB chain. The dividers and VPR are switched off in power-down.

The sequencer has an always-on part on VDD and a counting part on VDDL (seq_count), a header-switched supply that PD opens. Of the always-on part only the PD-release synchroniser (seq_aon) is synthesised to the kit's standard cells; the clock gate, the bias enable and the clamps of FS_GATE, FS, READY and MODE_BIAS are long-channel transistors in the front end, whose RTL model (seq_clamp) serves the testbench. Every part is simulated on its transistors. The RTL modules must be elaborated with N_BIAS 16, N_GATE 2 and N_FS 4, as the build and the model are. Their parameter defaults are not the product's. seq defaults N_BIAS to 4 and seq_count to 8, 12 and 8 bias-settle edges short of 16, so READY would rise before the output common mode has settled at the slow corner.

.. list-table:: Wake-up sequence (counts of CLK edges)
   :header-rows: 1

   * - step
     - count
     - outputs
   * - power-down
     - held
     - BIAS_EN 0, FS_GATE 0, FS 1, READY 0, outputs clamped to VSS
   * - synchronise PD release
     - 2
     - BIAS_EN 1, FS_GATE 1
   * - bias and CMFB settle
     - 16
     - FS_GATE 1, FS 1
   * - release gate resets
     - 2
     - FS_GATE 0, FS 1
   * - release pseudo-resistor resets, settle
     - 4
     - FS 0
   * - ready
     - until PD or a MODE change
     - READY 1

A MODE change while awake lowers READY and raises FS_GATE and FS on one edge, moves MODE_BIAS on the next and reruns the settle steps. The bias-settle count is 16, up from the plan's 4, because the output common mode settles only 0.5 ms after PD release at the slow corner and VCM must charge both A nodes through fast-settle before it is released (see the note on VCM released before it had charged the A nodes).

Power-down and mode changes
---------------------------

PD is asynchronous. Raising it at any step opens the logic header, so seq_count loses its supply, and the hand-drawn clamps on VDD take BIAS_EN, FS_GATE and READY low, FS high and both outputs to VSS at once, without the clock. The bias dividers, VPR, the gate cells and the reset buffer are switched off, and the IREF pin stays sunk by its diode so that it neither floats nor draws from VDD. What remains is leakage (the supply current in power-down below). CLK may keep running, because it is gated at its first gate by BIAS_EN. PD must be high while VDD ramps. After PD falls, the PD-release synchroniser takes two clock edges to release seq_count from reset, and the wake-up sequence above follows. A PD pulse shorter than a clock period returns the sequencer to power-down and then through the whole sequence.

MODE is synchronised and compared in every awake step. A change lowers READY and raises FS_GATE and FS on one edge, moves MODE_BIAS (the bias bank's only view of MODE) on the next, and reruns the settle steps, so that READY is never high while the bias changes. EMG mode triples IB1, IB2 and IB3, which raises the supply current and the upper corner.

Results
-------

The figures are from ``signoff run signoff/wimqfg.toml`` in the clean-clone CI run of revision 690121a on 2026-12-26 (the commits after it change only documents, plots and the reasons in signoff/pending), at the three corners of the locked limits (tt 0.9 V 27 C; slow ss 0.8 V 0 C, wcs passives; fast ff 1.0 V 70 C, bcs passives). The source column says what was simulated: "extracted" is the drawn core's extraction (reduced for speed as the note on transients on the extracted core describes) with the other blocks as schematics with estimated wire loads, "model" is the real-number model fitted at that corner, "RTL" is the sequencer's RTL in Icarus and "flow" is the stock OpenROAD flow at the kit's Liberty corners. Mismatch figures are over fixed-seed samples, each part judged against itself. A figure marked missed fails its row. The margins with fast-settle held are printed by the stability bench beside the locked ones.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - tt
     - slow
     - fast
     - source
   * - gain at 20 Hz, ECG / EMG (dB)
     - 39.5 to 40.5
     - 40.12 / 40.20
     - 40.14 / 40.23
     - 39.78 / 40.10
     - extracted
   * - upper -3 dB corner, ECG / EMG (Hz)
     - 150 / 1000
     - 1140 / 2524
     - 1093 / 2370
     - 1135 / 2589
     - extracted
   * - lower -3 dB corner, ECG / EMG (Hz)
     - 1 (project row)
     - 0.529 / 0.407
     - 0.420 / 0.362
     - 0.846 / 0.906
     - extracted
   * - lower corner on 10 samples, ECG / EMG (Hz)
     - 1 (project rows)
     -
     -
     - 0.80 to 1.76 / 0.85 to 1.83, missed
     - extracted, mismatch
   * - input noise, 0.5 to 150 Hz (uVrms)
     - 4
     - 33.0, missed
     - 25.0, missed
     - 63.5, missed
     - extracted, .noise
   * - CMRR at 50 Hz, worst of 20 samples (dB)
     - 66
     - 66.5
     - 72.2 on the 6 samples that converge (14 do not), missed
     - 56.6 (9 of 20 below 66), missed
     - extracted, mismatch
   * - output offset before trim, σ and worst of 20 samples (mV)
     - reported
     - 16.4, −37.2
     - −29.1 worst of the 6 samples that converge
     - 172, −297
     - extracted, mismatch
   * - output common mode from VDD/2, worst of 20 samples (mV)
     - 20 (project row)
     - 35.1, missed
     -
     -
     - extracted, mismatch
   * - wake-up (ms)
     - 2
     - 0.740
     - 0.740
     - 0.740
     - extracted, whole circuit
   * - wake-up on 10 samples, each against its own settled state (ms)
     - 2 (project row)
     - 0.740 on 7 of 10, missed
     - 0 of 10, missed
     - 0.740 on 1 of 10, missed
     - extracted, channel with the sequencer replayed
   * - supply current awake, ECG (uA)
     - 8 (tt)
     - 4.96
     -
     - 5.61 (printed)
     - extracted, whole circuit
   * - supply current in power-down (nA)
     - 50 (fast)
     - 9.84 (printed)
     -
     - 48.1
     - extracted, whole circuit
   * - phase margin, ECG / EMG (deg)
     - 55
     - 90.9 / 91.0
     - 90.9 / 91.2
     - 93.0 / 91.0
     - extracted
   * - CMFB phase margin, ECG / EMG (deg)
     - 55
     - 75.2 / 86.5
     - 80.2 / 93.7
     - 70.2 / 78.0
     - extracted
   * - margins with fast-settle held, differential ECG / EMG (deg)
     - printed
     - 59.0 / 51.2
     - 57.9 / 69.0
     - 63.9 / 51.6
     - extracted
   * - margins with fast-settle held, CMFB ECG / EMG (deg)
     - printed
     - 83.4 / 88.8
     - 80.4 / 93.8
     - 64.1 / 85.3
     - extracted
   * - largest 20 Hz input with less than 1 dB compression (mV peak)
     - 4 (project row)
     - 9.87
     - 8.88
     - 8.46
     - extracted
   * - whole-circuit transient gain (dB)
     - 39.5 to 40.5
     - 40.12
     - 40.13
     - 39.76
     - extracted, whole circuit
   * - core open-loop gain, core alone (dB)
     - 45 (signoff/core.toml)
     - 59.6
     - 60.5
     - 49.8
     - extracted
   * - model against transistors, ECG gain at 20 Hz (dB)
     - 0.3
     - 0.0047
     - 0.0049
     - 0.0025
     - model and extracted
   * - logic bench failures / checks / unknown outputs after reset
     - 0 / at least 1 / 0
     - 0 / 9019 / 0
     -
     -
     - RTL around the model (its noise off)
   * - sequencer violations after routing
     - 0
     - 0
     -
     -
     - flow
   * - sequencer setup / hold slack, 5 % derate (ns)
     - 0
     -
     - 27464.440 / 0.368
     - 27465.188 / 0.094
     - flow, Liberty 1.08 V 125 C / 1.32 V -40 C

On the nominal part READY rises 0.740 ms after PD release at every corner, and the output has settled before it (the common mode within 20 mV of VDD/2 0.56 to 0.59 ms after PD release, the differential output within 10 mV of its settled value throughout). On mismatch samples, each judged against its own settled state, the wake-up misses on 9 of the 10 samples at fast and on 3 of the 10 at tt. At slow it misses on all 10, five of whose operating points do not converge (the project row wakeup_mismatch in signoff/pending). The offsets come from each sample's operating point, whose differential output moves by up to 3.4 mV with the simulator's tolerances (the note on simulator settings), so they are good to about 3 mV. The differential margin in EMG mode falls to about 51 deg at tt and fast while fast-settle holds, which lasts four clock periods of each wake-up.

The power-down current at fast, 48.1 nA, splits into 19.6 nA in the PD-release synchroniser (standard cells on VDD), 1.6 nA in the hand-drawn always-on gates, 0.6 nA through the logic header and 26.3 nA in the channel, of which 22.9 nA outside the bias bank's listed branches (the supply bench prints every path).

The ac bench prints the bias of every junction on the A, B and gate nodes and the margin of the pseudo-resistors' gate cells. In ECG mode the input sources sit 69 and 63 mV above their wells at tt, 189 and 181 mV at slow and 42 and 50 mV at fast (pair 1 and pair 2); the drains sit 91 to 138 mV below their wells at tt and fast and 25 to 34 mV below at slow. A and B sit within 11 mV of VCM and of their outputs at tt and slow and 53 mV below at fast, every gate is 188 to 276 mV below its leakers' VCM well, and the gate cells' replicas hold 229, 318 and 116 mV at tt, slow and fast (4kT/q is 103, 94 and 118 mV). The sources' forward bias at tt and slow and the 2 mV shortfall of the replica margin at fast are the open aims of the note on the DC levels of the wells and gates.

Beyond the locked corners
-------------------------

The whole-circuit wakeup bench was run on five fixed-seed mismatch samples at each corner, each against its own settled state (``make wakeup-mismatch``, page "Wake-up on mismatch samples", on the core's schematic, in the run that the page names a7f0fd9-dirty). Two of the five met the row at tt (0.740 ms), and the other three missed by the output common mode (23 to 31 mV from VDD/2). At slow the settled state's operating point did not converge on four samples, whose runs stopped, and the fifth missed by 122 mV. At fast none settled, the differential output ending 104 to 181 mV from the settled state, and sample 1 stopped with a timestep too small at a clock edge (the note on transients stopped at a well diode).

The ac and wakeup benches were run once at six crossed corners (``make crossings``, page "Corner crossings", revision ff97f72): the gains, the upper corners and the wake-up (0.740 ms) met their rows at all six. The lower corner missed the project's 1 Hz at 0.8 V and 70 C, 1.22 Hz in EMG mode at ss and 1.83 and 2.28 Hz in ECG and EMG mode at ff, and is listed in signoff/pending.

The sequencer's transient on transistors with a MODE edge 1 us after a clock edge (tt) and with seq_count started in the unused encoding 1111 (slow and fast) passed. Started in READY from a state that holds at DC and reset by a PD pulse, it passed at fast; at slow every start in READY stopped at its initial operating point (page "Sequencer transients on transistors").

Curves
------

The curves are drawn by tcl/plot/plot.tcl (``make plots``) from the ac, noise and wakeup benches of the CI run above.

.. image:: plots/ac_gain_ecg.png

.. image:: plots/ac_gain_emg.png

.. image:: plots/noise_density.png

.. image:: plots/wakeup_differential.png

.. image:: plots/wakeup_common_mode.png

Area
----

The drawn core measures 74,791 um² (0.075 mm², from ``signoff run signoff/core.toml`` in the CI run), most of it the CMFB's rhigh chains. The capacitors stay on their kit models: Cin 2 x 61.8 pF, C2 2 x 61.2 pF, Cq 4 x 80 pF, Cc 2 x 18 pF and the small ones make about 605 pF, 0.40 mm² of cap_cmim at 1.5 fF/um². The bias bank, the gain network's pseudo-resistors and switches and the sequencer add about 0.02 mm². The channel is therefore about 0.5 mm² before routing, dominated by Cq, Cin and C2. The note on the noise floor of the input states the area budget behind the size of Cq.

Real-number model
-----------------

afe_model (model/afe_model.sv, with model/chan_model.sv) has the front end's pins, with real inputs and outputs in volts, and contains the sequencer's own RTL, so READY and the clamps follow the same counts as the transistors. Its parameters (the gain network's capacitances and parasitics, the amplifier's open-loop gains and pole in each mode, the pseudo-resistor conductances, the output common mode and its time constant, and the 1/f^2, 1/f and white parts of the input-referred noise) default to the values that the model bench fitted at tt at revision 0dafc84, before the pseudo-resistors were biased from the nodes that they connect, so they do not describe the present circuit (GB_ECG defaults to 0.628 pS, where the model bench fits 1.96 pS at tt in the CI run above). For the present circuit the model bench (``make model MODEL_CORNER=tt``, or slow or fast) writes the fitted parameters of a corner as model_params.svh, one parameter assignment a line for afe_model's parameter list (as benches/model/awake_model.sv includes it), and with them the model reproduces the transistors' ECG gain at 20 Hz within the model_gain row. Computed from the parameters fitted at tt in the CI run above (GB_ECG 1.96 pS, CF 0.599 pF), the model's B-side lower corner in ECG mode, GB_ECG/(2 pi CF), comes to 0.52 Hz, against the ac bench's 0.53 Hz in the same run. No row compares the corners, so the model's lower corners must not be used to judge the high-pass response. Its noise is a seeded source shaped to the .noise fit, so any noise record of the model is an estimate from .noise, not a transient noise simulation. Long records on the model (noise, a 10 s ECG trace, gain compression) are on the page "Long records on the model". The model compiles in Icarus Verilog 13 with ``iverilog -g2012``, with its files ahead of the RTL so that their timescale applies to every module.

Known limits
------------

The input-referred noise is set by the quasi-floating gates. The kit's 2 nm gate oxide tunnels 4 pA (27 C) to 15 pA (70 C, fast) into each gate, and its shot noise, the leakers' noise and the input devices' flicker below the gate's corner give a floor of about 30 uVrms at tt and 45 uVrms at fast for any input-device area and Cq within the area budget (the note on the noise floor of the input). The specification's 4 uVrms is out of reach with this input on this kit.

Fast-settle stores the DC state that the channel keeps only where the pseudo-resistors outweigh the junctions on the wells. The pair-2 devices' gate-edge junctions load each B well with about 1 pS at 27 C but 32 to 64 pS at 70 C on the fast corner, while the pseudo-resistor may have at most about 3.5 pS if the lower corner is to stay below 1 Hz. At tt the differential output of 9 of the 10 wake-up samples comes within 10 mV of its settled value during the record, and the output offset before trim has σ 16 mV. At fast the offset has σ 172 mV and reaches 297 mV, so the settled output lies far from what fast-settle leaves and is reached only over seconds, and the lower corner of 4 (ECG) and 6 (EMG) of the 10 samples lies above 1 Hz (the note on the DC levels of the wells and gates).

The output common mode lies up to 35 mV from VDD/2 on mismatch samples, beyond the 20 mV of the wake-up definition (the note on the output common mode on mismatch samples).
