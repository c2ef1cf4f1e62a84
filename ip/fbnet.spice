* capacitive gain network, sub-hertz pseudo-resistors and their fast-settle switches

.subckt fbnet VSS INP INN AP AN BP BN OUTP OUTN VCM VPR FS FSB

* input caps, 61.8 pF, 3 % above 100 cf to make up for the loop gain at 20 Hz, which is lowest at 70 C; bottom plate on the electrode side
XCINP AP INP cap_cmim w=202.94u l=202.94u
XCINN AN INN cap_cmim w=202.94u l=202.94u

* feedback divider, cf 0.6 pF and c2 = cin - cf so the well parasitics cancel
XCFP BP OUTP cap_cmim w=19.95u l=19.95u
XCFN BN OUTN cap_cmim w=19.95u l=19.95u
XC2P BP VSS cap_cmim w=201.96u l=201.96u
XC2N BN VSS cap_cmim w=201.96u l=201.96u

* A-side pseudo-resistors to VCM, anti-parallel diodes with wells on VCM, 0.15u x 20u for about 300 Gohm at 27 C
XPAP1 AP AP VCM VCM sg13_lv_pmos w=0.15u l=20u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
XPAP2 VCM VCM AP VCM sg13_lv_pmos w=0.15u l=20u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
XPAN1 AN AN VCM VCM sg13_lv_pmos w=0.15u l=20u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
XPAN2 VCM VCM AN VCM sg13_lv_pmos w=0.15u l=20u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u

* B-side pseudo-resistors to the outputs, gates on VPR and wells on the outputs: held off, they pass only the B
* nodes' own DC current, which keeps the B-side corner 1/(2 pi R Cf) near 1 Hz at 70 C; long, because their gate
* capacitance then goes to VPR and not across cf
XPBP1 BP VPR OUTP OUTP sg13_lv_pmos w=0.15u l=800u ng=1
XPBN1 BN VPR OUTN OUTN sg13_lv_pmos w=0.15u l=800u ng=1

* fast-settle switches, PMOS in the low-impedance side's well so that no junction leaks into A or B
XSAP AP FSB VCM VCM sg13_lv_pmos w=0.3u l=0.13u ng=1
XSAN AN FSB VCM VCM sg13_lv_pmos w=0.3u l=0.13u ng=1
* wider on the B side, where the switch and c2 set a pole in the follower loop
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
* cin bottom plates
XW5 INP VSS cparasitic c=240f
XW6 INN VSS cparasitic c=240f

.ends fbnet
