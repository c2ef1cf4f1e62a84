* quasi-floating-gate coupling and Miller compensation capacitors

.subckt caps VSS AP AN BP BN GAP GAN GBP GBN O1P O1N OUTP OUTN

* cq, 80 pF, where the floor of the input-noise note is lowest within its area budget; bottom plate on the well
XCQAP GAP AP cap_cmim w=231u l=231u
XCQAN GAN AN cap_cmim w=231u l=231u
XCQBP GBP BP cap_cmim w=231u l=231u
XCQBN GBN BN cap_cmim w=231u l=231u

* cc, 18 pF for about 110 kHz unity gain in ECG mode, so that the loop gain at 20 Hz stays above 5000; bottom plate on the resistor side
XCCP O1P ZP cap_cmim w=109.5u l=109.5u
XCCN O1N ZN cap_cmim w=109.5u l=109.5u
* nulling resistors, about 1/gm of the second stage in ECG mode
XRZP ZP OUTP VSS rhigh w=1u l=32u
XRZN ZN OUTN VSS rhigh w=1u l=32u

* input wells to substrate, two 6.78u x 3.9u wells (with their taps, as drawn) on each input node
* the kit's isolbox with its inner junction shorted is its NWell-to-substrate diode ddnwpsub alone; it sits here and
* not in the core because the core's extraction gives no n-well junction
XDAP AP AP VSS isolbox w=6.78u l=3.9u mf=2
XDAN AN AN VSS isolbox w=6.78u l=3.9u mf=2
XDBP BP BP VSS isolbox w=6.78u l=3.9u mf=2
XDBN BN BN VSS isolbox w=6.78u l=3.9u mf=2

* wire loads
XW1 ZP VSS cparasitic c=150f
XW2 ZN VSS cparasitic c=150f
* cq bottom plates, about 6 aF/um2 from Metal5 to substrate
XW3 AP VSS cparasitic c=320f
XW4 AN VSS cparasitic c=320f
XW5 BP VSS cparasitic c=320f
XW6 BN VSS cparasitic c=320f

.ends caps
