evlogq startup bench: the PTAT core from a slow supply ramp and from an enable edge
* benches/startup.py reads the delta-Vbe resistor's voltage v(xdut.xbias.e2), which is
* proportional to its current within a run, and prints t_bias_us, the worse of two cases:
*   a: en tied to vdd, vdd ramps linearly from 0 V over 10 us; t0 is the end of the ramp
*   b: vdd ramps over 0.5 us with en low (the disabled operating point itself does not converge
*      in ngspice), en rises on a 10 ns edge at 1.5 us; t0 is en crossing vdd/2
* Each run ends at t0 + 5 us. The load is the whole macro, pins held at vload.
* Case c holds both pins through a slow tied ramp (review R15): vdd ramps over 30 us with en tied
* to it and the run ends 14 us after the ramp; benches/startup.py prints pin_ramp_ratio, the
* largest pin current over R15's bound from the run's last 2 us. A 10 ns step cap stopped with
* a time step too small at the start at slow (design notes)
.include top/evlogq.spice
.param tramp=10u tied=1
vdd vdd 0 pwl(0 0 {tramp} {vdd})
ben en 0 v = {tied}*v(vdd) + (1-{tied})*{vdd}*min(max(time-1.5u, 0)/10n, 1)
iamp 0 iamp dc 10u
* band: 0 for the first band (the pin at vss), 1 for the second (the pin tied to vdd)
.param band = 0
eband band 0 vdd 0 {band}
xdut vdd 0 en band iamp ioi ioq evlogq
vli ioi 0 {vload}
vlq ioq 0 {vload}
.option method=gear reltol=1e-4
.save v(xdut.xbias.e2) v(vdd) v(en) i(vli) i(vlq)
.control
tran 2n 15u 0 2n
wrdata startup_a.txt v(xdut.xbias.e2) v(vdd) v(en)
destroy all
alterparam tramp = 0.5u
alterparam tied = 0
reset
tran 2n 6.505u 0 2n
wrdata startup_b.txt v(xdut.xbias.e2) v(vdd) v(en)
destroy all
alterparam tramp = 30u
alterparam tied = 1
reset
tran 2n 44u 0 2n
wrdata startup_c.txt i(vli) i(vlq) v(vdd)
.endc
.end
