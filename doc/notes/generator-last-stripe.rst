Last source-drain stripe of a multi-finger device left open
===========================================================

The first LVS run of the drawn core found 47 nets against 36 in the schematic. Every device with an even number of fingers (the tails, the second-stage sources and cascodes, M3P to M3CN, MCT) had its rightmost drain stripe on a net of its own. The kit's Magic MOS generator labels every stripe but the last one of a device with an even number of fingers, and the script strapped one stripe for each label, so it never reached that stripe.

The script now takes only the first two stripes from the labels and places all fingers + 1 of them at that pitch, drains on the even stripes and sources on the odd ones. The layout fault of the core's configuration plants the same slip (a loop that stops one stripe short), and LVS catches it.
