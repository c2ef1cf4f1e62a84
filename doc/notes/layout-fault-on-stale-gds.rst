Layout fault judged on the previous GDS
=======================================

The first sign-off run of the core with the new gate resets reported its layout fault as not caught, because LVS passed under it. VGR is only ever the last stripe of single-finger devices (the gate resets and RT2), so under the planted short stripe loop it had tracks but no strap, and the script stopped with an error while drawing its trunk. Magic exits 0 after such an error. The copy that the fault runs in still held the GDS of the correct script, so make found a GDS and LVS matched it.

The make rule now removes the GDS before Magic runs, so that a script that stops leaves no GDS and make fails. The script draws trunks only for the ports and the nets that have straps, so that the faulted script runs to its end, and LVS reports the open terminals (81 MOS devices in the layout against 57 with parallel ones counted as one, and 108 nets against 46).
