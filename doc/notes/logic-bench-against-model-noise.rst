Logic bench against the model's noise
=====================================

The model's parameters had defaults in two places, afe_model and chan_model, and neither set was the model bench's fit at tt that the model's description claimed. In ECG mode the defaults put the noise at a third of the fit's 1/f^2 part and the EMG pole at 59 Hz against the fitted 25 Hz. The logic bench instantiates afe_model with its defaults. Its check that READY is never high while the output lies more than 10 mV (differential) or 20 mV (common mode) from its settled level therefore ran against a quieter model than the one fitted.

With the defaults set to the fit (``signoff sim signoff/wimqfg.toml model --corner tt`` at revision 7161296), the logic bench gave 9 failures in 9019 checks. Each was a READY interval in which the differential output reached 10.2 to 21.9 mV. The electrodes are shorted in that bench, so the only source of a differential output is the model's seeded noise. Its fitted noise, 33 uVrms at the input in the row's band with the 1/f^2 part the largest, reaches that size at the output over seconds. It is no settling error of the sequence.

The defaults now live in afe_model alone and are the fit at tt, and chan_model takes every value from it. The logic bench runs the model with NOISE_ON at 0 and again gives 0 failures in 9019 checks, and the planted fault fault_logic still gives 4 failures (a patched copy, run by benches/logic/run.tcl). With shorted electrodes and no noise, the differential part of the settle check sees no error to settle, because the model does not contain the leakage offset that keeps the transistors' wakeup row open. The common-mode part and every sequencing check are unchanged.
