peak_det model deck: gain per unit of ln A, balance, small-step lag and decay of one detector
.include header.spice
.include cells.spice

* One detector takes every amplitude in turn, at the corner's frequency, where the detector's
* block bench runs eleven side by side: 5.5, 5.0 and 5.25 uA peak on each copy, about its
* balance, then a 2% step up and a step down to 3 uA. Bias stand-ins, copies and the start
* sequence are the block bench's; vpk and vref drive servo_ota itself.
* The second band (band = 1, which model.py sets from SIGNOFF_BAND): bsw at vdd, so the hold's and
* the filter's banks are in (servo_ota's Cc and cz too); the copies at half the frequency, and
* every time after the enb edge twice the first band's at twice the step.

.option method=gear
.param band = 0
.param sc  = {band > 0.5 ? 2 : 1}
.param ib  = {vdd < 2.6 ? 5.5u : (vdd < 2.9 ? 7.8u : 10.9u)}
.param vc0 = {vdd < 2.6 ? 1.28 : (vdd < 2.9 ? 1.18 : 1.07)}
.param vc1 = {vdd < 2.6 ? 2.09 : (vdd < 2.9 ? 1.91 : 1.69)}
.param tac = {0.7u + sc*(vdd < 2.6 ? 0.45u : (vdd < 2.9 ? 0.40u : 0.35u))}
.param f0  = {(vdd < 2.6 ? 7.9meg : (vdd < 2.9 ? 9.5meg : 11.5meg))/sc}
.param idc = 10u
.param ahi = 5.5u
.param alo = 5.0u
.param amid = 5.25u
.param adec = 3u
.param tp  = {1/f0}
.param tw  = {5*tp}
* every window and step a whole number of periods after the release
.param t1  = {tac + ceil(2.4u*sc*f0)*tp}
.param ts1 = {t1 + tw}
.param t2  = {ts1 + ceil(0.4u*sc*f0)*tp}
.param ts2 = {t2 + tw}
.param t3  = {ts2 + ceil(0.4u*sc*f0)*tp}
.param ts3 = {t3 + tw}
.param tb  = {ceil(0.4u*sc*f0)*tp}
.param ts4 = {ts3 + tb + 2*tp}
.param tend = {ts4 + 0.25u*sc}
.param tstp = {1n*sc}
.param tmax = {2n*sc}

* timing, handed to .control as node voltages
vpw pw 0 {tw}
vp1 p1 0 {t1}
vp2 p2 0 {t2}
vp3 p3 0 {t3}
vps3 ps3 0 {ts3}
vps4 ps4 0 {ts4}
vpb pb 0 {tb}
vpf pf 0 {f0}
vpi pi 0 {idc}
vah ah 0 {ahi}
val al 0 {alo}
vam am 0 {amid}

vdd vdd 0 pwl(0 0 20n {vdd})
venb enb 0 pwl(0 0 20n {vdd} 0.69u {vdd} 0.7u 0)
von on 0 pwl(0 0 0.19u 0 0.2u {vdd})
voff off 0 pwl(0 0 20n {vdd} 0.19u {vdd} 0.2u 0)

* bias stand-ins at the corner's values
inc 0 nc pwl(0 0 0.19u 0 0.2u {ib})
xmnd nc nc 0 0 sg13_hv_nmos w=4u l=2u
xmnoff nc off 0 0 sg13_hv_nmos w=2u l=0.5u
ipg pg 0 pwl(0 0 0.19u 0 0.2u {ib})
xmpg pg pg vdd vdd sg13_hv_pmos w=8u l=2u
xmpoff pg on vdd vdd sg13_hv_pmos w=2u l=0.5u
vc0 vcas0 0 pwl(0 0 0.19u 0 0.2u {vc0})
vc1 vcas1 0 pwl(0 0 0.19u 0 0.2u {vc1})

* copies: I = I_DC +- a*cos, Q = I_DC +- a*sin, a stepping at ts1 to ts4; deti and detq behind
* a cascoded P mirror's 33 Mohm, detib and detqb behind a P source against an N copy's 8.7 Mohm
.func rail(t) {min(max((t-0.2u)/20n, 0), 1)}
.func acon(t) {min(max((t-tac)/(5n*sc), 0), 1)}
.func stp(t, t0) {min(max((t-t0)/(10n*sc), 0), 1)}
.func stq(t, t0) {min(max((t-t0)/(0.25*tp), 0), 1)}
.func amp(t) {ahi + (alo - ahi)*stp(t, ts1) + (amid - alo)*stp(t, ts2) + 0.02*amid*stq(t, ts3) + (adec - 1.02*amid)*stp(t, ts4)}
.func wc(t) {rail(t)*acon(t)*amp(t)*cos(2*pi*f0*(t-tac))}
.func ws(t) {rail(t)*acon(t)*amp(t)*sin(2*pi*f0*(t-tac))}
bi 0 di i = rail(time)*idc + wc(time)
bib 0 dib i = rail(time)*idc - wc(time)
bq 0 dq i = rail(time)*idc + ws(time)
bqb 0 dqb i = rail(time)*idc - ws(time)
ri di 0 33meg
ci di 0 40f
rib dib 0 8.7meg
cib dib 0 40f
rq dq 0 33meg
cq dq 0 40f
rqb dqb 0 8.7meg
cqb dqb 0 40f

* the I_DC line nref: an N diode on I_DC
iamp 0 ir dc {idc}
xmd ir ir 0 0 sg13_hv_nmos w=8u l=2u

ebsw bsw 0 vdd 0 {band}
xd vdd 0 enb di dib dq dqb vpk vref pg nc vcas0 vcas1 ti tib tq tqb ir bsw peak_det
xs vdd 0 enb vpk vref vk pg nc bsw servo_ota
xlk 0 vk lsk lsk sg13_hv_pmos w=4u l=1u
rlk vdd lsk 1meg
cwk vk 0 20f

.tran {tstp} {tend} 0 {tmax}
.save v(vpk) v(vref) v(vdd) v(pw) v(p1) v(p2) v(p3) v(ps3) v(ps4) v(pb) v(pf) v(pi) v(ah) v(al) v(am)

.control
run
let tw = v(pw)[0]
let tq = 0.25/v(pf)[0]
let t1 = v(p1)[0]
let t2 = v(p2)[0]
let t3 = v(p3)[0]
let ts3 = v(ps3)[0]
let ts4 = v(ps4)[0]
let back = v(pb)[0]
let e = v(vpk) - v(vref)

* the three amplitudes, each over five whole periods
let i_dc = v(pi)[0]
let a_hi = v(ah)[0]
let a_lo = v(al)[0]
let a_mid = v(am)[0]
let ta = t1 + tw
meas tran d_hi avg e from=$&t1 to=$&ta
let ta = t2 + tw
meas tran d_lo avg e from=$&t2 to=$&ta
let ta = t3 + tw
meas tran d_mid avg e from=$&t3 to=$&ta
meas tran vpk_mid avg v(vpk) from=$&t3 to=$&ta
* the refresh ripple on vpk at the balance amplitude, peak to peak over the same periods
meas tran rip pp v(vpk) from=$&t3 to=$&ta

* lag: the first moment of vpk's rise after the 2% step, less the same stretch whole periods
* earlier, which takes out every ripple. The step ramps over one refresh (T/4), so the moment
* does not hang on where it falls between refreshes; less the ramp's own T/8 it is the hold's
* time constant plus the refresh's mean delay of T/8, as a lag with no delay beside it needs
let ta = ts3 + back
let tb = ta + 2/v(pf)[0]
meas tran v_step avg v(vpk) from=$&ta to=$&tb
let ta = ts3 - back
meas tran area_ref integ v(vpk) from=$&ta to=$&ts3
let tb = ts3 + back
meas tran area_step integ v(vpk) from=$&ts3 to=$&tb
let lag = back - (area_step - area_ref)/(v_step - vpk_mid) - tq/2
print lag

* decay: the step down to 3 uA, from 20 to 70 mV under the level before it
let vd1 = v_step - 0.02
let vd2 = v_step - 0.07
meas tran td1 when v(vpk)=vd1 fall=1 from=$&ts4
meas tran td2 when v(vpk)=vd2 fall=1 from=$&ts4
let decay = 0.05/(td2 - td1)
print i_dc a_hi a_lo a_mid d_hi d_lo d_mid decay rip
.endc
.end
