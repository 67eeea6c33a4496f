ptat_bias block bench: enable step at 1 us, bias rails under their real loads
vdd vdd 0 {vdd}
ven en 0 pwl(0 0 1u 0 1.001u {vdd} 3.6u {vdd} 3.601u 0)
* the bench loads run from their own supply, so i(vdd) is the cell's own current
vddl vddl 0 {vdd}
Iamp 0 iamp dc 10u
xb vdd 0 en iamp enb pg pc nc vcas0 vcas1 iref nref dl ptat_bias
* P unit + P cascode into 1 V: its current is I_B
xlp lpa pg vddl vddl sg13_hv_pmos w=8u l=2u
xlpc lp pc lpa vddl sg13_hv_pmos w=8u l=0.5u
vlp lp 0 1.0
* compliance: a second P unit + cascode into a ramp from 0 V to vdd - 0.6 V (2 to 3 us)
xlq lqa pg vddl vddl sg13_hv_pmos w=8u l=2u
xlqc lq pc lqa vddl sg13_hv_pmos w=8u l=0.5u
vlq lq 0 pwl(0 0 2u 0 3u {vdd-0.6})
* N unit on nc with an N cascode on vcas0, from 1.5 V
vln ln 0 1.5
xlnc ln vcas0 lns 0 sg13_hv_nmos w=10u l=0.5u
xln lns nc 0 0 sg13_hv_nmos w=4u l=2u
* N cascode on vcas0 over a Q unit (base iref, emitter vss), from 1.5 V
vl0 l0 0 1.5
xl0c l0 vcas0 s0 0 sg13_hv_nmos w=10u l=0.5u
xql0 s0 iref 0 0 npn13G2 Nx=1
* N cascode on vcas1 over a Q unit whose emitter sits on a diode; its base is two
* Vbe up on a stand-in diode stack fed with I_DC
vl1 l1 0 1.5
xl1c l1 vcas1 s1 0 sg13_hv_nmos w=10u l=0.5u
xql1 s1 b2 e1 0 npn13G2 Nx=1
xqe1 e1 e1 0 0 npn13G2 Nx=1
ib2 0 b2 dc 10u
xqb2 b2 b2 b1 0 npn13G2 Nx=1
xqb1 b1 b1 0 0 npn13G2 Nx=1
* gate loads of the other blocks: about 20 N cascodes on each of vcas0 and vcas1,
* about 30 P units on pg and pc, 10 N units on nc
cl0 vcas0 0 0.3p
cl1 vcas1 0 0.3p
clpg pg vddl 1p
clpc pc vddl 0.5p
clnc nc 0 0.4p
.option method=gear reltol=1e-4
* guide the disabled operating point (it fails from an all-zero guess)
.nodeset v(enb)={vdd} v(xb.enx)=0 v(pg)={vdd} v(pc)={vdd} v(xb.pr)={vdd} v(xb.su)={vdd}
.save v(vdd) i(vlq) i(vlp) i(vln) i(vl0) i(vl1) i(vdd) v(en) v(enb) v(pg) v(pc) v(nc) v(vcas0) v(vcas1)
+ v(iamp) v(iref) v(s0) v(s1) v(e1) v(xb.su) v(xb.xg) v(xb.vb) v(xb.c2) v(xb.e2) v(xb.c3)
+ v(xb.cr) v(xb.n1) v(xb.v1) v(xb.enx) v(lpa) v(xb.pa) v(xb.v0)
+ @n.xb.xmsi.nsg13_hv_pmos[ids]
.control
tran 1n 4.5u 0 2n
let ib = i(vlp)
let ibn = -i(vln)
meas tran ib_fin avg ib from=3.3u to=3.55u
meas tran ibn_fin avg ibn from=3.3u to=3.55u
meas tran iq_lo find i(vlq) at=2u
meas tran iq_hi find i(vlq) at=3u
meas tran iq_min min i(vlq) from=2u to=3u
meas tran idd_on avg i(vdd) from=3.3u to=3.55u
meas tran idd_off avg i(vdd) from=0.5u to=0.95u
meas tran idd_off2 avg i(vdd) from=4.3u to=4.5u
meas tran v_iamp_off avg v(iamp) from=0.5u to=0.95u
meas tran vcas0 avg v(vcas0) from=3.3u to=3.55u
meas tran vcas1 avg v(vcas1) from=3.3u to=3.55u
meas tran vs_cas0 avg v(s0) from=3.3u to=3.55u
meas tran vs_cas1 avg v(s1) from=3.3u to=3.55u
meas tran vpg avg v(pg) from=3.3u to=3.55u
meas tran vpc avg v(pc) from=3.3u to=3.55u
meas tran vnc avg v(nc) from=3.3u to=3.55u
meas tran v_iamp_on avg v(iamp) from=3.3u to=3.55u
meas tran vds_psrc avg v(lpa) from=3.3u to=3.55u
meas tran ve1 avg v(e1) from=3.3u to=3.55u
meas tran v0_rep avg v(xb.v0) from=3.3u to=3.55u
meas tran v1_rep avg v(xb.v1) from=3.3u to=3.55u
meas tran i_start avg @n.xb.xmsi.nsg13_hv_pmos[ids] from=3.3u to=3.55u
meas tran i_start_pk max @n.xb.xmsi.nsg13_hv_pmos[ids] from=1u to=3.55u
* collector-emitter voltages of every npn13G2 in the cell, over the whole run
let vce_q1 = v(xb.vb)
let vce_q2 = v(xb.c2) - v(xb.e2)
let vce_q3 = v(xb.c3)
let vce_qr = v(xb.cr)
let vce_qv1 = v(xb.n1) - v(xb.v1)
let vce_qin = v(iamp)
let veb_q2 = v(xb.e2) - v(xb.vb)
let veb_qv1 = v(xb.v1) - v(xb.n1)
meas tran vce1 max vce_q1
meas tran vce2 max vce_q2
meas tran vce3 max vce_q3
meas tran vcer max vce_qr
meas tran vcev1 max vce_qv1
meas tran vcein max vce_qin
meas tran vce2_min min vce_q2 from=3.3u to=3.55u
meas tran vcer_min min vce_qr from=3.3u to=3.55u
meas tran veb2 max veb_q2
meas tran vebv1 max veb_qv1
let vce_max = max(max(max(vce1, vce2), max(vce3, vcer)), max(vcev1, vcein))
let veb_rev_max = max(veb2, vebv1)
* settling: last sample outside +-2 % of the final I_B
let err = abs(ib - ib_fin) - 0.02*ib_fin
meas tran t_end when v(en)=1 cross=2
let k = length(time) - 1
dowhile time[k] > 3.55u
  let k = k - 1
end
let tset = 0
dowhile k > 0
  if err[k] > 0
    let tset = time[k]
    let k = 0
  end
  let k = k - 1
end
let ib_ua = ib_fin*1e6
let vsd_psrc = mean(v(vdd)) - vds_psrc
let vce_cas1 = vs_cas1 - ve1
let icomp_lo_pct = (iq_lo/ib_fin - 1)*100
let icomp_hi_pct = (iq_hi/ib_fin - 1)*100
let ibn_ua = ibn_fin*1e6
let t_bias_us = (tset - 1u)*1e6
let idd_on_ua = -idd_on*1e6
let idd_off_ua = -idd_off*1e6
let idd_off2_ua = -idd_off2*1e6
let i_start_ua = abs(i_start)*1e6
let i_start_pk_ua = abs(i_start_pk)*1e6
print ib_ua ibn_ua t_bias_us vcas0 vcas1 vs_cas0 vs_cas1 vpg vpc vnc vsd_psrc vce_cas1
print icomp_lo_pct icomp_hi_pct
print idd_on_ua idd_off_ua idd_off2_ua v_iamp_off v_iamp_on i_start_ua i_start_pk_ua
print vce_max vce1 vce2 vce3 vcer vcev1 vcein vce2_min vcer_min veb_rev_max
.endc
.end
