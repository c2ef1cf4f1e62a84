* wimqfg front end: analog channel, wake-up sequencer on two supplies, logic header and output clamps

.subckt afe VDD VSS INP INN IREF CLK MODE PD OUTP OUTN READY

* logic supply header, open in power-down; 4u brings VDDL back within about 10 ns in the sequencer's own transistor run
XHDR VDDL PD VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 as=0.68p ad=0.76p ps=4.68u pd=4.76u

* sequencer, always-on part on VDD and counting part on VDDL
XAON CLK PD FSGC FSC RDYC MBC CLKG RSTN BIAS_EN BIAS_ENB MODE_BIAS FS_GATE FS_GATEB FS FSB READY VDD VSS seq_aon
XCNT CLKG RSTN MODE FSGC FSC RDYC MBC VDDL VSS seq_count

XCH VDD VSS INP INN IREF MODE_BIAS BIAS_EN FS_GATE FS FSB OUTP OUTN OUTP OUTN chan

* output clamps to VSS in power-down, long so that their off current does not load the outputs
XCLP OUTP BIAS_ENB VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCLN OUTN BIAS_ENB VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* VDDL decoupling, 1 pF, so that the header does not have to follow every clock edge of the counting logic
XCDL VDDL VSS cap_cmim w=25.8u l=25.8u

* wire loads
XW1 VDDL VSS cparasitic c=50f
XW2 OUTP VSS cparasitic c=30f
XW3 OUTN VSS cparasitic c=30f
* sequencer nets between its two parts and to the channel
XW4 CLKG VSS cparasitic c=10f
XW5 RSTN VSS cparasitic c=10f
XW6 FSGC VSS cparasitic c=10f
XW7 FSC VSS cparasitic c=10f
XW8 RDYC VSS cparasitic c=10f
XW9 MBC VSS cparasitic c=10f
XW10 BIAS_EN VSS cparasitic c=20f
XW11 BIAS_ENB VSS cparasitic c=10f
XW12 MODE_BIAS VSS cparasitic c=20f
XW13 FS_GATE VSS cparasitic c=20f
XW14 FS_GATEB VSS cparasitic c=10f
XW15 FS VSS cparasitic c=20f
XW16 FSB VSS cparasitic c=20f
XW17 READY VSS cparasitic c=10f

.ends afe
