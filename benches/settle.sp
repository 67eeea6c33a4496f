evlogq settle bench: amplitude settling after the enable edge
* benches/envelope.py takes each pin's envelope over a sliding period, its final value over the
* last three periods, and prints t_settle_us (the time after which both envelopes stay within
* 10% of their final values, or the whole span when they are not settled by the end) and
* m_start_max (the largest modulation index of the core during start). The control nodes are
* written beside the pins for plots.
* The supply ramps from 0 V over 0.5 us with en low, so the bench starts from the disabled state
* reached by power-up (the disabled operating point itself does not converge in ngspice), and
* en steps up at 1 us, which is t = 0 of every figure.
.include top/evlogq.spice
vdd vdd 0 pwl(0 0 0.5u {vdd})
ven en 0 pwl(0 0 1u 0 1.001u {vdd})
iamp 0 iamp dc 10u
* band: 0 for the first band (the pin at vss), 1 for the second (the pin tied to vdd)
.param band = 0
eband band 0 vdd 0 {band}
xdut vdd 0 en band iamp ioi ioq evlogq
vli ioi 0 {vload}
vlq ioq 0 {vload}
.option method=gear reltol=1e-4
.save i(vli) i(vlq) v(en) v(xdut.vk) v(xdut.vpk) v(xdut.vref) v(xdut.nc) v(xdut.vcas0) v(xdut.enb) v(xdut.xni.c2) v(xdut.xinv.c1)
* the second band (band = 1): every time after the en edge and the step twice the first band's,
* the same points a period
.csparam tq = {band > 0.5 ? 2e-9 : 1e-9}
.csparam te = {1e-6 + (band > 0.5 ? 2 : 1)*11e-6}
.control
tran $&tq $&te 0 $&tq
wrdata settle.txt i(vli) i(vlq) v(en) v(xdut.vk) v(xdut.vpk) v(xdut.vref) v(xdut.nc) v(xdut.vcas0) v(xdut.enb) v(xdut.xni.c2) v(xdut.xinv.c1)
.endc
.end
