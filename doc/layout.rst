Drawn core
==========

The core (the fdda with its cmfb) is drawn by layout/core.tcl, a Magic script that places the kit's own device generators (sg13_lv_pmos, sg13_lv_nmos, rhigh, cap_cmim) in rows and wires them with plain boxes. It writes build/layout/core.gds, which is never committed. The device table at the top of the script holds each device's finger width, length, finger count and terminals, and follows ip/fdda.spice and ip/cmfb.spice. Every position is taken from the generated cells, so a size changed in the table moves the rest of its row.

.. image:: plots/core_layout.png

The picture is drawn from the GDS by layout/plot.py (`make layout-plot`).

Floorplan
---------

The CMFB sense and reference resistors fill the lower part of the core. Each is a chain of 0.5u x 169u rhigh units joined in series on Metal2 at alternate ends, so that both ends of a chain are at its top. The three cap_cmim sense capacitors lie over the resistors on Metal5 and TopMetal1. The devices are placed in nine rows above them, from the bottom:

.. list-table::
   :header-rows: 1
   :widths: 8 40 30

   * - row
     - devices
     - well and tie
   * - 1
     - first-stage loads MLFP MLTP MLTN MLFN, load and cascode bias MBN2 MPC2, reset buffer mirror RB3 RB4 and inverter RBIN
     - substrate tie under the row
   * - 2
     - CMFB diodes MCD1 MCD2, MBC2, second stage M3P M3CP M3CN M3N, reset switches RT1 RT2, gate resets RAP to RBN
     - substrate tie under the row
   * - 3
     - drain cascode MCP, input pairs M1PA M1NA M1NB M1PB and M2PA M2NA M2NB M2PB between the dummies DUMA and DUMB, drain cascode MCN
     - one well for each device, in a substrate guard ring
   * - 4 to 7
     - leakers LAP1 LAP2, LAN1 LAN2, LBP1 LBP2, LBN1 LBN2
     - well on VCM in each row
   * - 8
     - MB1 MBN1 MT1 MT2, reset buffer tail RBT, MCB MCT, CMFB pair MC1 MC2
     - well on VDD, well on SC
   * - 9
     - MB2 MBC1 M4P M4N M4CP M4CN MPC1, reset buffer RBE RB1 RB2 RBU RBIP
     - well on VDD

Each input device is split into two halves, and each half has a well of its own that is its input node (AP, AN, BP or BN), with its tap under the device. Each pair is placed on a common centroid (AP AN AN AP, BP BN BN BP). The dummies at both ends of the row are in wells on VDD with every terminal on VDD, so that LVS drops them. The drawn input wells are 3.9 um x 6.78 um each (26.4 um², perimeter 21.4 um), two on each input node. The drain cascodes MCP and MCN stand outside the dummies at the two ends of the row, symmetric about its middle, each in a well on its own source (DP or DN), so that every input device has an input device or a dummy on both sides.

The leakers are 57 um long, placed two to a row, and each gate has a row of its own above the input row, with its well on VCM.

Every source, drain and gate is taken on a Metal2 strap to its net's Metal3 track, drains and sources in a channel under the row and gates in a channel above it. The rows end at the right edge of the resistors, where the tracks meet Metal4 trunks, one for each net, and every port of the core is labelled on its trunk. The high-impedance nets (AP, AN, BP, BN, the four gates, VGB, the gate-reset level VGR and the CMFB reference) run between VSS shields, both as tracks and as trunks, so that they couple to ground and not to each other or to the outputs. The gate resets and RT2 sit at the right end of row 2, so that VGR is one shielded track of 53 um, most of it among the trunks, and a trunk of 0.8 um.

Results
-------

From `signoff run signoff/core.toml` in the clean-clone CI run, after the reset buffer's output device was switched off with the buffer:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - item
     - tt
     - slow
     - fast
   * - size
     - 246.0 um x 299.2 um (73,610 um²)
     -
     -
   * - DRC (kit's KLayout deck)
     - no errors
     -
     -
   * - LVS
     - match
     -
     -
   * - open-loop DC gain (dB, row core_gain, at least 45)
     - 59.80
     - 60.66
     - 50.01
   * - the same with the core's schematic (dB)
     - 61.79
     - 63.47
     - 47.32

The schematic figures are from `signoff sim signoff/core.toml core_gain --schematic` at each corner, before the reset buffer change. The whole configuration runs in 20 s to 35 s, and its layout fault is caught by LVS. The gain bench (benches/core_gain.sp) feeds the core alone from 0.1 uA sinks and resistive dividers for VCM, VGB and VGR0, closes its common-mode loop through the sense inputs and holds the gate resets closed, so that the reset buffer holds the gates at VGR0 and the figure is the bulk-driven DC gain.

The coupling capacitances below are summed from the extracted netlist of the run before the reset buffer change (build/signoff/core/netlists/core.spice); the change added one device away from these nets. No other net couples more than 0.45 fF to a gate, to VGR or to an input well.

.. list-table::
   :header-rows: 1
   :widths: 25 20 55

   * - net
     - to VSS (fF)
     - largest other couplings (fF)
   * - GAP GAN GBP GBN
     - 138.7 to 141.3
     - VGB 23.3 to 24.0 (in the leakers), own input well 2.34, S1 or S2 up to 0.64, DP or DN 0.56
   * - VGR
     - 17.2
     - each gate 0.22
   * - AP AN BP BN
     - 23.5 to 31.2
     - own gate 2.34, S1 or S2 and DP or DN up to 1.05

The coupling to VGB is drawn in the leakers (100 um long when it was measured, in wells on VGB), and it was the same on all four gates within 0.7 fF. DP and DN reach the gates only inside the input devices, 0.56 fF on each gate.

Rule script
-----------

layout/rules.tcl measures two of the kit's rules on a GDS file and exits non-zero on any violation, or on a file that it cannot read:

- LU.b: every part of N+ Activ (Activ not under pSD) outside NWell lies within 20 um of a substrate tie, taken as P+ Activ outside NWell and off the gate poly that holds a contact. The distance is Euclidean.
- wide-metal spacing: the space beside a line wider than a given width, over a parallel run above a given length, as in the table below. A line's wide part is the metal opened by a square of that width, and the space is measured between facing edges where no other metal of the layer lies between them.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - layer
     - width above (um)
     - run above (um)
     - space (um)
   * - Metal1
     - 0.3
     - 1
     - 0.22
   * - Metal2 to Metal5
     - 0.39
     - 1
     - 0.24
   * - Metal1 to Metal5
     - 10
     - 10
     - 0.6
   * - TopMetal2
     - 5
     - 50
     - 5

The kit deck's formulas for the wide-metal rules (the metal separated from its own wide part, with KLayout's default shielding) give the same counts on every wide-metal test layout but one. Where two wide lines face each other (test wide-1.6), it reports nothing, and the script counts one violation, as the rule's text asks.

It reads layers 1/0, 5/0, 6/0, 14/0, 31/0, 8/0, 10/0, 30/0, 50/0, 67/0 and 134/0, flattens placed cells turned by multiples of 90 degrees, and refuses slanted edges. Its tests (`make test-layout`) write small layouts from tests/cases/layout/cases.tcl into build/tests/layout and check the count of every rule. `make rules-layout` runs it on the core.

Commands
--------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - command
     - result
   * - make layout
     - build/layout/core.gds
   * - make rules-layout
     - LU.b and wide-metal spacing on the core
   * - make test-layout
     - tests of the rule script
   * - make layout-plot
     - doc/plots/core_layout.png
