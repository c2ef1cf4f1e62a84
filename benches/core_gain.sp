wimqfg core_gain: open-loop differential DC gain of the core alone, bulk-driven, gates reset, common-mode loop closed
.include ../ip/core.spice

vdd vdd 0 {vdd}

* bias sinks of one 0.1 uA unit each, as the bias bank gives them in ECG mode
iib1 ib1 0 100n
iib2 ib2 0 100n
iib3 ib3 0 100n

* VCM at mid-supply and VGR0 at 0.16 VDD from dividers, as the bias bank sets them; VGB at 0.05 VDD, between the
* 0.01 VDD at 27 C and 0.12 VDD at 70 C, fast, that the bias bank's replica chain gives it
rvct vdd vcm 1meg
rvcb vcm 0 1meg
rvgt vdd vgb 9.5meg
rvgb vgb 0 0.5meg
rvrt vdd vgr0 8.4meg
rvrb vgr0 0 1.6meg

* gate resets closed, so that the reset buffer holds the gates at VGR0; left open, the gates' femtoampere balance
* stalls the operating point of the extracted core for minutes or ends on a false one
rfsg fsg vdd 10k

* every input held at VCM through 1 Mohm, the differential source floating between the A inputs
rap ap vcm 1meg
ran an vcm 1meg
vd ap an dc 0
rbp bp vcm 1meg
rbn bn vcm 1meg

* the sense inputs on the outputs, as in the channel
xdut vdd 0 ap an bp bn gap gan gbp gbn o1p o1n outp outn outp outn vgb vgr0 vcm ib1 ib2 ib3 fsg core

.option abstol=1e-15 gmin=1e-15

.control
op
let op_outcm_v = (v(outp) + v(outn)) / 2
let op_vcm_v = v(vcm)
let op_o1_v = (v(o1p) + v(o1n)) / 2
let op_gap_v = v(gap)
print op_outcm_v op_vcm_v op_o1_v op_gap_v

* a false operating point gives no figure
let sane = (abs(op_outcm_v - op_vcm_v) lt 0.03) & (op_o1_v gt 0.05) & (op_o1_v lt v(vdd) - 0.2)
if sane = 1
  tf v(outp, outn) vd
  let dc_gain_db = db(transfer_function)
  print dc_gain_db
else
  echo "operating point is not plausible, so no gain is measured"
end
.endc
.end
