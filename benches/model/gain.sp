wimqfg model gain: the channel's closed-loop ECG gain at 20 Hz on transistors, against which the model is judged

* supply and reference
vdd vdd 0 {vdd}
iref 0 iref 100n
riref iref 0 1g

* controls held awake, as the sequencer leaves them in READY
vmode mode 0 0
rmode mode mb 10k
ven en0 0 {vdd}
ren en0 en 10k
vfsg fsg0 0 0
rfsg fsg0 fsg 10k
vfs fs0 0 0
rfs fs0 fs 10k
vfsb fsb0 0 {vdd}
rfsb fsb0 fsb 10k

* differential source on a grounded common mode, through the electrode models
vcm cm 0 0
vsig sp cm dc 0 ac 1
relp sp inp 51k
celp sp inp 47n
reln cm inn 51k
celn cm inn 47n

xdut vdd 0 inp inn iref mb en fsg fs fsb outp outn outp outn chan

* adc sampling load
clp outp 0 2p
cln outn 0 2p

* starting guesses for the femtoampere nodes (wells, gates) and the outputs, without which the
* operating point of some mismatch samples and of the slow corner does not converge
.nodeset v(xdut.ap)={vdd/2} v(xdut.an)={vdd/2} v(xdut.bp)={vdd/2} v(xdut.bn)={vdd/2}
.nodeset v(xdut.gap)={0.25*vdd} v(xdut.gan)={0.25*vdd} v(xdut.gbp)={0.25*vdd} v(xdut.gbn)={0.25*vdd}
.nodeset v(outp)={vdd/2} v(outn)={vdd/2}

* the kit's reltol of 1e-4 stalls the operating point of the pseudo-resistor nodes
* gmin is 1e-15 because 1e-14 on the pseudo-resistor nodes moved the lower corner by 6 % at tt and 45 % at slow
.option reltol=1e-2 abstol=1e-15 gmin=1e-15 itl1=1000

.control
set num_threads=1
op
let sane = (abs(v(xdut.vcm) - v(vdd) / 2) lt 0.03) & (abs(v(outp) + v(outn) - 2 * v(xdut.vcm)) lt 0.1)
let sane = sane & (v(xdut.ap) gt 0.1) & (v(xdut.bp) gt 0.1) & (v(xdut.bp) lt v(vdd))
if sane = 0
  echo "operating point is not plausible, so no gain is measured"
else
  ac dec 20 10 40
  let pins_db = db(v(outp, outn)) - db(v(inp, inn))
  let source_db = db(v(outp, outn)) - db(v(sp, cm))
  meas ac gain_pins_db find pins_db at=20
  meas ac gain_source_db find source_db at=20
end
.endc
.end
