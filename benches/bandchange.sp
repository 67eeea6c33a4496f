evlogq bandchange bench: the band changed while enabled, an error of use the macro must recover from
* The supply ramps from 0 V over 0.5 us with en low, en steps up at 1 us, and the band pin starts
* at band*vdd (0: the first band; 1: the second). Once settled, at t_c (9 us in the first band,
* 17 us in the second), the pin moves to the other band along a 10 ns edge and the run goes on
* for 14 us (into the second band) or 10 us (into the first). benches/bandchange.py reads the
* envelope of pin I after the change: t_change_us, the time after t_c after which it stays
* within 10% of its final value (the settle row's band), env_min_ratio, its lowest value after
* t_c over the final one (a dead or collapsing state reads near 0), trough_min_ua, the smallest
* pin I current after t_c (a state clipped at zero reads near 0), and freq_mhz, the new band's
* frequency over the run's last whole cycles.
.include top/evlogq.spice
.param band = 0
.param t_c = {band > 0.5 ? 17u : 9u}
vdd vdd 0 pwl(0 0 0.5u {vdd})
ven en 0 pwl(0 0 1u 0 1.001u {vdd})
iamp 0 iamp dc 10u
* the band pin: band*vdd, then the other band from t_c
bband band 0 v = v(vdd)*(band + (1 - 2*band)*min(max(time - t_c, 0)/10n, 1))
xdut vdd 0 en band iamp ioi ioq evlogq
vli ioi 0 {vload}
vlq ioq 0 {vload}
.option method=gear reltol=1e-4
.save i(vli) i(vlq) v(band) v(xdut.vk) v(xdut.vpk) v(xdut.vref)
* 1 ns throughout, the first band's step: one run holds both bands
.csparam te = {band > 0.5 ? 27e-6 : 23e-6}
.control
tran 1n $&te 0 1n
wrdata bandchange.txt i(vli) i(vlq) v(band) v(xdut.vk) v(xdut.vpk) v(xdut.vref)
.endc
.end
