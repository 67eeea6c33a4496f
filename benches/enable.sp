evlogq enable bench: the disabled state, en at 0.3*vdd, en at 0.7*vdd and the full enable edge
* Four transients; in each the supply ramps from 0 V over 0.5 us with en low (the disabled state
* reached by power-up, see the design notes, the disabled operating point) and en steps to its level at 1.5 us:
*   en = 0 V       : idd_dis_ua (vdd current, mean over 3 to 3.5 us) and v_iamp_dis (design review R9)
*   en = 0.3*vdd   : idd_en03_ua, the same mean: a legal low must leave the macro off (R6)
*   en = 0.7*vdd   : peak_en07_ua, AC peak of pin I over 6 to 8 us after the edge: a legal high must run it (R6),
*                    and each pin's settled DC over the same window
*   en = vdd       : pin_max_ua, the largest current of either pin in the first 2 us after the edge, while the
*                    bias rails start (R15); pin_bound_ua is 1.25 times the larger settled DC plus pin I's AC peak
* The bench keeps sourcing 10 uA into iamp in every state.
.include top/evlogq.spice
.param fr=0
vdd vdd 0 pwl(0 0 0.5u {vdd})
* en = fr*vdd, stepped from 0 V at 1.5 us (a 1 ns edge); fr is changed with alterparam
ben en 0 v = {fr}*v(vdd)*min(max(time-1.5u, 0)/1n, 1)
iamp 0 iamp dc 10u
xdut vdd 0 en iamp ioi ioq evlogq
vli ioi 0 {vload}
vlq ioq 0 {vload}
.option method=gear reltol=1e-4
.save i(vli) i(vlq) i(vdd) v(iamp)
.control
* the two disabled runs hold a static state: a 10 ns step reads its mean current as 1 ns does
tran 10n 3.5u 0 10n
meas tran idd_dis avg i(vdd) from=3u to=3.5u
meas tran v_iamp_dis avg v(iamp) from=3u to=3.5u
let idd_dis_ua = -idd_dis * 1e6
print idd_dis_ua v_iamp_dis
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
tran 1n 9.5u 0 1n
meas tran ihi max i(vli) from=7.5u to=9.5u
meas tran ilo min i(vli) from=7.5u to=9.5u
meas tran dc_i avg i(vli) from=7.5u to=9.5u
meas tran dc_q avg i(vlq) from=7.5u to=9.5u
let peak_en07_ua = (ihi - ilo) / 2 * 1e6
let pin_dc_i_ua = -dc_i * 1e6
let pin_dc_q_ua = -dc_q * 1e6
print peak_en07_ua pin_dc_i_ua pin_dc_q_ua
* vectors do not outlive their plot: carry the bound into the next run as a variable
let bound = 1.25 * max(pin_dc_i_ua, pin_dc_q_ua) + peak_en07_ua
set pin_bound = $&bound
destroy all
alterparam fr = 1
reset
tran 1n 3.5u 0 1n
meas tran pki min i(vli) from=1.5u to=3.5u
meas tran pkq min i(vlq) from=1.5u to=3.5u
let pin_max_i_ua = -pki * 1e6
let pin_max_q_ua = -pkq * 1e6
let pin_max_ua = max(pin_max_i_ua, pin_max_q_ua)
let pin_bound_ua = $pin_bound
print pin_max_i_ua pin_max_q_ua pin_max_ua pin_bound_ua
.endc
.end
