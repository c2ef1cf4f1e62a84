wimqfg wakeup: power-down release to READY with the outputs settled, whole circuit from a dead supply
.include ../ip/core.spice
.include ../ip/chan.spice
.include ../ip/afe.spice

* supply ramps from 0 V with PD high, then PD is released
.param t_up={tclk/2} t_pd={2*tclk}
vdd vdd0 0 pwl(0 0 {t_up} {vdd})
rvdd vdd0 vdd 1
vpd pd0 0 pwl(0 0 {t_up} {vdd} {t_pd} {vdd} {t_pd+tedge} 0)
rpd pd0 pd 1k

* 32.768 kHz bench clock, running in power-down and through the wake-up, stopped 36 periods in (well after READY)
* because every edge on the standard-cell transistors costs seconds of simulation
* period, delay and edges are powers of two in seconds, since edges that are not exact in binary can land
* a hair from another breakpoint and stop ngspice with a timestep too small
.param tclk={1/32768} tedge={tclk/2048}
vclk clk0 0 pulse(0 {vdd} {tclk/4} {tedge} {tedge} {tclk/2-tedge} {tclk} 36)
rclk clk0 clk 1k
vmode mode0 0 0
rmode mode0 mode 1k
iref 0 iref 100n
riref iref 0 1g

* electrodes on a quiet input
relp inp 0 51k
celp inp 0 47n
reln inn 0 51k
celn inn 0 47n

xdut vdd 0 inp inn iref clk mode pd outp outn ready afe
clp outp 0 2p
cln outn 0 2p
cready ready 0 10f

* reference channel on a supply of its own, solved at its operating point before the transient
vddr vddr 0 {vdd}
irefr 0 irefr 100n
rirefr irefr 0 1g
vmbr mbr 0 0
venr enr 0 {vdd}
vfsgr fsgr 0 0
vfsr fsr 0 0
vfsbr fsbr 0 {vdd}
relpr rinp 0 51k
celpr rinp 0 47n
relnr rinn 0 51k
celnr rinn 0 47n
xref vddr 0 rinp rinn irefr mbr enr fsgr fsr fsbr routp routn routp routn chan
clpr routp 0 2p
clnr routn 0 2p
* starting guesses for the reference's femtoampere nodes, without which its operating point does not converge at 0 C
.nodeset v(xref.ap)={vdd/2} v(xref.an)={vdd/2} v(xref.bp)={vdd/2} v(xref.bn)={vdd/2} v(routp)={vdd/2} v(routn)={vdd/2}
.nodeset v(xref.gap)={0.11*vdd+0.1} v(xref.gan)={0.11*vdd+0.1} v(xref.gbp)={0.11*vdd+0.1} v(xref.gbn)={0.11*vdd+0.1}

* the standard cells on transistors need the tight relative, charge and truncation tolerances at every clock edge;
* the 1 us step limit stays: 10 us stopped the ecg deck with a timestep too small at a well diode
.option method=gear reltol=1e-4 itl1=1000 chgtol=1e-15 trtol=1 gmin=1e-14 klu
.save v(vdd) v(pd) v(ready) v(outp) v(outn) v(routp) v(routn) v(vddr) v(xref.vcm) v(xref.ap) v(xref.bp)
.tran 1u {t_pd+2.6m}

.control
set num_threads=1
* time steps below 1e-14 s near the clock edges need every digit to stay increasing in the record
set numdgt=15
set wr_singlescale
set wr_vecnames

* settled reference: the operating point at the channel benches' tolerance, because at 1e-4 and gmin 1e-14 it does
* not converge, checked for a false solution as they are
option reltol=1e-2 abstol=1e-15
op
let vod_ref_settled_mv = (v(routp) - v(routn)) * 1e3
let ref_outcm_v = (v(routp) + v(routn)) / 2
print vod_ref_settled_mv ref_outcm_v
let sane = (abs(v(xref.vcm) - v(vddr) / 2) lt 0.03) & (abs(ref_outcm_v - v(xref.vcm)) lt 0.05)
let sane = sane & (v(xref.ap) gt 0.1) & (v(xref.bp) gt 0.1) & (v(xref.bp) lt v(vddr))
set reference = $&vod_ref_settled_mv
set plausible = $&sane

* the reference is switched off for the transient, every source of it, since a dead channel with its enable and
* fast-settle inputs still driven stopped the transient's operating point at 0 C
option reltol=1e-4 abstol=1e-12
alter @vddr[dc] = 0
alter @irefr[dc] = 0
alter @venr[dc] = 0
alter @vfsbr[dc] = 0
run
let vod = v(outp) - v(outn)
let vodref = vod * 0 + $reference / 1e3
let vocm = (v(outp) + v(outn)) / 2
let pd = v(pd)
let ready = v(ready)
let vdd = v(vdd)
if $plausible = 1
  wrdata wakeup.dat pd ready vod vodref vocm vdd
else
  echo "the reference's operating point is not plausible, so wakeup.dat is not written"
end
.endc
.end
