wimqfg mode edge: MODE rises shortly after a clock edge while READY is high, whole circuit
.include ../../ip/core.spice
.include ../../ip/chan.spice
.include ../../ip/afe.spice

* 32.768 kHz bench clock running throughout; period, delay and edges are powers of two in seconds, since edges that
* are not exact in binary can land a hair from another breakpoint and stop ngspice with a timestep too small
.param tclk={1/32768} tedge={tclk/2048}
vclk clk0 0 pulse(0 {vdd} {tclk/4} {tedge} {tedge} {tclk/2-tedge} {tclk})
rclk clk0 clk 1k

* supply up with PD high, wake-up in ECG mode, then MODE rises 2^-20 s (0.95 us) after the clock edge at 34.25
* periods, eight periods after READY, and the run ends 30 periods later
.param t_up={tclk/2} t_pd={2*tclk} t_edge={tclk/4+34*tclk} t_mode={t_edge+pow(2,-20)} t_end={t_mode+30*tclk}
vdd vdd0 0 pwl(0 0 {t_up} {vdd})
rvdd vdd0 vdd 1
vpd pd0 0 pwl(0 0 {t_up} {vdd} {t_pd} {vdd} {t_pd+tedge} 0)
rpd pd0 pd 1k
vmode mode0 0 pwl(0 0 {t_mode} 0 {t_mode+tedge} {vdd})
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
.option method=gear reltol=1e-4 itl1=1000 chgtol=1e-16 trtol=1 gmin=1e-14
.save v(vdd) v(ready) v(mode) v(xdut.mode_bias) v(xdut.fs_gate) v(xdut.fs)
.csparam vsupply={vdd}
.csparam t_pd={t_pd}
.csparam t_edge={t_edge}
.csparam t_mode={t_mode}
.csparam t_end={t_end}
.csparam period={tclk}
.tran 1u {t_end}

.control
set num_threads=1
run

let half = vsupply / 2
let settle = 1u
let window_end = t_end - settle

* events after the MODE edge, each -1 until measured
let t_ready = -1
let t_fall = -1
let t_bias = -1
let t_return = -1
let t_gate = -1
let t_fs = -1
meas tran t_ready when v(ready)=$&half rise=1 from=$&t_pd to=$&t_mode
meas tran t_fall when v(ready)=$&half fall=1 from=$&t_mode
meas tran t_bias when v(xdut.mode_bias)=$&half rise=1 from=$&t_mode
meas tran t_gate when v(xdut.fs_gate)=$&half rise=1 from=$&t_mode
meas tran t_fs when v(xdut.fs)=$&half rise=1 from=$&t_mode
let from_fall = t_fall + settle
meas tran t_return when v(ready)=$&half rise=1 from=$&from_fall

* clock edges after the one that MODE follows, and the levels between the events
let all_measured = (t_ready gt 0) & (t_fall gt 0) & (t_bias gt 0) & (t_return gt 0) & (t_gate gt 0) & (t_fs gt 0)
if all_measured
  let ready_fall_edge = (t_fall - t_edge) / period
  let mode_bias_edge = (t_bias - t_edge) / period
  let ready_return_edge = (t_return - t_edge) / period
  let fs_gate_edge = (t_gate - t_edge) / period
  let fs_edge = (t_fs - t_edge) / period
  print ready_fall_edge mode_bias_edge ready_return_edge fs_gate_edge fs_edge

  let ready_on = t_ready + settle
  let before_fall = t_fall - settle
  let after_fall = t_fall + settle
  let before_return = t_return - settle
  let after_return = t_return + settle
  let before_bias = t_bias - settle
  let after_bias = t_bias + settle
  meas tran ready_high_min_v min v(ready) from=$&ready_on to=$&before_fall
  meas tran ready_low_max_v max v(ready) from=$&after_fall to=$&before_return
  meas tran ready_again_min_v min v(ready) from=$&after_return to=$&window_end
  meas tran mode_bias_low_max_v max v(xdut.mode_bias) from=$&t_pd to=$&before_bias
  meas tran mode_bias_high_min_v min v(xdut.mode_bias) from=$&after_bias to=$&window_end

* READY falls on the third edge, MODE_BIAS moves on the fourth while READY is low, READY is back 22 edges later,
* and no level crosses VDD/2 in between
  let on_edges = (abs(ready_fall_edge - 3) lt 0.05) & (abs(mode_bias_edge - 4) lt 0.05)
  let on_edges = on_edges & (abs(ready_return_edge - 26) lt 0.05)
  let on_edges = on_edges & (abs(fs_gate_edge - 3) lt 0.05) & (abs(fs_edge - 3) lt 0.05)
  let clean = (ready_high_min_v gt half) & (ready_low_max_v lt half) & (ready_again_min_v gt half)
  let clean = clean & (mode_bias_low_max_v lt half) & (mode_bias_high_min_v gt half)
  let mode_edge_pass = on_edges & clean
  print mode_edge_pass
else
  echo "an event after the MODE edge was not seen, so the run has no edge figures"
  let mode_edge_pass = 0
  print mode_edge_pass t_ready t_fall t_bias t_gate t_fs t_return
end
.endc
.end
