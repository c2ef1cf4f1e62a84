* fully differential difference amplifier with bulk-driven quasi-floating-gate input pairs

.subckt fdda VDD VSS AP AN BP BN GAP GAN GBP GBN O1P O1N OUTP OUTN VGB VGR0 VCM IB1 IB2 CMC FSG

* tail and load bias from IB1
XMB1 IB1 IB1 VDD VDD sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 0.1 uA copy of the tail bias into the NMOS load diode, same unit as the tails
XMBN1 VBN IB1 VDD VDD sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMBN2 VBN VBN VSS VSS sg13_lv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* tails, 1.0 uA each as ten 2u fingers of the bias unit, long for output resistance and pair-to-pair matching
XMT1 S1 IB1 VDD VDD sg13_lv_pmos w=20u l=4u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u
XMT2 S2 IB1 VDD VDD sg13_lv_pmos w=20u l=4u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u

* pair 1, wells AP and AN; each device is two 5u halves in wells of their own
XM1PA DP GAP S1 AP sg13_lv_pmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XM1PB DP GAP S1 AP sg13_lv_pmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XM1NA DN GAN S1 AN sg13_lv_pmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XM1NB DN GAN S1 AN sg13_lv_pmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* pair 2, wells BP and BN, cross-coupled drains
XM2PA DN GBP S2 BP sg13_lv_pmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XM2PB DN GBP S2 BP sg13_lv_pmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XM2NA DP GBN S2 BN sg13_lv_pmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XM2NB DP GBN S2 BN sg13_lv_pmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* drain cascodes on VGB at a third of the input devices' current density, so that the input drains sit about
* 40 mV plus the leaker drop below the sources, near the wells, and their gate-edge junctions carry almost nothing
XMCP O1P VGB DP DP sg13_lv_pmos w=60u l=2u ng=12
XMCN O1N VGB DN DN sg13_lv_pmos w=60u l=2u ng=12

* split loads in 2u fingers like their diodes, 0.5 uA fixed and 0.5 uA trimmed by the cmfb, so that the trim covers the mirror errors at every corner
* L = 8u because the NMOS output conductance in weak inversion sets the first-stage gain
XMLFP O1P VBN VSS VSS sg13_lv_nmos w=10u l=8u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u
XMLFN O1N VBN VSS VSS sg13_lv_nmos w=10u l=8u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u
XMLTP O1P CMC VSS VSS sg13_lv_nmos w=10u l=8u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u
XMLTN O1N CMC VSS VSS sg13_lv_nmos w=10u l=8u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u

* second stage, 0.8 uA from eight fingers of the bias unit, sink sized for about 0.2 V at O1
XMB2 IB2 IB2 VDD VDD sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM4P D4P IB2 VDD VDD sg13_lv_pmos w=16u l=4u ng=8 as=3.64p ad=3.04p ps=23.6u pd=19u
XM4N D4N IB2 VDD VDD sg13_lv_pmos w=16u l=4u ng=8 as=3.64p ad=3.04p ps=23.6u pd=19u
* PMOS cascodes, so that the cmfb sense resistors are the main load on the second stage
XM4CP OUTP VPC D4P VDD sg13_lv_pmos w=16u l=1u ng=8 as=3.64p ad=3.04p ps=23.6u pd=19u
XM4CN OUTN VPC D4N VDD sg13_lv_pmos w=16u l=1u ng=8 as=3.64p ad=3.04p ps=23.6u pd=19u
* cascode bias, 0.13 uA from the load bias through a long diode
XMPC1 VPC VPC VDD VDD sg13_lv_pmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPC2 VPC VBN VSS VSS sg13_lv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM3P D3P O1P VSS VSS sg13_lv_nmos w=10u l=2u ng=2
XM3N D3N O1N VSS VSS sg13_lv_nmos w=10u l=2u ng=2
* cascodes, since the sink alone gives the stage less than 30 dB
XM3CP OUTP VNC D3P VSS sg13_lv_nmos w=10u l=1u ng=2
XM3CN OUTN VNC D3N VSS sg13_lv_nmos w=10u l=1u ng=2
* cascode bias, 0.1 uA into a long diode about 0.12 V above the cascode gate-source voltage
XMBC1 VNC IB2 VDD VDD sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMBC2 VNC VNC VSS VSS sg13_lv_nmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* qfg leakers, anti-parallel PMOS diodes in wells on VCM, above both the gate and VGB, so that no junction on a gate
* is forward biased awake; a well on the gate itself went 0.2 V below the substrate when the output clamps pulled B
* and, through cq, the gate below VSS at power-down
* W/L 0.03 keeps the gate about 0.13 V above VGB at the gate current, and 100 um2 because below the gate corner
* their own flicker lands on the gate
XLAP1 VGB VGB GAP VCM sg13_lv_pmos w=1.7u l=57u ng=1
XLAP2 GAP GAP VGB VCM sg13_lv_pmos w=1.7u l=57u ng=1
XLAN1 VGB VGB GAN VCM sg13_lv_pmos w=1.7u l=57u ng=1
XLAN2 GAN GAN VGB VCM sg13_lv_pmos w=1.7u l=57u ng=1
XLBP1 VGB VGB GBP VCM sg13_lv_pmos w=1.7u l=57u ng=1
XLBP2 GBP GBP VGB VCM sg13_lv_pmos w=1.7u l=57u ng=1
XLBN1 VGB VGB GBN VCM sg13_lv_pmos w=1.7u l=57u ng=1
XLBN2 GBN GBN VGB VCM sg13_lv_pmos w=1.7u l=57u ng=1

* gate resets to VGR, a node that floats once they open, so that an open reset has no voltage across it; L = 4u
* keeps their off conductance, whose noise lands on the gates, small at 70 C and still resets 80 pF in 0.1 ms
XRAP GAP FSG VGR VSS sg13_lv_nmos w=0.15u l=4u ng=1
XRAN GAN FSG VGR VSS sg13_lv_nmos w=0.15u l=4u ng=1
XRBP GBP FSG VGR VSS sg13_lv_nmos w=0.15u l=4u ng=1
XRBN GBN FSG VGR VSS sg13_lv_nmos w=0.15u l=4u ng=1
* VGR is driven from the reset buffer only while FSG is high; the buffer output then goes to VDD, so the switch is
* a stack of two long devices at Vgs = -VGR, which keeps its leakage into VGR far below the gate current at 70 C
XRT1 VGRB FSG VGRM VSS sg13_lv_nmos w=0.15u l=4u ng=1
XRT2 VGRM FSG VGR VSS sg13_lv_nmos w=0.15u l=4u ng=1

* reset buffer, VGR0 to VGRB, on only while FSG is high; 0.5 uA from five units of the tail bias charges the
* four 80 pF gates in about 50 us, and the pull-up takes its output to VDD when it is off
XRBT TR IB1 VDD VDD sg13_lv_pmos w=10u l=4u ng=5
XRBE TB FSGB TR VDD sg13_lv_pmos w=1u l=0.13u ng=1
XRB1 XR VGR0 TB VDD sg13_lv_pmos w=4u l=1u ng=1
XRB2 VGRB VGRB TB VDD sg13_lv_pmos w=4u l=1u ng=1
XRB3 XR XR VSS VSS sg13_lv_nmos w=1u l=8u ng=1
XRB4 VGRB XR XS VSS sg13_lv_nmos w=1u l=8u ng=1
XRBU VGRB FSG VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XRBIP FSGB FSG VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XRBIN FSGB FSG VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* the output device is switched off with the buffer, because alone it passed 10 nA from the pull-up at 70 C, fast,
* in power-down
XRBS XS FSG VSS VSS sg13_lv_nmos w=2u l=2u ng=1

.ends fdda
