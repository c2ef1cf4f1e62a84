Contacts of the narrow leakers and gate resets
==============================================

The first DRC run of the drawn core gave 24 Metal1 area errors (M1.d) and 16 Metal1 space errors (M1.b), all on the 0.3u leakers and the 0.15u gate resets. On a device narrower than its contact the generator draws the source and drain pads at 0.30 x 0.21 um (0.063 um², below 0.09 um²). With the gate contact along the whole 10 um length, its Metal1 ended 0.13 um to the side of and 0.095 um above the source pad.

For devices narrower than 0.35 um the script now asks for gate contact and gate via along half the length (`polycov 50 viagate 50`) and extends each source and drain pad 0.3 um downwards, away from the gate contact.
