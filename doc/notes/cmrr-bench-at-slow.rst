CMRR bench operating point at the slow corner
=============================================

The cmrr bench runs its operating point at reltol 1e-3, because a looser tolerance leaves the two halves a few millivolts apart. At the slow corner that operating point does not converge. The nominal run fell back to the pseudo-transient, landed on an implausible point and printed no figure, and 4 of the 20 mismatch samples stopped with "timestep too small" on the well diodes of the capacitor block (`signoff sim signoff/wimqfg.toml cmrr --corner slow`, with and without `--samples 0`, revision 4c9fd84). The cmrr row and the output common-mode row are judged at tt only, where every sample converges. The project row cmrr_corners, added since, takes the same 20 samples at slow, and in the CI run named in the datasheet 14 of them did not converge, so that row stays in signoff/pending. The bench would need the ac bench's reltol of 1e-2 and a tighter second pass before it can run at 0 C.
