wimqfg noise: input-referred noise from 0.5 to 150 Hz in ECG mode, with each device's share and the high-impedance nodes' operating point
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

* electrodes, noiseless so that the figure is the front end's own
vcm cm 0 0
vsig sp cm dc 0 ac 1
relp sp inp 51k noisy=0
celp sp inp 47n
reln cm inn 51k noisy=0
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
.option reltol=1e-2 abstol=1e-15 gmin=1e-15 itl1=1000

.control
op

* levels of the high-impedance nodes; the floor bench prints what each device carries on them
let op_vcm_v = v(xdut.vcm)
let op_outp_v = v(outp)
let op_ap_v = v(xdut.ap)
let op_an_v = v(xdut.an)
let op_bp_v = v(xdut.bp)
let op_bn_v = v(xdut.bn)
let op_gap_v = v(xdut.gap)
let op_gan_v = v(xdut.gan)
let op_gbp_v = v(xdut.gbp)
let op_gbn_v = v(xdut.gbn)
let op_vgr0_v = v(xdut.vgr0)
let op_vpr_v = v(xdut.vpr)
print op_vcm_v op_outp_v op_ap_v op_an_v op_bp_v op_bn_v op_gap_v op_gan_v op_gbp_v op_gbn_v op_vgr0_v op_vpr_v

* reltol 1e-2 can settle on a false operating point, so the noise runs only from a plausible one
let sane = (abs(v(xdut.vcm) - v(vdd) / 2) lt 0.03) & (abs(v(outp) + v(outn) - 2 * v(xdut.vcm)) lt 0.1)
let sane = sane & (v(xdut.ap) gt 0.1) & (v(xdut.bp) gt 0.1) & (v(xdut.bp) lt v(vdd))
if sane = 1
  noise v(outp, outn) vsig dec 20 0.5 150 1
  setplot noise1
  set wr_singlescale
  set wr_vecnames
  let density = inoise_spectrum
  wrdata noise_density.dat density
  setplot noise2
  print all > noise_shares.txt
else
  echo "operating point is not plausible, so no noise is run"
end
.endc
.end
