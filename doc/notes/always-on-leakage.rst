Power-down current in the always-on cells and the closed gate resets
====================================================================

The supply bench gave 78.8 nA in power-down at the fast corner against the 50 nA row. Split by supply, the always-on part took 56.9 nA, the channel 15.2 nA and the logic header 6.8 nA. Fifteen standard cells stood on VDD (two flip-flops at 9.8 nA each, twelve gates at 1.1 to 2.4 nA and a tie cell), and FS_GATE was held high in power-down, so the four closed gate resets passed about 2.5 nA each of tunnelling current from their gates.

The cause is the kit's lv devices at 70 C. A minimum PMOS leaks 0.31 nA at 0.15u wide, and the standard cells use 0.42u to 1.12u devices. The NMOS behaves the other way round: its threshold falls with length (0.34 V at 0.13u, 0.08 V at 2u, ff), so a 0.15u/1u NMOS leaks 3.5 nA where a 0.15u/0.13u one leaks 0.25 nA. The output clamps, drawn 1u/0.5u "so that their off current does not load the outputs", were therefore among the leakier devices.

The fix has four parts:

- FS_GATE is low in power-down and rises at PD release, so the gate resets are open and carry no tunnelling current while the channel sleeps.
- Only the PD-release synchroniser stays in standard cells (two flip-flops and a tie cell). The clock gate, the bias enable and the clamps of FS_GATE, FS, READY and MODE_BIAS are drawn by hand with 0.3u/1u PMOS and 0.15u/0.13u NMOS devices, and the clock enters a NAND next to VSS so that the running clock moves no charge.
- The logic header is 4u/0.5u instead of 4u/0.13u (0.6 nA off), and the output clamps are 0.3u/0.13u.
- In the bias bank the enable switches are 0.5u/0.13u, and the pull-ups, the enable inverter and the VGB switch use long PMOS devices.

The supply bench at fast then gives 30.8 nA: synchroniser 19.6 nA, always-on gates 1.6 nA, header 0.6 nA and channel 9.0 nA, of which the bias bank takes 3.4 nA and the core and gain network 5.6 nA. The synchroniser is now the largest share.
