READY taken before PD release
=============================

The ECG gain window started 2 ms after the first rise of READY through VDD/2 from the start of the record. A READY glitch while the supply ramps and PD still holds the channel down would have been taken as the wake-up, and the window would then have started with the output still at its rail. The ecg deck now writes PD beside READY, and the post script takes READY's first rise after PD has fallen through VDD/2 on a supply at 90 % of its highest value, as the wake-up measurement does. A case with a 0.1 ms READY glitch before PD release and READY proper 3 ms later gives the gain of the real window, and the same window started at the glitch misses it by more than 0.5 dB.

On the circuit the two agree. With v(pd) added to the deck's saved vectors, the ecg bench at tt gave gain_db = 39.944, phase_deg = 0.62 and fit_residual_mv = 0.052, PD falling at 61 us and READY rising at 0.557 ms (temporary copy of the deck, revision 92b620b).
