* a chain of three resistor units and two small couplings, as Magic writes them
.subckt cell VSS A B G
X0 A net_1 VSS rhigh l=0.1m w=0.5u
X1 net_1 net_2 VSS rhigh l=0.169m w=0.5u
X2 net_2 B VSS rhigh l=10u w=0.5u
X3 B G A VSS sg13_lv_nmos w=1u l=1u
Cw0 net_1 VSS 4e-15
Cw1 net_2 G 2e-16
Cw2 A B 3e-16
Cw3 G A 5e-16
Cw4 A VSS 1e-15
Cw5 VSS A 2e-15
Rfloat0 net_1 0 1e15
Rfloat1 net_9 0 1e15
Cw6 net_9 VSS 1e-15
.ends
