* wimqfg front end: analog channel, wake-up sequencer on two supplies, logic header and output clamps

.subckt afe VDD VSS INP INN IREF CLK MODE PD OUTP OUTN READY

* supply straps of the always-on synchroniser, the always-on gates and the channel, 1 ohm of metal each, whose
* currents the supply bench measures as paths of their own
XRS VDD VDD_SYNC Rparasitic r=1
XRK VDD VDD_CLAMP Rparasitic r=1
XRC VDD VDD_CHAN Rparasitic r=1

* logic supply header, open in power-down; 0.5u long for 0.6 nA off at 70 C, 4u wide to bring VDDL back within
* about 20 ns
XHDR VDDL PD VDD VDD sg13_lv_pmos w=4u l=0.5u ng=2 as=0.76p ad=0.76p ps=4.76u pd=4.76u

* sequencer: synchroniser on VDD, counting part on VDDL
XAON CLKG BIAS_EN RSTN VDD_SYNC VSS seq_aon
XCNT CLKG RSTN MODE FSGC FSC RDYC MBC VDDL VSS seq_count

* always-on gates, drawn by hand because standard cells leak about 2 nA each at 70 C
* PMOS 0.3u/1u, off at 42 pA, where a short one leaks ten times more
* NMOS 0.15u/0.13u, because this kit's long NMOS has the lower threshold and leaks more
* bias enable, inverted PD
XKENP BIAS_EN PD VDD_CLAMP VDD_CLAMP sg13_lv_pmos w=0.3u l=1u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XKENN BIAS_EN PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u

* clock gate, a nand with the clock device next to VSS so that the running clock moves no charge in power-down
XKCAP CLKN BIAS_EN VDD_CLAMP VDD_CLAMP sg13_lv_pmos w=0.3u l=1u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XKCBP CLKN CLK VDD_CLAMP VDD_CLAMP sg13_lv_pmos w=0.3u l=1u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XKCAN CLKN BIAS_EN KC VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
XKCBN KC CLK VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
* clock driver, 1u/0.5u for edges of about 10 ns into the twelve flip-flops at 0.8 V, 0.15 nA off
XKGP CLKG CLKN VDD_CLAMP VDD_CLAMP sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XKGN CLKG CLKN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u

* synchroniser output inverted
XKRP RSTB RSTN VDD_CLAMP VDD_CLAMP sg13_lv_pmos w=0.3u l=1u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XKRN RSTB RSTN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u

* gate resets: open in power-down, closed from PD release until the counting part releases them
XKG1AP KG1 RSTB VDD_CLAMP VDD_CLAMP sg13_lv_pmos w=0.3u l=1u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XKG1BP GR FSGC KG1 VDD_CLAMP sg13_lv_pmos w=0.3u l=1u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XKG1AN GR RSTB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
XKG1BN GR FSGC VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
* 0.6u pull-up pair for about 0.2 us into the four reset gates at 0.8 V
XKG2AP KG2 PD VDD_CLAMP VDD_CLAMP sg13_lv_pmos w=0.6u l=1u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u
XKG2BP FS_GATE GR KG2 VDD_CLAMP sg13_lv_pmos w=0.6u l=1u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u
XKG2AN FS_GATE PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
XKG2BN FS_GATE GR VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u

* fast-settle, held until the synchroniser releases the counting part
XKF1AP KF1 RSTB VDD_CLAMP VDD_CLAMP sg13_lv_pmos w=0.3u l=1u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XKF1BP FSB FSC KF1 VDD_CLAMP sg13_lv_pmos w=0.3u l=1u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XKF1AN FSB RSTB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
XKF1BN FSB FSC VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
XKF2P FS FSB VDD_CLAMP VDD_CLAMP sg13_lv_pmos w=0.3u l=1u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XKF2N FS FSB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u

* READY
XKR1AP RDYN RSTN VDD_CLAMP VDD_CLAMP sg13_lv_pmos w=0.3u l=1u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XKR1BP RDYN RDYC VDD_CLAMP VDD_CLAMP sg13_lv_pmos w=0.3u l=1u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XKR1AN RDYN RSTN KR VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
XKR1BN KR RDYC VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
XKR2P READY RDYN VDD_CLAMP VDD_CLAMP sg13_lv_pmos w=0.3u l=1u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XKR2N READY RDYN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u

* MODE_BIAS
XKM1AP MBN RSTN VDD_CLAMP VDD_CLAMP sg13_lv_pmos w=0.3u l=1u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XKM1BP MBN MBC VDD_CLAMP VDD_CLAMP sg13_lv_pmos w=0.3u l=1u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XKM1AN MBN RSTN KM VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
XKM1BN KM MBC VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
XKM2P MODE_BIAS MBN VDD_CLAMP VDD_CLAMP sg13_lv_pmos w=0.3u l=1u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XKM2N MODE_BIAS MBN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u

XCH VDD_CHAN VSS INP INN IREF MODE_BIAS BIAS_EN FS_GATE FS FSB OUTP OUTN OUTP OUTN chan

* output clamps to VSS in power-down, short and narrow for 0.25 nA off at 70 C while awake
XCLP OUTP PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XCLN OUTN PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u

* VDDL decoupling, 1 pF, so that the header does not have to follow every clock edge of the counting logic
XCDL VDDL VSS cap_cmim w=25.8u l=25.8u

* wire loads
XW1 VDDL VSS cparasitic c=50f
XW2 OUTP VSS cparasitic c=30f
XW3 OUTN VSS cparasitic c=30f
* sequencer nets between its parts and to the channel
XW4 CLKG VSS cparasitic c=10f
XW5 RSTN VSS cparasitic c=10f
XW6 FSGC VSS cparasitic c=10f
XW7 FSC VSS cparasitic c=10f
XW8 RDYC VSS cparasitic c=10f
XW9 MBC VSS cparasitic c=10f
XW10 BIAS_EN VSS cparasitic c=20f
XW11 RSTB VSS cparasitic c=5f
XW12 MODE_BIAS VSS cparasitic c=20f
XW13 FS_GATE VSS cparasitic c=20f
XW14 GR VSS cparasitic c=5f
XW15 FS VSS cparasitic c=20f
XW16 FSB VSS cparasitic c=20f
XW17 READY VSS cparasitic c=10f
XW18 CLKN VSS cparasitic c=5f
* clock pin wire; without it the clock edges into the clock gate stopped ngspice with a timestep too small
XW19 CLK VSS cparasitic c=10f

.ends afe
