peak_det block bench: balance, gain, ripple, lag, I/Q and DC sensitivity, decay, V_CE
* Eleven detectors side by side, each with its own iamp diode; x2 has its own vdd for the supply
* current. vdd ramps up in 20 ns with enb high, the rails (nc, pg, vcas0, vcas1) and the det DC
* come up at 0.2 us, enb falls at 0.7 us, and the det AC starts at the integrators' release
* (tac: 0.35, 0.40, 0.45 us after enb at fast, tt, slow); enb rises at 6.6 us and the rails
* fall at 6.8 us.
* Figures are read over 4.0 to 5.2 us (12, 9 and 15 whole periods at 10, 7.5 and 12.5 MHz);
* the amplitude steps come at 5.5 us (x2's at 6.1 us). Corner is taken from vdd: 2.5 slow, 2.75 tt, 3.0 fast.
* Each copy is an ideal current through its source's output impedance: deti and detq from a
* cascoded 4/0.5 P mirror (33 Mohm), detib and detqb from a cascoded P source of 2*I_DC against
* a cascoded N copy (8.7 Mohm), each with 40 fF of wiring. vpk and vref load servo_ota's first
* stage.
* The copies' AC falls with the rails, as a mirror's does: no source in the macro swings a det
* node under vss.

.option method=gear reltol=1e-4
.param ib  = {vdd < 2.6 ? 5.5u : (vdd < 2.9 ? 7.8u : 10.9u)}
.param vc0 = {vdd < 2.6 ? 1.28 : (vdd < 2.9 ? 1.18 : 1.07)}
.param vc1 = {vdd < 2.6 ? 2.09 : (vdd < 2.9 ? 1.91 : 1.69)}
.param tac = {vdd < 2.6 ? 1.15u : (vdd < 2.9 ? 1.10u : 1.05u)}
.param tst = 5.5u

Vdd vdd 0 PWL(0 0 20n {vdd})
Vdd2 vdd2 0 PWL(0 0 20n {vdd})

* enable and rails
Venb enb 0 PWL(0 0 20n {vdd} 0.69u {vdd} 0.7u 0 6.59u 0 6.6u {vdd})
Von on 0 PWL(0 0 0.19u 0 0.2u {vdd} 6.79u {vdd} 6.8u 0)
Voff off 0 PWL(0 0 20n {vdd} 0.19u {vdd} 0.2u 0 6.79u 0 6.8u {vdd})

* bias stand-ins at the corner's values
Inc 0 nc PWL(0 0 0.19u 0 0.2u {ib} 6.79u {ib} 6.8u 0)
xmnd nc nc 0 0 sg13_hv_nmos w=4u l=2u
xmnoff nc off 0 0 sg13_hv_nmos w=2u l=0.5u
Ipg pg 0 PWL(0 0 0.19u 0 0.2u {ib} 6.79u {ib} 6.8u 0)
xmpg pg pg vdd vdd sg13_hv_pmos w=8u l=2u
xmpoff pg on vdd vdd sg13_hv_pmos w=2u l=0.5u
Vc0 vcas0 0 PWL(0 0 0.19u 0 0.2u {vc0} 6.79u {vc0} 6.8u 0)
Vc1 vcas1 0 PWL(0 0 0.19u 0 0.2u {vc1} 6.79u {vc1} 6.8u 0)

* det stand-ins: I = dc +- a*cos, Q = dc +- a*sin (Q lags)
.func rail(t) {min(max((t-0.2u)/20n, 0), 1)*(1 - min(max((t-6.8u)/20n, 0), 1))}
.func acon(t) {min(max((t-tac)/5n, 0), 1)}
.func stp(t, t0) {min(max((t-t0)/10n, 0), 1)}
.func fc(t, a, f) {rail(t)*acon(t)*a*cos(2*pi*f*(t-tac))}
.func fs(t, a, f) {rail(t)*acon(t)*a*sin(2*pi*f*(t-tac))}

.subckt dets di dib dq dqb vs dci=10u ai=5u dcq=10u aq=5u f=10meg da=0 ts=5.5u
Bi vs di I = rail(time)*dci + fc(time, ai + da*stp(time, ts), f)
Bib vs dib I = rail(time)*10u - fc(time, ai + da*stp(time, ts), f)
Bq vs dq I = rail(time)*dcq + fs(time, aq + da*aq/ai*stp(time, ts), f)
Bqb vs dqb I = rail(time)*dcq - fs(time, aq + da*aq/ai*stp(time, ts), f)
Ri di vs 33meg
Ci di vs 40f
Rib dib vs 8.7meg
Cib dib vs 40f
Rq dq vs 33meg
Cq dq vs 40f
Rqb dqb vs 8.7meg
Cqb dqb vs 40f
.ends dets

* servo_ota's first stage as it stands: 4/20 tails from pg, 4/1 inputs each in its own well,
* 1.2 Mohm of rhigh between the sources, 0.7/7 loads; x1 is a diode here, because no second
* stage closes the loop around it
.subckt srvin vdd inp inn pg
xmta sa pg vdd vdd sg13_hv_pmos w=4u l=20u
xmtb sb pg vdd vdd sg13_hv_pmos w=4u l=20u
xm1 x1 inp sa sa sg13_hv_pmos w=4u l=1u
xm2 y inn sb sb sg13_hv_pmos w=4u l=1u
xrd1 sa d1 0 rhigh w=0.5u l=100u b=0
xrd2 d1 d2 0 rhigh w=0.5u l=100u b=0
xrd3 d2 d3 0 rhigh w=0.5u l=100u b=0
xrd4 d3 sb 0 rhigh w=0.5u l=100u b=0
xmlx x1 x1 0 0 sg13_hv_nmos w=0.7u l=7u
xmly y y 0 0 sg13_hv_nmos w=0.7u l=7u
.ends srvin

* x1..x3: 4.75, 5.00, 5.25 uA at 10 MHz (x2 steps to 3 uA at 6.1 us for the decay)
xs1 di1 dj1 dq1 dr1 0 dets ai=4.75u aq=4.75u
xs2 di2 dj2 dq2 dr2 0 dets da=-2u ts=6.1u
xs3 di3 dj3 dq3 dr3 0 dets ai=5.25u aq=5.25u
* x4: the I copy's DC 4% high; x5: the Q pair 4% high (DC and AC); x11: the Q pair 3% low (AC)
xs4 di4 dj4 dq4 dr4 0 dets dci=10.4u
xs5 di5 dj5 dq5 dr5 0 dets dcq=10.4u aq=5.2u
xs11 di11 dj11 dq11 dr11 0 dets aq=4.85u
* x6, x7: 7.5 and 12.5 MHz
xs6 di6 dj6 dq6 dr6 0 dets f=7.5meg
xs7 di7 dj7 dq7 dr7 0 dets f=12.5meg
* x8, x9: +-2% steps for the lag; x10: 10 uA peak, as at start
xs8 di8 dj8 dq8 dr8 0 dets da=0.1u
xs9 di9 dj9 dq9 dr9 0 dets da=-0.1u
xs10 di10 dj10 dq10 dr10 0 dets ai=10u aq=10u

.subckt irefd ir vs
Iamp vs ir dc 10u
xmd ir ir vs vs sg13_hv_nmos w=8u l=2u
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
xi11 ir11 0 irefd

x1 vdd 0 enb di1 dj1 dq1 dr1 vpk1 vref1 pg nc vcas0 vcas1 ti1 tib1 tq1 tqb1 ir1 0 peak_det
x2 vdd2 0 enb di2 dj2 dq2 dr2 vpk2 vref2 pg nc vcas0 vcas1 ti2 tib2 tq2 tqb2 ir2 0 peak_det
x3 vdd 0 enb di3 dj3 dq3 dr3 vpk3 vref3 pg nc vcas0 vcas1 ti3 tib3 tq3 tqb3 ir3 0 peak_det
x4 vdd 0 enb di4 dj4 dq4 dr4 vpk4 vref4 pg nc vcas0 vcas1 ti4 tib4 tq4 tqb4 ir4 0 peak_det
x5 vdd 0 enb di5 dj5 dq5 dr5 vpk5 vref5 pg nc vcas0 vcas1 ti5 tib5 tq5 tqb5 ir5 0 peak_det
x6 vdd 0 enb di6 dj6 dq6 dr6 vpk6 vref6 pg nc vcas0 vcas1 ti6 tib6 tq6 tqb6 ir6 0 peak_det
x7 vdd 0 enb di7 dj7 dq7 dr7 vpk7 vref7 pg nc vcas0 vcas1 ti7 tib7 tq7 tqb7 ir7 0 peak_det
x8 vdd 0 enb di8 dj8 dq8 dr8 vpk8 vref8 pg nc vcas0 vcas1 ti8 tib8 tq8 tqb8 ir8 0 peak_det
x9 vdd 0 enb di9 dj9 dq9 dr9 vpk9 vref9 pg nc vcas0 vcas1 ti9 tib9 tq9 tqb9 ir9 0 peak_det
x10 vdd 0 enb di10 dj10 dq10 dr10 vpk10 vref10 pg nc vcas0 vcas1 ti10 tib10 tq10 tqb10 ir10 0 peak_det
x11 vdd 0 enb di11 dj11 dq11 dr11 vpk11 vref11 pg nc vcas0 vcas1 ti11 tib11 tq11 tqb11 ir11 0 peak_det

xl1 vdd vpk1 vref1 pg srvin
xl2 vdd2 vpk2 vref2 pg srvin
xl3 vdd vpk3 vref3 pg srvin
xl4 vdd vpk4 vref4 pg srvin
xl5 vdd vpk5 vref5 pg srvin
xl6 vdd vpk6 vref6 pg srvin
xl7 vdd vpk7 vref7 pg srvin
xl8 vdd vpk8 vref8 pg srvin
xl9 vdd vpk9 vref9 pg srvin
xl10 vdd vpk10 vref10 pg srvin
xl11 vdd vpk11 vref11 pg srvin

.save v(vpk1) v(vref1) v(vpk2) v(vref2) v(vpk3) v(vref3) v(vpk4) v(vref4) v(vpk5) v(vref5)
.save v(vpk6) v(vref6) v(vpk7) v(vref7) v(vpk8) v(vref8) v(vpk9) v(vref9) v(vpk10) v(vref10)
.save v(vpk11) v(vref11)
.save i(vdd2) v(di2) v(dj2) v(dq2) v(dr2) v(ir2) v(x2.bi) v(x2.bib) v(x2.bq) v(x2.bqb)
.save v(x2.vh) v(x2.vbb) v(x2.vrb) v(x2.cf) v(x2.cr) v(x2.cq0) v(x2.rel) v(x2.pd) v(x2.dn) v(x2.hold)
.save v(di10) v(dj10) v(x10.bi) v(x10.bib) v(x10.bq) v(x10.bqb) v(x10.cf) v(x10.cr) v(x10.vrb)
.save v(x10.vh) v(x10.cq0) v(x10.vbb) v(vdd) v(x2.vrf) v(x10.vrf) @q.x2.xqfi.qnpn13g2[ic]
.save @q.x2.xqfib.qnpn13g2[ic] @q.x2.xqr.qnpn13g2[ic] @q.x2.xqr0.qnpn13g2[ic]
.save @q.x10.xqfi.qnpn13g2[ic] @q.x10.xqr.qnpn13g2[ic]

.control
tran 0.5n 7.3u 0 1n

let vfin = v(vdd)[length(v(vdd)) - 1]
let tac = 1.05e-6
if vfin lt 2.6
  let tac = 1.15e-6
end
if vfin lt 2.9
  if vfin ge 2.6
    let tac = 1.1e-6
  end
end
let t1 = 4.0e-6
let t2 = 5.2e-6
let tst = 5.5e-6
let tend = 7.3e-6
let dd1 = v(vpk1) - v(vref1)
let dd2 = v(vpk2) - v(vref2)
let dd3 = v(vpk3) - v(vref3)
let dd4 = v(vpk4) - v(vref4)
let dd5 = v(vpk5) - v(vref5)
let dd6 = v(vpk6) - v(vref6)
let dd7 = v(vpk7) - v(vref7)
let dd10 = v(vpk10) - v(vref10)
let dd11 = v(vpk11) - v(vref11)

* balance and gain, 10 MHz
meas tran d1 avg dd1 from=$&t1 to=$&t2
meas tran d2 avg dd2 from=$&t1 to=$&t2
meas tran d3 avg dd3 from=$&t1 to=$&t2
meas tran d4 avg dd4 from=$&t1 to=$&t2
meas tran d5 avg dd5 from=$&t1 to=$&t2
meas tran d6 avg dd6 from=$&t1 to=$&t2
meas tran d7 avg dd7 from=$&t1 to=$&t2
meas tran d11 avg dd11 from=$&t1 to=$&t2
meas tran vpk2m avg v(vpk2) from=$&t1 to=$&t2
meas tran vref2m avg v(vref2) from=$&t1 to=$&t2
let gain = (d3 - d1)/0.5
let gain_mv_per_ua = gain*1000
let gain_v_per_lna = gain*5
if d1*d2 le 0
  let a_bal_ua = 4.75 + 0.25*d1/(d1 - d2)
else
  let a_bal_ua = 5 + 0.25*d2/(d2 - d3)
end
let a_bal_err_pct = (a_bal_ua - 5)/5*100
let a_bal_7m5_ua = 5 - d6/gain
let a_bal_12m5_ua = 5 - d7/gain
let dc_err_pct = (d4 - d2)/gain/5*100
let iq_err_pct = (d5 - d2)/gain/5*100
let iq_err_vs_larger_pct = (d5 - d2)/gain/5*100 - 4
let q3_err_pct = (d11 - d2)/gain/5*100

* ripple at 4*f0, referred to amplitude: vpk's p-p over 2*gain*A
meas tran vpk_pp pp v(vpk2) from=$&t1 to=$&t2
meas tran vpk6_pp pp v(vpk6) from=$&t1 to=$&t2
meas tran vpk7_pp pp v(vpk7) from=$&t1 to=$&t2
meas tran vpk11_pp pp v(vpk11) from=$&t1 to=$&t2
meas tran vref_pp pp v(vref2) from=$&t1 to=$&t2
let ripple_pct = vpk_pp/(2*gain*5)*100
let ripple_7m5_pct = vpk6_pp/(2*gain*5)*100
let ripple_12m5_pct = vpk7_pp/(2*gain*5)*100
let ripple_q3_pct = vpk11_pp/(2*gain*5)*100
meas tran vh_pp pp v(x2.vh) from=$&t1 to=$&t2
let vh_pp_mv = vh_pp*1000
let vpk_pp_mv = vpk_pp*1000
let vref_pp_mv = vref_pp*1000

* decay: x2 steps from 5 to 3 uA at 6.1 us, slope from 20 to 70 mV under its mean
let tdec = 6.1e-6
let vd1 = vpk2m - 0.02
let vd2 = vpk2m - 0.07
meas tran td1 when v(vpk2)=$&vd1 fall=1 from=$&tdec
meas tran td2 when v(vpk2)=$&vd2 fall=1 from=$&tdec
let decay_v_per_us = 0.05/((td2 - td1)*1e6)
let decay_pct_per_us = decay_v_per_us/gain_mv_per_ua*1000/5*100

* lag: vpk of x8 and x9 less x2's (the same ripple, unstepped until 6.1 us), averaged over T/4
* (25 ns) in 2.5 ns steps after the +-2% steps; the time constant from the 30% and 80%
* crossings, and the 63% crossing from the step's midpoint
let e8 = v(vpk8) - v(vpk2)
let e9 = v(vpk9) - v(vpk2)
let tb8 = tst - 0.15e-6
let ta8 = tst + 0.45e-6
let tb9 = tst + 0.6e-6
meas tran p8a avg e8 from=$&tb8 to=$&tst
meas tran p9a avg e9 from=$&tb8 to=$&tst
meas tran p8b avg e8 from=$&ta8 to=$&tb9
meas tran p9b avg e9 from=$&ta8 to=$&tb9
let h8a = p8a + 0.3*(p8b - p8a)
let h8b = p8a + 0.8*(p8b - p8a)
let h8c = p8a + 0.632*(p8b - p8a)
let h9a = p9a + 0.3*(p9b - p9a)
let h9b = p9a + 0.8*(p9b - p9a)
let h9c = p9a + 0.632*(p9b - p9a)
let u30 = 0
let u80 = 0
let u63 = 0
let d30 = 0
let d80 = 0
let d63 = 0
let k = 0
let prev8 = p8a
let prev9 = p9a
let tprev = tst
while k < 160
  let ta = tst - 12.5e-9 + k*2.5e-9
  let tb = ta + 25e-9
  let tc = ta + 12.5e-9
  meas tran q8 avg e8 from=$&ta to=$&tb
  meas tran q9 avg e9 from=$&ta to=$&tb
  if u30 eq 0
    if q8 ge h8a
      let u30 = tprev + (tc - tprev)*(h8a - prev8)/(q8 - prev8)
    end
  end
  if u63 eq 0
    if q8 ge h8c
      let u63 = tprev + (tc - tprev)*(h8c - prev8)/(q8 - prev8)
    end
  end
  if u80 eq 0
    if q8 ge h8b
      let u80 = tprev + (tc - tprev)*(h8b - prev8)/(q8 - prev8)
    end
  end
  if d30 eq 0
    if q9 le h9a
      let d30 = tprev + (tc - tprev)*(h9a - prev9)/(q9 - prev9)
    end
  end
  if d63 eq 0
    if q9 le h9c
      let d63 = tprev + (tc - tprev)*(h9c - prev9)/(q9 - prev9)
    end
  end
  if d80 eq 0
    if q9 le h9b
      let d80 = tprev + (tc - tprev)*(h9b - prev9)/(q9 - prev9)
    end
  end
  let prev8 = q8
  let prev9 = q9
  let tprev = tc
  let k = k + 1
end
let lag_up_ns = (u80 - u30)/ln(3.5)*1e9
let lag_down_ns = (d80 - d30)/ln(3.5)*1e9
let lag_ns = lag_up_ns
if lag_down_ns gt lag_up_ns
  let lag_ns = lag_down_ns
end
let t63_up_ns = (u63 - tst - 5e-9)*1e9
let t63_down_ns = (d63 - tst - 5e-9)*1e9
let p8_mv = (p8b - p8a)*1000
let p9_mv = (p9b - p9a)*1000
let step_gain_up = (p8b - p8a)/0.1e-6/gain
let step_gain_down = (p9a - p9b)/0.1e-6/gain

* supply
meas tran idd avg i(vdd2) from=$&t1 to=$&t2
meas tran idd_dis avg i(vdd2) from=0.1u to=0.19u
meas tran idd_dis_end avg i(vdd2) from=7.0u to=7.3u
meas tran idd_pre avg i(vdd2) from=0.5u to=0.69u
let idd_ua = -idd*1e6
let idd_dis_na = -idd_dis*1e9
let idd_dis_end_na = -idd_dis_end*1e9
let idd_pre_ua = -idd_pre*1e6

* npn13G2 stress, x2 (balance) and x10 (10 uA peak), whole run; the four followers share cf
let m2a = (v(x2.bi) + v(x2.bib) - abs(v(x2.bi) - v(x2.bib)))/2
let m2b = (v(x2.bq) + v(x2.bqb) - abs(v(x2.bq) - v(x2.bqb)))/2
let vbmin_2 = (m2a + m2b - abs(m2a - m2b))/2
let m10a = (v(x10.bi) + v(x10.bib) - abs(v(x10.bi) - v(x10.bib)))/2
let m10b = (v(x10.bq) + v(x10.bqb) - abs(v(x10.bq) - v(x10.bqb)))/2
let vbmin_10 = (m10a + m10b - abs(m10a - m10b))/2
let vce_qf = v(x2.cf) - v(x2.vh)
let vce_qr = v(x2.cr) - v(vref2)
let veb_qf = v(x2.vh) - vbmin_2
let veb_qr = v(vref2) - v(x2.vrf)
let vce_qf10 = v(x10.cf) - v(x10.vh)
let vce_qr10 = v(x10.cr) - v(vref10)
let veb_qf10 = v(x10.vh) - vbmin_10
let veb_qr10 = v(vref10) - v(x10.vrf)
meas tran vce_qf_max max vce_qf from=0 to=$&tend
meas tran vce_qr_max max vce_qr from=0 to=$&tend
meas tran vce_q0_max max v(x2.cq0) from=0 to=$&tend
meas tran vce_qf10_max max vce_qf10 from=0 to=$&tend
meas tran vce_qr10_max max vce_qr10 from=0 to=$&tend
meas tran vce_qf_min min vce_qf from=$&t1 to=$&t2
meas tran vce_qr_min min vce_qr from=$&t1 to=$&t2
meas tran vce_q0_min min v(x2.cq0) from=$&t1 to=$&t2
meas tran vce_qf10_min min vce_qf10 from=$&t1 to=$&t2
meas tran veb_qf_max max veb_qf from=0 to=$&tend
meas tran veb_qr_max max veb_qr from=0 to=$&tend
meas tran veb_qf10_max max veb_qf10 from=0 to=$&tend
meas tran veb_qr10_max max veb_qr10 from=0 to=$&tend
meas tran vbb2 avg v(x2.vbb) from=$&t1 to=$&t2
meas tran vdi2 avg v(di2) from=$&t1 to=$&t2
meas tran vdj2 avg v(dj2) from=$&t1 to=$&t2
meas tran vbi2 avg v(x2.bi) from=$&t1 to=$&t2
meas tran vrbm avg v(x2.vrb) from=$&t1 to=$&t2
meas tran vdi10_max max v(di10) from=$&t1 to=$&t2
meas tran vdi10_min min v(di10) from=$&t1 to=$&t2
meas tran vdj10_max max v(dj10) from=$&t1 to=$&t2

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
meas tran st10 avg dd10 from=$&ts05a to=$&ts05b
meas tran d10 avg dd10 from=$&t1 to=$&t2
let start10_mv = st10*1000
let read10_ua = 5 + d10/gain

* preset at the release: vbb and vrb settled, vpk on vref, bases at their running DC
let tp = tac - 5e-9
meas tran vbb_rel find v(x2.vbb) at=$&tp
meas tran vrb_rel find v(x2.vrb) at=$&tp
meas tran vpk_rel find v(vpk2) at=$&tp
meas tran vref_rel find v(vref2) at=$&tp
meas tran vbi_rel find v(x2.bi) at=$&tp
meas tran vbqb_rel find v(x2.bqb) at=$&tp
let vbb_rel_err_mv = (vbb_rel - vbb2)*1000
let vbi_rel_err_mv = (vbi_rel - vbi2)*1000
let vbqb_rel_err_mv = (vbqb_rel - vbi2)*1000
let vrb_rel_err_mv = (vrb_rel - vrbm)*1000
let vpk_rel_mv = (vpk_rel - vref_rel)*1000
let vhalf = vfin/2
meas tran trel when v(x2.hold)=$&vhalf fall=1 from=0.7e-6
let t_rel_ns = (trel - 0.7e-6)*1e9
let tac_ns = (tac - 0.7e-6)*1e9

* disabled: every node near vss before the rails and after they fall
let vdis = abs(v(vpk2)) + abs(v(vref2)) + abs(v(x2.vbb)) + abs(v(x2.vrb)) + abs(v(x2.bi)) + abs(v(x2.bqb))
meas tran vdis_start max vdis from=0.1u to=0.19u
meas tran vdis_end find vdis at=$&tend
meas tran vpk_end find v(vpk2) at=$&tend
meas tran vref_end find v(vref2) at=$&tend
meas tran cf_dis max v(x2.cf) from=0.1u to=0.19u
meas tran cr_dis max v(x2.cr) from=0.1u to=0.19u
let vdis_start_mv = vdis_start*1000
let vdis_end_mv = vdis_end*1000
let vpk_end_mv = vpk_end*1000
let vref_end_mv = vref_end*1000

* npn13G2 collector currents, whole run against the measured window
meas tran ic_qf_max max @q.x2.xqfi.qnpn13g2[ic] from=0 to=$&tend
meas tran ic_qf_op max @q.x2.xqfi.qnpn13g2[ic] from=$&t1 to=$&t2
meas tran ic_qfb_op max @q.x2.xqfib.qnpn13g2[ic] from=$&t1 to=$&t2
meas tran ic_qf_avg avg @q.x2.xqfi.qnpn13g2[ic] from=$&t1 to=$&t2
meas tran ic_qr_max max @q.x2.xqr.qnpn13g2[ic] from=0 to=$&tend
meas tran ic_qr_op max @q.x2.xqr.qnpn13g2[ic] from=$&t1 to=$&t2
meas tran ic_q0_op max @q.x2.xqr0.qnpn13g2[ic] from=$&t1 to=$&t2
meas tran ic_qf10_max max @q.x10.xqfi.qnpn13g2[ic] from=0 to=$&tend
meas tran ic_qr10_max max @q.x10.xqr.qnpn13g2[ic] from=0 to=$&tend
let ic_qf_max_ua = ic_qf_max*1e6
let ic_qf_op_ua = ic_qf_op*1e6
let ic_qfb_op_ua = ic_qfb_op*1e6
let i_bleed_ua = 4*ic_qf_avg*1e6
let ic_qr_max_ua = ic_qr_max*1e6
let ic_qr_op_ua = ic_qr_op*1e6
let ic_q0_op_ua = ic_q0_op*1e6
let ic_qf10_max_ua = ic_qf10_max*1e6
let ic_qr10_max_ua = ic_qr10_max*1e6
let vpk_minus_vref_mv = d2*1000
print vpk_minus_vref_mv a_bal_ua a_bal_err_pct a_bal_7m5_ua a_bal_12m5_ua gain_mv_per_ua gain_v_per_lna
print ripple_pct ripple_7m5_pct ripple_12m5_pct ripple_q3_pct q3_err_pct vpk_pp_mv vh_pp_mv vref_pp_mv
print lag_ns lag_up_ns lag_down_ns t63_up_ns t63_down_ns p8_mv p9_mv step_gain_up step_gain_down
print dc_err_pct iq_err_pct iq_err_vs_larger_pct decay_v_per_us decay_pct_per_us
print start_err_0us5_pct start_err_1us_pct start_err_2us_pct start10_mv read10_ua
print vbb_rel_err_mv vrb_rel_err_mv vbi_rel_err_mv vbqb_rel_err_mv vpk_rel_mv t_rel_ns tac_ns
print idd_ua idd_pre_ua idd_dis_na idd_dis_end_na vpk2m vref2m vbb2 vdi2 vdj2 vbi2 vrbm
print vdis_start_mv vdis_end_mv vpk_end_mv vref_end_mv cf_dis cr_dis
print ic_qf_max_ua ic_qf_op_ua ic_qfb_op_ua i_bleed_ua ic_qr_max_ua ic_qr_op_ua ic_q0_op_ua
print ic_qf10_max_ua ic_qr10_max_ua vdi10_max vdi10_min vdj10_max
print vce_qf_max vce_qr_max vce_q0_max vce_qf10_max vce_qr10_max
print vce_qf_min vce_qr_min vce_q0_min vce_qf10_min veb_qf_max veb_qr_max veb_qf10_max veb_qr10_max
.endc
.end
