wimqfg model core: open-loop response of the core on its own bias, capacitors and gain network, ECG and EMG mode

* supply and reference
vdd vdd 0 {vdd}
iref 0 iref 100n
riref iref 0 1g

* controls held awake, as the sequencer leaves them in READY
vmode mode 0 {emg*vdd}
rmode mode mb 10k
ven en0 0 {vdd}
ren en0 en 10k
vfsg fsg0 0 0
rfsg fsg0 fsg 10k
vfs fs0 0 0
rfs fs0 fs 10k
vfsb fsb0 0 {vdd}
rfsb fsb0 fsb 10k

* bias bank, with an ammeter on each sink and an ac current into VCM for its output resistance
xbias vdd 0 iref mb en sink1 sink2 sink3 vgb vgr0 vcm vpr bias
vib1 ib1 sink1 0
vib2 ib2 sink2 0
vib3 ib3 sink3 0
ivcm 0 vcm dc 0 ac {zvcm}

* core with its sense on the outputs, capacitors on its nodes
xcore vdd 0 ap an bp bn gap gan gbp gbn o1p o1n outp outn outp outn vgb vgr0 vcm ib1 ib2 ib3 fsg core
xcaps 0 ap an bp bn gap gan gbp gbn o1p o1n outp outn caps

* electrode pins driven directly, so that the A side is measured at the pins
vinp inp 0 dc 0 ac {0.5*ain}
vinn inn 0 dc 0 ac {-0.5*ain}

* gain network on the A and B nodes; its return follows the outputs at DC through 1 Gohm and 1 F and carries the
* B-side drive, so the loop is open from about 1e-10 Hz up while the operating point is that of the closed loop
xfb 0 inp inn ap an bp bn retp retn vcm vpr fs fsb vdd en fbnet
rdcp outp holdp 1g
cdcp holdp 0 1
rdcn outn holdn 1g
cdcn holdn 0 1
vretp retp holdp dc 0 ac {0.5*bin}
vretn retn holdn dc 0 ac {-0.5*bin}

* the gain network's load on the outputs, from a second copy whose A side is grounded
xload 0 0 0 lap lan lbp lbn outp outn vcm vpr fs fsb vdd en fbnet

* adc sampling load
clp outp 0 2p
cln outn 0 2p

.param emg=0 ain=1 bin=0 zvcm=0

* starting guesses for the femtoampere nodes, as in the channel's benches
.nodeset v(ap)={vdd/2} v(an)={vdd/2} v(bp)={vdd/2} v(bn)={vdd/2}
.nodeset v(gap)={0.25*vdd} v(gan)={0.25*vdd} v(gbp)={0.25*vdd} v(gbn)={0.25*vdd}
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(lbp)={vdd/2} v(lbn)={vdd/2}

* the kit's reltol of 1e-4 stalls the operating point of the pseudo-resistor nodes
.option reltol=1e-2 abstol=1e-15 gmin=1e-15 itl1=1000

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

foreach emg 0 1
  if $emg = 0
    set mode = ecg
  else
    set mode = emg
    alterparam emg=1
  end
  alterparam ain=1
  alterparam bin=0
  alterparam zvcm=0
  reset

  op
  let op_{$mode}_outcm_v = (v(outp) + v(outn)) / 2
  let op_{$mode}_vcm_v = v(vcm)
  let op_{$mode}_ap_v = v(ap)
  let op_{$mode}_bp_v = v(bp)
  let op_{$mode}_vpr_v = v(vpr)
  let op_{$mode}_outd_mv = (v(outp) - v(outn)) * 1000
  let bias_{$mode}_ib1_na = i(vib1) * 1e9
  let bias_{$mode}_ib2_na = i(vib2) * 1e9
  let bias_{$mode}_ib3_na = i(vib3) * 1e9
  let bias_{$mode}_idd_ua = -i(vdd) * 1e6
  print op_{$mode}_outcm_v op_{$mode}_vcm_v op_{$mode}_ap_v op_{$mode}_bp_v op_{$mode}_vpr_v op_{$mode}_outd_mv
  print bias_{$mode}_ib1_na bias_{$mode}_ib2_na bias_{$mode}_ib3_na bias_{$mode}_idd_ua

  * reltol 1e-2 can settle on a false operating point, so a state that fails this check gives no figure
  let sane = (abs(v(vcm) - v(vdd) / 2) lt 0.03) & (abs(v(outp) + v(outn) - 2 * v(vcm)) lt 0.1)
  let sane = sane & (abs(v(outp) - v(outn)) lt 0.1) & (v(ap) gt 0.1) & (v(bp) gt 0.1) & (v(bp) lt v(vdd))
  if sane = 0
    echo "$mode operating point is not plausible, so no figure is measured"
    continue
  end

  * A side driven from the pins, B side held by the return
  ac dec 20 0.001 1meg
  let alpha = v(ap, an) / v(inp, inn)
  let va = v(ap, an)
  let vb = v(bp, bn)
  let vo = v(outp, outn)
  wrdata a_{$mode}.dat real(va) imag(va) real(vb) imag(vb) real(vo) imag(vo)
  let alpha_db = db(alpha)
  meas ac alpha_{$mode}_db find alpha_db at=20

  * B side driven through the return, electrodes quiet
  alterparam ain=0
  alterparam bin=1
  reset
  ac dec 20 0.001 1meg
  let beta = v(bp, bn) / v(retp, retn)
  let va = v(ap, an)
  let vb = v(bp, bn)
  let vo = v(outp, outn)
  wrdata b_{$mode}.dat real(va) imag(va) real(vb) imag(vb) real(vo) imag(vo)
  let beta_db = db(beta)
  meas ac beta_{$mode}_db find beta_db at=20

  * VCM output resistance, which charges the A nodes through fast-settle at wake-up
  if $emg = 0
    alterparam bin=0
    alterparam zvcm=1
    reset
    ac dec 10 0.1 10
    let zvcm = mag(v(vcm))
    meas ac vcm_ohm find zvcm at=1
  end
end
.endc
.end
