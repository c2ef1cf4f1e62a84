Quasi-floating gates held by off devices
========================================

The first cut biased the quasi-floating gates with NMOS leakers. The kit's lv NMOS at Vgs = 0 passes tens of picoamps, far more than the 5 pA of gate tunnelling current, so each gate sat 1 mV from VGB through about 0.8 Gohm. The gate then followed its well only above about 20 Hz, which cut the effective transconductance in band.

The leakers are now long anti-parallel PMOS diodes (0.3u/10u) whose own off current stays below the gate current. The NMOS gate resets (0.15u/10u) still passed most of the gate current while VGB was VSS, because they sat at Vgs = 0, and their threshold mismatch then set the CMRR at 50 Hz (30 dB on the worst sample). VGB is now 0.11 VDD, so an open reset sits at Vgs = -VGB. At 27 C the reset then carries 0.5 pA of a gate's 4.0 pA and the worst CMRR sample rose to 52.7 dB, but at 70 C, fast, it still carries 9.3 pA of 13.9 pA. This remains open (design review, R3).
