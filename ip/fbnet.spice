* capacitive gain network, sub-hertz pseudo-resistors and their fast-settle switches

.subckt fbnet VSS INP INN AP AN BP BN OUTP OUTN VCM VPR FS FSB VDD BIAS_EN

* input caps, 61.8 pF, 3 % above 100 cf to make up for the loop gain at 20 Hz, which is lowest at 70 C; bottom plate on the electrode side
XCINP AP INP cap_cmim w=202.94u l=202.94u
XCINN AN INN cap_cmim w=202.94u l=202.94u

* feedback divider, cf 0.6 pF and c2 = cin - cf so the well parasitics cancel
XCFP BP OUTP cap_cmim w=19.95u l=19.95u
XCFN BN OUTN cap_cmim w=19.95u l=19.95u
XC2P BP VSS cap_cmim w=201.96u l=201.96u
XC2N BN VSS cap_cmim w=201.96u l=201.96u

* A-side pseudo-resistors to VCM, about 50 Gohm each (0.5 pA forward), gates from the VCM-referenced bias cell and
* wells on VCM; 27u long, because their mismatch turns the 50 Hz common mode on Cin into a differential input
XPAP1 AP GRA VCM VCM sg13_lv_pmos w=0.15u l=27u ng=1
XPAN1 AN GRA VCM VCM sg13_lv_pmos w=0.15u l=27u ng=1

* B-side pseudo-resistors, two devices in series with their common node as source, gates from that node through
* a bias cell, so that the current saturates at about 0.1 pA in either direction and 1.8 pS is left at zero bias
* (27 C); their well is the cell's node about 0.1 V above the common node, because a well on the common node
* itself leaked several pA into the substrate at 70 C, fast
XPBP1 BP GRP MP WP sg13_lv_pmos w=0.15u l=78u ng=1
XPBP2 OUTP GRP MP WP sg13_lv_pmos w=0.15u l=78u ng=1
XPBN1 BN GRN MN WN sg13_lv_pmos w=0.15u l=78u ng=1
XPBN2 OUTN GRN MN WN sg13_lv_pmos w=0.15u l=78u ng=1

* gate bias cells, one on each common node and one on VCM
XGRP VDD VSS MP GRP WP VPB VPR VDDC prgate
XGRN VDD VSS MN GRN WN VPB VPR VDDC prgate
XGRA VDD VSS VCM GRA WA VPB VPR VDDC prgate

* source line of the cells, one 0.5 nA unit of VPR into a diode of the source unit
XPBD VPB VPB VDDC VDD sg13_lv_pmos w=1u l=16u ng=1
XPBM VPB VPR VSS VSS sg13_lv_nmos w=1u l=20u ng=1
* supply of the cells' source line and cascodes, open in power-down, where the sources leaked 2.7 nA and the cascodes
* 1.6 nA a cell at 70 C, fast; a pull-up on VPB instead moved the 0.5 nA line with its own off current; 1u/0.5u drops
* nothing at the cells' 9 nA awake
XOFP OFF BIAS_EN VDD VDD sg13_lv_pmos w=0.3u l=1u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XOFN OFF BIAS_EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
XHC VDDC OFF VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1

* fast-settle switches, PMOS in the low-impedance side's well so that no junction leaks into A or B
XSAP AP FSB VCM VCM sg13_lv_pmos w=0.3u l=0.13u ng=1
XSAN AN FSB VCM VCM sg13_lv_pmos w=0.3u l=0.13u ng=1
* B side in the output's well, the same size: the switch and c2 set a pole in the follower loop
XSBP BP FSB OUTP OUTP sg13_lv_pmos w=0.3u l=0.13u ng=1
XSBN BN FSB OUTN OUTN sg13_lv_pmos w=0.3u l=0.13u ng=1
* narrow NMOS halves, because at wake-up VCM and the outputs start near 0 V where the PMOS halves are off
XNAP AP FS VCM VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XNAN AN FS VCM VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XNBP BP FS OUTP VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XNBN BN FS OUTN VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u

* wire loads
XW1 AP VSS cparasitic c=50f
XW2 AN VSS cparasitic c=50f
XW3 BP VSS cparasitic c=50f
XW4 BN VSS cparasitic c=50f
* the core's four leaker wells on VCM, 8u x 48u each, here because the core's extraction gives no n-well junction
XDGL VCM VCM VSS isolbox w=8u l=48u mf=4
* wells of the B-side pseudo-resistors, 3u x 81u each
XDWP WP WP VSS isolbox w=3u l=81u
XDWN WN WN VSS isolbox w=3u l=81u
* cin bottom plates
XW5 INP VSS cparasitic c=240f
XW6 INN VSS cparasitic c=240f

* starting guesses for the common nodes, which sit on femtoampere currents like the B nodes
.nodeset v(mp)={vdd/2} v(mn)={vdd/2}

.ends fbnet

* gate bias of a pseudo-resistor whose source is REF: GATE = REF - Vsg of a replica carrying 0.5 nA
* H sits nUt ln 20 above REF (NMOS follower against a diode of ten such units in series at twice its current), so
* that the replica, twenty times denser than the pseudo-resistors, keeps 4 Ut across it at the fast corner, where
* they are biased near zero Vsg; the loop has two NMOS and two PMOS, so both thresholds cancel

.subckt prgate VDD VSS REF GATE H VPB VNB VDDC

* sources and sinks in 0.5 nA units of VPB and VNB
XSH H VPB VDDC VDD sg13_lv_pmos w=3u l=16u ng=3
XSY Y VNB VSS VSS sg13_lv_nmos w=3u l=20u ng=3
XSG GATE VNB VSS VSS sg13_lv_nmos w=1u l=20u ng=1

* follower, one unit; its drain held about 0.1 V above its gate by the cascode, because with the drain on VDD
* its gate-drain tunnelling into REF reached 0.35 pA per um at the fast corner
XNF D REF Y VSS sg13_lv_nmos w=2u l=2u ng=1
XNC VDDC H D VSS sg13_lv_nmos w=4u l=1u ng=4

* diode of ten follower units in series, 1 nA
XN1A H H Q1 VSS sg13_lv_nmos w=2u l=2u ng=1
XN1B Q1 H Q2 VSS sg13_lv_nmos w=2u l=2u ng=1
XN1C Q2 H Q3 VSS sg13_lv_nmos w=2u l=2u ng=1
XN1D Q3 H Q4 VSS sg13_lv_nmos w=2u l=2u ng=1
XN1E Q4 H Q5 VSS sg13_lv_nmos w=2u l=2u ng=1
XN1F Q5 H Q6 VSS sg13_lv_nmos w=2u l=2u ng=1
XN1G Q6 H Q7 VSS sg13_lv_nmos w=2u l=2u ng=1
XN1H Q7 H Q8 VSS sg13_lv_nmos w=2u l=2u ng=1
XN1I Q8 H Q9 VSS sg13_lv_nmos w=2u l=2u ng=1
XN1J Q9 H Y VSS sg13_lv_nmos w=2u l=2u ng=1

* replica, 0.15u fingers like the pseudo-resistors, W/L 0.16 against their 0.0019
XR2 GATE GATE H H sg13_lv_pmos w=1.2u l=7.3u ng=8

* starting guesses, the cell's levels at 27 C with REF at mid-supply
.nodeset v(h)={vdd/2+0.08} v(y)={vdd/2-0.1} v(d)={vdd/2+0.05} v(gate)={vdd/2-0.12}

.ends prgate
