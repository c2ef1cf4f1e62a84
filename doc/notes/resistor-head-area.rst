Metal2 on the heads of the rhigh units
======================================

The first DRC run of the drawn core gave 390 Metal2 area errors (M2.d), one on each unconnected head of the 200 rhigh units. The generator puts a via and a 0.36 x 0.37 um Metal2 pad on every head (0.133 um², below 0.144 um²), and the script had joined the units in series on Metal1, which left those pads as they were.

The units are now joined on Metal2 across the pads, so that every joined pair of heads is one larger shape, and each end of a chain carries its strap to the channel.
