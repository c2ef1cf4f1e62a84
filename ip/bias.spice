* bias bank: mode-scaled cascoded mirrors from IREF, mid-supply VCM and the gate-reset level VGB

.subckt bias VDD VSS IREF MODE_BIAS BIAS_EN IB1 IB2 IB3 VGB VGR0 VCM VPR

* reference, two stacked diodes that stay on in power-down, so that the driven pin neither floats nor loads VDD
* every output copies the stack, so each mirror drain sits at the level of the VREF diode whatever its output level
XMA IREF IREF VREF VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMR VREF VREF VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* mirror units: 0.1 uA, 2u/2u like the VREF diode, cascode 2u/4u like the IREF diode
* one unit for each output in ECG mode and two more in EMG mode
* enable switches short and narrow, 0.41 nA off at 70 C, 0.5u so that they drop only 45 mV at 0.2 uA, ss, 0.8 V
XM1E D1E VREF VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XC1E C1E IREF D1E VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XS1E IB1 BIAS_EN C1E VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM1M1 D1M VREF VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM1M2 D1M VREF VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XC1M1 C1M IREF D1M VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XC1M2 C1M IREF D1M VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XS1M IB1 MODE_BIAS C1M VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

XM2E D2E VREF VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XC2E C2E IREF D2E VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XS2E IB2 BIAS_EN C2E VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM2M1 D2M VREF VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM2M2 D2M VREF VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XC2M1 C2M IREF D2M VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XC2M2 C2M IREF D2M VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XS2M IB2 MODE_BIAS C2M VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* IB3 scales with the others so that the cmfb trim share keeps up with the tails in EMG mode
XM3E D3E VREF VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XC3E C3E IREF D3E VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XS3E IB3 BIAS_EN C3E VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM3M1 D3M VREF VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM3M2 D3M VREF VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XC3M1 C3M IREF D3M VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XC3M2 C3M IREF D3M VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XS3M IB3 MODE_BIAS C3M VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* power-down pull-ups, so that the core's PMOS bias diodes and every PMOS mirrored from them sit at Vsg = 0
* (left floating, the diodes settled a little below VDD and the mirrored devices leaked about 65 nA at 70 C, fast)
* 0.3u/1u, because awake their off current adds to the bias and must stay below 0.1 nA
XPU1 IB1 BIAS_EN VDD VDD sg13_lv_pmos w=0.3u l=1u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XPU2 IB2 BIAS_EN VDD VDD sg13_lv_pmos w=0.3u l=1u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XPU3 IB3 BIAS_EN VDD VDD sg13_lv_pmos w=0.3u l=1u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u

* enable inverter, long PMOS and short NMOS for the least off current in power-down
XIP ENB BIAS_EN VDD VDD sg13_lv_pmos w=0.3u l=1u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XIN ENB BIAS_EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u

* VCM divider, 1 Mohm over 1.04 Mohm, with the cmfb reference divider (26 Mohm) in parallel with the lower leg
* 0.5 Mohm at VCM charges both A nodes through fast-settle in 60 us, well inside the bias-settle count
* switch 3u/0.5u, 0.4 nA off at 70 C, on resistance small enough to keep VCM within 1 mV
XSV VT ENB VDD VDD sg13_lv_pmos w=3u l=0.5u ng=2 as=0.57p ad=0.57p ps=3.76u pd=3.76u
XRVT VT VCM VSS rhigh w=0.5u l=338u
XRVB VCM VSS VSS rhigh w=0.5u l=351.5u

* VGB at 0.10 VDD and the gate reset level VGR0 at 0.22 VDD from a 15.75 Mohm divider; VGB keeps the tails in
* saturation at 0.8 V in EMG mode and the input sources within 50 mV of their wells at 70 C, where their junctions
* set the lower corner; the switch is small beside 15.75 Mohm and leaks 40 pA off
XSG VTG ENB VDD VDD sg13_lv_pmos w=0.3u l=1u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XRGT VTG VGR0 VSS rhigh w=0.5u l=4152.3u
* VGR0 near the level the gates hold with their leakers at 27 C
XRGR VGR0 VGB VSS rhigh w=0.5u l=638.8u
XRGB VGB VSS VSS rhigh w=0.5u l=532.4u

* VPR, the gate level of the B-side pseudo-resistors: a device of their kind (0.15u fingers, W/L 45) carries 0.5 nA
* from VCM, so that the pseudo-resistors (W/L 1/5300) at the output common mode are held off by the same margin
* below their threshold at every corner and pass a few femtoamperes at zero bias
XPRD VPR VPR VCM VCM sg13_lv_pmos w=360u l=8u ng=2400
XPRS VPR BIAS_EN NPR VSS sg13_lv_nmos w=1u l=0.13u ng=1
* about 0.5 nA from the 2u/2u VREF diode, a narrow long device
XPRM NPR VREF VSS VSS sg13_lv_nmos w=0.15u l=300u ng=1

* wire loads
XW1 IREF VSS cparasitic c=20f
XW2 VCM VSS cparasitic c=50f

.ends bias
