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
.include top/evlogq.spice
.param fr=0 cyc=0
vdd vdd 0 pwl(0 0 0.5u {vdd})
* en = fr*vdd, stepped from 0 V at 1.5 us (a 1 ns edge); fr and cyc are changed with alterparam.
* With cyc = 1, en is low from 5 to 6 us, 8 to 8.2 us and 10.2 to 13.2 us
ben en 0 v = {fr}*v(vdd)*(min(max(time-1.5u, 0)/1n, 1) - {cyc}*(
+ min(max(time-5u, 0)/1n, 1) - min(max(time-6u, 0)/1n, 1)
+ + min(max(time-8u, 0)/1n, 1) - min(max(time-8.2u, 0)/1n, 1)
+ + min(max(time-10.2u, 0)/1n, 1) - min(max(time-13.2u, 0)/1n, 1)))
iamp 0 iamp dc 10u
* band: 0 for the first band (the pin at vss), 1 for the second (the pin tied to vdd)
.param band = 0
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
set pin_dc_i = $&pin_dc_i_ua
destroy all
alterparam fr = 1
alterparam cyc = 1
reset
tran 1n 15.2u 0 $tstep
meas tran pki min i(vli) from=1.5u to=3.5u
meas tran pkq min i(vlq) from=1.5u to=3.5u
meas tran r1i min i(vli) from=6u to=8u
meas tran r1q min i(vlq) from=6u to=8u
meas tran r02i min i(vli) from=8.2u to=10.2u
meas tran r02q min i(vlq) from=8.2u to=10.2u
meas tran r3i min i(vli) from=13.2u to=15.2u
meas tran r3q min i(vlq) from=13.2u to=15.2u
meas tran m1 avg i(vli) from=7.5u to=8u
meas tran m02 avg i(vli) from=9.7u to=10.2u
meas tran m3 avg i(vli) from=14.7u to=15.2u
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
