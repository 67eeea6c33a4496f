evlogq loopstep bench: the amplitude loop's response to a step of iamp
* Once the envelope has settled, iamp moves from 10 to 11 uA along a 0.5 us raised-cosine edge
* that starts 7 us after the enable edge (t_step, also in benches/loopstep.py). benches/loopstep.py reads the envelope of pin I from
* one period after the edge and prints overshoot_pct.
.include top/evlogq.spice
.param t_en = 1u t_step = 8u
vdd vdd 0 pwl(0 0 0.5u {vdd})
ven en 0 pwl(0 0 {t_en} 0 {t_en + 1n} {vdd})
biamp 0 iamp i = 10u + 1u * (time < t_step ? 0 : (time > t_step + 0.5u ? 1 : 0.5 - 0.5 * cos(pi * (time - t_step) / 0.5u)))
xdut vdd 0 en iamp ioi ioq evlogq
vli ioi 0 {vload}
vlq ioq 0 {vload}
.option method=gear reltol=1e-4
.save i(vli) v(xdut.vk) v(xdut.vpk) v(xdut.vref)
.control
tran 1n 14u 0 1n
wrdata loopstep.txt i(vli) v(xdut.vk) v(xdut.vpk) v(xdut.vref)
.endc
.end
