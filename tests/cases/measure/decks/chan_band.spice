* stand-in for the channel with a known response: an ideal band-pass in each mode, blended by MODE_BIAS
* parameters: gain, low and high corner of each mode, the output common-mode error, the input capacitances, the
* A nodes' skew about VCM, the source-gate voltages of the pseudo-resistor gate cells' replicas and the output offset

.subckt fakecmfb VDD VSS
rs1 VDD sc 1meg
rs2 sc VSS 1meg
.ends fakecmfb

.subckt fakefdda VDD VSS
* the nodes that the benches give starting guesses
rf1 VDD s1 1meg
rf2 s1 dp 1meg
rf3 dp vgr 1meg
rf4 vgr VSS 1meg
rf5 VDD s2 1meg
rf6 s2 dn 1meg
rf7 dn VSS 2meg
.ends fakefdda

.subckt fakecore VDD VSS
xfdda VDD VSS fakefdda
rc1 VDD cmc 3meg
rc2 cmc VSS 1meg
xcmfb VDD VSS fakecmfb
.ends fakecore

.subckt fakefb VSS
* the gate cells' source nodes and their gates below them
vw1 wp VSS {0.6*vdd}
vg1 wp grp {rep_p}
vw2 wn VSS {0.6*vdd}
vg2 wn grn {rep_n}
vw3 wa VSS {0.55*vdd}
vg3 wa gra {rep_a}
.ends fakefb

.subckt chan VDD VSS INP INN IREF MODE_BIAS BIAS_EN FSG FS FSB OUTP OUTN RETP RETN
* levels that the benches check
rv1 VDD vcm 1meg
rv2 vcm VSS 1meg
eap ap skp vcm VSS 1
vskp skp VSS {skew}
ean an skn vcm VSS 1
vskn skn VSS {-skew}
ebp bp VSS vcm VSS 1
ebn bn VSS vcm VSS 1
egap gap VSS VDD VSS 0.2
egan gan VSS VDD VSS 0.2
egbp gbp VSS VDD VSS 0.2
egbn gbn VSS VDD VSS 0.2
eo1p o1p VSS VDD VSS 0.25
xcore VDD VSS fakecore
xfb VSS fakefb
riref IREF VSS 1meg

* input capacitances, whose mismatch turns common mode behind the electrodes into differential
cinp INP VSS {cin_p}
cinn INN VSS {cin_n}

* ECG band
ein d VSS INP INN 1
ce d he 1u
re he VSS {1 / (6.283185307179586 * fl_ecg * 1u)}
ee le0 VSS he VSS {gain_ecg}
rle le0 le 1k
cle le VSS {1 / (6.283185307179586 * fh_ecg * 1k)}

* EMG band
cm d hm 1u
rm hm VSS {1 / (6.283185307179586 * fl_emg * 1u)}
em lm0 VSS hm VSS {gain_emg}
rlm lm0 lm 1k
clm lm VSS {1 / (6.283185307179586 * fh_emg * 1k)}

* outputs about VCM plus a common-mode error
bod od VSS v = v(le) * (1 - v(MODE_BIAS) / v(VDD)) + v(lm) * v(MODE_BIAS) / v(VDD)
eocm ocm vcm cm_error 0 1
vcme cm_error 0 {outcm_error}
* a differential offset at DC (the operating point), none in a transient
vofp ofp ocm dc {offset/2} pwl(0 0 1 0)
vofn ofn ocm dc {-offset/2} pwl(0 0 1 0)
eop OUTP ofp od VSS 0.5
eon OUTN ofn od VSS -0.5
.ends chan
