wimqfg ecg: whole-circuit transient gain after READY, 1 mV 20 Hz on +-150 mV electrode offsets with 10 mV of 50 Hz common mode
.include ../ip/core.spice
.include ../ip/chan.spice
.include ../ip/afe.spice

* 32.768 kHz bench clock, stopped 36 periods in (well after READY) with MODE fixed, so that the sequencer holds READY
* and the 50 ms record costs no clock edges; period, delay and edges are powers of two in seconds, since edges that are
* not exact in binary can land a hair from another breakpoint and stop ngspice with a timestep too small
.param tclk={1/32768} tedge={tclk/2048}
vclk clk0 0 pulse(0 {vdd} {tclk/4} {tedge} {tedge} {tclk/2-tedge} {tclk} 36)
rclk clk0 clk 1k

* supply up with PD high, then PD released
.param t_up={tclk/2} t_pd={2*tclk}
vdd vdd0 0 pwl(0 0 {t_up} {vdd})
rvdd vdd0 vdd 1
vpd pd0 0 pwl(0 0 {t_up} {vdd} {t_pd} {vdd} {t_pd+tedge} 0)
rpd pd0 pd 1k
vmode mode0 0 0
rmode mode0 mode 1k
iref 0 iref 100n
riref iref 0 1g

* electrodes: mains common mode, +-150 mV offsets and the 1 mV differential sine split over both
vcm cm 0 sin(0 10m 50)
vsp sp cm sin(0.15 0.5m 20)
vsn sn cm sin(-0.15 -0.5m 20)
relp sp inp 51k
celp sp inp 47n
reln sn inn 51k
celn sn inn 47n

xdut vdd 0 inp inn iref clk mode pd outp outn ready afe
clp outp 0 2p
cln outn 0 2p
cready ready 0 10f

* the standard cells on transistors need the tight relative, charge and truncation tolerances at every clock edge;
* a 10 us step limit stopped the run with a timestep too small at a well diode after the first clock edges
.option method=gear reltol=1e-4 itl1=1000 chgtol=1e-15 trtol=1 gmin=1e-14 klu
.save v(vdd) v(pd) v(ready) v(outp) v(outn) v(sp) v(sn)
* a 2 us step limit for the record after the clock stops
.tran 2u 55m

.control
set num_threads=1
* time steps below 1e-14 s near the clock edges need every digit to stay increasing in the record
set numdgt=15
set wr_singlescale
set wr_vecnames
run
let vod = v(outp) - v(outn)
let vin = v(sp) - v(sn)
let ready = v(ready)
let pd = v(pd)
let vdd = v(vdd)
wrdata ecg.dat vod vin ready pd vdd
.endc
.end
