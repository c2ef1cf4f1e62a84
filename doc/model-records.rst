Long records on the model
=========================

These records run the real-number model of the front end (afe_model, with the sequencer's own RTL) in Icarus Verilog for longer than CI can afford, at parameters that the model bench fits at the same corner from block runs on transistors. The figures therefore come from the model, not from the transistors. Each section is written by its own make target, which replaces only that section, and states the command and the revision of its run. A corner or a record that failed is listed with its message.

.. begin noise
Noise record
------------

Written by ``make model-noise NOISE_CORNERS="tt slow fast" NOISE_SAMPLES=1048576 NOISE_SEED=1`` at revision ``e185521``. At each corner the model bench runs first, and its model_params.svh sets the model's parameters. The model then wakes up in ECG mode with its noise on, seed 1, and both electrodes at 0.45 V. One second after PD release a record of 1048576 samples at 10 kHz (104.9 s) starts. Each sample is the mean of ten model steps, so the model's noise above 5 kHz does not fold into the band. Two signals are recorded: the model's input-referred noise source and the differential output.

Each is band-limited to 0.5 to 150 Hz by Welch's method with tcllib's FFT (Hann window, segments of 262144 samples overlapping by half, bins of 0.0381 Hz, a bin counting for the share of its width inside the band). The output figure is divided by the model's gain at 20 Hz from the same model bench run. It therefore falls short of the source figure where the lower corner of the channel approaches 0.5 Hz, whereas .noise divides by the gain at each frequency. The .noise column is the channel's input-referred noise from ngspice's .noise on the extracted core in the model bench, and the fit column is the integral of the density fitted to it, which the model's source is built from.

The model's noise is an estimate shaped to .noise, because ngspice's devices are silent in transient. The record therefore checks the model's noise source against its own fit and says nothing new about the circuit. The specification's noise row (4 uVrms) is missed at every corner, and the record does not change that.

.. list-table::
   :header-rows: 1

   * - corner
     - record (s)
     - .noise (uVrms)
     - fit (uVrms)
     - record, source (uVrms)
     - record, output over gain (uVrms)
     - source over .noise
     - result
   * - tt
     - 104.9
     - 33.0
     - 33.1
     - 32.7
     - 32.4
     - 0.99
     - recorded
   * - slow
     - 104.9
     - 25.0
     - 25.3
     - 25.4
     - 25.2
     - 1.01
     - recorded
   * - fast
     - 104.9
     - 79.1
     - 74.3
     - 70.5
     - 64.4
     - 0.89
     - recorded

.. end noise

.. begin ecg
ECG trace
---------

Written by ``make model-ecg`` at revision ``20f6486``, at tt, after the model bench at the same corner. The input is a synthetic ECG built from five Gaussian waves (P, Q, R, S and T) at 1.2 beats a second with an R wave of 1 mV, split evenly between the electrodes. The electrodes carry offsets of +150 mV and -150 mV about 0.45 V, so 300 mV differential, and both carry 10 mV of 50 Hz. The model runs in ECG mode with its noise off for 10 s, with PD released at 0.5 s, and the output is written every 0.5 ms. Note that the model's channel sees only the difference of its inputs, so the mains common mode does not reach its output at all.

The gain is the least-squares slope of the differential output against the differential input from 5 s to the end, with an offset and a ramp fitted beside it. The baseline is the output at the isoelectric instant of each beat (50 ms after the beat starts). It has settled when every later baseline lies within 1 mV (1 % of the R wave at the output) of the last one. Fast-settle stores the input at its release, and the channel's high-pass corners then remove the ECG's own mean, which is not zero, so the baseline moves to a new level after wake-up.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - gain of the trace
     - 40.10 dB
   * - gain at 20 Hz, model bench
     - 40.10 dB
   * - READY after PD release
     - 0.717 ms
   * - baseline step, first beat after READY to the last beat
     - -4.57 mV
   * - baseline settled, from PD release
     - 1.88 s

.. image:: plots/model_ecg.png
   :alt: differential output of the model over the 10 s ECG trace

.. end ecg

.. begin linearity
Gain compression
----------------

Written by ``make model-linearity`` at revision ``1962b67``, at tt, after the model bench at the same corner. The model wakes up in ECG mode with its noise off, and a 20 Hz differential sine about 0.45 V is then stepped through the peak amplitudes below, each for three periods. The gain at each amplitude is the ratio of the sine fits of output and input over the last two periods, and the compression is its fall below the gain at the smallest amplitude.

The model's only output limit is the rails: afe_model holds each output between 0 V and VDD, and its channel is linear up to that point. The model therefore compresses only where an output reaches a rail, and the compression of the amplifier's own output stage is not in it. Once each output sits on its own rail the differential output is VDD, so the gain compresses from an input of about VDD over the gain. The specification's swing row is judged on the transistors by the swing bench and not by this record.

.. list-table::
   :header-rows: 1

   * - input peak (mV)
     - gain (dB)
     - compression (dB)
     - output peak (mV)
   * - 0.5
     - 40.105
     - 0.000
     - 51.0
   * - 1.0
     - 40.105
     - 0.000
     - 101.9
   * - 2.0
     - 40.105
     - 0.000
     - 203.8
   * - 4.0
     - 40.105
     - 0.000
     - 407.6
   * - 6.0
     - 40.105
     - 0.000
     - 611.2
   * - 8.0
     - 40.105
     - 0.000
     - 814.7
   * - 9.0
     - 40.089
     - 0.016
     - 900.0
   * - 10.0
     - 39.704
     - 0.401
     - 900.0
   * - 11.0
     - 39.180
     - 0.925
     - 900.0
   * - 12.0
     - 38.626
     - 1.479
     - 900.0
   * - 14.0
     - 37.532
     - 2.572
     - 900.0
   * - 16.0
     - 36.512
     - 3.593
     - 900.0
   * - 20.0
     - 34.716
     - 5.389
     - 900.0
   * - 30.0
     - 31.301
     - 8.804
     - 900.0

The gain falls by 1 dB at 11.14 mV peak at the input, interpolated linearly between the amplitudes around it. The output common mode in this run is 448.4 mV and VDD is 0.90 V.
.. end linearity
