# Real-number model

afe_model is the front end in SystemVerilog reals for the chip's simulations. It contains the sequencer's own RTL (rtl/seq.sv) and chan_model, the analog channel, which the sequencer's bias_en, mode_bias, fs_gate, fs and ready drive. It compiles and runs in Icarus Verilog 13 with `iverilog -g2012`, with the model's files ahead of the RTL so that their timescale applies to every module.

| port | direction | function |
| --- | --- | --- |
| inp, inn | real in | electrode voltages at the pins, V |
| clk | in | 32.768 kHz clock |
| mode | in | low for ECG, high for EMG |
| pd | in | high for power-down |
| outp, outn | real out | output voltages, V |
| ready | out | the sequencer's READY |

## Channel

The channel advances every STEP (10 us). The A side divides the input by ALPHA = CIN / (CIN + CPA) and the B side feeds back BETA = CF / (CF + C2 + CPB). With the open-loop gains GAIN_A and GAIN_B from the A and B inputs and one pole POLE, the closed-loop midband gain is ALPHA GAIN_A / (1 + GAIN_B BETA) and the upper corner is POLE (1 + GAIN_B BETA), in each mode. The lower corners are set by the pseudo-resistor conductances, GA over CIN + CPA on the A nodes and GB over CF on the B nodes. Fast-settle (fs or fs_gate high) holds the differential output at zero and restarts both high-pass states from the present input. The output common mode approaches VOCM with TAU_CM from bias enable, and both outputs sit at 0 V while pd is high, as the output clamps hold them.

The input-referred noise is a seeded source added to the input: a white part, a 1/f part from sixteen first-order sections two a decade from 1 mHz, and a 1/f^2 part for the leakage shot noise on the high-impedance nodes, which flattens below the B-side corner. Its densities come from a fit to the channel's .noise, so a record of the model's noise is an estimate from .noise.

## Parameters

The defaults, held in afe_model alone, are the values that the model bench fitted at tt (0.9 V, 27 C). The logic bench uses them with the noise switched off (NOISE_ON = 0), as the note on the logic bench against the model's noise explains. The model bench (`make model MODEL_CORNER=tt`) fits every parameter at a corner and writes them to model_params.svh in its run folder.

| parameter | block run |
| --- | --- |
| CIN, CF, C2 | gain network alone, AC at 20 Hz (C2 counts every capacitance from the B node to ground in the network) |
| CPA, CPB | core open loop with its bias, capacitors and gain network, ALPHA and BETA at 20 Hz |
| GAIN_A, GAIN_B, POLE | core open loop, both sides, one-pole fit from 5 to 200 Hz |
| GA, GB | gain network alone at the core's operating point, real part of the admittance at 1 uHz |
| VOCM, TAU_CM | core operating point, VCM output resistance times the two A nodes' capacitance |
| NOISE_WHITE, NOISE_FLICKER, NOISE_LEAKAGE | channel .noise in ECG mode, fitted from 0.5 to 150 Hz |

The model's gain at 20 Hz in ECG mode is compared with the transistors' gain from the electrode pins in the same run (row model_gain). The lower corners, the upper corners and the noise are not compared with the transistors by any row.
