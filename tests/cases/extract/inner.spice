* a device and a capacitor on an inner net of an instance, as Magic names it
.subckt cell VSS A
X0 A xfdda_s1 VSS VSS sg13_lv_nmos w=1u l=1u
Cw0 xfdda_s1 A 2e-15
Rfloat0 xfdda_s1 0 1e15
.ends
