wimqfg device: gate tunnelling, well junctions, gate following and flicker of the lv PMOS input device
.include corner.spice

* W10/L2 at 1 uA, well 0.45 V, drain 0.2 V, gate 0.1 V
vb b 0 0.45
vd d 0 0.2
vg g 0 0.1
is1 0 s1 1u
xm1 d g s1 b sg13_lv_pmos w=10u l=2u ng=1

* the same current at L = 0.5 and 8 um
is2 0 s2 1u
xm2 d g s2 b sg13_lv_pmos w=10u l=0.5u ng=1
is3 0 s3 1u
xm3 d g s3 b sg13_lv_pmos w=10u l=8u ng=1

* W5, off, drain 0.05, 0.25 and 0.5 V below the well
vr1 r1 0 0.4
vr2 r2 0 0.2
vr3 r3 0 -0.05
xr1 r1 b b b sg13_lv_pmos w=5u l=2u ng=1
xr2 r2 b b b sg13_lv_pmos w=5u l=2u ng=1
xr3 r3 b b b sg13_lv_pmos w=5u l=2u ng=1

* W5, off, source 0.1, 0.2 and 0.3 V above the well
vf1 f1 0 0.55
vf2 f2 0 0.65
vf3 f3 0 0.75
xf1 b f1 f1 b sg13_lv_pmos w=5u l=2u ng=1
xf2 b f2 f2 b sg13_lv_pmos w=5u l=2u ng=1
xf3 b f3 f3 b sg13_lv_pmos w=5u l=2u ng=1

* gate following: the W10/L2 device on its own well, 10 pF from well to gate, first-cut leakers to 0.1 V
* the source sits on 1 F, as it would on the tail of a differential pair
vq q0 0 0.45 ac 1
rq q0 q 1
isq 0 sq 1u
csq sq 0 1
xmq d gq sq q sg13_lv_pmos w=10u l=2u ng=1
xcq gq q cap_cmim w=81.6u l=81.6u
xlq1 g g gq g sg13_lv_pmos w=0.3u l=10u ng=1
xlq2 gq gq g g sg13_lv_pmos w=0.3u l=10u ng=1

* flicker at W/L = 5 and 1 uA, gate riding on the well (follow = 1) or held (follow = 0)
* the drain current is read through a zero source so that only the device makes noise
.param wn=10u follow=1
vn nb 0 0.45 ac 1
vnh nh 0 {0.1-0.45*follow}
eng ng nh nb 0 {follow}
isn 0 ns 1u
csn ns 0 1
xmn nd ng ns nb sg13_lv_pmos w={wn} l={wn/5} ng=1
vnd nd 0 0.2
hn no 0 vnd 1meg

.option gmin=1e-15 abstol=1e-15 reltol=1e-4
.control
set num_threads=1
op

* gate current of W10/L2 and its parts, pA out of the gate into the gate node
let ig_pa = @n.xm1.nsg13_lv_pmos[ige] * 1e12
let ig_channel_pa = (@n.xm1.nsg13_lv_pmos[igcs] + @n.xm1.nsg13_lv_pmos[igcd]) * 1e12
let ig_source_overlap_pa = (@n.xm1.nsg13_lv_pmos[igs] - @n.xm1.nsg13_lv_pmos[igcs]) * 1e12
let ig_drain_overlap_pa = (@n.xm1.nsg13_lv_pmos[igd] - @n.xm1.nsg13_lv_pmos[igcd]) * 1e12
let ig_channel_l05_pa = (@n.xm2.nsg13_lv_pmos[igcs] + @n.xm2.nsg13_lv_pmos[igcd]) * 1e12
let ig_channel_l8_pa = (@n.xm3.nsg13_lv_pmos[igcs] + @n.xm3.nsg13_lv_pmos[igcd]) * 1e12
let vsg_v = v(s1) - v(g)
let gm_us = @n.xm1.nsg13_lv_pmos[gm] * 1e6
let gmb_us = @n.xm1.nsg13_lv_pmos[gmb] * 1e6
let cgg_ff = @n.xm1.nsg13_lv_pmos[cgg] * 1e15
print ig_pa ig_channel_pa ig_source_overlap_pa ig_drain_overlap_pa ig_channel_l05_pa ig_channel_l8_pa
print vsg_v gm_us gmb_us cgg_ff

* junction currents, pA out of the well; the gate-edge part is printed beside the total
let well_drain_005_pa = -@n.xr1.nsg13_lv_pmos[ijd] * 1e12
let well_drain_025_pa = -@n.xr2.nsg13_lv_pmos[ijd] * 1e12
let well_drain_050_pa = -@n.xr3.nsg13_lv_pmos[ijd] * 1e12
let well_drain_050_edge_pa = -@n.xr3.nsg13_lv_pmos[ijdgat] * 1e12
let well_source_01_pa = -@n.xf1.nsg13_lv_pmos[ijs] * 1e12
let well_source_02_pa = -@n.xf2.nsg13_lv_pmos[ijs] * 1e12
let well_source_03_pa = -@n.xf3.nsg13_lv_pmos[ijs] * 1e12
print well_drain_005_pa well_drain_025_pa well_drain_050_pa well_drain_050_edge_pa
print well_source_01_pa well_source_02_pa well_source_03_pa

* gate following
let follow_gate_v = v(gq)
print follow_gate_v
ac dec 1 0.5 5
let follow_05hz = mag(v(gq)[0] / v(q)[0])
let follow_5hz = mag(v(gq)[1] / v(q)[1])
print follow_05hz follow_5hz

* flicker over 0.5 to 150 Hz, referred to the well, at 20, 101 and 405 um2; the 20 um2 pair names the coefficient
let flicker_area_um2 = 20
print flicker_area_um2
noise v(no) vn dec 20 0.5 150 1
let flicker_follow_uv = inoise_total * 1e6
print flicker_follow_uv
alterparam follow=0
reset
noise v(no) vn dec 20 0.5 150 1
let flicker_bulk_uv = inoise_total * 1e6
print flicker_bulk_uv
foreach width 22.5u 45u
  alterparam wn=$width
  alterparam follow=1
  reset
  noise v(no) vn dec 20 0.5 150 1
  let flicker_uv = inoise_total * 1e6
  echo width $width, gate on the well
  print flicker_uv
  alterparam follow=0
  reset
  noise v(no) vn dec 20 0.5 150 1
  let flicker_uv = inoise_total * 1e6
  echo width $width, gate held
  print flicker_uv
end
.endc
.end
