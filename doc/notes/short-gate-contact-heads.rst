Gate contacts of the short reset-buffer devices
===============================================

The first DRC run of the core with the reset buffer gave 2 Metal1 space errors (M1.b), 12 Metal2 space errors (M2.b) and 4 Via1 space errors (V1.b), all on the 0.13 um devices narrower than 0.6 um. On a gate shorter than its poly contact head (0.3 um), the generator puts the head 0.22 um beyond the channel, and on a narrow channel that brings the head close to the source and drain contacts. On RBIN (0.3 um wide) its Metal2 came within 0.08 um of the Metal2 pads of the source and drain vias, its Via1 within 0.18 um of theirs and its Metal1 within 0.16 um of theirs. On RBU and RBIP (0.5 um wide) the Metal2 alone was 0.105 um apart.

For gates shorter than 0.3 um the script now asks for `gate_to_polycont 0.4`, which moves the head 0.18 um further out. Moving it on devices narrower than 0.35 um alone cleared RBIN but left the 8 Metal2 errors on RBU and RBIP, so the rule follows the length.
