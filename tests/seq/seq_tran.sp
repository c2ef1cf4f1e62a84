wimqfg wake-up sequencer on kit transistors with its always-on gates and header, typical corner

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include build/seq/seq_aon.spice
.include build/seq/seq_count.spice
.include ip/afe.spice

* the channel as a load on the sequencer's nets, in place of the analog blocks
.subckt chan VDD VSS INP INN IREF MODE_BIAS BIAS_EN FSG FS FSB OUTP OUTN RETP RETN
CBIAS_EN BIAS_EN VSS 15f
CMODE_BIAS MODE_BIAS VSS 5f
* four long gate resets
CFSG FSG VSS 90f
CFS FS VSS 5f
CFSB FSB VSS 10f
COUTP OUTP VSS 2p
COUTN OUTN VSS 2p
RINP INP VSS 1meg
RINN INN VSS 1meg
RIREF IREF VSS 1meg
.ends chan

.param vsupply = 0.9
.param vmid    = {vsupply / 2}
.param period  = {1 / 32768}
.param edge    = {period / 2048}
.param t_wake  = 100u
.param t_mode  = 1100u

.temp 27
* trtol=1 and chgtol keep the PSP devices past the VDDL and reset edges
.option method=gear reltol=1e-4 chgtol=1e-16 trtol=1 gmin=1e-14

VDD vdd 0 {vsupply}

* pins through 1 kohm; period and edges are powers of two in seconds, because edges that are not exact in binary
* can land a hair from another breakpoint and stop ngspice with a timestep too small
VCLK clk_source 0 PULSE(0 {vsupply} {period / 2} {edge} {edge} {period / 2 - edge} {period})
RCLK clk_source clk 1k
VPD pd_source 0 PWL(0 {vsupply} {t_wake} {vsupply} {t_wake + edge} 0)
RPD pd_source pd 1k
VMODE mode_source 0 PWL(0 0 {t_mode} 0 {t_mode + edge} {vsupply})
RMODE mode_source mode 1k

XAFE vdd 0 inp inn iref clk mode pd outp outn ready afe
CREADY ready 0 10f

* edges are counted from the first clk rise after an event, which is edge 1
.meas tran t_clk TRIG v(clk) VAL={vmid} RISE=1 TARG v(clk) VAL={vmid} RISE=2
.meas tran t_pd WHEN v(pd)={vmid} FALL=1
.meas tran t_first WHEN v(clk)={vmid} RISE=1 TD={t_wake}
.meas tran t_mode_pin WHEN v(mode)={vmid} RISE=1
.meas tran t_mode_first WHEN v(clk)={vmid} RISE=1 TD={t_mode}

* wake-up
.meas tran t_fs_gate_close WHEN v(xafe.fs_gate)={vmid} RISE=1
.meas tran t_rst_n WHEN v(xafe.rstn)={vmid} RISE=1
.meas tran t_fs_gate WHEN v(xafe.fs_gate)={vmid} FALL=1
.meas tran t_fs WHEN v(xafe.fs)={vmid} FALL=1
.meas tran t_ready WHEN v(ready)={vmid} RISE=1
.meas tran t_ready_us PARAM='(t_ready - t_pd) * 1e6'
.meas tran fs_gate_close_us PARAM='(t_fs_gate_close - t_pd) * 1e6'
.meas tran rst_n_edge PARAM='1 + (t_rst_n - t_first) / t_clk'
.meas tran fs_gate_edge PARAM='1 + (t_fs_gate - t_first) / t_clk'
.meas tran fs_edge PARAM='1 + (t_fs - t_first) / t_clk'
.meas tran ready_edge PARAM='1 + (t_ready - t_first) / t_clk'

* mode change after ready
.meas tran t_drop WHEN v(ready)={vmid} FALL=1
.meas tran t_fs_gate_up WHEN v(xafe.fs_gate)={vmid} RISE=2
.meas tran t_mode_bias WHEN v(xafe.mode_bias)={vmid} RISE=1
.meas tran t_return WHEN v(ready)={vmid} RISE=2
.meas tran drop_edge PARAM='1 + (t_drop - t_mode_first) / t_clk'
.meas tran fs_gate_up_edge PARAM='1 + (t_fs_gate_up - t_mode_first) / t_clk'
.meas tran mode_bias_edge PARAM='1 + (t_mode_bias - t_mode_first) / t_clk'
.meas tran return_edge PARAM='1 + (t_return - t_mode_first) / t_clk'
.meas tran t_return_us PARAM='(t_return - t_mode_pin) * 1e6'

* power-down
.meas tran vddl_pd FIND v(xafe.vddl) AT={t_wake - 1u}
.meas tran t_vddl_up WHEN v(xafe.vddl)={0.9 * vsupply} RISE=1
.meas tran clk_g_pd MAX v(xafe.clkg) FROM=1u TO={t_wake - 1u}
.meas tran ready_pd MAX v(ready) FROM=1u TO={t_wake - 1u}
.meas tran fs_gate_pd MAX v(xafe.fs_gate) FROM=1u TO={t_wake - 1u}
.meas tran idd_pd AVG i(VDD) FROM=10u TO={t_wake - 1u}
.meas tran idd_ready AVG i(VDD) FROM={t_mode - 50u} TO={t_mode - 1u}
.meas tran vddl_pd_mv PARAM='vddl_pd * 1e3'
.meas tran vddl_pd_fraction PARAM='vddl_pd / vsupply'
.meas tran vddl_up_periods PARAM='(t_vddl_up - t_pd) / t_clk'
.meas tran clk_g_pd_fraction PARAM='clk_g_pd / vsupply'
.meas tran ready_pd_fraction PARAM='ready_pd / vsupply'
.meas tran fs_gate_pd_fraction PARAM='fs_gate_pd / vsupply'
.meas tran idd_pd_na PARAM='-idd_pd * 1e9'
.meas tran idd_ready_na PARAM='-idd_ready * 1e9'

.control
set num_threads=1
tran 1u 2200u
quit
.endc

.end
