peak_det block bench: balance amplitude, ripple, decay, attack, supply current
* Three copies of peak_det run side by side with det amplitudes A = 4, 5, 6 uA (one
* transient). Each copy has its own vdd source and its own iamp stand-in diode, so its
* supply current and I_DC are its own. Bias stand-ins (nc, pg, vcas0, vcas1) are ideal,
* at the corner's values, and held at their disabled levels (nc and pg by switches on
* enb and en) until the enable edge at 0.5 us; the det stand-ins (10 uA + A, I = cos,
* Q = sin lagging) also start there.
* A5 steps to 2 uA at 3.5 us to show the hold's decay (slope from 20 to 70 mV below
* its balance mean; the new level is about 240 mV lower).
* Corner is taken from vdd: 2.5 slow, 2.75 tt, 3.0 fast.

.option method=gear reltol=1e-4
.param ib  = {vdd < 2.6 ? 5.5u : (vdd < 2.9 ? 7.8u : 10.9u)}
.param vc0 = {vdd < 2.6 ? 1.28 : (vdd < 2.9 ? 1.18 : 1.07)}
.param vc1 = {vdd < 2.6 ? 2.09 : (vdd < 2.9 ? 1.91 : 1.69)}

Vdd4 vdd4 0 {vdd}
Vdd5 vdd5 0 {vdd}
Vdd6 vdd6 0 {vdd}
Vddb vddb 0 {vdd}

* enable: vdd (disabled) to 0 at 0.5 us
Venb enb 0 PWL(0 {vdd} 0.49u {vdd} 0.5u 0)
Ven en 0 PWL(0 0 0.49u 0 0.5u {vdd})

* bias stand-ins
Inc 0 nc dc {ib}
xmnd nc nc 0 0 sg13_hv_nmos w=4u l=2u
* nc to vss and pg to vdd while disabled by switches, as ptat_bias does
xmncoff nc enb 0 0 sg13_hv_nmos w=2u l=0.5u
Ipg pg 0 dc {ib}
xmpg pg pg vddb vddb sg13_hv_pmos w=8u l=2u
xmpgoff pg en vddb vddb sg13_hv_pmos w=2u l=0.5u
Vc0 vcas0 0 PWL(0 0 0.49u 0 0.5u {vc0})
Vc1 vcas1 0 PWL(0 0 0.49u 0 0.5u {vc1})

* iamp stand-ins, one iref diode per copy (live in every state)
Iamp4 0 ir4 dc 10u
xqd4 ir4 ir4 0 0 npn13G2 Nx=1
Iamp5 0 ir5 dc 10u
xqd5 ir5 ir5 0 0 npn13G2 Nx=1
Iamp6 0 ir6 dc 10u
xqd6 ir6 ir6 0 0 npn13G2 Nx=1

* det stand-ins: 10 uA + A*cos (I) and 10 uA + A*sin (Q lags), pushed into the pins,
* ramped on over 10 ns at the enable edge
.param w0 = 6.283185e7
.func gate(t) {min(max((t-0.5u)/10n, 0), 1)}
Bdi4 0 deti4 I = gate(time)*(10u + 4u*cos(w0*(time-0.5u)))
Bdq4 0 detq4 I = gate(time)*(10u + 4u*sin(w0*(time-0.5u)))
Bdi6 0 deti6 I = gate(time)*(10u + 6u*cos(w0*(time-0.5u)))
Bdq6 0 detq6 I = gate(time)*(10u + 6u*sin(w0*(time-0.5u)))
* A5: 5 uA, falling to 2 uA over 10 ns from 3.5 us (decay measurement)
.func a5(t) {5u - 3u*min(max((t-3.5u)/10n, 0), 1)}
Bdi5 0 deti5 I = gate(time)*(10u + a5(time)*cos(w0*(time-0.5u)))
Bdq5 0 detq5 I = gate(time)*(10u + a5(time)*sin(w0*(time-0.5u)))

x4 vdd4 0 enb deti4 detq4 vpk4 vref4 ir4 pg nc vcas0 vcas1 peak_det
x5 vdd5 0 enb deti5 detq5 vpk5 vref5 ir5 pg nc vcas0 vcas1 peak_det
x6 vdd6 0 enb deti6 detq6 vpk6 vref6 ir6 pg nc vcas0 vcas1 peak_det

.save v(vpk4) v(vref4) v(vpk5) v(vref5) v(vpk6) v(vref6) i(vdd5)
.save v(x5.cf) v(x5.cr) v(deti5) v(x5.vrb) v(x5.cq0) v(ir5)

.control
tran 0.5n 5u 0 1n
let dd4 = v(vpk4) - v(vref4)
let dd5 = v(vpk5) - v(vref5)
let dd6 = v(vpk6) - v(vref6)
let vcef = v(x5.cf) - v(vpk5)
let vcer = v(x5.cr) - v(vref5)
let vebf = v(vpk5) - v(deti5)
meas tran d4 avg dd4 from=2.5u to=3.5u
meas tran d5 avg dd5 from=2.5u to=3.5u
meas tran d6 avg dd6 from=2.5u to=3.5u
meas tran vpk4m avg v(vpk4) from=2.5u to=3.5u
meas tran vpk5m avg v(vpk5) from=2.5u to=3.5u
meas tran vpk6m avg v(vpk6) from=2.5u to=3.5u
meas tran vref5m avg v(vref5) from=2.5u to=3.5u
meas tran vpkmax pp v(vpk5) from=3.0u to=3.5u
meas tran idd avg i(vdd5) from=2.5u to=3.5u
meas tran idd_dis avg i(vdd5) from=0.2u to=0.45u
let vset = vpk5m - 0.01
meas tran tset when v(vpk5)=vset rise=1 from=0.5u
let vd1 = vpk5m - 0.02
let vd2 = vpk5m - 0.07
meas tran td1 when v(vpk5)=vd1 fall=1 from=3.5u
meas tran td2 when v(vpk5)=vd2 fall=1 from=3.5u
meas tran vcef_max max vcef from=0 to=3.5u
meas tran vcef_min min vcef from=1.5u to=3.5u
meas tran vcer_max max vcer from=0 to=3.5u
meas tran vcer_min min vcer from=1.5u to=3.5u
meas tran vebf_rev_max max vebf from=0 to=5u
meas tran vce0_max max v(x5.cq0) from=0 to=5u
meas tran ir_dis avg v(ir5) from=0.2u to=0.45u
meas tran ir_en avg v(ir5) from=2.5u to=3.5u
meas tran vdet5 avg v(deti5) from=2.5u to=3.5u
meas tran vrb5 avg v(x5.vrb) from=2.5u to=3.5u
let vpk4_minus_vref_mv = d4*1000
let vpk5_minus_vref_mv = d5*1000
let vpk6_minus_vref_mv = d6*1000
* a_bal_ua: linear interpolation in the bracket where vpk - vref changes sign
if d4*d5 le 0
  let a_bal_ua = 4 + d4/(d4 - d5)
else
  let a_bal_ua = 5 + d5/(d5 - d6)
end
let dvpk_da_mv_per_ua = (vpk6m - vpk4m)/2*1000
let ripple_mv = vpkmax*1000
let decay_v_per_us = 0.05/((td2 - td1)*1e6)
let settle_ns = (tset - 0.5e-6)*1e9
let idd_ua = -idd*1e6
let idd_dis_ua = -idd_dis*1e6
* replica current against 1.5 x the det DC, both read across equal resistors
let irep_err_pct = (vrb5/(1.5*vdet5) - 1)*100
print vpk4_minus_vref_mv vpk5_minus_vref_mv vpk6_minus_vref_mv
print a_bal_ua dvpk_da_mv_per_ua ripple_mv decay_v_per_us settle_ns idd_ua idd_dis_ua
print vpk5m vref5m vcef_max vcef_min vcer_max vcer_min vebf_rev_max vce0_max irep_err_pct
.endc
.end
