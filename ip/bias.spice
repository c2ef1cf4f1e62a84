* bias bank: mode-scaled cascoded mirrors from IREF, mid-supply VCM, the gate levels VGB and VGR0 and the
* pseudo-resistor bias line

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

* VGB, the leaker and cascode gate level: VCM less the Vsg of an input device and of a leaker, each replicated at
* twice its own current density by a diode carrying 5 nA from the VPR line, so that the input sources sit near
* their wells at 70 C; at 27 C and 0 C the chain runs out of room and the sink leaves VGB within 10 mV of VSS
XGBI VG1 VG1 VCM VCM sg13_lv_pmos w=1u l=40u ng=1
XGBL VGB VGB VG1 VG1 sg13_lv_pmos w=30u l=2u ng=15
XGBS VGB VPR VSS VSS sg13_lv_nmos w=10u l=20u ng=10
* 5 nA more in EMG mode, where the input devices carry three times the current and their Vsg and gate current
* rise by about 45 mV of gate level
XGBM GBM VPR VSS VSS sg13_lv_nmos w=10u l=20u ng=10
XGBW VGB MODE_BIAS GBM VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* the gate reset level VGR0 at 0.16 VDD from a 15.75 Mohm divider, near the level the gates hold at 27 C; the
* switch is small beside 15.75 Mohm and leaks 40 pA off
XSG VTG ENB VDD VDD sg13_lv_pmos w=0.3u l=1u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XRGT VTG VGR0 VSS rhigh w=0.5u l=4471.7u
XRGR VGR0 VSS VSS rhigh w=0.5u l=851.8u

* VPR, the sink line of the pseudo-resistor gate cells: 0.5 nA from IREF whatever the mode, through a 0.1 uA
* unit, a PMOS diode and a 1/200 copy of it into the reference unit of the line
XM4E D4E VREF VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XC4E C4E IREF D4E VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XS4E VPA BIAS_EN C4E VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPRA VPA VPA VDD VDD sg13_lv_pmos w=2u l=2u ng=1
* pull-up, as for the other PMOS bias lines
XPU4 VPA BIAS_EN VDD VDD sg13_lv_pmos w=0.3u l=1u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XPRC PRZ VPA VDD VDD sg13_lv_pmos w=1u l=200u ng=1
* the unit's gate is driven by a follower from its drain, because at 0.5 nA and 70 C, fast, a diode-connected unit
* sits at about 10 mV and its copies at 0.3 V ran four times its current; with the follower its drain sits at
* 47 mV there and the copies run 1.5 times its current
XPRM PRZ VPR VSS VSS sg13_lv_nmos w=1u l=20u ng=1
XPRF VDD PRZ VPR VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
* the unit's drain pulled to VSS in power-down, because left floating it turned the follower on and raised VPR to
* 0.4 V there; two short devices in series leak little into it awake
XPDZ1 PRZ ENB PDZ VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XPDZ2 PDZ ENB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
* follower load, ten units as a diode
XPRB VPR VPR VSS VSS sg13_lv_nmos w=10u l=20u ng=10

* wire loads
XW1 IREF VSS cparasitic c=20f
XW2 VCM VSS cparasitic c=50f

.ends bias
