Ratioed NMOS loads with unequal finger widths
=============================================

The first operating point of the channel put both first-stage outputs at 18 mV and the outputs at the supply. The fixed loads (15u/2u) were ratioed against a 2u/2u diode by width alone, and the kit's lv NMOS has a strong narrow-width effect: at the same gate voltage a 10u/2u device carries 10.7 times the current of a 2u/2u one, not 5. The loads sank more than the tails delivered and the common-mode loop ran out of range.

Every ratioed device is now drawn as fingers of its reference's width (`ng` with equal `w/ng`), and the load is split 0.5 uA fixed and 0.5 uA trimmed, so that the CMFB covers the remaining mirror error at every corner.
