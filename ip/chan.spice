* analog channel: bias, core, capacitors and gain network, with the feedback return kept apart from the outputs

.subckt chan VDD VSS INP INN IREF MODE_BIAS BIAS_EN FSG FS FSB OUTP OUTN RETP RETN
XBIAS VDD VSS IREF MODE_BIAS BIAS_EN IB1 IB2 IB3 VGB VGR0 VCM VPR bias
XCORE VDD VSS AP AN BP BN GAP GAN GBP GBN O1P O1N OUTP OUTN RETP RETN VGB VGR0 VCM IB1 IB2 IB3 FSG core
XCAPS VSS AP AN BP BN GAP GAN GBP GBN O1P O1N OUTP OUTN caps
XFB VSS INP INN AP AN BP BN RETP RETN VCM VPR FS FSB VDD BIAS_EN fbnet
.ends chan
