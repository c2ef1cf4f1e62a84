Wake-up test with no differential error to settle
=================================================

With both halves identical, the waking and the reference instance both held a differential output near zero, so the 10 mV test could not fail whatever the counts were. A first fix gave both instances the same 2.5 mV offset on one input device (3.5 sigma of the pair) and made the P-side gate reset and B-side fast-settle switch wider than the N-side ones. The two effects nearly cancelled in the settled output, which came to -2.6 mV at tt, so an output that never woke up still passed.

The offset is now a deliberate 10 mV on one input device, far beyond mismatch, added to whatever mismatch the device has, with the unequal resets kept. The reference's settled differential output is then 37.3 mV at tt and 35.6 mV at slow (wakeup bench at gmin 1e-14), and a dead output misses the 10 mV test by more than 25 mV. At tt the differential output comes within 10 mV of the reference 0.44 ms after PD falls and READY rises at 0.50 ms, but the output still drifts toward the reference by about 2 mV per millisecond after that.

Every such asymmetry has since been removed from the wakeup bench, which now judges the nominal product as it is. A dead output fails its common-mode test, and the differential test is made real by the wake_channel bench, which runs the channel on 10 fixed-seed mismatch samples at each corner against each sample's own settled operating point (the project row wakeup_mismatch).
