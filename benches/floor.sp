wimqfg floor: the noise bench with the operating point and gate-following ratio that the input-noise floor model takes, on the schematic
.include ../ip/core.spice
.include ../ip/chan.spice

* supply and reference
vdd vdd 0 {vdd}
iref 0 iref 100n
riref iref 0 1g

* controls held awake in ECG mode
vmode mode 0 0
rmode mode mb 10k
ven en0 0 {vdd}
ren en0 en 10k
vfsg fsg0 0 0
rfsg fsg0 fsg 10k
vfs fs0 0 0
rfs fs0 fs 10k
vfsb fsb0 0 {vdd}
rfsb fsb0 fsb 10k

* electrodes, noiseless so that the figure is the front end's own
vcm cm 0 0
vsig sp cm dc 0 ac 1
relp sp inp 51k noisy=0
celp sp inp 47n
reln cm inn 51k noisy=0
celn cm inn 47n

xdut vdd 0 inp inn iref mb en fsg fs fsb outp outn outp outn chan

* the circuit temperature as a node voltage, for the noise floor figures
btemperature temperature 0 v=temper

* adc sampling load
clp outp 0 2p
cln outn 0 2p

* starting guesses for the femtoampere nodes (wells, gates) and the outputs, without which the
* operating point of some mismatch samples and of the slow corner does not converge
.nodeset v(xdut.ap)={vdd/2} v(xdut.an)={vdd/2} v(xdut.bp)={vdd/2} v(xdut.bn)={vdd/2}
.nodeset v(xdut.gap)={0.25*vdd} v(xdut.gan)={0.25*vdd} v(xdut.gbp)={0.25*vdd} v(xdut.gbn)={0.25*vdd}
.nodeset v(outp)={vdd/2} v(outn)={vdd/2}

* the kit's reltol of 1e-4 stalls the operating point of the pseudo-resistor nodes
.option reltol=1e-2 abstol=1e-15 gmin=1e-15 itl1=1000

.control
set wr_singlescale
set wr_vecnames
op

* levels of the high-impedance nodes
let op_vcm_v = v(xdut.vcm)
let op_outp_v = v(outp)
let op_ap_v = v(xdut.ap)
let op_an_v = v(xdut.an)
let op_bp_v = v(xdut.bp)
let op_bn_v = v(xdut.bn)
let op_gap_v = v(xdut.gap)
let op_gan_v = v(xdut.gan)
let op_gbp_v = v(xdut.gbp)
let op_gbn_v = v(xdut.gbn)
let op_s1_v = v(xdut.xcore.xfdda.s1)
let op_s2_v = v(xdut.xcore.xfdda.s2)
let op_vpr_v = v(xdut.vpr)
let op_vgr0_v = v(xdut.vgr0)
let op_vgr_v = v(xdut.xcore.xfdda.vgr)
print op_vcm_v op_outp_v op_ap_v op_an_v op_bp_v op_bn_v op_gap_v op_gan_v op_gbp_v op_gbn_v op_s1_v op_s2_v op_vgr0_v op_vgr_v op_vpr_v
let op_cmfb_tail_vsd_v = v(vdd) - v(xdut.xcore.xcmfb.sc)
print op_cmfb_tail_vsd_v

* DC current of the A and B nodes, carried by their pseudo-resistors, in pA from the reference into the node
let op_ap_pr_pa = @n.xdut.xfb.xpap1.nsg13_lv_pmos[ids] * 1e12
let op_bp_pr_pa = @n.xdut.xfb.xpbp1.nsg13_lv_pmos[ids] * 1e12
print op_ap_pr_pa op_bp_pr_pa

* what the nodes carry, in pA into each device terminal on the node
let op_ap_pair_bulk_pa = (@n.xdut.xcore.xfdda.xm1pa.nsg13_lv_pmos[ibe] + @n.xdut.xcore.xfdda.xm1pb.nsg13_lv_pmos[ibe]) * 1e12
let op_bp_pair_bulk_pa = (@n.xdut.xcore.xfdda.xm2pa.nsg13_lv_pmos[ibe] + @n.xdut.xcore.xfdda.xm2pb.nsg13_lv_pmos[ibe]) * 1e12
let op_ap_well_pa = (@d.xdut.xcaps.xdap.xdnwpsub.douter[id] + @d.xdut.xcaps.xdap.xdnwpsub.douteredge0[id]) * -1e12
let op_bp_well_pa = (@d.xdut.xcaps.xdbp.xdnwpsub.douter[id] + @d.xdut.xcaps.xdbp.xdnwpsub.douteredge0[id]) * -1e12
let op_ap_switch_gate_pa = @n.xdut.xfb.xsap.nsg13_lv_pmos[ige] * -1e12
let op_bp_switch_gate_pa = @n.xdut.xfb.xsbp.nsg13_lv_pmos[ige] * -1e12
print op_ap_pair_bulk_pa op_bp_pair_bulk_pa op_ap_well_pa op_bp_well_pa op_ap_switch_gate_pa op_bp_switch_gate_pa

* quasi-floating gates: tunnelling current of the two input halves and what leaker and reset carry
let op_gap_tunnel_pa = (@n.xdut.xcore.xfdda.xm1pa.nsg13_lv_pmos[ige] + @n.xdut.xcore.xfdda.xm1pb.nsg13_lv_pmos[ige]) * 1e12
let op_gbp_tunnel_pa = (@n.xdut.xcore.xfdda.xm2pa.nsg13_lv_pmos[ige] + @n.xdut.xcore.xfdda.xm2pb.nsg13_lv_pmos[ige]) * 1e12
let op_gap_leaker_pa = (@n.xdut.xcore.xfdda.xlap1.nsg13_lv_pmos[ids] - @n.xdut.xcore.xfdda.xlap2.nsg13_lv_pmos[ids]) * 1e12
let op_gap_reset_pa = @n.xdut.xcore.xfdda.xrap.nsg13_lv_nmos[ids] * 1e12
print op_gap_tunnel_pa op_gbp_tunnel_pa op_gap_leaker_pa op_gap_reset_pa

* what the noise floor of the input takes from the operating point: each pair's p side, its device figures,
* and the magnitude of every device terminal current on its gate and on its well, in pA
let cq_f = @c.xdut.xcaps.xcqap.c1[capacitance]
let cin_f = @c.xdut.xfb.xcinp.c1[capacitance]
let temp_c = v(temperature)
print cq_f cin_f temp_c
let p1_gm_us = (@n.xdut.xcore.xfdda.xm1pa.nsg13_lv_pmos[gm] + @n.xdut.xcore.xfdda.xm1pb.nsg13_lv_pmos[gm]) * 1e6
let p1_gmb_us = (@n.xdut.xcore.xfdda.xm1pa.nsg13_lv_pmos[gmb] + @n.xdut.xcore.xfdda.xm1pb.nsg13_lv_pmos[gmb]) * 1e6
let p1_cgg_ff = (@n.xdut.xcore.xfdda.xm1pa.nsg13_lv_pmos[cgg] + @n.xdut.xcore.xfdda.xm1pb.nsg13_lv_pmos[cgg]) * 1e15
let p1_area_um2 = (@n.xdut.xcore.xfdda.xm1pa.nsg13_lv_pmos[w] * @n.xdut.xcore.xfdda.xm1pa.nsg13_lv_pmos[l] + @n.xdut.xcore.xfdda.xm1pb.nsg13_lv_pmos[w] * @n.xdut.xcore.xfdda.xm1pb.nsg13_lv_pmos[l]) * 1e12
let p1_tunnel_pa = op_gap_tunnel_pa
let p1_gate_sum_pa = abs(@n.xdut.xcore.xfdda.xm1pa.nsg13_lv_pmos[ige]) + abs(@n.xdut.xcore.xfdda.xm1pb.nsg13_lv_pmos[ige])
let p1_gate_sum_pa = p1_gate_sum_pa + abs(@n.xdut.xcore.xfdda.xlap1.nsg13_lv_pmos[ise])
let p1_gate_sum_pa = p1_gate_sum_pa + abs(@n.xdut.xcore.xfdda.xlap2.nsg13_lv_pmos[ide] + @n.xdut.xcore.xfdda.xlap2.nsg13_lv_pmos[ige])
let p1_gate_sum_pa = p1_gate_sum_pa + abs(@n.xdut.xcore.xfdda.xrap.nsg13_lv_nmos[ide])
let p1_gate_sum_pa = p1_gate_sum_pa * 1e12
let p1_well_sum_pa = abs(@n.xdut.xcore.xfdda.xm1pa.nsg13_lv_pmos[ibe]) + abs(@n.xdut.xcore.xfdda.xm1pb.nsg13_lv_pmos[ibe])
let p1_well_sum_pa = p1_well_sum_pa + abs(@n.xdut.xfb.xpap1.nsg13_lv_pmos[ide] + @n.xdut.xfb.xpap1.nsg13_lv_pmos[ige])
let p1_well_sum_pa = p1_well_sum_pa + abs(@n.xdut.xfb.xsap.nsg13_lv_pmos[ide])
let p1_well_sum_pa = p1_well_sum_pa + abs(@n.xdut.xfb.xnap.nsg13_lv_nmos[ide]) + abs(op_ap_well_pa * 1e-12)
let p1_well_sum_pa = p1_well_sum_pa * 1e12
let p1_leaker_gm_us = (@n.xdut.xcore.xfdda.xlap1.nsg13_lv_pmos[gm] + @n.xdut.xcore.xfdda.xlap2.nsg13_lv_pmos[gm]) * 1e6
let p1_leaker_area_um2 = (@n.xdut.xcore.xfdda.xlap1.nsg13_lv_pmos[w] * @n.xdut.xcore.xfdda.xlap1.nsg13_lv_pmos[l] + @n.xdut.xcore.xfdda.xlap2.nsg13_lv_pmos[w] * @n.xdut.xcore.xfdda.xlap2.nsg13_lv_pmos[l]) * 1e12
print p1_leaker_gm_us p1_leaker_area_um2 p1_gm_us p1_gmb_us p1_cgg_ff p1_area_um2 p1_tunnel_pa p1_gate_sum_pa p1_well_sum_pa
let p2_gm_us = (@n.xdut.xcore.xfdda.xm2pa.nsg13_lv_pmos[gm] + @n.xdut.xcore.xfdda.xm2pb.nsg13_lv_pmos[gm]) * 1e6
let p2_gmb_us = (@n.xdut.xcore.xfdda.xm2pa.nsg13_lv_pmos[gmb] + @n.xdut.xcore.xfdda.xm2pb.nsg13_lv_pmos[gmb]) * 1e6
let p2_area_um2 = (@n.xdut.xcore.xfdda.xm2pa.nsg13_lv_pmos[w] * @n.xdut.xcore.xfdda.xm2pa.nsg13_lv_pmos[l] + @n.xdut.xcore.xfdda.xm2pb.nsg13_lv_pmos[w] * @n.xdut.xcore.xfdda.xm2pb.nsg13_lv_pmos[l]) * 1e12
let p2_gate_sum_pa = abs(@n.xdut.xcore.xfdda.xm2pa.nsg13_lv_pmos[ige]) + abs(@n.xdut.xcore.xfdda.xm2pb.nsg13_lv_pmos[ige])
let p2_gate_sum_pa = p2_gate_sum_pa + abs(@n.xdut.xcore.xfdda.xlbp1.nsg13_lv_pmos[ise])
let p2_gate_sum_pa = p2_gate_sum_pa + abs(@n.xdut.xcore.xfdda.xlbp2.nsg13_lv_pmos[ide] + @n.xdut.xcore.xfdda.xlbp2.nsg13_lv_pmos[ige])
let p2_gate_sum_pa = p2_gate_sum_pa + abs(@n.xdut.xcore.xfdda.xrbp.nsg13_lv_nmos[ide])
let p2_gate_sum_pa = p2_gate_sum_pa * 1e12
let p2_well_sum_pa = abs(@n.xdut.xcore.xfdda.xm2pa.nsg13_lv_pmos[ibe]) + abs(@n.xdut.xcore.xfdda.xm2pb.nsg13_lv_pmos[ibe])
let p2_well_sum_pa = p2_well_sum_pa + abs(@n.xdut.xfb.xpbp1.nsg13_lv_pmos[ide])
let p2_well_sum_pa = p2_well_sum_pa + abs(@n.xdut.xfb.xsbp.nsg13_lv_pmos[ide])
let p2_well_sum_pa = p2_well_sum_pa + abs(@n.xdut.xfb.xnbp.nsg13_lv_nmos[ide]) + abs(op_bp_well_pa * 1e-12)
let p2_well_sum_pa = p2_well_sum_pa * 1e12
let p2_leaker_gm_us = (@n.xdut.xcore.xfdda.xlbp1.nsg13_lv_pmos[gm] + @n.xdut.xcore.xfdda.xlbp2.nsg13_lv_pmos[gm]) * 1e6
let p2_leaker_area_um2 = (@n.xdut.xcore.xfdda.xlbp1.nsg13_lv_pmos[w] * @n.xdut.xcore.xfdda.xlbp1.nsg13_lv_pmos[l] + @n.xdut.xcore.xfdda.xlbp2.nsg13_lv_pmos[w] * @n.xdut.xcore.xfdda.xlbp2.nsg13_lv_pmos[l]) * 1e12
print p2_leaker_gm_us p2_leaker_area_um2 p2_gm_us p2_gmb_us p2_area_um2 p2_gate_sum_pa p2_well_sum_pa

* reltol 1e-2 can settle on a false operating point, so the noise runs only from a plausible one
let sane = (abs(v(xdut.vcm) - v(vdd) / 2) lt 0.03) & (abs(v(outp) + v(outn) - 2 * v(xdut.vcm)) lt 0.1)
let sane = sane & (v(xdut.ap) gt 0.1) & (v(xdut.bp) gt 0.1) & (v(xdut.bp) lt v(vdd))
if sane = 1
  ac dec 10 0.5 150
  let follow1 = v(xdut.gap) / v(xdut.ap)
  let follow2 = v(xdut.gbp) / v(xdut.bp)
  let follow1_re = real(follow1)
  let follow1_im = imag(follow1)
  let follow2_re = real(follow2)
  let follow2_im = imag(follow2)
  wrdata follow.dat follow1_re follow1_im follow2_re follow2_im
  noise v(outp, outn) vsig dec 20 0.5 150 1
  setplot noise2
  print all > noise_shares.txt
else
  echo "operating point is not plausible, so no noise is run"
end
.endc
.end
