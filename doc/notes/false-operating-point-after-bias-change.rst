False operating points after a change of switch size
====================================================

With the VCM divider switch drawn 4u/1u, the ac bench's EMG operating point at tt came out with VCM at 13.4 V, and with 4u/0.5u the stability bench's fast-settle EMG points at slow put the outputs at -0.92 V. A 2u/0.5u switch failed four points. Each time the bench's plausibility check caught the point and wrote no data, so the rows reported no figure instead of a wrong one.

The cause is the operating-point tolerance that the channel needs (reltol 1e-2, see the note on simulator settings). At that tolerance the solution found depends on the iteration path, and a device that carries no signal can change the path. The same point converged in a deck of its own and failed in the bench's sequence of points.

The switch is now 3u/0.5u, with which every operating point of the ac and stability benches is plausible at the three corners and VCM stays within 1 mV of its former level. Any change to the channel must be followed by the ac and stability benches at every corner, looking for the message that an operating point is not plausible.
