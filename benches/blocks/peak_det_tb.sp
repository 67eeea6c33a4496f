peak_det block bench: balance, gain, DC and I/Q sensitivity, ripple, decay, lag, V_CE
* Ten copies side by side, each with its own iamp diode; x2 has its own vdd for the supply
* current. vdd ramps up in 20 ns with enb high, the rails (nc, pg, vcas0, vcas1) and the det DC
* come up at 0.2 us, enb falls at 0.7 us, and the det AC starts at the integrators' release
* (tac: 0.35, 0.40, 0.45 us after enb at fast, tt, slow); enb rises at 9.5 us and the rails
* fall at 9.7 us.
* Figures are read over 6.0 to 7.2 us (12, 9 and 15 whole periods at 10, 7.5 and 12.5 MHz);
* the amplitude steps come at 7.5 us. Corner is taken from vdd: 2.5 slow, 2.75 tt, 3.0 fast.

.option method=gear reltol=1e-4
.param ib  = {vdd < 2.6 ? 5.5u : (vdd < 2.9 ? 7.8u : 10.9u)}
.param vc0 = {vdd < 2.6 ? 1.28 : (vdd < 2.9 ? 1.18 : 1.07)}
.param vc1 = {vdd < 2.6 ? 2.09 : (vdd < 2.9 ? 1.91 : 1.69)}
.param idc = 10u
.param tac = {vdd < 2.6 ? 1.15u : (vdd < 2.9 ? 1.10u : 1.05u)}
.param tst = 7.5u

Vdd vdd 0 PWL(0 0 20n {vdd})
Vdd2 vdd2 0 PWL(0 0 20n {vdd})

* enable and rails
Venb enb 0 PWL(0 0 20n {vdd} 0.69u {vdd} 0.7u 0 9.49u 0 9.5u {vdd})
Von on 0 PWL(0 0 0.19u 0 0.2u {vdd} 9.69u {vdd} 9.7u 0)
Voff off 0 PWL(0 0 20n {vdd} 0.19u {vdd} 0.2u 0 9.69u 0 9.7u {vdd})

* bias stand-ins at the corner's values
Inc 0 nc PWL(0 0 0.19u 0 0.2u {ib} 9.69u {ib} 9.7u 0)
xmnd nc nc 0 0 sg13_hv_nmos w=4u l=2u
xmnoff nc off 0 0 sg13_hv_nmos w=2u l=0.5u
Ipg pg 0 PWL(0 0 0.19u 0 0.2u {ib} 9.69u {ib} 9.7u 0)
xmpg pg pg vdd vdd sg13_hv_pmos w=8u l=2u
xmpoff pg on vdd vdd sg13_hv_pmos w=2u l=0.5u
Vc0 vcas0 0 PWL(0 0 0.19u 0 0.2u {vc0} 9.69u {vc0} 9.7u 0)
Vc1 vcas1 0 PWL(0 0 0.19u 0 0.2u {vc1} 9.69u {vc1} 9.7u 0)

* det stand-ins: I = dc + a*cos, Q = dc + a*sin (Q lags), 1 Mohm shunt
.func rail(t) {min(max((t-0.2u)/20n, 0), 1)*(1 - min(max((t-9.7u)/20n, 0), 1))}
.func acon(t) {min(max((t-tac)/5n, 0), 1)}
.func stp(t) {min(max((t-tst)/10n, 0), 1)}
.func idet(t, dc, a, f) {rail(t)*dc + acon(t)*a*cos(2*pi*f*(t-tac))}
.func idetq(t, dc, a, f) {rail(t)*dc + acon(t)*a*sin(2*pi*f*(t-tac))}

.subckt dets di dq vs dci=10u ai=5u dcq=10u aq=5u f=10meg da=0
Bi vs di I = idet(time, dci, ai + da*stp(time), f)
Bq vs dq I = idetq(time, dcq, aq + da*stp(time), f)
Ri di vs 1meg
Rq dq vs 1meg
.ends dets

* x1..x3: 4.75, 5.00, 5.25 uA at 10 MHz (x2 steps to 3 uA for the decay)
xs1 di1 dq1 0 dets ai=4.75u aq=4.75u
xs2 di2 dq2 0 dets da=-2u
xs3 di3 dq3 0 dets ai=5.25u aq=5.25u
* x4: I copy DC 4% high; x5: Q copy 4% high (DC and AC)
xs4 di4 dq4 0 dets dci=10.4u
xs5 di5 dq5 0 dets dcq=10.4u aq=5.2u
* x6, x7: 7.5 and 12.5 MHz
xs6 di6 dq6 0 dets f=7.5meg
xs7 di7 dq7 0 dets f=12.5meg
* x8, x9: +-5% steps for the lag; x10: 10 uA peak, as at start
xs8 di8 dq8 0 dets da=0.25u
xs9 di9 dq9 0 dets da=-0.25u
xs10 di10 dq10 0 dets ai=10u aq=10u

.subckt irefd ir vs
Iamp vs ir dc 10u
xqd ir ir vs vs npn13G2 Nx=1 selft=0
.ends irefd
xi1 ir1 0 irefd
xi2 ir2 0 irefd
xi3 ir3 0 irefd
xi4 ir4 0 irefd
xi5 ir5 0 irefd
xi6 ir6 0 irefd
xi7 ir7 0 irefd
xi8 ir8 0 irefd
xi9 ir9 0 irefd
xi10 ir10 0 irefd

x1 vdd 0 enb di1 dq1 vpk1 vref1 ir1 pg nc vcas0 vcas1 peak_det
x2 vdd2 0 enb di2 dq2 vpk2 vref2 ir2 pg nc vcas0 vcas1 peak_det
x3 vdd 0 enb di3 dq3 vpk3 vref3 ir3 pg nc vcas0 vcas1 peak_det
x4 vdd 0 enb di4 dq4 vpk4 vref4 ir4 pg nc vcas0 vcas1 peak_det
x5 vdd 0 enb di5 dq5 vpk5 vref5 ir5 pg nc vcas0 vcas1 peak_det
x6 vdd 0 enb di6 dq6 vpk6 vref6 ir6 pg nc vcas0 vcas1 peak_det
x7 vdd 0 enb di7 dq7 vpk7 vref7 ir7 pg nc vcas0 vcas1 peak_det
x8 vdd 0 enb di8 dq8 vpk8 vref8 ir8 pg nc vcas0 vcas1 peak_det
x9 vdd 0 enb di9 dq9 vpk9 vref9 ir9 pg nc vcas0 vcas1 peak_det
x10 vdd 0 enb di10 dq10 vpk10 vref10 ir10 pg nc vcas0 vcas1 peak_det

.save v(vpk1) v(vref1) v(vpk2) v(vref2) v(vpk3) v(vref3) v(vpk4) v(vref4) v(vpk5) v(vref5)
.save v(vpk6) v(vref6) v(vpk7) v(vref7) v(vpk8) v(vref8) v(vpk9) v(vref9) v(vpk10) v(vref10)
.save i(vdd2) v(di2) v(dq2) v(ir2) v(x2.bi) v(x2.vbb) v(x2.vrb) v(x2.cf) v(x2.cr) v(x2.cq0)
.save v(x2.rel) v(x2.pd) v(x2.dn) v(x2.hold) v(di10) v(x10.bi) v(x10.cf) v(x10.cr) v(x10.vrb)
.save v(x10.cq0) v(x10.vbb) v(vdd) v(x2.vrf) @q.x2.xqfi.qnpn13g2[ic] @q.x2.xqr.qnpn13g2[ic]
.save @q.x2.xqr0.qnpn13g2[ic] @q.x10.xqfi.qnpn13g2[ic] @q.x10.xqr.qnpn13g2[ic]

.control
tran 0.5n 10.5u 0 1n

* balance and gain, 10 MHz
let tac = 1.05e-6
if v(vdd)[length(v(vdd)) - 1] lt 2.6
  let tac = 1.15e-6
end
if v(vdd)[length(v(vdd)) - 1] lt 2.9
  if v(vdd)[length(v(vdd)) - 1] ge 2.6
    let tac = 1.1e-6
  end
end
let t1 = 6.0e-6
let t2 = 7.2e-6
let w10 = 2*pi*1e7
let dd1 = v(vpk1) - v(vref1)
let dd2 = v(vpk2) - v(vref2)
let dd3 = v(vpk3) - v(vref3)
let dd4 = v(vpk4) - v(vref4)
let dd5 = v(vpk5) - v(vref5)
let dd6 = v(vpk6) - v(vref6)
let dd7 = v(vpk7) - v(vref7)
meas tran d1 avg dd1 from=$&t1 to=$&t2
meas tran d2 avg dd2 from=$&t1 to=$&t2
meas tran d3 avg dd3 from=$&t1 to=$&t2
meas tran d4 avg dd4 from=$&t1 to=$&t2
meas tran d5 avg dd5 from=$&t1 to=$&t2
meas tran d6 avg dd6 from=$&t1 to=$&t2
meas tran d7 avg dd7 from=$&t1 to=$&t2
meas tran vpk2m avg v(vpk2) from=$&t1 to=$&t2
meas tran vref2m avg v(vref2) from=$&t1 to=$&t2
let gain = (d3 - d1)/0.5
let gain_mv_per_ua = gain*1000
if d1*d2 le 0
  let a_bal_ua = 4.75 + 0.25*d1/(d1 - d2)
else
  let a_bal_ua = 5 + 0.25*d2/(d2 - d3)
end
let a_bal_7m5_ua = 5 - d6/gain
let a_bal_12m5_ua = 5 - d7/gain
let dc_err_pct = (d4 - d2)/gain/5*100
let iq_err_pct = (d5 - d2)/gain/5*100

* ripple of vpk - vref at f0 and 2*f0, referred to amplitude
let c1 = dd2*cos(w10*(time - tac))
let s1 = dd2*sin(w10*(time - tac))
let c2 = dd2*cos(2*w10*(time - tac))
let s2 = dd2*sin(2*w10*(time - tac))
meas tran ac1 avg c1 from=$&t1 to=$&t2
meas tran as1 avg s1 from=$&t1 to=$&t2
meas tran ac2 avg c2 from=$&t1 to=$&t2
meas tran as2 avg s2 from=$&t1 to=$&t2
let ripple_f0_pct = 2*sqrt(ac1^2 + as1^2)/gain/5*100
let ripple_2f0_pct = 2*sqrt(ac2^2 + as2^2)/gain/5*100
let w75 = 2*pi*7.5e6
let c1b = dd6*cos(w75*(time - tac))
let s1b = dd6*sin(w75*(time - tac))
let c2b = dd6*cos(2*w75*(time - tac))
let s2b = dd6*sin(2*w75*(time - tac))
meas tran bc1 avg c1b from=$&t1 to=$&t2
meas tran bs1 avg s1b from=$&t1 to=$&t2
meas tran bc2 avg c2b from=$&t1 to=$&t2
meas tran bs2 avg s2b from=$&t1 to=$&t2
let ripple_f0_7m5_pct = 2*sqrt(bc1^2 + bs1^2)/gain/5*100
let ripple_2f0_7m5_pct = 2*sqrt(bc2^2 + bs2^2)/gain/5*100
meas tran vref_pp pp v(vref2) from=$&t1 to=$&t2
meas tran vpk_pp pp v(vpk2) from=$&t1 to=$&t2
let vpk_pp_mv = vpk_pp*1000
let vref_pp_mv = vref_pp*1000

* decay: x2 steps from 5 to 3 uA at 7.5 us, slope from 20 to 70 mV under its mean
let vd1 = vpk2m - 0.02
let vd2 = vpk2m - 0.07
meas tran td1 when v(vpk2)=vd1 fall=1 from=7.5e-6
meas tran td2 when v(vpk2)=vd2 fall=1 from=7.5e-6
let decay_v_per_us = 0.05/((td2 - td1)*1e6)
let decay_pct_per_us = decay_v_per_us/gain_mv_per_ua*1000/5*100

* lag: period averages of vpk after the +-5% steps; time to 63% of the change
meas tran p8a avg v(vpk8) from=$&t1 to=$&t2
meas tran p9a avg v(vpk9) from=$&t1 to=$&t2
meas tran p8b avg v(vpk8) from=9.0e-6 to=9.4e-6
meas tran p9b avg v(vpk9) from=9.0e-6 to=9.4e-6
let h8 = p8a + 0.632*(p8b - p8a)
let h9 = p9a + 0.632*(p9b - p9a)
let lag_up_ns = 0
let lag_down_ns = 0
let k = 0
let prev8 = p8a
let prev9 = p9a
while k < 18
  let ta = 7.5e-6 + k*1e-7
  let tb = ta + 1e-7
  meas tran q8 avg v(vpk8) from=$&ta to=$&tb
  meas tran q9 avg v(vpk9) from=$&ta to=$&tb
  if lag_up_ns eq 0
    if q8 ge h8
      let lag_up_ns = ((k - 0.5) + (h8 - prev8)/(q8 - prev8))*100
    end
  end
  if lag_down_ns eq 0
    if q9 le h9
      let lag_down_ns = ((k - 0.5) + (h9 - prev9)/(q9 - prev9))*100
    end
  end
  let prev8 = q8
  let prev9 = q9
  let k = k + 1
end
let p8_mv = (p8b - p8a)*1000
let p9_mv = (p9b - p9a)*1000

* supply
meas tran idd avg i(vdd2) from=$&t1 to=$&t2
meas tran idd_dis avg i(vdd2) from=0.1u to=0.19u
meas tran idd_dis_end avg i(vdd2) from=10.2u to=10.5u
meas tran idd_pre avg i(vdd2) from=0.5u to=0.69u
let idd_ua = -idd*1e6
let idd_dis_na = -idd_dis*1e9
let idd_dis_end_na = -idd_dis_end*1e9
let idd_pre_ua = -idd_pre*1e6

* npn13G2 stress, x2 (balance) and x10 (10 uA peak), whole run
let vce_qf = v(x2.cf) - v(vpk2)
let vce_qr = v(x2.cr) - v(vref2)
let veb_qf = v(vpk2) - v(x2.bi)
let veb_qr = v(vref2) - v(x2.vrf)
let vce_qf10 = v(x10.cf) - v(vpk10)
let vce_qr10 = v(x10.cr) - v(vref10)
let veb_qf10 = v(vpk10) - v(x10.bi)
meas tran vce_qf_max max vce_qf from=0 to=10.5u
meas tran vce_qr_max max vce_qr from=0 to=10.5u
meas tran vce_q0_max max v(x2.cq0) from=0 to=10.5u
meas tran vce_qf10_max max vce_qf10 from=0 to=10.5u
meas tran vce_qr10_max max vce_qr10 from=0 to=10.5u
meas tran vce_qf_min min vce_qf from=$&t1 to=$&t2
meas tran vce_qr_min min vce_qr from=$&t1 to=$&t2
meas tran vce_q0_min min v(x2.cq0) from=$&t1 to=$&t2
meas tran vce_qf10_min min vce_qf10 from=$&t1 to=$&t2
meas tran veb_qf_max max veb_qf from=0 to=10.5u
meas tran veb_qr_max max veb_qr from=0 to=10.5u
meas tran veb_qf10_max max veb_qf10 from=0 to=10.5u
meas tran vbb2 avg v(x2.vbb) from=$&t1 to=$&t2
meas tran vdi2 avg v(di2) from=$&t1 to=$&t2
meas tran vbi2 avg v(x2.bi) from=$&t1 to=$&t2
meas tran vrbm avg v(x2.vrb) from=$&t1 to=$&t2

* start: period averages centred 0.5, 1 and 2 us after the AC starts
let ts05a = tac + 0.45e-6
let ts05b = tac + 0.55e-6
let ts1a = tac + 0.95e-6
let ts1b = tac + 1.05e-6
let ts2a = tac + 1.95e-6
let ts2b = tac + 2.05e-6
meas tran st05 avg dd2 from=$&ts05a to=$&ts05b
meas tran st1 avg dd2 from=$&ts1a to=$&ts1b
meas tran st2 avg dd2 from=$&ts2a to=$&ts2b
let start_err_0us5_pct = (st05 - d2)/gain/5*100
let start_err_1us_pct = (st1 - d2)/gain/5*100
let start_err_2us_pct = (st2 - d2)/gain/5*100
meas tran st10 avg v(vpk10) from=$&ts05a to=$&ts05b
meas tran rl10 avg v(vref10) from=$&ts05a to=$&ts05b
let start10_mv = (st10 - rl10)*1000

* preset at the release: vbb and vrb settled, vpk on vref, base on vbb
let tp = tac - 5e-9
meas tran vbb_rel find v(x2.vbb) at=$&tp
meas tran vrb_rel find v(x2.vrb) at=$&tp
meas tran vpk_rel find v(vpk2) at=$&tp
meas tran vref_rel find v(vref2) at=$&tp
let vbb_rel_err_mv = (vbb_rel - vbb2)*1000
let vrb_rel_err_mv = (vrb_rel - vrbm)*1000
let vpk_rel_mv = (vpk_rel - vref_rel)*1000
let vhalf = v(vdd)[length(v(vdd)) - 1]/2
meas tran trel when v(x2.hold)=$&vhalf fall=1 from=0.7e-6
let t_rel_ns = (trel - 0.7e-6)*1e9
let tac_ns = (tac - 0.7e-6)*1e9

* disabled: every node near vss before the rails and after they fall
let vdis = abs(v(vpk2)) + abs(v(vref2)) + abs(v(x2.vbb)) + abs(v(x2.vrb)) + abs(v(x2.bi))
meas tran vdis_start max vdis from=0.1u to=0.19u
meas tran vdis_end find vdis at=10.5u
meas tran vpk_end find v(vpk2) at=10.5u
meas tran vref_end find v(vref2) at=10.5u
meas tran cf_dis max v(x2.cf) from=0.1u to=0.19u
meas tran cr_dis max v(x2.cr) from=0.1u to=0.19u
let vdis_start_mv = vdis_start*1000
let vdis_end_mv = vdis_end*1000
let vpk_end_mv = vpk_end*1000
let vref_end_mv = vref_end*1000

* npn13G2 collector currents, whole run against the measured window
meas tran ic_qf_max max @q.x2.xqfi.qnpn13g2[ic] from=0 to=10.5u
meas tran ic_qf_op max @q.x2.xqfi.qnpn13g2[ic] from=$&t1 to=$&t2
meas tran ic_qr_max max @q.x2.xqr.qnpn13g2[ic] from=0 to=10.5u
meas tran ic_qr_op max @q.x2.xqr.qnpn13g2[ic] from=$&t1 to=$&t2
meas tran ic_q0_max max @q.x2.xqr0.qnpn13g2[ic] from=0 to=10.5u
meas tran ic_q0_op max @q.x2.xqr0.qnpn13g2[ic] from=$&t1 to=$&t2
meas tran ic_qf10_max max @q.x10.xqfi.qnpn13g2[ic] from=0 to=10.5u
meas tran ic_qf10_op max @q.x10.xqfi.qnpn13g2[ic] from=$&t1 to=$&t2
meas tran ic_qr10_max max @q.x10.xqr.qnpn13g2[ic] from=0 to=10.5u
let ic_qf_max_ua = ic_qf_max*1e6
let ic_qf_op_ua = ic_qf_op*1e6
let ic_qr_max_ua = ic_qr_max*1e6
let ic_qr_op_ua = ic_qr_op*1e6
let ic_q0_max_ua = ic_q0_max*1e6
let ic_q0_op_ua = ic_q0_op*1e6
let ic_qf10_max_ua = ic_qf10_max*1e6
let ic_qf10_op_ua = ic_qf10_op*1e6
let ic_qr10_max_ua = ic_qr10_max*1e6
let vpk_minus_vref_mv = d2*1000
print vpk_minus_vref_mv a_bal_ua a_bal_7m5_ua a_bal_12m5_ua gain_mv_per_ua
print dc_err_pct iq_err_pct ripple_f0_pct ripple_2f0_pct ripple_f0_7m5_pct ripple_2f0_7m5_pct
print vpk_pp_mv vref_pp_mv decay_v_per_us decay_pct_per_us lag_up_ns lag_down_ns p8_mv p9_mv
print start_err_0us5_pct start_err_1us_pct start_err_2us_pct start10_mv
print vbb_rel_err_mv vrb_rel_err_mv vpk_rel_mv t_rel_ns tac_ns
print idd_ua idd_pre_ua idd_dis_na idd_dis_end_na vpk2m vref2m vbb2 vdi2 vbi2
print vdis_start_mv vdis_end_mv vpk_end_mv vref_end_mv cf_dis cr_dis
print ic_qf_max_ua ic_qf_op_ua ic_qr_max_ua ic_qr_op_ua ic_q0_max_ua ic_q0_op_ua
print ic_qf10_max_ua ic_qf10_op_ua ic_qr10_max_ua
print vce_qf_max vce_qr_max vce_q0_max vce_qf10_max vce_qr10_max
print vce_qf_min vce_qr_min vce_q0_min vce_qf10_min veb_qf_max veb_qr_max veb_qf10_max
.endc
.end
