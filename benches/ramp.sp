evlogq ramp bench: a power-up with en tied to vdd, the oscillation read after the supply ramp
* vdd ramps linearly from 0 V over tramp with en tied to it, no initial condition, both pins held
* at vload; the run ends 30 us after the ramp. benches/ramp.py prints t_ramp_settle_us, the time
* from the ramp's end until both pins' envelopes stay within 10% of their final values (the
* settle row's band), the osc bench's figures over the run's last 5.9 us (frequency, THD,
* quadrature, peaks), and the control nodes beside them. The ramps that the rows run (0.1 to
* 7 us) land the start in different states of the rising supply.
.include top/evlogq.spice
.param tramp = 5u
vdd vdd 0 pwl(0 0 {tramp} {vdd})
ben en 0 v = v(vdd)
iamp 0 iamp dc 10u
* band: 0 for the first band (the pin at vss), 1 for the second (the pin tied to vdd)
.param band = 0
eband band 0 vdd 0 {band}
* tmax, the largest step: 4 ns, 25 to 32 points a period, for the start and the window's
* frequency, quadrature and peaks; fine = 1 takes osc's own step (0.4 ns at fast, 1 ns at tt and
* slow), which THD needs, at about four to ten times the CPU time (design/ramp_fine.toml)
.param fine = 0
.param tmax = {fine > 0.5 ? (vdd > 2.9 ? 0.4n : 1n) : 4n}
xdut vdd 0 en band iamp ioi ioq evlogq
vli ioi 0 {vload}
vlq ioq 0 {vload}
* trtol 3 against ngspice's 7: a tighter truncation bound shrinks the step at the fast edges (the
* core's start, the release) where a 4 ns step otherwise lands and the next point does not
* converge (time step too small on the 0.1 us ramp at tt)
.option method=gear reltol=1e-4 trtol=3
* centring trims in ln units, as in the osc bench
btri trim_i 0 v = (v(xdut.vbti) - v(xdut.vbri))/(1.018*8.617e-5*(temper + 273.15))
btrq trim_q 0 v = (v(xdut.vbtq) - v(xdut.vbrq))/(1.018*8.617e-5*(temper + 273.15))
.csparam te = {tramp + 30u}
.csparam tq = {tmax}
.save i(vli) i(vlq) v(vdd) v(xdut.vk) v(xdut.vpk) v(xdut.vref) v(trim_i) v(trim_q) v(xdut.enb) v(xdut.nc) v(xdut.vcas0) v(xdut.vcas1) v(xdut.xni.c2) v(xdut.xinv.c1) i(vdd)
.control
tran $&tq $&te 0 $&tq
wrdata ramp.txt i(vli) i(vlq) v(vdd) v(xdut.vk) v(xdut.vpk) v(xdut.vref) v(trim_i) v(trim_q) v(xdut.enb) v(xdut.nc) v(xdut.vcas0) v(xdut.vcas1) v(xdut.xni.c2) v(xdut.xinv.c1) i(vdd)
.endc
.end
