wimqfg cmrr: differential gain over common-mode-to-differential gain at 50 Hz, common mode through both electrode models, and the output common mode
.include ../ip/core.spice
.include ../ip/chan.spice

* supply and reference
vdd vdd 0 {vdd}
iref 0 iref 100n
riref iref 0 1g

* controls held awake in ECG mode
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

* electrodes, matched, with the common mode driven behind both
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

* reltol 1e-2 like the other AC benches: at 1e-3 the operating point of two or three of the 20 samples fell back
* to the pseudo-transient, and the worst sample reads within 0.6 dB and 0.1 mV of its 1e-3 figures
.option reltol=1e-2 abstol=1e-15 gmin=1e-15 itl1=1000

.control
op
let op_outp_v = v(outp)
let op_outn_v = v(outn)
let offset_mv = (v(outp) - v(outn)) * 1e3
print op_outp_v op_outn_v offset_mv

* a false or unsettled operating point gives no figure
let sane = (abs(v(xdut.vcm) - v(vdd) / 2) lt 0.03) & (abs(v(outp) + v(outn) - 2 * v(xdut.vcm)) lt 0.1)
let sane = sane & (v(xdut.ap) gt 0.1) & (v(xdut.bp) gt 0.1) & (v(xdut.bp) lt v(vdd))
if sane = 1
  let outcm_error_mv = abs((v(outp) + v(outn)) / 2 - v(vdd) / 2) * 1e3
  print outcm_error_mv

  ac lin 1 50 50
  let adm = mag(v(outp, outn)) / mag(v(sp, cm))
  set dmplot = $curplot

  alter vsig acmag = 0
  alter vcm acmag = 1
  ac lin 1 50 50
  let acm = mag(v(outp, outn)) / mag(v(cm))

  let cmrr50_db = db({$dmplot}.adm / acm)
  let adm50_db = db({$dmplot}.adm)
  let acm50_db = db(acm)
  print adm50_db acm50_db cmrr50_db
else
  echo "operating point is not plausible, so no figure is measured"
end
.endc
.end
