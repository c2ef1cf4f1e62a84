Fast-settle switches off at power-up
====================================

The A and B fast-settle switches were PMOS only, in the well of their low-impedance side. At wake-up VCM and the outputs start near 0 V, where those PMOS devices have no gate drive, so the A and B nodes floated until VCM passed the PMOS threshold.

Each switch now has a narrow NMOS half (0.3u/0.13u) that conducts from 0 V. Its junction to the substrate adds a little leakage to the A and B nodes, which the noise bench lists.
