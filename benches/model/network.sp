wimqfg model network: gain network capacitors and pseudo-resistor conductances at the channel's operating point

* the A and B nodes and their other ends are held at the levels that the core bench found, per mode
vap ap 0 dc {ap_v} ac {ain}
vinp inp 0 dc 0 ac {inpin}
vvcm vcm 0 dc {vcm_v}
vbp bp 0 dc {bp_v} ac {bin}
vretp retp 0 dc {out_v} ac {retin}

* N side held quiet
van an 0 dc {ap_v}
vinn inn 0 dc 0
vbn bn 0 dc {bp_v}
vretn retn 0 dc {out_v}

* supply and enable of the pseudo-resistors' gate cells, whose sink line VPR is held at the core bench's level
vdd vdd 0 {vdd}
ven en 0 {vdd}

* switches open, as in READY
vfs fs 0 0
vfsb fsb 0 {vdd}

xfb 0 inp inn ap an bp bn retp retn vcm vpr fs fsb vdd en fbnet
vvpr vpr 0 {vpr_v}

.param ap_v=0.45 bp_v=0.45 out_v=0.45 vcm_v=0.45 vpr_v=0.3
.param ain=0 inpin=0 bin=0 retin=0

.option reltol=1e-4 abstol=1e-15 gmin=1e-15

.control
set num_threads=1

* input capacitor: the electrode pin driven, the A node held
alterparam inpin=1
reset
ac lin 1 20 20
let cin_f = imag(i(vap)) / (2 * pi * 20)
print cin_f

* feedback capacitor: the return driven, the B node held; the switch and pseudo-resistor between them count with it
alterparam inpin=0
alterparam retin=1
reset
ac lin 1 20 20
let cf_f = imag(i(vbp)) / (2 * pi * 20)
print cf_f

* every capacitance from the B node to ground in the network, c2 with its wires and switches
alterparam retin=0
alterparam bin=1
reset
ac lin 1 20 20
let cb = imag(i(vretp)) / (2 * pi * 20)
let cball = -imag(i(vbp)) / (2 * pi * 20)
let c2_f = cball - cb
print c2_f

* the network's own capacitance from the A node to ground
alterparam bin=0
alterparam ain=1
reset
ac lin 1 20 20
let ca = imag(i(vinp)) / (2 * pi * 20)
let caall = -imag(i(vap)) / (2 * pi * 20)
let cpa_network_f = caall - ca
print cpa_network_f

* pseudo-resistor conductances at the lowest frequency, where their capacitance no longer counts
ac lin 1 1e-6 1e-6
let ga_s = real(i(vvcm))
print ga_s
alterparam ain=0
alterparam bin=1
reset
ac lin 1 1e-6 1e-6
let gb_s = real(i(vretp))
print gb_s
.endc
.end
