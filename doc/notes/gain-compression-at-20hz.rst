Gain compression at 20 Hz
=========================

At 0.8 V the NMOS sink of each output keeps only about 0.1 V, so the outputs cannot swing far below mid-supply before the gain compresses. The swing bench holds the channel awake in ECG mode and searches for the largest 20 Hz differential input whose gain is less than 1 dB below the small-signal gain. At the slow corner it finds 3.43 mV peak, below the 4 mV that the project row asks for (`signoff sim` of the swing bench at slow, revision 98c7466, 41 s). On the way it measured 1.79 dB of compression at 4.16 mV and 3.12 dB at 5.38 mV.

The transients run at reltol 1e-2, which the operating point needs. A run at 4.16 mV with the transient at reltol 1e-3 gave 1.73 dB instead of 1.79 dB, which moves the figure by about 0.05 mV.

The typical and fast corners compress sooner, at 2.67 mV and 2.48 mV (the same bench at tt and fast, revision 752f77b), although they have more headroom. With the input at 100 Hz instead of 20 Hz the 1 dB point rises to 4.46 mV at tt and 5.22 mV at slow (temporary copy of the deck, revision 752f77b). The compression at 20 Hz therefore does not come from the output stage alone. It points at the feedback path's low corner, whose pseudo-resistors conduct far more with a large signal across them, so that the corner moves up toward 20 Hz. Re-biasing the output stage for swing at 0.8 V (design review, F9) will not be enough by itself, and the row stays open.

With the B-side pseudo-resistors held off from VPR, which holds their resistance near 0.5 Tohm and removes most of their dependence on the signal across them, the same bench gives 4.08 mV at slow and 4.58 mV at tt (revision of the input stage with cascoded drains, 50 s each), and the row is met there.
