Simulator settings for femtoampere nodes and standard cells on transistors
==========================================================================

The A and B nodes and the quasi-floating gates carry femtoamperes to picoamperes. At the kit's usual reltol of 1e-4 the DC operating point of the channel did not converge, and ngspice fell back to a short pseudo-transient that left those nodes unsettled while reporting success. The AC benches therefore run the operating point with `reltol=1e-2 itl1=1000` and gmin = 1e-14 (1e-15 in the ac and swing benches, see below), the only tolerance that converged at 0 C. That tolerance once settled on a false solution (VCM at -0.99 V with fast-settle held in EMG mode), so every AC bench checks its operating point (VCM within 30 mV of VDD/2, output common mode within 50 mV of VCM, A and B above 0.1 V) and gives no figure from one that fails. The stability bench runs its fast-settle states with `reltol=1e-3 gmin=1e-14`. The CMRR bench runs at reltol 1e-2 like the others, because at 1e-3 the operating point of two or three of its 20 samples fell back to the pseudo-transient. Every post script fails when the log shows the pseudo-transient fallback. A gmin of 1e-14 still adds about 0.1 pA to each A and B node at 0.45 V, which matters at 0 C and 27 C, where the real currents are of that order.

Each AC bench was run at tt with gmin = 1e-14 and once more with gmin = 1e-15, from temporary copies of the decks (revision 4c9fd84 with the stability bench's fast-settle states already at 1e-14, `signoff sim` at tt, the cmrr bench also with its 20 mismatch samples). A figure was taken as insensitive when it moved by less than 0.05 dB (gains), 1 % (frequencies and noise), 0.5 degree (margins), 0.5 dB (CMRR) or 0.5 mV (output common mode). Every figure met that except the lower corners of the ac bench.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14

   * - figure at tt
     - gmin 1e-14
     - gmin 1e-15
   * - ac gain_ecg_db, gain_emg_db
     - 39.942, 39.951
     - 39.935, 39.940
   * - ac flow_ecg_hz, flow_emg_hz
     - 1.664, 2.316
     - 1.769, 2.472
   * - ac fhigh_ecg_hz, fhigh_emg_hz
     - 1421.0, 3027.5
     - 1421.1, 3027.2
   * - noise vin_rms_uv
     - 103.32
     - 103.71
   * - cmrr cmrr50_db, worst of 20 samples
     - 52.70
     - 52.78
   * - cmrr outcm_error_mv, worst of 20 samples
     - 25.72
     - 25.74
   * - stability pm_ecg_deg, pm_emg_deg
     - 90.83, 91.17
     - 90.82, 91.16
   * - stability pm_cmfb_ecg_deg, pm_cmfb_emg_deg
     - 66.45, 77.55
     - 66.45, 77.55
   * - stability fs_* margins
     - 54.96 to 77.19
     - unchanged

The nominal cmrr run, which has no mismatch, went from 95.1 to 92.0 dB. Its common-mode gain is only the numerical imbalance of two identical halves, so that figure means nothing, and the row is judged on the mismatch samples.

The lower corners moved by 6 to 7 % at tt, and at slow by 45 % (0.240 to 0.349 Hz in ECG mode), because gmin across the devices on the B nodes is comparable with the conductance of their pseudo-resistors. The ac bench therefore runs at gmin = 1e-15. A further decade (1e-16, revision 86e61ec) moves the lower corners by 1.3 % at tt and by 6 % at slow, and every other ac figure by less than 0.02 dB or 0.4 %. At fast the ECG operating point at 1e-16 converged directly to an implausible point, which the deck's check refused, so the bench stays at 1e-15 and the lower corner at slow reads about 6 % low. The swing bench uses the same setting.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14

   * - ac figure
     - gmin 1e-15
     - gmin 1e-16
   * - flow_ecg_hz, flow_emg_hz at tt
     - 1.769, 2.472
     - 1.792, 2.463
   * - flow_ecg_hz, flow_emg_hz at slow
     - 0.349, 0.375
     - 0.371, 0.402
   * - fhigh_ecg_hz, fhigh_emg_hz at slow
     - 1186.7, 2427.9
     - 1186.9, 2432.6
   * - flow_ecg_hz, flow_emg_hz at fast
     - 42.82, 35.85
     - no ECG figure, 35.85

Two traps of the control language affect these benches. `meas ... max` returns the maximum rounded to about six digits, so the ac deck compares the samples with `vecmax` instead. A `reset` reloads the deck's `.option` line, so an `option` command given before it is lost.

Two traps stopped the whole-circuit transients with "timestep too small". A bench clock whose period and edges are not exact in binary put a breakpoint a hair from another at one particular edge; the clocks now use 1/32768 s with edges of 2^-26 s. The standard cells on transistors need `reltol=1e-4 trtol=1` with a tight charge tolerance (`chgtol=1e-16` at first, 1e-15 with the KLU solver since the note on whole-circuit benches past the run time limit) and a step limit of a few microseconds, and then cost a fraction of a second of simulation per microsecond while the clock runs, so the wakeup and ecg benches stop their clocks a few periods after READY. The reference instance of the wakeup bench needs starting guesses (.nodeset) for its femtoampere nodes to reach its operating point at 0 C.

The kit's NWell-to-substrate diode (`ddnwpsub`) is not among the devices that `signoff` knows, so it looks for a subcircuit of that name in the schematic. The wells use the kit's `isolbox` instead, with its isolated-substrate terminal tied to the well, which shorts its inner junction and leaves exactly the `ddnwpsub` diode.

On the input stage with cascoded drains and held-off B-side pseudo-resistors every AC bench runs at gmin = 1e-15, and the noise, CMRR, stability and swing decks also give starting guesses (.nodeset) for the wells, the gates, the floating reset level VGR, the outputs, the tails and the cascode nodes. Without them 2 or 3 of the 20 CMRR samples and the stability bench at slow fell back to the pseudo-transient. At tt, one decade lower (1e-16, temporary copies of the decks) left every figure within its tolerance:

.. list-table::
   :header-rows: 1
   :widths: 30 14 14

   * - figure at tt
     - gmin 1e-15
     - gmin 1e-16
   * - vin_rms_uv
     - 37.128
     - 37.127
   * - gain_ecg_db, gain_emg_db
     - 40.065, 40.107
     - 40.063, 40.107
   * - flow_ecg_hz, flow_emg_hz
     - 0.0858, 0.1655
     - 0.0816, 0.1667
   * - fhigh_ecg_hz, fhigh_emg_hz
     - 1364.5, 2875.9
     - 1366.8, 2876.2
   * - pm_ecg, pm_emg, pm_cmfb_ecg, pm_cmfb_emg (deg)
     - 90.72, 91.02, 64.19, 72.74
     - 90.72, 91.02, 64.19, 72.74
   * - vin_peak_mv (swing)
     - 7.28
     - 7.28

The whole-circuit transients (the wakeup, supply and ecg benches and the sequencer's own transient) ran at ngspice's default gmin of 1e-12 S, which pulled the wakeup reference's A and B nodes from about 0.45 V to 0.23 V at slow and moved its output by 37 mV. Every transient deck now sets gmin=1e-14. The figures below come from one corner of each bench at gmin 1e-14 and, on a copy of the deck, at 1e-15. Every row keeps its verdict. The only figure that moved is the wakeup differential time, because the output enters the 10 mV band while it still drifts by about 2 mV per millisecond, so the reference's 0.6 mV shift moves the crossing by 0.23 ms.

.. list-table::
   :header-rows: 1

   * - bench, corner
     - figure
     - gmin 1e-14
     - gmin 1e-15
   * - supply, fast
     - idd_pd_na
     - 30.843
     - 30.843
   * - supply, fast
     - idd_ecg_ua
     - 5.4802
     - 5.4802
   * - supply, fast
     - pd_sync_na, pd_clamp_na, pd_header_na, pd_channel_na
     - 19.641, 1.609, 0.578, 9.008
     - 19.641, 1.609, 0.578, 9.008
   * - wakeup, tt
     - t_wake_ms (t_ready_ms, t_diff_ms, t_cm_ms)
     - 0.496 (0.496, 0.444, 0.303)
     - 0.677 (0.496, 0.677, 0.303)
   * - wakeup, tt
     - vod_ref_settled_mv
     - 37.30
     - 36.70
   * - ecg, tt
     - gain_db (phase_deg)
     - 39.928 (0.470)
     - 39.929 (0.471)
   * - sequencer transient, tt
     - 14 checks; idd_pd_na, idd_ready_na
     - all passed; 0.544, 11.41
     - all passed; 0.544, 11.50

At gmin 1e-14 the wakeup reference no longer reaches its operating point at reltol 1e-4 (tried at tt and slow), because gmin and source stepping both fail. The bench therefore solves the reference alone at the tolerance of the AC benches (reltol 1e-2) before the transient, checks that point for a false solution as they do, and switches every source of the reference off for the transient, which runs at reltol 1e-4. The settled differential output found this way depends on the solver's path by a few millivolts. Over reltol 1e-2 to 1e-3, with and without the starting guesses and with abstol 1e-15, it ranged from 35.6 to 44.1 mV at slow (35.6 mV with the bench's settings) and from 36.1 to 37.6 mV at tt. The 10 mV differential test of the wakeup row is therefore uncertain by about 4 mV at slow.

The hand-drawn clock gate stopped the sequencer's transient with a timestep too small at the first falling clock edge after wake-up, with the node CLK named as the trouble. A 10 fF wire load on the clock pin, which the front end lacked, cleared it, and the sequencer's transient now uses clock edges of 2^-26 s like the benches.

Operating points of the channel with designed DC levels
--------------------------------------------------------

Every deck that reads an operating point now sets abstol 1e-15, the wakeup and wake_channel decks for the operating point that they solve before or after their transient. The transients themselves keep ngspice's default abstol, because at 1e-15 the channel's 2.66 ms wake-up had not reached two thirds of its record in eight minutes, where it otherwise takes ten seconds; the ecg and supply decks read no operating point. With the pseudo-resistors biased from the nodes that they connect (the note on the DC levels of the wells and gates), the ac bench's operating point in ECG mode was solved at the deck's settings (reltol 1e-2, abstol 1e-15, gmin 1e-15) and with each of the three a decade tighter, on the nominal part and on fixed-seed samples 1 to 3 at tt and at fast, extracted core. The runs used temporary copies of the deck that stop after the operating point and also print the differential output and GBN, with `signoff sim` at revision 7e4bcd5. A dash marks an operating point that the deck's check refused.

.. list-table::
   :header-rows: 1

   * - corner, part
     - figure
     - deck
     - reltol 1e-3
     - abstol 1e-16
     - gmin 1e-16
   * - tt, nominal
     - differential output (mV)
     - 2.28
     - -0.10
     - 2.28
     - -1.28
   * - tt, nominal
     - output common mode (mV)
     - 447.27
     - 447.28
     - 447.27
     - 447.28
   * - tt, nominal
     - AP (mV)
     - 449.91
     - 449.88
     - 449.91
     - 449.92
   * - tt, nominal
     - BP (mV)
     - 456.40
     - 456.27
     - 456.40
     - 456.60
   * - tt, nominal
     - GAP (mV)
     - 180.51
     - 180.50
     - 180.51
     - 180.53
   * - tt, nominal
     - GBN (mV)
     - 180.68
     - 180.66
     - 180.68
     - 180.68
   * - tt, nominal
     - gate cells' replica margin (mV)
     - 229.36
     - 229.36
     - 229.36
     - 229.36
   * - tt, sample 1
     - differential output (mV)
     - 20.26
     - --
     - 20.26
     - 21.17
   * - tt, sample 1
     - output common mode (mV)
     - 463.91
     - --
     - 463.91
     - 463.91
   * - tt, sample 1
     - AP (mV)
     - 450.36
     - --
     - 450.36
     - 450.38
   * - tt, sample 1
     - BP (mV)
     - 473.78
     - --
     - 473.78
     - 473.67
   * - tt, sample 1
     - GAP (mV)
     - 180.15
     - --
     - 180.15
     - 180.12
   * - tt, sample 1
     - GBN (mV)
     - 180.66
     - --
     - 180.66
     - 180.63
   * - tt, sample 1
     - gate cells' replica margin (mV)
     - 229.79
     - --
     - 229.79
     - 229.79
   * - tt, sample 2
     - differential output (mV)
     - -9.43
     - -4.02
     - -9.43
     - -6.96
   * - tt, sample 2
     - output common mode (mV)
     - 457.44
     - 388.10
     - 457.44
     - 457.44
   * - tt, sample 2
     - AP (mV)
     - 451.82
     - 306.90
     - 451.82
     - 451.85
   * - tt, sample 2
     - BP (mV)
     - 461.62
     - 345.17
     - 461.62
     - 461.34
   * - tt, sample 2
     - GAP (mV)
     - 179.74
     - 140.79
     - 179.74
     - 179.76
   * - tt, sample 2
     - GBN (mV)
     - 179.90
     - 142.32
     - 179.90
     - 179.89
   * - tt, sample 2
     - gate cells' replica margin (mV)
     - 224.09
     - --
     - 224.09
     - 224.09
   * - tt, sample 3
     - differential output (mV)
     - 3.91
     - 4.33
     - 3.91
     - 0.55
   * - tt, sample 3
     - output common mode (mV)
     - 431.24
     - 431.24
     - 431.24
     - 431.24
   * - tt, sample 3
     - AP (mV)
     - 449.55
     - 449.54
     - 449.55
     - 449.59
   * - tt, sample 3
     - BP (mV)
     - 446.95
     - 446.64
     - 446.95
     - 446.15
   * - tt, sample 3
     - GAP (mV)
     - 180.76
     - 180.76
     - 180.76
     - 180.75
   * - tt, sample 3
     - GBN (mV)
     - 180.90
     - 180.87
     - 180.90
     - 180.85
   * - tt, sample 3
     - gate cells' replica margin (mV)
     - 230.46
     - 230.46
     - 230.46
     - 230.46
   * - fast, nominal
     - differential output (mV)
     - 0.87
     - 0.89
     - 0.87
     - 0.55
   * - fast, nominal
     - output common mode (mV)
     - 487.16
     - 487.16
     - 487.16
     - 487.16
   * - fast, nominal
     - AP (mV)
     - 446.67
     - 446.67
     - 446.67
     - 446.67
   * - fast, nominal
     - BP (mV)
     - 433.49
     - 433.55
     - 433.49
     - 433.55
   * - fast, nominal
     - GAP (mV)
     - 220.78
     - 220.77
     - 220.78
     - 220.78
   * - fast, nominal
     - GBN (mV)
     - 220.54
     - 220.53
     - 220.54
     - 220.54
   * - fast, nominal
     - gate cells' replica margin (mV)
     - 116.05
     - 116.05
     - 116.05
     - 116.05
   * - fast, sample 1
     - differential output (mV)
     - 245.87
     - 247.01
     - 245.87
     - 246.64
   * - fast, sample 1
     - output common mode (mV)
     - 504.13
     - 504.13
     - 504.13
     - 504.13
   * - fast, sample 1
     - AP (mV)
     - 449.80
     - 449.85
     - 449.80
     - 449.82
   * - fast, sample 1
     - BP (mV)
     - 444.90
     - 444.98
     - 444.90
     - 444.93
   * - fast, sample 1
     - GAP (mV)
     - 224.04
     - 224.03
     - 224.04
     - 224.03
   * - fast, sample 1
     - GBN (mV)
     - 223.87
     - 223.86
     - 223.87
     - 223.86
   * - fast, sample 1
     - gate cells' replica margin (mV)
     - 113.51
     - 113.51
     - 113.51
     - 113.51
   * - fast, sample 2
     - differential output (mV)
     - -58.81
     - -56.82
     - -58.81
     - -59.15
   * - fast, sample 2
     - output common mode (mV)
     - 497.12
     - 497.12
     - 497.12
     - 497.12
   * - fast, sample 2
     - AP (mV)
     - 443.64
     - 443.69
     - 443.64
     - 443.67
   * - fast, sample 2
     - BP (mV)
     - 428.44
     - 428.55
     - 428.44
     - 428.49
   * - fast, sample 2
     - GAP (mV)
     - 221.92
     - 221.94
     - 221.92
     - 221.91
   * - fast, sample 2
     - GBN (mV)
     - 221.60
     - 221.61
     - 221.60
     - 221.61
   * - fast, sample 2
     - gate cells' replica margin (mV)
     - 112.75
     - 112.76
     - 112.75
     - 112.75
   * - fast, sample 3
     - differential output (mV)
     - -15.07
     - -15.77
     - -14.87
     - -16.48
   * - fast, sample 3
     - output common mode (mV)
     - 471.89
     - 471.89
     - 471.89
     - 471.89
   * - fast, sample 3
     - AP (mV)
     - 448.30
     - 448.30
     - 448.29
     - 448.32
   * - fast, sample 3
     - BP (mV)
     - 433.84
     - 433.88
     - 433.84
     - 433.79
   * - fast, sample 3
     - GAP (mV)
     - 219.51
     - 219.50
     - 219.50
     - 219.49
   * - fast, sample 3
     - GBN (mV)
     - 219.44
     - 219.46
     - 219.46
     - 219.44
   * - fast, sample 3
     - gate cells' replica margin (mV)
     - 115.56
     - 115.56
     - 115.56
     - 115.56

The A, B and gate levels and the gate cells' margin stay within 1 mV in every case that converged, and a decade less abstol changes nothing. The differential output does not: it moves by up to 3.4 mV at tt (sample 3 with gmin 1e-16) and 2.0 mV at fast, and at reltol 1e-3 sample 2 at tt settles on a false point that the check refuses. The output offsets that the operating point gives (the cmrr bench's offset_mv and the wake_channel bench's settled reference) are therefore uncertain by about 3 mV, which the datasheet states with them, and the 10 mV differential test of the wake-up on samples carries that uncertainty.
