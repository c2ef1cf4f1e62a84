wimqfg ac: closed-loop differential gain and -3 dB corners in ECG and EMG mode
.include ../ip/core.spice
.include ../ip/chan.spice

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

.param emg=0

* starting guesses for the femtoampere nodes (wells, gates) and the outputs, without which the
* operating point of some mismatch samples and of the slow corner does not converge
.nodeset v(xdut.ap)={vdd/2} v(xdut.an)={vdd/2} v(xdut.bp)={vdd/2} v(xdut.bn)={vdd/2}
.nodeset v(xdut.gap)={0.25*vdd} v(xdut.gan)={0.25*vdd} v(xdut.gbp)={0.25*vdd} v(xdut.gbn)={0.25*vdd}
.nodeset v(outp)={vdd/2} v(outn)={vdd/2}

* the kit's reltol of 1e-4 stalls the operating point of the pseudo-resistor nodes
* gmin is 1e-15 because 1e-14 on the pseudo-resistor nodes moved the lower corner by 6 % at tt and 45 % at slow
.option reltol=1e-2 abstol=1e-15 gmin=1e-15 itl1=1000

.control
* the larger and the smaller of two levels
define worse(a, b) (a + b + abs(a - b)) / 2
define least(a, b) (a + b - abs(a - b)) / 2
set wr_singlescale
set wr_vecnames

foreach emg 0 1
  if $emg = 0
    set mode = ecg
  else
    set mode = emg
    alterparam emg=1
    reset
  end

  op
  let op_{$mode}_vcm_v = v(xdut.vcm)
  let op_{$mode}_outcm_v = (v(outp) + v(outn)) / 2
  let op_{$mode}_ap_v = v(xdut.ap)
  let op_{$mode}_bp_v = v(xdut.bp)
  let op_{$mode}_gap_v = v(xdut.gap)
  let op_{$mode}_gbp_v = v(xdut.gbp)
  let op_{$mode}_o1p_v = v(xdut.o1p)
  let op_{$mode}_idd_ua = -i(vdd) * 1e6
  print op_{$mode}_vcm_v op_{$mode}_outcm_v op_{$mode}_ap_v op_{$mode}_bp_v op_{$mode}_gap_v op_{$mode}_gbp_v
  print op_{$mode}_o1p_v op_{$mode}_idd_ua

  * reltol 1e-2 can settle on a false operating point, so a state that fails this check gives no figure
  let sane = (abs(v(xdut.vcm) - v(vdd) / 2) lt 0.03) & (abs(v(outp) + v(outn) - 2 * v(xdut.vcm)) lt 0.1)
  let sane = sane & (v(xdut.ap) gt 0.1) & (v(xdut.bp) gt 0.1) & (v(xdut.bp) lt v(vdd))
  if sane = 0
    echo "$mode operating point is not plausible, so no figure is measured"
    continue
  end

  * junctions on the A, B and gate nodes, p side less n side in mV, the worse of P and N: input sources and drains
  * on their wells, the A-side pseudo-resistors and switches in the VCM well, the B-side switches in the output's
  * well and the B-side pseudo-resistors in their own, and the leakers' gate side in their VCM well
  let s1 = v(xdut.xcore.xfdda.s1)
  let s2 = v(xdut.xcore.xfdda.s2)
  let dp = v(xdut.xcore.xfdda.dp)
  let dn = v(xdut.xcore.xfdda.dn)
  let ap = v(xdut.ap)
  let an = v(xdut.an)
  let bp = v(xdut.bp)
  let bn = v(xdut.bn)
  let vcm = v(xdut.vcm)
  let jn_{$mode}_source_a_mv = worse(s1 - ap, s1 - an) * 1e3
  let jn_{$mode}_source_b_mv = worse(s2 - bp, s2 - bn) * 1e3
  let jn_{$mode}_drain_a_mv = worse(dp - ap, dn - an) * 1e3
  let jn_{$mode}_drain_b_mv = worse(dn - bp, dp - bn) * 1e3
  let jn_{$mode}_a_vcm_mv = worse(ap - vcm, an - vcm) * 1e3
  let jn_{$mode}_b_out_mv = worse(bp - v(outp), bn - v(outn)) * 1e3
  let jn_{$mode}_b_well_mv = worse(bp - v(xdut.xfb.wp), bn - v(xdut.xfb.wn)) * 1e3
  let jn_{$mode}_gate_mv = (worse(worse(v(xdut.gap), v(xdut.gan)), worse(v(xdut.gbp), v(xdut.gbn))) - vcm) * 1e3
  print jn_{$mode}_source_a_mv jn_{$mode}_source_b_mv jn_{$mode}_drain_a_mv jn_{$mode}_drain_b_mv
  print jn_{$mode}_a_vcm_mv jn_{$mode}_b_out_mv jn_{$mode}_b_well_mv jn_{$mode}_gate_mv

  * pseudo-resistors: the source-gate voltage of the replica that sets each one's gate, the least of the three in mV
  let pr_{$mode}_margin_mv = least(least(v(xdut.xfb.wp) - v(xdut.xfb.grp), v(xdut.xfb.wn) - v(xdut.xfb.grn)), v(xdut.xfb.wa) - v(xdut.xfb.gra)) * 1e3
  print pr_{$mode}_margin_mv

  ac dec 40 0.01 1meg
  let gdb = db(v(outp, outn)) - db(v(sp, cm))
  wrdata ac_{$mode}.dat gdb
  meas ac gain_{$mode}_db find gdb at=20

  * corners 3 dB below the in-band maximum, which must not sit at an end of the sweep
  * meas rounds its maximum, so the comparisons take vecmax
  meas ac peak_{$mode}_db max gdb
  meas ac fpeak_{$mode}_hz max_at gdb
  let peak = vecmax(gdb)
  let target = peak - 3
  let last = length(gdb) - 1
  if (gdb[0] ge peak) | (gdb[$&last] ge peak)
    echo "$mode gain is highest at an end of the sweep, so no corner is measured"
    continue
  end
  if gdb[0] lt target
    meas ac flow_{$mode}_hz when gdb=$&target rise=1
  else
    echo "$mode gain at the lowest frequency is within 3 dB of the maximum, so no lower corner is measured"
  end
  if gdb[$&last] lt target
    meas ac fhigh_{$mode}_hz when gdb=$&target fall=last
  else
    echo "$mode gain at the highest frequency is within 3 dB of the maximum, so no upper corner is measured"
  end
end
.endc
.end
