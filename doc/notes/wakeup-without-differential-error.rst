Wake-up test with no differential error to settle
=================================================

With both halves identical, the waking and the reference instance both held a differential output near zero, so the 10 mV test could not fail whatever the counts were. The wakeup bench now gives both instances the same 2.5 mV offset on one input device (3.5 sigma of the pair) and makes the P-side gate reset and B-side fast-settle switch wider than the N-side ones. At the typical corner the differential output then settles last, 1.09 ms after PD falls, while READY rises at 0.50 ms.
