Drawn core
==========

The core (the fdda with its cmfb) is drawn by layout/core.tcl, a Magic script that places the kit's own device generators (sg13_lv_pmos, sg13_lv_nmos, rhigh, cap_cmim) in rows and wires them with plain boxes. It writes build/layout/core.gds, which is never committed. The device table at the top of the script holds each device's finger width, length, finger count and terminals, and follows ip/fdda.spice and ip/cmfb.spice. Every position is taken from the generated cells, so a size changed in the table moves the rest of its row.

.. image:: plots/core_layout.png

The picture is drawn from the GDS by layout/plot.py (`make layout-plot`).

Floorplan
---------

The CMFB sense and reference resistors fill the lower part of the core. Each is a chain of 0.5u x 169u rhigh units joined in series on Metal2 at alternate ends, so that both ends of a chain are at its top. The three cap_cmim sense capacitors lie over the resistors on Metal5 and TopMetal1. The devices are placed in six rows above them, from the bottom:

.. list-table::
   :header-rows: 1
   :widths: 8 40 30

   * - row
     - devices
     - well and tie
   * - 1
     - first-stage loads MLFP MLTP MLTN MLFN, load and cascode bias MBN2 MPC2
     - substrate tie under the row
   * - 2
     - CMFB diodes MCD1 MCD2, MBC2, second stage M3P M3CP M3CN M3N, gate resets RAP to RBN
     - substrate tie under the row
   * - 3
     - input pairs M1PA M1NA M1NB M1PB and M2PA M2NA M2NB M2PB between the dummies DUMA and DUMB
     - one well for each device, in a substrate guard ring
   * - 4
     - leakers LAP1 to LBN2, CMFB pair MC1 MC2
     - well on VGB, well on SC
   * - 5
     - MB1 MBN1 MT1 MT2 MCB MCT
     - well on VDD
   * - 6
     - MB2 MBC1 M4P M4N M4CP M4CN MPC1
     - well on VDD

Each input device is split into two halves, and each half has a well of its own that is its input node (AP, AN, BP or BN), with its tap under the device. Each pair is placed on a common centroid (AP AN AN AP, BP BN BN BP). The dummies at both ends of the row are in wells on VDD with every terminal on VDD, so that LVS drops them. The drawn input wells are 3.9 um x 6.78 um each (26.4 um², perimeter 21.4 um), two on each input node.

Every source, drain and gate is taken on a Metal2 strap to its net's Metal3 track, drains and sources in a channel under the row and gates in a channel above it. The rows end at the right edge of the resistors, where the tracks meet Metal4 trunks, one for each net, and every port of the core is labelled on its trunk. The high-impedance nets (AP, AN, BP, BN, the four gates, VGB and the CMFB reference) run between VSS shields, both as tracks and as trunks, so that they couple to ground and not to each other or to the outputs.

Results
-------

From `signoff run signoff/core.toml` on this machine (not in CI):

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - item
     - tt
     - slow
     - fast
   * - size
     - 229.3 um x 266.3 um (61,076 um²)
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
     - 58.27
     - 59.06
     - 49.22

The whole configuration runs in about 35 s. The gain bench (benches/core_gain.sp) feeds the core alone from 0.1 uA sinks and resistive dividers for VCM and VGB, closes its common-mode loop through the sense inputs and holds the gate resets closed, so that the figure is the bulk-driven DC gain.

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
