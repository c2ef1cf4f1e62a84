wimqfg stability: differential and common-mode loop gain at the outputs by null double injection, in ECG and EMG mode, with fast-settle held
.include ../ip/core.spice
.include ../ip/chan.spice

* supply and reference
vdd vdd 0 {vdd}
iref 0 iref 100n
riref iref 0 1g

* controls, awake by default; fs = 1 holds the fast-settle switches and gate resets
vmode mode 0 {emg*vdd}
rmode mode mb 10k
ven en0 0 {vdd}
ren en0 en 10k
vfsg fsg0 0 {fs*vdd}
rfsg fsg0 fsg 10k
vfs fs0 0 {fs*vdd}
rfs fs0 fs 10k
vfsb fsb0 0 {(1-fs)*vdd}
rfsb fsb0 fsb 10k

* electrodes on a quiet input
relp inp 0 51k
celp inp 0 47n
reln inn 0 51k
celn inn 0 47n

* probes between the amplifier side (outp, with the load and the Miller caps) and the feedback side (retp, with the gain
* network and the common-mode sense); each run sets the injections with dm, cm and the two run selectors
xdut vdd 0 inp inn iref mb en fsg fs fsb outp outn retp retn chan
vprp retp outp dc 0 ac {0.5*inject_v}
vprn retn outn dc 0 ac {0.5*inject_v*(cm-dm)}
iprp 0 outp dc 0 ac {0.5*inject_i}
iprn 0 outn dc 0 ac {0.5*inject_i*(cm-dm)}

* adc sampling load
clp outp 0 2p
cln outn 0 2p

.param emg=0 fs=0 dm=1 cm=0 inject_v=1 inject_i=0

* starting guesses for the femtoampere nodes (wells, gates) and the outputs, without which the
* operating point of some mismatch samples and of the slow corner does not converge
.nodeset v(xdut.ap)={vdd/2} v(xdut.an)={vdd/2} v(xdut.bp)={vdd/2} v(xdut.bn)={vdd/2}
.nodeset v(xdut.gap)={0.25*vdd} v(xdut.gan)={0.25*vdd} v(xdut.gbp)={0.25*vdd} v(xdut.gbn)={0.25*vdd}
.nodeset v(outp)={vdd/2} v(outn)={vdd/2}

* the kit's reltol of 1e-4 stalls the operating point of the pseudo-resistor nodes; each state sets its own below
.option reltol=1e-2 abstol=1e-15 gmin=1e-15 itl1=1000

.control
set wr_singlescale
set wr_vecnames

* one loop: run (a) with voltage injection, run (b) with current injection, quantities combined as p - n or p + n
foreach index 1 2 3 4 5 6 7 8
  if $index = 1
    set loop = ecg
    alterparam emg=0
    alterparam fs=0
    alterparam dm=1
    alterparam cm=0
    set sign = -1
  end
  if $index = 2
    set loop = emg
    alterparam emg=1
    alterparam fs=0
    alterparam dm=1
    alterparam cm=0
    set sign = -1
  end
  if $index = 3
    set loop = cmfb_ecg
    alterparam emg=0
    alterparam fs=0
    alterparam dm=0
    alterparam cm=1
    set sign = 1
  end
  if $index = 4
    set loop = cmfb_emg
    alterparam emg=1
    alterparam fs=0
    alterparam dm=0
    alterparam cm=1
    set sign = 1
  end
  if $index = 5
    set loop = fs_ecg
    alterparam emg=0
    alterparam fs=1
    alterparam dm=1
    alterparam cm=0
    set sign = -1
  end
  if $index = 6
    set loop = fs_emg
    alterparam emg=1
    alterparam fs=1
    alterparam dm=1
    alterparam cm=0
    set sign = -1
  end
  if $index = 7
    set loop = fs_cmfb_ecg
    alterparam emg=0
    alterparam fs=1
    alterparam dm=0
    alterparam cm=1
    set sign = 1
  end
  if $index = 8
    set loop = fs_cmfb_emg
    alterparam emg=1
    alterparam fs=1
    alterparam dm=0
    alterparam cm=1
    set sign = 1
  end

  * with fast-settle held the nodes are low-impedance and reltol 1e-2 can settle on a false solution;
  * without it only reltol 1e-2 converges at 0 C, and every state must pass the check on its operating point
  if $index > 4
    option reltol=1e-3 abstol=1e-15 gmin=1e-15
  else
    option reltol=1e-2 abstol=1e-15 gmin=1e-15
  end
  alterparam inject_v=0
  alterparam inject_i=0
  reset
  op
  let sane = (abs(v(xdut.vcm) - v(vdd) / 2) lt 0.03) & (abs(v(outp) + v(outn) - 2 * v(xdut.vcm)) lt 0.1)
  let sane = sane & (v(xdut.ap) gt 0.1) & (v(xdut.bp) gt 0.1) & (v(xdut.bp) lt v(vdd))
  if sane = 0
    echo "operating point of loop $loop is not plausible, so its file is not written"
    continue
  end

  alterparam inject_v=1
  alterparam inject_i=0
  reset
  ac dec 20 1 100meg
  let vxa = v(outp) + $sign * v(outn)
  let vya = v(retp) + $sign * v(retn)
  let run_a_vx_re = real(vxa)
  let run_a_vx_im = imag(vxa)
  let run_a_vy_re = real(vya)
  let run_a_vy_im = imag(vya)
  set plot_a = $curplot

  alterparam inject_v=0
  alterparam inject_i=1
  reset
  ac dec 20 1 100meg
  * i(v) runs from retp to outp inside the probe, so the current into the feedback side is its negative
  let irb = -(i(vprp) + $sign * i(vprn))
  let irb_re = real(irb)
  let irb_im = imag(irb)
  let vxa_re = {$plot_a}.run_a_vx_re
  let vxa_im = {$plot_a}.run_a_vx_im
  let vya_re = {$plot_a}.run_a_vy_re
  let vya_im = {$plot_a}.run_a_vy_im
  wrdata loop_{$loop}.dat vxa_re vxa_im vya_re vya_im irb_re irb_im
end
.endc
.end
