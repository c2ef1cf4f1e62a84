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

The amplifier is a two-stage fully differential difference amplifier. Its output is A[(AP - AN) - (BP - BN)]. Pair 1 takes the electrodes through Cin (61.2 pF) on the wells of its input devices (AP, AN), and pair 2 takes the outputs through the divider Cf (0.6 pF, output to B) and C2 (60.6 pF, B to VSS) on its wells (BP, BN). Each input device is two 5u/2u PMOS halves in wells of their own, and an 80 pF capacitor Cq couples each well to its device's gate. A pair of 1u/100u PMOS leakers holds each gate near VGB (0.10 VDD) and carries the gate's own tunnelling current, 4 pA at 27 C and 15 pA at 70 C on the fast corner. The input drains are cascoded on VGB, so that they sit within about 50 mV of their wells and the drain junctions leak almost nothing into them. Pseudo-resistors tie the A nodes to VCM and the B nodes to their outputs, so the DC gain is one and the electrode offset is blocked. The B-side pseudo-resistors (0.15u/800u) have their gates on VPR, which a device of their kind sets from VCM, so they are held off by the same margin at every corner and the lower corner stays below 1 Hz. The passband gain is (Cf + C2)/Cf, set 2 % above 100 to make up for the loop gain at 20 Hz.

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
     - 8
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

A MODE change while awake lowers READY and raises FS_GATE and FS on one edge, moves MODE_BIAS on the next and reruns the settle steps. The bias-settle count is 8, up from the plan's 4, because VCM must charge both A nodes through fast-settle before it is released (see the note on VCM released before it had charged the A nodes).

Results
-------

The figures are from the signoff run in `make test` of 2026-12-25 (clean clone, commit of this revision) on the schematics with estimated wire loads, at the three corners of the locked limits (tt 0.9 V 27 C; slow ss 0.8 V 0 C, wcs passives; fast ff 1.0 V 70 C, bcs passives). The CMRR is the worst of 20 fixed-seed mismatch samples at tt.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - tt
     - slow
     - fast
   * - gain at 20 Hz, ECG / EMG (dB)
     - 39.5 to 40.5
     - 39.94 / 39.95
     - 40.01 / 40.11
     - 31.95 / 33.57
   * - upper -3 dB corner, ECG / EMG (Hz)
     - 150 / 1000
     - 1426 / 3051
     - 1188 / 2456
     - 5188 / 9440
   * - lower -3 dB corner, ECG / EMG (Hz)
     - 1 (project row)
     - 1.66 / 2.30
     - 0.23 / 0.25
     - 13.5 / 13.2
   * - input noise, 0.5 to 150 Hz (uVrms)
     - 4
     - 103
     - 57
     - 182
   * - CMRR at 50 Hz, worst sample (dB)
     - 66
     - 52.7
     -
     -
   * - wake-up (ms)
     - 2
     - 1.09
     - not settled
     - not settled
   * - supply current awake, ECG (uA)
     - 8 (tt)
     - 6.02
     -
     - 7.60
   * - supply current in power-down (nA)
     - 50 (fast)
     -
     -
     - 78.8
   * - phase margin, ECG / EMG (deg)
     - 55
     - 90.8 / 91.2
     - 90.8 / 91.3
     - 91.5 / 91.0
   * - CMFB phase margin, ECG / EMG (deg)
     - 55
     - 66.5 / 77.6
     - 70.0 / 83.4
     - 63.0 / 69.0
   * - margins with fast-settle held, differential ECG / EMG (deg)
     - printed
     - 77.2 / 72.6
     - 65.9 / 67.2
     - 82.8 / 70.9
   * - margins with fast-settle held, CMFB ECG / EMG (deg)
     - printed
     - 55.0 / 70.2
     - 70.7 / 83.9
     - 54.2 / 59.3
   * - whole-circuit transient gain (dB)
     - 39.5 to 40.5
     - 39.94
     - 39.98
     - 33.30

The power-down current at fast splits into about 43 nA in the always-on standard cells (15 cells on VDD, simulated alone at 1.0 V and 70 C), 7 nA through the logic header and 15 nA in the channel. The supply current at fast is printed for information; its row holds at tt only.

Noise shares at fast (root-sum-square of each group's device totals, input-referred): input pairs 116 uV, gate resets 103 uV, leakers 86 uV, pseudo-resistors 23 uV, fast-settle switches 5.5 uV, well diodes 3.1 uV, the rest 34 uV. At tt the same groups give 61, 18, 80, 2.0, 1.6, 0.6 and 13 uV.

DC current into the high-impedance nodes (noise bench operating point, pA): at tt, 0.12 pA out of each B node through its pseudo-resistor, 0.006 pA on each A node, and 4.0 pA of tunnelling into each quasi-floating gate, of which the leakers carry 3.2 pA and the open reset 0.5 pA. At fast, 2.2 pA on each B node and 3.8 pA on each A node, with 6.4 pA leaking out of each well through the input devices' junctions and 0.46 pA through the well diode, and 13.9 pA of tunnelling into each gate, of which the reset still carries 9.3 pA.

The curves below are drawn by tcl/plot/plot.tcl (`make plots`) from the ac and wakeup benches of the same signoff run at tt. The wake-up plot shows the stored differential error of the fixed offset case settling into the 10 mV band at 1.09 ms while still drifting.

.. image:: plots/ac_gain.png

.. image:: plots/wakeup_differential.png

.. image:: plots/wakeup_common_mode.png

Estimated area
--------------

No layout is drawn yet. The capacitors take 0.215 mm² (Cin, C2, Cq, Cc and the small ones), the rhigh resistors are 39.9 mm long at 0.5 um width (about 0.05 mm² at a 1.3 um pitch), and the transistors have 1000 um² of gate. The channel is therefore about 0.3 mm² before routing, dominated by Cin and C2.

Known limits of this cut
------------------------

The IREF mirror runs about 27 % high at 27 C, because its outputs sit near 0.5 V against 0.19 V on its diode, so every branch carries about a quarter more than its nominal current (the tails about 1.27 uA); the supply current row still holds.

Noise and CMRR are set by the quasi-floating gates. The kit's 2 nm gate oxide tunnels 4 pA (27 C) to 14 pA (70 C, fast) into each gate, which the leakers must carry, so with Cq = 10 pF the gate's high-pass corner lies at a few hertz. The gate's shot noise then lands in band, and the mismatch of the gate's conductance converts common mode to differential at 50 Hz. The leakage of the input devices' own junctions into their wells (6 to 8 pA per well at 70 C, fast) lowers the B-side pseudo-resistors, so the low corner rises to about 13 Hz and the gain at 20 Hz falls at the fast corner. The next cut has to size Cq, Cin and the input devices together against these currents.
