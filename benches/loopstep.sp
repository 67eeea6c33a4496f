evlogq loopstep bench: the amplitude loop's response to a step of iamp, then to a supply step
* Once the envelope has settled, iamp moves from 10 to 11 uA along a 0.5 us raised-cosine edge
* that starts 7 us after the enable edge (t_step, also in benches/loopstep.py). Once settled
* again, at t_vs, vdd steps by dvs in 10 ns: +0.1 V at tt and slow, -0.1 V at fast, so that it
* stays inside 2.5 to 3.0 V. benches/loopstep.py reads the envelope of pin I from one period
* after the iamp edge up to t_vs and prints overshoot_pct, and both pins' envelopes after t_vs
* against their values over the run's last 1 us and prints supply_dev_pct. The iamp step and
* the window of overshoot_pct stand where they stood when the run ended at t_vs, so that figure
* reads as before; the run ends 6 us after t_vs, past the slow corner's settling after the step.
* The second band (band = 1): every time after the en edge twice the first band's, the iamp edge
* too, at twice the step, and the run ends at t_vs: the supply step is a row of the first band
.include top/evlogq.spice
.param band = 0
.param sc = {band > 0.5 ? 2 : 1}
.param t_en = 1u t_step = {1u + 7u*sc} t_vs = {1u + 13u*sc} t_edge = {0.5u*sc}
.csparam tq = {sc*1e-9}
.csparam te = {band > 0.5 ? 1e-6 + 26e-6 : 20e-6}
.param dvs = {vdd > 2.9 ? -0.1 : 0.1}
vdd vdd 0 pwl(0 0 0.5u {vdd} {t_vs} {vdd} {t_vs + 10n} {vdd + dvs})
ven en 0 pwl(0 0 {t_en} 0 {t_en + 1n} {vdd})
biamp 0 iamp i = 10u + 1u * (time < t_step ? 0 : (time > t_step + t_edge ? 1 : 0.5 - 0.5 * cos(pi * (time - t_step) / t_edge)))
* band: 0 for the first band (the pin at vss), 1 for the second (the pin tied to vdd)
eband band 0 vdd 0 {band}
xdut vdd 0 en band iamp ioi ioq evlogq
vli ioi 0 {vload}
vlq ioq 0 {vload}
.option method=gear reltol=1e-4
.save i(vli) v(xdut.vk) v(xdut.vpk) v(xdut.vref) i(vlq)
.control
tran $&tq $&te 0 $&tq
wrdata loopstep.txt i(vli) v(xdut.vk) v(xdut.vpk) v(xdut.vref) i(vlq)
.endc
.end
