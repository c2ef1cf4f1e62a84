Via endcaps and short trunks in the core's wiring
=================================================

The first DRC run of the drawn core gave 17 Metal2 endcap errors at Via1 (M2.c1) and 10 Metal4 area errors (M4.d). The straps from the tap bars and the guard ring started exactly at the edge of their Via1, where the rule asks for 0.05 um of Metal2 beyond the cut. The Metal4 trunk of a net that has one track only was the via landing alone, 0.2 x 0.29 um.

Every strap now starts 0.145 um beyond the centre of its via, as the tracks and trunks already did, and every trunk is at least 0.8 um long.
