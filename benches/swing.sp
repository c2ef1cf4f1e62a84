wimqfg swing: largest 20 Hz differential input with less than 1 dB of gain compression, ECG mode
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

* differential 20 Hz sine on a grounded common mode, through the electrode models
vcm cm 0 0
vsig sp cm dc 0 sin(0 {amplitude} 20)
relp sp inp 51k
celp sp inp 47n
reln cm inn 51k
celn cm inn 47n

xdut vdd 0 inp inn iref mb en fsg fs fsb outp outn outp outn chan

* adc sampling load
clp outp 0 2p
cln outn 0 2p

.param amplitude=0.5m

* starting guesses for the femtoampere nodes (wells, gates) and the outputs, without which the
* operating point of some mismatch samples and of the slow corner does not converge
.nodeset v(xdut.ap)={vdd/2} v(xdut.an)={vdd/2} v(xdut.bp)={vdd/2} v(xdut.bn)={vdd/2}
.nodeset v(xdut.gap)={0.25*vdd} v(xdut.gan)={0.25*vdd} v(xdut.gbp)={0.25*vdd} v(xdut.gbn)={0.25*vdd}
.nodeset v(outp)={vdd/2} v(outn)={vdd/2}

* the kit's reltol of 1e-4 stalls the operating point of the pseudo-resistor nodes, and gmin is as in the ac bench
.option reltol=1e-2 abstol=1e-15 gmin=1e-15 itl1=1000

.control
op
* reltol 1e-2 can settle on a false operating point, so a channel that fails this check gives no figure
let sane = (abs(v(xdut.vcm) - v(vdd) / 2) lt 0.03) & (abs(v(outp) + v(outn) - 2 * v(xdut.vcm)) lt 0.1)
let sane = sane & (v(xdut.ap) gt 0.1) & (v(xdut.bp) gt 0.1) & (v(xdut.bp) lt v(vdd))
if sane = 0
  echo "operating point is not plausible, so no figure is measured"
  quit
end

* search state in a plot of its own, since every transient opens a new one
setplot new
set search = $curplot
let reference = 0.5m
let low = reference
let high = 20m
let reference_db = 0
let compressed = 1

* run 0 at the reference amplitude, run 1 at the top of the range, then bisection on the amplitude
foreach step 0 1 2 3 4 5 6 7 8 9 10
  if $step = 0
    let amplitude = reference
  end
  if $step = 1
    let amplitude = high
  end
  if $step > 1
    let amplitude = (low + high) / 2
  end
  alterparam amplitude = $&amplitude
  reset
  tran 20u 100m 0 20u

  * gain of the 20 Hz fundamental over the second period, from the Fourier integrals of output and input
  let omega = 2 * pi * 20
  let vod = v(outp) - v(outn)
  let vin = v(sp) - v(cm)
  let output_sine = vod * sin(omega * time)
  let output_cosine = vod * cos(omega * time)
  let input_sine = vin * sin(omega * time)
  let input_cosine = vin * cos(omega * time)
  meas tran output_a integ output_sine from=50m to=100m
  meas tran output_b integ output_cosine from=50m to=100m
  meas tran input_a integ input_sine from=50m to=100m
  meas tran input_b integ input_cosine from=50m to=100m
  let gain_db = db(sqrt(output_a^2 + output_b^2) / sqrt(input_a^2 + input_b^2))
  set run = $curplot

  setplot $search
  let gain_db = {$run}.gain_db
  if $step = 0
    let reference_db = gain_db
  else
    let compression_db = reference_db - gain_db
    if compression_db lt 1
      let low = amplitude
    else
      let high = amplitude
    end
  end
  if $step = 1
    let compressed = compression_db ge 1
  end
  let search_vin_mv = amplitude * 1e3
  let search_gain_db = gain_db
  print search_vin_mv search_gain_db
end

if compressed = 1
  let vin_peak_mv = low * 1e3
  print vin_peak_mv
else
  echo "gain compresses less than 1 dB at the top of the range, so no figure is measured"
end
.endc
.end
