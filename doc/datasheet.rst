wimqfg datasheet
================

wimqfg is one channel of a biopotential front end for ECG and EMG on IHP SG13G2. It takes two electrodes through on-chip input capacitors, amplifies their difference by 40 dB and drives a fully differential output at VDD/2 into a 2 pF ADC sampling load. It runs from 0.8 to 1.0 V at 0 to 70 C, draws its bias from a 100 nA reference current, and powers down to leakage between recordings. The core (the amplifier with its common-mode feedback) is drawn; every figure below comes from ngspice with the core's extracted netlist and the other blocks as schematics with estimated wire loads, and none from the real-number model, which does not exist yet.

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

The amplifier is a two-stage fully differential difference amplifier. Its output is A[(AP - AN) - (BP - BN)]. Pair 1 takes the electrodes through Cin (61.8 pF) on the wells of its input devices (AP, AN), and pair 2 takes the outputs through the divider Cf (0.6 pF, output to B) and C2 (61.2 pF, B to VSS) on its wells (BP, BN). Each input device is two 5u/2u PMOS halves in wells of their own, and an 80 pF capacitor Cq couples each well to its device's gate. A pair of 1u/100u PMOS leakers holds each gate near VGB (0.10 VDD) and carries the gate's own tunnelling current, 4 pA at 27 C and 15 pA at 70 C on the fast corner. The input drains are cascoded on VGB, so that they sit within about 50 mV of their wells and the drain junctions leak almost nothing into them. Pseudo-resistors tie the A nodes to VCM and the B nodes to their outputs, so the DC gain is one and the electrode offset is blocked. The B-side pseudo-resistors (0.15u/800u) have their gates on VPR, which a device of their kind sets from VCM, so they are held off by the same margin at every corner and the lower corner stays below 1 Hz. The passband gain is Cin/Cf, set 3 % above 100 to make up for the loop gain at 20 Hz, which is lowest at 70 C.

The first stage runs 1 uA per pair into NMOS loads split between a fixed half and a half trimmed by the common-mode feedback. The second stage is an NMOS common-source stage with NMOS and PMOS cascodes, 0.8 uA per side, compensated by 18 pF Miller capacitors with rhigh nulling resistors. The CMFB senses the output common mode through 32 Mohm rhigh resistors divided to 0.385 of it, with 0.4 pF and 1.27 pF sense capacitors at the same ratio, compares it with the same fraction of VCM in a PMOS pair, and drives the trim half of the first-stage loads. The sense inputs are core ports of their own (SNP, SNN), joined to the outputs outside the core, so that the common-mode loop can be opened at the outputs.

Each gate has an NMOS reset (0.15u/4u) to a node VGR. While FS_GATE is high, a small buffer drives VGR to VGR0 (0.22 VDD, near the level that the gates hold); when FS_GATE falls the buffer switches off and VGR floats, so that an open reset has almost no voltage across it.

The bias bank mirrors IREF into IB1, IB2 and IB3 with one 0.1 uA unit each in ECG mode and three in EMG mode. Each unit is cascoded so that its drain sits at the level of the reference stack, which holds every bias current within 3 % of 0.1 uA at the three corners. VCM is VDD/2 from a rhigh divider (0.5 Mohm at VCM), and VGB and VGR0 come from another. Both dividers and VPR are switched off in power-down.

The sequencer has an always-on part on VDD and a counting part on VDDL (seq_count), a header-switched supply that PD opens. Of the always-on part only the PD-release synchroniser (seq_aon) is synthesised to the kit's standard cells; the clock gate, the bias enable and the clamps of FS_GATE, FS, READY and MODE_BIAS are long-channel transistors in the front end, whose RTL model (seq_clamp) serves the testbench. Every part is simulated on its transistors.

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

Results
-------

The figures are from ``signoff run signoff/wimqfg.toml`` in the clean-clone CI run of 2026-12-25, with the drawn core's extraction in every bench (reduced for speed as the note on transients on the extracted core describes) and the other blocks as schematics with estimated wire loads, at the three corners of the locked limits (tt 0.9 V 27 C; slow ss 0.8 V 0 C, wcs passives; fast ff 1.0 V 70 C, bcs passives). The CMRR and the output common mode are the worst of 20 fixed-seed mismatch samples at tt. No figure comes from the model. The margins with fast-settle held are from ``signoff sim`` of the stability bench on the same design.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - tt
     - slow
     - fast
   * - gain at 20 Hz, ECG / EMG (dB)
     - 39.5 to 40.5
     - 40.10 / 40.18
     - 40.10 / 40.09
     - 39.74 / 40.07
   * - upper -3 dB corner, ECG / EMG (Hz)
     - 150 / 1000
     - 1124 / 2469
     - 1087 / 2312
     - 1100 / 2493
   * - lower -3 dB corner, ECG / EMG (Hz)
     - 1 (project row)
     - 0.077 / 0.139
     - 0.059 / 0.106
     - 0.903 / 0.841
   * - input noise, 0.5 to 150 Hz (uVrms)
     - 4
     - 33.2
     - 25.2
     - 81.2
   * - CMRR at 50 Hz, worst sample (dB)
     - 66
     - 71.0
     -
     -
   * - output common mode from VDD/2, worst sample (mV)
     - 20 (project row)
     - 35.3
     -
     -
   * - wake-up (ms)
     - 2
     - not settled
     - not settled
     - not settled
   * - supply current awake, ECG (uA)
     - 8 (tt)
     - 4.84
     -
     -
   * - supply current in power-down (nA)
     - 50 (fast)
     -
     -
     - 45.5
   * - phase margin, ECG / EMG (deg)
     - 55
     - 90.9 / 91.0
     - 90.9 / 91.1
     - 93.2 / 91.1
   * - CMFB phase margin, ECG / EMG (deg)
     - 55
     - 73.4 / 83.2
     - 78.1 / 90.2
     - 69.0 / 75.2
   * - margins with fast-settle held, differential ECG / EMG (deg)
     - printed
     - 55.5 / 49.1
     - 62.3 / 70.2
     - 58.8 / 50.2
   * - margins with fast-settle held, CMFB ECG / EMG (deg)
     - printed
     - 83.5 / 88.3
     - 78.7 / 91.1
     - 64.8 / 85.2
   * - largest 20 Hz input with less than 1 dB compression (mV peak)
     - 4 (project row)
     - 7.13
     - 6.44
     - 6.06
   * - whole-circuit transient gain (dB)
     - 39.5 to 40.5
     - 40.11
     - 40.11
     - 39.70

"Not settled" means the differential output was still 213, 67 and 278 mV from the reference instance at the end of the record at tt, slow and fast. The margins with fast-settle held are printed beside the locked ones; the differential margin in EMG mode falls to 49 and 50 deg at tt and fast while fast-settle holds, which lasts four clock periods of each wake-up.

The power-down current at fast, 45.5 nA, splits into 19.6 nA in the PD-release synchroniser (standard cells on VDD), 1.6 nA in the hand-drawn always-on gates, 0.6 nA through the logic header and 23.6 nA in the channel, of which 20.2 nA in the drawn core (the supply bench prints every path). The supply current awake is 5.49 uA at fast; its row holds at tt only.

The operating point of the high-impedance nodes at the three corners is printed by the floor bench (``make floor``, on the schematic): each gate carries 4.3 pA of tunnelling current at tt and 14.6 pA at fast, which its leakers take to VGB, and an open reset carries 1.3 fA at tt and 0.51 pA at fast.

The curves below are drawn by tcl/plot/plot.tcl (``make plots``) from the ac and wakeup benches of a signoff run at tt.

.. image:: plots/ac_gain.png

.. image:: plots/wakeup_differential.png

.. image:: plots/wakeup_common_mode.png

Area
----

The drawn core measures 246.0 um x 299.2 um (73,610 um², 0.074 mm², from ``signoff run signoff/core.toml`` in the CI run), most of it the CMFB's rhigh chains. The capacitors stay on their kit models: Cin 2 x 61.8 pF, C2 2 x 61.2 pF, Cq 4 x 80 pF, Cc 2 x 18 pF and the small ones make about 605 pF, 0.40 mm² of cap_cmim at 1.5 fF/um². The bias bank, the gain network's pseudo-resistors and switches and the sequencer add about 0.02 mm². The channel is therefore about 0.5 mm² before routing, dominated by Cq, Cin and C2. The note on the noise floor of the input states the area budget behind the size of Cq.

Known limits
------------

The input-referred noise is set by the quasi-floating gates. The kit's 2 nm gate oxide tunnels 4 pA (27 C) to 15 pA (70 C, fast) into each gate, and its shot noise, the leakers' noise and the input devices' flicker below the gate's corner give a floor of about 30 uVrms at tt and 45 uVrms at fast for any input-device area and Cq within the area budget (the note on the noise floor of the input). The specification's 4 uVrms is out of reach with this input on this kit.

Fast-settle cannot store the DC state that leakage sets. The B-side pseudo-resistors are held off so that the lower corner stays below 1 Hz at 70 C, and they carry each B node's junction and tunnelling current with a drop that differs between P and N. With the wakeup bench's deliberate asymmetry the settled output lies 67 to 278 mV from what fast-settle stores, and it gets there over the seconds of the B-side corner (the note on wake-up against an offset that leakage sets). On a real part the same mechanism sets the output offset before trim.

The output common mode lies up to 35 mV from VDD/2 on mismatch samples, beyond the 20 mV of the wake-up definition (the note on the output common mode on mismatch samples).
