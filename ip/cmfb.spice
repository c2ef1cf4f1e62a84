* continuous-time common-mode feedback, resistive sense divided to 0.385 of the common mode

.subckt cmfb VDD VSS OUTP OUTN VCM CMC IB3

* sense, 32 Mohm per output into 10 Mohm, in 0.5 Mohm units of rhigh 0.5u x 169u
* 32 Mohm keeps the load on the second stage below its own output conductance
XRSP OUTP CMS VSS rhigh w=0.5u l=10816u
XRSN OUTN CMS VSS rhigh w=0.5u l=10816u
XRSB CMS VSS VSS rhigh w=0.5u l=3380u

* sense caps, 0.4 pF per output over 1.27 pF, the same ratio as the resistors so that the divider is flat; twice
* the first size, because the drawn resistor units put their own substrate capacitance on the sense node
* without them the 6 Mohm sense node and the resistors' own capacitance put a pole near the loop's crossover
XCSP OUTP CMS cap_cmim w=16.3u l=16.3u
XCSN OUTN CMS cap_cmim w=16.3u l=16.3u
XCSB CMS VSS cap_cmim w=29.1u l=29.1u

* reference, same ratio from VCM
XRRT VCM REF VSS rhigh w=0.5u l=5408u
XRRB REF VSS VSS rhigh w=0.5u l=3380u

* tail, 0.2 uA from two fingers of the IB3 diode
XMCB IB3 IB3 VDD VDD sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMCT SC IB3 VDD VDD sg13_lv_pmos w=4u l=4u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* pair, gates near 0.17 V so the tail keeps 0.2 V at 0.8 V
XMC1 CMC CMS SC SC sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMC2 CMD REF SC SC sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* diode loads, CMC drives the trim share of the first-stage loads
XMCD1 CMC CMC VSS VSS sg13_lv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMCD2 CMD CMD VSS VSS sg13_lv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends cmfb
