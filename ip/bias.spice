* bias bank: mode-scaled mirrors from IREF, mid-supply VCM and the gate-reset level VGB

.subckt bias VDD VSS IREF MODE_BIAS BIAS_EN IB1 IB2 IB3 VGB VGR0 VCM VPR

* reference, stays on in power-down so that the driven pin neither floats nor loads VDD
XMREF IREF IREF VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* IB1, one 0.1 uA unit in ECG mode and two more in EMG mode
XM1E N1E IREF VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM1M1 N1M IREF VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM1M2 N1M IREF VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XS1E IB1 BIAS_EN N1E VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS1M IB1 MODE_BIAS N1M VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* IB2
XM2E N2E IREF VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM2M1 N2M IREF VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM2M2 N2M IREF VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XS2E IB2 BIAS_EN N2E VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS2M IB2 MODE_BIAS N2M VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* IB3, scaled with the others so that the cmfb trim share keeps up with the tails in EMG mode
XM3E N3E IREF VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM3M1 N3M IREF VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM3M2 N3M IREF VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XS3E IB3 BIAS_EN N3E VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS3M IB3 MODE_BIAS N3M VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* power-down pull-ups, so that the core's PMOS bias diodes and every PMOS mirrored from them sit at Vsg = 0
* (left floating, the diodes settled a little below VDD and the mirrored devices leaked about 65 nA at 70 C, fast)
XPU1 IB1 BIAS_EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPU2 IB2 BIAS_EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPU3 IB3 BIAS_EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* enable inverter
XIP ENB BIAS_EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIN ENB BIAS_EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u

* VCM divider, 1 Mohm over 1.04 Mohm, with the cmfb reference divider (26 Mohm) in parallel with the lower leg
* 0.5 Mohm at VCM charges both A nodes through fast-settle in 60 us, well inside the bias-settle count
XSV VT ENB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRVT VT VCM VSS rhigh w=0.5u l=338u
XRVB VCM VSS VSS rhigh w=0.5u l=351.5u

* VGB at 0.11 VDD from a 15.75 Mohm divider, so that an open gate reset sits at Vgs = -VGB and carries less than
* the leakers at 27 C (at 70 C, fast, it still carries two thirds of the gate current), while the gates stay low
* enough for the tails at 0.8 V
XSG VTG ENB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRGT VTG VGR0 VSS rhigh w=0.5u l=4152.3u
* VGR0, the gate reset level, 0.22 VDD: near the level the gates hold with their leakers at 27 C
XRGR VGR0 VGB VSS rhigh w=0.5u l=638.8u
XRGB VGB VSS VSS rhigh w=0.5u l=532.4u

* VPR, the gate level of the B-side pseudo-resistors: a device of their kind (0.15u fingers, W/L 45) carries 0.5 nA
* from VCM, so that the pseudo-resistors (W/L 1/5300) at the output common mode are held off by the same margin
* below their threshold at every corner and pass a few femtoamperes at zero bias
XPRD VPR VPR VCM VCM sg13_lv_pmos w=360u l=8u ng=2400
XPRS VPR BIAS_EN NPR VSS sg13_lv_nmos w=1u l=0.13u ng=1
* about 0.5 nA from IREF's 2u/2u diode, a narrow long device
XPRM NPR IREF VSS VSS sg13_lv_nmos w=0.15u l=300u ng=1

* wire loads
XW1 IREF VSS cparasitic c=20f
XW2 VCM VSS cparasitic c=50f

.ends bias
