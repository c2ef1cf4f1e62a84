* amplifier core: fdda with its common-mode feedback

.subckt core VDD VSS AP AN BP BN GAP GAN GBP GBN O1P O1N OUTP OUTN SNP SNN VGB VGR0 VCM IB1 IB2 IB3 FSG
XFDDA VDD VSS AP AN BP BN GAP GAN GBP GBN O1P O1N OUTP OUTN VGB VGR0 VCM IB1 IB2 CMC FSG fdda
* the sense inputs are ports of their own so that the common-mode loop can be opened outside the core
XCMFB VDD VSS SNP SNN VCM CMC IB3 cmfb
.ends core
