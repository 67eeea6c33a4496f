evlogq enable bench: the disabled state, en at 0.3*vdd, en at 0.7*vdd, the enable edge and re-enables
* Four transients; in each the supply ramps from 0 V over 0.5 us with en low (the disabled state
* reached by power-up, see the design notes, the disabled operating point) and en steps to its level at 1.5 us:
*   en = 0 V       : idd_dis_ua (vdd current, mean over 3 to 3.5 us) and v_iamp_dis (design review R9)
*   en = 0.3*vdd   : idd_en03_ua, the same mean: a legal low must leave the macro off (R6)
*   en = 0.7*vdd   : peak_en07_ua, AC peak of pin I over 6 to 8 us after the edge: a legal high must run it (R6),
*                    and each pin's settled DC over the same window
*   en = vdd       : pin_max_ua, the largest current of either pin in the first 2 us after the edge, while the
*                    bias rails start (R15); pin_bound_ua is 1.25 times the larger settled DC plus pin I's AC peak.
*                    3.5 us after the edge en goes low for 1 us, then for 0.2 us and for 3 us, each 2 us after
*                    the last re-enable: pin_reen1_ua, pin_reen02_ua and pin_reen3_ua are the largest pin
*                    current in the 2 us after each re-enable, and pin_spike_ratio the largest of the four
*                    maxima over pin_bound_ua; pin_reen_dc_ratio is the lowest mean of pin I over 1.5 to 2 us
*                    after a re-enable, over its settled DC (a macro that does not restart reads near 0)
* The bench keeps sourcing 10 uA into iamp in every state.
* The second band (band = 1): every wait after an en edge and every window twice the first
* band's, as the loop's time constants double with the period; the times en stays low (1, 0.2
* and 3 us) and the edges stand. At the first band's times, at slow, the AC peak's window read
* the start's overshoot (42.6 uA against 40.8 at 15 us) and each restart's mean the release
* itself (73 uA, 80 over the next 0.5 us; design notes)
.include top/evlogq.spice
* band: 0 for the first band (the pin at vss), 1 for the second (the pin tied to vdd)
.param band = 0
.param sc = {band > 0.5 ? 2 : 1}
* the cycle's edges: en falls at t_lo1, t_lo2 and t_lo3 and rises again at t_re1, t_re2 and
* t_re3; the run ends at t_end; the legal high's run ends at t_hi (5, 6, 8, 8.2, 10.2, 13.2,
* 15.2 and 9.5 us in the first band)
.param t_lo1 = {1.5u + 3.5u*sc} t_re1 = {t_lo1 + 1u}
.param t_lo2 = {t_re1 + 2u*sc} t_re2 = {t_lo2 + 0.2u}
.param t_lo3 = {t_re2 + 2u*sc} t_re3 = {t_lo3 + 3u}
.param t_end = {t_re3 + 2u*sc} t_hi = {1.5u + 8u*sc}
.csparam c_re1 = {t_re1}
.csparam c_lo2 = {t_lo2}
.csparam c_re2 = {t_re2}
.csparam c_lo3 = {t_lo3}
.csparam c_re3 = {t_re3}
.csparam c_end = {t_end}
.csparam c_hi = {t_hi}
* each window's start: the legal high's AC peak, the first edge's maximum and each restart's mean
.csparam c_pk = {1.5u + 6u*sc}
.csparam c_max0 = {1.5u + 2u*sc}
.csparam c_m1 = {t_re1 + 1.5u*sc}
.csparam c_m02 = {t_re2 + 1.5u*sc}
.csparam c_m3 = {t_re3 + 1.5u*sc}
.param fr=0 cyc=0
vdd vdd 0 pwl(0 0 0.5u {vdd})
* en = fr*vdd, stepped from 0 V at 1.5 us (a 1 ns edge); fr and cyc are changed with alterparam.
* With cyc = 1, en is low from t_lo1 to t_re1, t_lo2 to t_re2 and t_lo3 to t_re3
ben en 0 v = {fr}*v(vdd)*(min(max(time-1.5u, 0)/1n, 1) - {cyc}*(
+ min(max(time-{t_lo1}, 0)/1n, 1) - min(max(time-{t_re1}, 0)/1n, 1)
+ + min(max(time-{t_lo2}, 0)/1n, 1) - min(max(time-{t_re2}, 0)/1n, 1)
+ + min(max(time-{t_lo3}, 0)/1n, 1) - min(max(time-{t_re3}, 0)/1n, 1)))
iamp 0 iamp dc 10u
eband band 0 vdd 0 {band}
xdut vdd 0 en band iamp ioi ioq evlogq
vli ioi 0 {vload}
vlq ioq 0 {vload}
.option method=gear reltol=1e-4
.save i(vli) i(vlq) i(vdd) v(iamp) v(vdd)
.control
* the two disabled runs hold a static state: a 10 ns step reads its mean current as 1 ns does
tran 10n 3.5u 0 10n
meas tran idd_dis avg i(vdd) from=3u to=3.5u
meas tran v_iamp_dis avg v(iamp) from=3u to=3.5u
meas tran vsup avg v(vdd) from=3u to=3.5u
let idd_dis_ua = -idd_dis * 1e6
print idd_dis_ua v_iamp_dis
* 0.5 ns through the re-enables at 3.0 V (fast): at 1 ns the run stopped there with a time step too
* small at the core's restart
set tstep = 1n
if vsup > 2.9
  set tstep = 0.5n
end
destroy all
alterparam fr = 0.3
reset
tran 10n 3.5u 0 10n
meas tran idd_lo avg i(vdd) from=3u to=3.5u
let idd_en03_ua = -idd_lo * 1e6
print idd_en03_ua
destroy all
alterparam fr = 0.7
reset
tran 1n $&c_hi 0 1n
meas tran ihi max i(vli) from=$&c_pk to=$&c_hi
meas tran ilo min i(vli) from=$&c_pk to=$&c_hi
meas tran dc_i avg i(vli) from=$&c_pk to=$&c_hi
meas tran dc_q avg i(vlq) from=$&c_pk to=$&c_hi
let peak_en07_ua = (ihi - ilo) / 2 * 1e6
let pin_dc_i_ua = -dc_i * 1e6
let pin_dc_q_ua = -dc_q * 1e6
print peak_en07_ua pin_dc_i_ua pin_dc_q_ua
* vectors do not outlive their plot: carry the bound into the next run as a variable
let bound = 1.25 * max(pin_dc_i_ua, pin_dc_q_ua) + peak_en07_ua
set pin_bound = $&bound
set pin_dc_i = $&pin_dc_i_ua
destroy all
alterparam fr = 1
alterparam cyc = 1
reset
tran 1n $&c_end 0 $tstep
meas tran pki min i(vli) from=1.5u to=$&c_max0
meas tran pkq min i(vlq) from=1.5u to=$&c_max0
meas tran r1i min i(vli) from=$&c_re1 to=$&c_lo2
meas tran r1q min i(vlq) from=$&c_re1 to=$&c_lo2
meas tran r02i min i(vli) from=$&c_re2 to=$&c_lo3
meas tran r02q min i(vlq) from=$&c_re2 to=$&c_lo3
meas tran r3i min i(vli) from=$&c_re3 to=$&c_end
meas tran r3q min i(vlq) from=$&c_re3 to=$&c_end
meas tran m1 avg i(vli) from=$&c_m1 to=$&c_lo2
meas tran m02 avg i(vli) from=$&c_m02 to=$&c_lo3
meas tran m3 avg i(vli) from=$&c_m3 to=$&c_end
let pin_max_i_ua = -pki * 1e6
let pin_max_q_ua = -pkq * 1e6
let pin_max_ua = max(pin_max_i_ua, pin_max_q_ua)
let pin_reen1_ua = -min(r1i, r1q) * 1e6
let pin_reen02_ua = -min(r02i, r02q) * 1e6
let pin_reen3_ua = -min(r3i, r3q) * 1e6
let pin_bound_ua = $pin_bound
let dc_i_run = $pin_dc_i
let pin_reen_dc_ratio = -max(max(m1, m02), m3) * 1e6 / dc_i_run
let pin_spike_ratio = max(max(pin_max_ua, pin_reen1_ua), max(pin_reen02_ua, pin_reen3_ua)) / pin_bound_ua
print pin_max_i_ua pin_max_q_ua pin_max_ua pin_bound_ua
print pin_reen1_ua pin_reen02_ua pin_reen3_ua pin_spike_ratio pin_reen_dc_ratio
.endc
.end
