evlogq tempco bench: frequency at -40, 27 and 105 C at the corner's process and supply
* Three transients at the three temperatures in turn (the corner's own temperature is
* replaced). benches/tempco.py takes the frequency of pin I over the whole cycles of the last
* 4 us of each and prints the three frequencies, drift_pct, f_min_mhz and f_max_mhz.
* Each run ends 6.5 us after the en edge: its window then starts 2.5 us after it, where the
* frequency already reads what a window 5 us later does to 0.04% (design notes, CPU time).
* The supply ramps from 0 V over 0.5 us with en low, so the bench starts from the disabled state
* reached by power-up (the disabled operating point itself does not converge in ngspice: see
* the design notes); en steps up at 1 us. iamp's source ramps with the supply: held at 10 uA
* from the start, the operating point at 0 V did not converge at -40 C (tt and fast corners).
.include top/evlogq.spice
vdd vdd 0 pwl(0 0 0.5u {vdd})
ven en 0 pwl(0 0 1u 0 1.001u {vdd})
iamp 0 iamp pwl(0 0 0.5u 10u)
* band: 0 for the first band (the pin at vss), 1 for the second (the pin tied to vdd)
.param band = 0
eband band 0 vdd 0 {band}
xdut vdd 0 en band iamp ioi ioq evlogq
vli ioi 0 {vload}
vlq ioq 0 {vload}
.option method=gear reltol=1e-4
.save i(vli)
* the second band (band = 1): every time after the en edge and the step twice the first band's,
* the same points a period
.csparam tq = {band > 0.5 ? 2e-9 : 1e-9}
.csparam te = {1e-6 + (band > 0.5 ? 2 : 1)*6.5e-6}
.control
option temp=-40
tran $&tq $&te 0 $&tq
wrdata tempco_m40.txt i(vli)
destroy all
option temp=27
tran $&tq $&te 0 $&tq
wrdata tempco_27.txt i(vli)
destroy all
option temp=105
tran $&tq $&te 0 $&tq
wrdata tempco_105.txt i(vli)
.endc
.end
