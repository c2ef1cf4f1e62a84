wimqfg wake_channel: the channel's wake-up with the sequencer's outputs replayed from its counts, against its own settled state
.include ../ip/core.spice
.include ../ip/chan.spice

* the sequencer's counts (mk/seq.mk) and its clock, whose first rising edge comes a quarter period after PD release;
* FS_GATE falls on edge 3 + n_bias after the synchroniser's two and the step out of power-down, FS n_gate edges
* later and READY n_fs edges after that
.param n_bias=16 n_gate=2 n_fs=4
.param tclk={1/32768} tedge={tclk/2048} t_pd={2*tclk}
.param t_gate={t_pd+(2.25+n_bias)*tclk} t_fs={t_gate+n_gate*tclk} t_ready={t_fs+n_fs*tclk}

* supply up from 0 V with the controls in power-down, then the replayed sequence from t_pd; the dc values are the
* READY state, which the settled operating point after the transient takes
vdd vdd 0 dc {vdd} pwl(0 0 {tclk/2} {vdd})
iref 0 iref 100n
riref iref 0 1g
vmb mb0 0 {emg*vdd}
rmb mb0 mb 10k
ven en0 0 dc {vdd} pwl(0 0 {t_pd} 0 {t_pd+tedge} {vdd})
ren en0 en 10k
vfsg fsg0 0 dc 0 pwl(0 0 {t_pd} 0 {t_pd+tedge} {vdd} {t_gate} {vdd} {t_gate+tedge} 0)
rfsg fsg0 fsg 10k
vfs fs0 0 dc 0 pwl(0 {vdd} {t_fs} {vdd} {t_fs+tedge} 0)
rfs fs0 fs 10k
vfsb fsb0 0 dc {vdd} pwl(0 0 {t_fs} 0 {t_fs+tedge} {vdd})
rfsb fsb0 fsb 10k
vpd pd 0 dc 0 pwl(0 {vdd} {t_pd} {vdd} {t_pd+tedge} 0)
vready ready 0 dc {vdd} pwl(0 0 {t_ready} 0 {t_ready+tedge} {vdd})

* electrodes on a quiet input
relp inp 0 51k
celp inp 0 47n
reln inn 0 51k
celn inn 0 47n

xdut vdd 0 inp inn iref mb en fsg fs fsb outp outn outp outn chan
clp outp 0 2p
cln outn 0 2p

.param emg=0

* starting guesses for the femtoampere nodes of the settled operating point, as in the ac bench
.nodeset v(xdut.ap)={vdd/2} v(xdut.an)={vdd/2} v(xdut.bp)={vdd/2} v(xdut.bn)={vdd/2}
.nodeset v(xdut.gap)={0.25*vdd} v(xdut.gan)={0.25*vdd} v(xdut.gbp)={0.25*vdd} v(xdut.gbn)={0.25*vdd}
.nodeset v(outp)={vdd/2} v(outn)={vdd/2}

* the transient keeps ngspice's default abstol, which at 1e-15 made it fifty times slower; the operating point
* below is solved at 1e-15
.option method=gear reltol=1e-4 itl1=1000 chgtol=1e-15 trtol=1 gmin=1e-15
.save v(vdd) v(pd) v(ready) v(outp) v(outn) v(xdut.vcm) v(xdut.ap) v(xdut.bp)
.tran 1u {t_pd+2.6m}

.control
set num_threads=1
set numdgt=15
set wr_singlescale
set wr_vecnames

run
set record = $curplot

* settled state of this same part, every control at its READY level, solved afresh from the starting guesses
* (reset) rather than from the end of the record, and checked for a false solution as the ac bench does
reset
option reltol=1e-2 abstol=1e-15
op
let vod_settled_mv = (v(outp) - v(outn)) * 1e3
let outcm_settled_v = (v(outp) + v(outn)) / 2
print vod_settled_mv outcm_settled_v
let sane = (abs(v(xdut.vcm) - v(vdd) / 2) lt 0.03) & (abs(outcm_settled_v - v(xdut.vcm)) lt 0.05)
let sane = sane & (v(xdut.ap) gt 0.1) & (v(xdut.bp) gt 0.1) & (v(xdut.bp) lt v(vdd))
set reference = $&vod_settled_mv
set plausible = $&sane

setplot $record
let vod = v(outp) - v(outn)
let vodref = vod * 0 + $reference / 1e3
let vocm = (v(outp) + v(outn)) / 2
let pd = v(pd)
let ready = v(ready)
let vdd = v(vdd)
let vod_end_mv = vod[length(vod) - 1] * 1e3
print vod_end_mv
if $plausible = 1
  wrdata wakeup.dat pd ready vod vodref vocm vdd
else
  echo "the settled operating point is not plausible, so wakeup.dat is not written"
end
.endc
.end
