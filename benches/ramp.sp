evlogq ramp bench: a power-up with en tied to vdd, the oscillation read after the supply ramp
* vdd ramps linearly from 0 V over tramp with en tied to it, no initial condition, both pins held
* at vload; the run ends 30 us after the ramp. benches/ramp.py prints t_ramp_settle_us, the time
* from the ramp's end until both pins' envelopes stay within 10% of their final values (the
* settle row's band), with the control nodes read beside it. The ramps that the row runs
* (0.1 to 7 us) land the start in different states of the rising supply.
.include top/evlogq.spice
.param tramp = 5u
vdd vdd 0 pwl(0 0 {tramp} {vdd})
ben en 0 v = v(vdd)
iamp 0 iamp dc 10u
* band: 0 for the first band (the pin at vss), 1 for the second (the pin tied to vdd)
.param band = 0
eband band 0 vdd 0 {band}
xdut vdd 0 en band iamp ioi ioq evlogq
vli ioi 0 {vload}
vlq ioq 0 {vload}
.option method=gear reltol=1e-4
* centring trims in ln units, as in the osc bench
btri trim_i 0 v = (v(xdut.vbti) - v(xdut.vbri))/(1.018*8.617e-5*(temper + 273.15))
btrq trim_q 0 v = (v(xdut.vbtq) - v(xdut.vbrq))/(1.018*8.617e-5*(temper + 273.15))
.csparam te = {tramp + 30u}
.save i(vli) i(vlq) v(vdd) v(xdut.vk) v(xdut.vpk) v(xdut.vref) v(trim_i) v(trim_q) v(xdut.enb) v(xdut.nc) v(xdut.vcas0) v(xdut.vcas1) v(xdut.xni.c2) v(xdut.xinv.c1)
.control
tran 4n $&te 0 4n
wrdata ramp.txt i(vli) i(vlq) v(vdd) v(xdut.vk) v(xdut.vpk) v(xdut.vref) v(trim_i) v(trim_q) v(xdut.enb) v(xdut.nc) v(xdut.vcas0) v(xdut.vcas1) v(xdut.xni.c2) v(xdut.xinv.c1)
.endc
.end
