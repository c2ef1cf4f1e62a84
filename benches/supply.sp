wimqfg supply: average VDD current awake in ECG mode and in power-down, clock running throughout
.include ../ip/core.spice
.include ../ip/chan.spice
.include ../ip/afe.spice

* 32.768 kHz bench clock; period, delay and edges are powers of two in seconds, since edges that are not exact in
* binary can land a hair from another breakpoint and stop ngspice with a timestep too small
.param tclk={1/32768} tedge={tclk/2048}
vclk clk0 0 pulse(0 {vdd} {tclk/4} {tedge} {tedge} {tclk/2-tedge} {tclk})
rclk clk0 clk 1k

* supply up with PD high, wake-up, 1 ms awake after READY, then PD again for 2 ms
.param t_up={tclk/2} t_pd={2*tclk} t_awake={t_pd+24*tclk} t_sleep={t_awake+34*tclk}
vdd vdd0 0 pwl(0 0 {t_up} {vdd})
rvdd vdd0 vdd 1
vpd pd0 0 pwl(0 0 {t_up} {vdd} {t_pd} {vdd} {t_pd+tedge} 0 {t_sleep} 0 {t_sleep+tedge} {vdd})
rpd pd0 pd 1k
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

* the standard cells on transistors need the tight relative, charge and truncation tolerances at every clock edge
.option method=gear reltol=1e-4 itl1=1000 chgtol=1e-16 trtol=1
.save v(vdd) v(pd) v(ready) i(vdd) @n.xdut.xhdr.nsg13_lv_pmos[ids]
.tran 1u {t_sleep+2.05m}

* READY must be up before the awake window opens
.meas tran t_ready when v(ready)={vdd/2} rise=1
.meas tran awake_margin_ms param='(t_awake - t_ready)*1e3'
.meas tran idd_awake avg i(vdd) from={t_awake} to={t_awake+1m}
.meas tran idd_sleep avg i(vdd) from={t_sleep+1m} to={t_sleep+2m}
.meas tran ihdr_awake avg @n.xdut.xhdr.nsg13_lv_pmos[ids] from={t_awake} to={t_awake+1m}
.meas tran ihdr_sleep avg @n.xdut.xhdr.nsg13_lv_pmos[ids] from={t_sleep+1m} to={t_sleep+2m}
.meas tran t_ready_low when v(ready)={vdd/2} fall=1
.meas tran ready_low_after_pd_us param='(t_ready_low - t_sleep)*1e6'
.meas tran idd_ecg_ua param='-idd_awake*1e6'
.meas tran idd_pd_na param='-idd_sleep*1e9'
.meas tran idd_logic_ecg_na param='ihdr_awake*1e9'
.meas tran idd_logic_pd_na param='ihdr_sleep*1e9'
.end
