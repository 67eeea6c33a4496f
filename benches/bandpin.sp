evlogq bandpin bench: the band pin's input levels, as en_low and en_high hold en's (review R6)
* The band pin is held at band*vdd from power-up: at = {band = 0.3} is a legal low (the first
* band), at = {band = 0.7} a legal high (the second). The supply ramps from 0 V over 0.5 us with
* en low; en steps up at 3 us. idd_dis_ua: vdd's current, disabled, mean over 2.5 to 3 us, which
* holds the band receiver's crowbar at that level; benches/bandpin.py prints freq_mhz, pin I's
* frequency over the whole cycles of the run's last 4 us (8 us in the second band), the band
* the macro reads from that level. The envelope need not have settled: no amplitude is read.
.include top/evlogq.spice
vdd vdd 0 pwl(0 0 0.5u {vdd})
ven en 0 pwl(0 0 3u 0 3.001u {vdd})
iamp 0 iamp dc 10u
.param band = 0
eband band 0 vdd 0 {band}
xdut vdd 0 en band iamp ioi ioq evlogq
vli ioi 0 {vload}
vlq ioq 0 {vload}
.option method=gear reltol=1e-4
.save i(vli) i(vdd)
* the second band (band above 0.5) runs twice as long after en at twice the step
.csparam tq = {band > 0.5 ? 2e-9 : 1e-9}
.csparam te = {3e-6 + (band > 0.5 ? 2 : 1)*6e-6}
.control
tran $&tq $&te 0 $&tq
meas tran idd_dis avg i(vdd) from=2.5u to=3u
let idd_dis_ua = -1e6*idd_dis
print idd_dis_ua
wrdata bandpin.txt i(vli)
.endc
.end
