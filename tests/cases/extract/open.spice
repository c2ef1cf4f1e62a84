.subckt cell VSS A
Cw0 A VSS 1e-15
