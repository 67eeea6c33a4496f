evlogq osc bench: enable at t = 0 from the disabled state, settle, then at least 32 cycles
* The whole macro (top/evlogq.spice over the six leaf cells); nothing but the en edge starts the
* oscillation (no .ic, no kick from the bench, no noise source). Both pins are held at vload.
* benches/fft.py measures the whole cycles of the last 5.9 us, from 11 us after the en edge,
* and reads its spectral figures only where the envelope is settled within 1% there. 5.9 us holds
* 33 periods, 32 whole cycles, down to 5.6 MHz, the seeds' median f0 times exp(-3 sigma) of ln f0
* (review R33); 11 us is 5 us past the slowest corner's settling (review R34). A start at 12 us
* read three more seeds settled on the slow pole's tail, and took CI's run over its 200
* CPU-minutes (design notes). The supply ramps
* from 0 V over 0.5 us with en low, so the bench starts from the disabled state reached by
* power-up (the disabled operating point itself does not converge in ngspice); en steps up at 1 us.
* tmax, the largest step: 0.4 ns at fast, where THD stands nearest its limit, and 1 ns at tt and
* slow. Against a 0.25 ns step (make step-check) THD reads within a tenth of its margin at each
* corner (design notes).
.param tmax = {(band > 0.5 ? 2 : 1)*(vdd > 2.9 ? 0.4n : 1n)}
* the second band (band = 1) at half the frequency: the loop's capacitors switch with the states'
* (architecture, second pilot band), so every time of the run doubles, the window with them, and
* the step too (the same points a period): the window from 22 us after en, 11.8 us long
.param tstop = {band > 0.5 ? 34.8u : 17.9u}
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
* each centring trim in ln units of its cell's reference current, (vbt - vbr)/(nf*V_T), nf 1.018:
* trim_i on integ_ni's, which sets I's mean, trim_q on integ_inv's, which sets Q's
btri trim_i 0 v = (v(xdut.vbti) - v(xdut.vbri))/(1.018*8.617e-5*(temper + 273.15))
btrq trim_q 0 v = (v(xdut.vbtq) - v(xdut.vbrq))/(1.018*8.617e-5*(temper + 273.15))
.save i(vli) i(vlq) i(vdd) v(xdut.vk) v(xdut.vpk) v(xdut.vref) v(en) v(trim_i) v(trim_q)
.tran 1n {tstop} 0 {tmax}
.control
run
wrdata osc.txt i(vli) i(vlq) i(vdd) v(xdut.vk) v(xdut.vpk) v(xdut.vref) v(en) v(trim_i) v(trim_q)
.endc
.end
