wimqfg supply: average VDD current awake in ECG mode and in power-down, clock running throughout, with each path
.include ../ip/core.spice
.include ../ip/chan.spice
.include ../ip/afe.spice

* 32.768 kHz bench clock; period, delay and edges are powers of two in seconds, since edges that are not exact in
* binary can land a hair from another breakpoint and stop ngspice with a timestep too small
.param tclk={1/32768} tedge={tclk/2048}
vclk clk0 0 pulse(0 {vdd} {tclk/4} {tedge} {tedge} {tclk/2-tedge} {tclk})
rclk clk0 clk 1k

* supply up with PD high, wake-up, 1 ms awake after READY, then PD again for 2 ms
.param t_up={tclk/2} t_pd={2*tclk} t_awake={t_pd+32*tclk} t_sleep={t_awake+34*tclk}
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

* the standard cells on transistors need the tight relative, charge and truncation tolerances at every clock edge;
* the 1 us step limit stays: 10 us stopped the ecg deck with a timestep too small at a well diode
* trapezoidal integration, because with gear the step collapsed to 1.25e-18 s at the PD edge that powers the awake
* channel down at fast, whatever the step limit, solver or gmin
.option method=trap reltol=1e-4 itl1=1000 chgtol=1e-15 trtol=1 gmin=1e-14 klu
.save v(vdd) v(ready) v(outp) v(outn) i(vdd)
.save @n.xdut.xhdr.nsg13_lv_pmos[ids] @r.xdut.xrs.r1[i] @r.xdut.xrk.r1[i] @r.xdut.xrc.r1[i]
.save @n.xdut.xch.xbias.xpu1.nsg13_lv_pmos[ids] @n.xdut.xch.xbias.xpu2.nsg13_lv_pmos[ids]
.save @n.xdut.xch.xbias.xpu3.nsg13_lv_pmos[ids] @n.xdut.xch.xbias.xsv.nsg13_lv_pmos[ids]
.save @n.xdut.xch.xbias.xsg.nsg13_lv_pmos[ids] @n.xdut.xch.xbias.xip.nsg13_lv_pmos[ids]
.csparam vsupply={vdd}
.csparam t_pd={t_pd}
.csparam t_awake={t_awake}
.csparam t_sleep={t_sleep}
.tran 1u {t_sleep+2.05m}

.control
set num_threads=1
run

let half = vsupply / 2
let awake_from = t_awake
let awake_to = t_awake + 1m
let pd_from = t_sleep + 1m
let pd_to = t_sleep + 2m

* awake: READY rose after PD release and before the window, stayed up, and the outputs sit within 0.1 V of VDD/2
let t_ready = -1
meas tran t_ready when v(ready)=$&half rise=1 from=$&t_pd to=$&t_awake
if t_ready gt 0
  let awake_margin_ms = (t_awake - t_ready) * 1e3
  print awake_margin_ms
end
meas tran awake_ready_min_v min v(ready) from=$&awake_from to=$&awake_to
let cm_error_mv = abs((v(outp) + v(outn)) / 2 - half) * 1e3
meas tran awake_cm_error_mv max cm_error_mv from=$&awake_from to=$&awake_to
let awake = (t_ready gt 0) & (awake_ready_min_v gt half) & (awake_cm_error_mv lt 100)

* power-down: READY low and the outputs clamped
meas tran pd_ready_max_v max v(ready) from=$&pd_from to=$&pd_to
let out_max = (v(outp) + v(outn)) / 2 + abs(v(outp) - v(outn)) / 2
meas tran pd_out_max_v max out_max from=$&pd_from to=$&pd_to
let asleep = (pd_ready_max_v lt half) & (pd_out_max_v lt 0.05)

let t_ready_low = -1
meas tran t_ready_low when v(ready)=$&half fall=1 from=$&t_sleep
if t_ready_low gt 0
  let ready_low_after_pd_us = (t_ready_low - t_sleep) * 1e6
  print ready_low_after_pd_us
end

* supply and its paths: header into VDDL, always-on synchroniser, always-on gates, channel
let supply_ua = -i(vdd) * 1e6
let supply_na = -i(vdd) * 1e9
let header_na = @n.xdut.xhdr.nsg13_lv_pmos[ids] * 1e9
let sync_na = @r.xdut.xrs.r1[i] * 1e9
let clamp_na = @r.xdut.xrk.r1[i] * 1e9
let channel_na = @r.xdut.xrc.r1[i] * 1e9
let channel_ua = @r.xdut.xrc.r1[i] * 1e6

* bias bank paths: the pull-ups carry the enable switches' leakage, then the VCM and VGB divider switches and the
* enable inverter
let ib1_na = @n.xdut.xch.xbias.xpu1.nsg13_lv_pmos[ids] * 1e9
let ib2_na = @n.xdut.xch.xbias.xpu2.nsg13_lv_pmos[ids] * 1e9
let ib3_na = @n.xdut.xch.xbias.xpu3.nsg13_lv_pmos[ids] * 1e9
let vcm_na = @n.xdut.xch.xbias.xsv.nsg13_lv_pmos[ids] * 1e9
let vgb_na = @n.xdut.xch.xbias.xsg.nsg13_lv_pmos[ids] * 1e9
let enable_na = @n.xdut.xch.xbias.xip.nsg13_lv_pmos[ids] * 1e9

* a channel that is not awake or not in power-down gets no figure of that state
if awake
  meas tran idd_ecg_ua avg supply_ua from=$&awake_from to=$&awake_to
  meas tran awake_header_na avg header_na from=$&awake_from to=$&awake_to
  meas tran awake_sync_na avg sync_na from=$&awake_from to=$&awake_to
  meas tran awake_clamp_na avg clamp_na from=$&awake_from to=$&awake_to
  meas tran awake_channel_ua avg channel_ua from=$&awake_from to=$&awake_to
else
  echo "the channel is not awake, so no awake figure is measured"
end

if asleep
  meas tran idd_pd_na avg supply_na from=$&pd_from to=$&pd_to
  meas tran pd_header_na avg header_na from=$&pd_from to=$&pd_to
  meas tran pd_sync_na avg sync_na from=$&pd_from to=$&pd_to
  meas tran pd_clamp_na avg clamp_na from=$&pd_from to=$&pd_to
  meas tran pd_channel_na avg channel_na from=$&pd_from to=$&pd_to
  meas tran pd_bias_ib1_na avg ib1_na from=$&pd_from to=$&pd_to
  meas tran pd_bias_ib2_na avg ib2_na from=$&pd_from to=$&pd_to
  meas tran pd_bias_ib3_na avg ib3_na from=$&pd_from to=$&pd_to
  meas tran pd_bias_vcm_na avg vcm_na from=$&pd_from to=$&pd_to
  meas tran pd_bias_vgb_na avg vgb_na from=$&pd_from to=$&pd_to
  meas tran pd_bias_enable_na avg enable_na from=$&pd_from to=$&pd_to
* the channel less its bias paths is the core and the gain network; what no path carries must be near zero
  let pd_core_na = pd_channel_na - pd_bias_ib1_na - pd_bias_ib2_na - pd_bias_ib3_na - pd_bias_vcm_na - pd_bias_vgb_na - pd_bias_enable_na
  let pd_unlisted_na = idd_pd_na - pd_header_na - pd_sync_na - pd_clamp_na - pd_channel_na
  print pd_core_na pd_unlisted_na
else
  echo "the channel is not in power-down, so no power-down figure is measured"
end
.endc
.end
