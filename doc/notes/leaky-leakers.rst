Quasi-floating gates held by off devices
========================================

The first cut biased the quasi-floating gates with NMOS leakers. The kit's lv NMOS at Vgs = 0 passes tens of picoamps, far more than the 5 pA of gate tunnelling current, so each gate sat 1 mV from VGB through about 0.8 Gohm. The gate then followed its well only above about 20 Hz, which cut the effective transconductance in band.

The leakers are now long anti-parallel PMOS diodes (0.3u/10u) whose own off current stays below the gate current. The reset switches are still NMOS at Vgs = 0 (0.15u/10u); at 27 C one still carries most of the gate current of its gate, about 1.3 Gohm, which dominates the gate's noise and makes the gate's coupling depend on the switch's threshold. This remains open: see the design review, R3.
