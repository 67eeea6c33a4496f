ptat_bias enable levels: en at 0.3*vdd (off), 0.7*vdd (on), vdd, then slow ramps for the switching point
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
ven en 0 pwl(0 0 0.2u 0 0.201u {0.3*vdd} 2.5u {0.3*vdd} 2.501u {0.7*vdd} 5u {0.7*vdd}
+ 5.001u {vdd} 7u {vdd} 15u 0 23u {vdd})
Iamp 0 iamp dc 10u
xb vdd 0 en iamp enb pg pc nc vcas0 vcas1 iref nref dl ptat_bias
* P unit + P cascode into 1 V (own supply): its current is I_B
xlp lpa pg vddl vddl sg13_hv_pmos w=8u l=2u
xlpc lp pc lpa vddl sg13_hv_pmos w=8u l=0.5u
vlp lp 0 1.0
.option method=gear reltol=1e-4
* guide the disabled operating point (it fails from an all-zero guess)
.nodeset v(enb)={vdd} v(xb.enx)=0 v(pg)={vdd} v(pc)={vdd} v(xb.pr)={vdd} v(xb.su)={vdd}
.save i(vlp) i(vdd) v(en) v(enb) v(vdd)
.control
tran 2n 23u 0 5n
let vsup = mean(v(vdd))
let vhalf = vsup/2
meas tran idd_03 avg i(vdd) from=2u to=2.5u
meas tran ib_03 avg i(vlp) from=2u to=2.5u
meas tran ib_07 avg i(vlp) from=4.5u to=5u
meas tran idd_07 avg i(vdd) from=4.5u to=5u
meas tran ib_nom avg i(vlp) from=6.5u to=7u
meas tran t_dn when v(enb)=vhalf rise=1 from=7u
meas tran v_sw_dn find v(en) at=t_dn
meas tran t_up when v(enb)=vhalf fall=1 from=15u
meas tran v_sw_up find v(en) at=t_up
let idd_03_ua = -idd_03*1e6
let ib_03_ua = ib_03*1e6
let ib_07_ua = ib_07*1e6
let idd_07_ua = -idd_07*1e6
let ib_nom_ua = ib_nom*1e6
let ib_07_err_pct = (ib_07/ib_nom - 1)*100
let v_sw_dn_rel = v_sw_dn/vsup
let v_sw_up_rel = v_sw_up/vsup
print idd_03_ua ib_03_ua ib_07_ua idd_07_ua ib_nom_ua ib_07_err_pct v_sw_dn_rel v_sw_up_rel
.endc
.end
