wimqfg ac: closed-loop differential gain and -3 dB corners in ECG and EMG mode
.include ../ip/core.spice
.include ../ip/chan.spice

* supply and reference
vdd vdd 0 {vdd}
iref 0 iref 100n
riref iref 0 1g

* controls held awake, as the sequencer leaves them in READY
vmode mode 0 {emg*vdd}
rmode mode mb 10k
ven en0 0 {vdd}
ren en0 en 10k
vfsg fsg0 0 0
rfsg fsg0 fsg 10k
vfs fs0 0 0
rfs fs0 fs 10k
vfsb fsb0 0 {vdd}
rfsb fsb0 fsb 10k

* differential source on a grounded common mode, through the electrode models
vcm cm 0 0
vsig sp cm dc 0 ac 1
relp sp inp 51k
celp sp inp 47n
reln cm inn 51k
celn cm inn 47n

xdut vdd 0 inp inn iref mb en fsg fs fsb outp outn outp outn chan

* adc sampling load
clp outp 0 2p
cln outn 0 2p

.param emg=0

* the kit's reltol of 1e-4 stalls the operating point of the pseudo-resistor nodes
.option reltol=1e-2 gmin=1e-14 itl1=1000

.control
set wr_singlescale
set wr_vecnames

op
let op_vcm_v = v(xdut.vcm)
let op_outcm_v = (v(outp) + v(outn)) / 2
let op_ap_v = v(xdut.ap)
let op_bp_v = v(xdut.bp)
let op_gap_v = v(xdut.gap)
let op_gbp_v = v(xdut.gbp)
let op_o1p_v = v(xdut.o1p)
let op_idd_ecg_ua = -i(vdd) * 1e6
let op_cmfb_tail_vsd_v = v(vdd) - v(xdut.xcore.xcmfb.sc)
print op_cmfb_tail_vsd_v
print op_vcm_v op_outcm_v op_ap_v op_bp_v op_gap_v op_gbp_v op_o1p_v op_idd_ecg_ua
* reltol 1e-2 can settle on a false operating point, so a state that fails this check writes no data
let sane = (abs(v(xdut.vcm) - v(vdd) / 2) lt 0.03) & (abs(v(outp) + v(outn) - 2 * v(xdut.vcm)) lt 0.1)
let sane = sane & (v(xdut.ap) gt 0.1) & (v(xdut.bp) gt 0.1) & (v(xdut.bp) lt v(vdd))
if sane = 1
  ac dec 40 0.01 1meg
  let gdb = db(v(outp, outn)) - db(v(sp, cm))
  wrdata ac_ecg.dat gdb
else
  echo "ECG operating point is not plausible, so ac_ecg.dat is not written"
end

alterparam emg=1
reset
op
let op_emg_outcm_v = (v(outp) + v(outn)) / 2
let op_emg_o1p_v = v(xdut.o1p)
let op_emg_cmc_v = v(xdut.xcore.cmc)
let op_idd_emg_ua = -i(vdd) * 1e6
let op_emg_cmfb_tail_vsd_v = v(vdd) - v(xdut.xcore.xcmfb.sc)
print op_emg_cmfb_tail_vsd_v
print op_emg_outcm_v op_emg_o1p_v op_emg_cmc_v op_idd_emg_ua
let sane = (abs(v(xdut.vcm) - v(vdd) / 2) lt 0.03) & (abs(v(outp) + v(outn) - 2 * v(xdut.vcm)) lt 0.1)
let sane = sane & (v(xdut.ap) gt 0.1) & (v(xdut.bp) gt 0.1) & (v(xdut.bp) lt v(vdd))
if sane = 1
  ac dec 40 0.01 1meg
  let gdb = db(v(outp, outn)) - db(v(sp, cm))
  wrdata ac_emg.dat gdb
else
  echo "EMG operating point is not plausible, so ac_emg.dat is not written"
end
.endc
.end
