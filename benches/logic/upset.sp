wimqfg upset: the counting part's flip-flops started in READY or in an unused state, whole circuit
.include ../../ip/core.spice
.include ../../ip/chan.spice
.include ../../ip/afe.spice

* start = 0: PD just released, the synchroniser in reset and seq_count in READY, as VDDL could come up
* start = 1: the synchroniser released and seq_count in the unused encoding 1111 with its count at 15
* start = 2: the synchroniser released and seq_count in READY, a state that holds at DC, then a 2 us PD pulse that
* resets both from the PD pin, as a READY state at power-up would be reset from it
.param start=1 unused={start == 1} sync={start > 0} t_pulse=1u
* 32.768 kHz bench clock, first edge a quarter period in; period, delay and edges are powers of two in seconds,
* since edges that are not exact in binary can land a hair from another breakpoint and stop ngspice
.param tclk={1/32768} tedge={tclk/2048} t_first={tclk/4} t_end={t_first+27*tclk}
vclk clk0 0 pulse(0 {vdd} {t_first} {tedge} {tedge} {tclk/2-tedge} {tclk})
rclk clk0 clk 1k

* supply up and PD low from the start, MODE low
vdd vdd0 0 {vdd}
rvdd vdd0 vdd 1
vpd pd0 0 pwl(0 0 {t_pulse} 0 {t_pulse+tedge} {(start == 2)*vdd} {3*t_pulse} {(start == 2)*vdd} {3*t_pulse+tedge} 0)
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

* flip-flop states: net5 is the slave node, equal to Q, and net2 its complement. The instance names are those of
* build/seq/seq_aon.spice and build/seq/seq_count.spice, which the make target checks before the run.
* seq_aon: xu1 release_meta, xu2 rst_n
.ic v(xdut.xaon.xu1.net5)={sync*vdd} v(xdut.xaon.xu1.net2)={(1-sync)*vdd}
.ic v(xdut.xaon.xu2.net5)={sync*vdd} v(xdut.xaon.xu2.net2)={(1-sync)*vdd}
* seq_count state: xu48 and xu46 give fs_gate_c and fs_c from Q_N, xu51 ready_c and xu49 the bias bit from Q
.ic v(xdut.xcnt.xu48.net5)={(1-unused)*vdd} v(xdut.xcnt.xu48.net2)={unused*vdd}
.ic v(xdut.xcnt.xu46.net5)={(1-unused)*vdd} v(xdut.xcnt.xu46.net2)={unused*vdd}
.ic v(xdut.xcnt.xu51.net5)={vdd} v(xdut.xcnt.xu51.net2)=0
.ic v(xdut.xcnt.xu49.net5)={unused*vdd} v(xdut.xcnt.xu49.net2)={(1-unused)*vdd}
* count bits xu47, xu45, xu44, xu50; mode synchroniser xu53, xu54 and mode_bias_c xu52 at 0
.ic v(xdut.xcnt.xu47.net5)={unused*vdd} v(xdut.xcnt.xu47.net2)={(1-unused)*vdd}
.ic v(xdut.xcnt.xu45.net5)={unused*vdd} v(xdut.xcnt.xu45.net2)={(1-unused)*vdd}
.ic v(xdut.xcnt.xu44.net5)={unused*vdd} v(xdut.xcnt.xu44.net2)={(1-unused)*vdd}
.ic v(xdut.xcnt.xu50.net5)={unused*vdd} v(xdut.xcnt.xu50.net2)={(1-unused)*vdd}
.ic v(xdut.xcnt.xu53.net5)=0 v(xdut.xcnt.xu53.net2)={vdd}
.ic v(xdut.xcnt.xu54.net5)=0 v(xdut.xcnt.xu54.net2)={vdd}
.ic v(xdut.xcnt.xu52.net5)=0 v(xdut.xcnt.xu52.net2)={vdd}

* starting guesses for the channel's femtoampere nodes, as the wakeup bench gives its reference
.nodeset v(xdut.xch.ap)={vdd/2} v(xdut.xch.an)={vdd/2} v(xdut.xch.bp)={vdd/2} v(xdut.xch.bn)={vdd/2}
.nodeset v(outp)={vdd/2} v(outn)={vdd/2}

* the standard cells on transistors need the tight relative, charge and truncation tolerances at every clock edge
.option method=gear reltol=1e-4 itl1=1000 chgtol=1e-16 trtol=1 gmin=1e-14
.save v(vdd) v(ready) v(xdut.rstn) v(xdut.fs_gate) v(xdut.fs) v(xdut.mode_bias) v(xdut.fsgc) v(xdut.rdyc)
.csparam vsupply={vdd}
.csparam t_first={t_first}
.csparam t_end={t_end}
.csparam period={tclk}
.csparam start={start}
.tran 1u {t_end}

.control
set num_threads=1
run

let half = vsupply / 2
let settle = 1u
let window_end = t_end - settle
let on_first = t_first + settle

* READY's fall at the first clock edge when the encoding showed it, and its rise after that edge
let t_ready = -1
let t_fall = -1
meas tran t_ready when v(ready)=$&half rise=1 from=$&on_first
meas tran t_fall when v(ready)=$&half fall=1 from=0 to=$&on_first
meas tran rst_n_start_v find v(xdut.rstn) at=1n
meas tran ready_start_v find v(ready) at=1n
meas tran fs_gate_start_v find v(xdut.fsgc) at=1n
meas tran ready_c_start_v find v(xdut.rdyc) at=1n

if t_ready gt 0
  let ready_edge = 1 + (t_ready - t_first) / period
  let before_ready = t_ready - settle
  let after_ready = t_ready + settle
  meas tran ready_low_max_v max v(ready) from=$&on_first to=$&before_ready
  meas tran ready_high_min_v min v(ready) from=$&after_ready to=$&window_end
  print ready_edge

* from READY, READY stays low until edge 25; from the unused encoding it shows the READY bit until the first
* edge and is back on edge 24
  let expected_edge = 25 - (start eq 1)
  let upset_pass = (abs(ready_edge - expected_edge) lt 0.05) & (ready_low_max_v lt half) & (ready_high_min_v gt half)
  if start gt 0
    let upset_pass = upset_pass & (t_fall gt 0) & (ready_start_v gt half)
  else
    meas tran ready_early_max_v max v(ready) from=0 to=$&on_first
    let upset_pass = upset_pass & (ready_early_max_v lt half)
  end
else
  echo "READY did not rise after the first clock edge"
  let upset_pass = 0
end
print upset_pass
.endc
.end
