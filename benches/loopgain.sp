evlogq loopgain bench: the running amplitude loop's gain from a small sine in series with vk
* The whole macro, its leaf cells placed here as top/evlogq.spice places them, with one change:
* servo_ota's output (vka, side a) and integ_inv's damping input (vkb, side b) are two nets with
* the injection source binj between them, v(vkb) - v(vka) = v_inj. Every other connection is the
* top's. Started as osc.sp starts it: the supply ramps from 0 V over 0.5 us with en low, en steps
* up at 1 us, no .ic, both pins held at vload. The loop has settled by t_on = 7 us after the en
* edge (osc reads the envelope within 1% 4.6 / 5.5 / 6.1 us after en at tt / slow / fast); the
* injection then rises over t_ramp on a raised cosine, so that it starts the loop's slow pole
* (Rz*Cc, about 2.7 us) only a little, and the read window, one period of the base fb (20 us),
* starts 6 us after t_on and ends the run.
* The tones: 3, 5, 7, 9 and 11 times fb (0.15 to 0.55 MHz, about the crossover at every corner),
* odd multiples of one base, so that no sum or difference of two tones, nor a tone's second
* harmonic, lands on a tone; Schroeder's phases (0, 288, 144, 288, 0 deg) keep the sum's crest at
* 2.7 times a tone. vinj, each tone's amplitude: 1 mV, about 0.6% of envelope a mV at the
* crossover, so that the loop stays linear (checked at 2 mV, design notes), and far above what
* vk's 4*f0 ripple leaves in a tone's bin over 20 us.
* benches/loopgain.py reads the Fourier component of each side at each tone over the window, the
* loop gain T = -A/B, its crossover and its phase margin there; it checks the envelope of pin I
* settled over the last 1 us before t_on. tmax 1 ns: at 2 ns the margin read 0.9 deg low at tt
* and 1.7 deg low at fast, where f0 is highest, against 1 ns, which reads 0.07 deg below 0.5 ns at
* tt and 0.24 deg below it at fast (design notes)
* band: 0 for the first band (the pin at vss), 1 for the second (the pin tied to vdd), where
* the loop's capacitors double with the states' and its crossover halves: every time of the run
* doubles, the step too, and the base halves (loopgain.py reads the band alike)
.param band = 0
.param sc = {band > 0.5 ? 2 : 1}
.param tmax = {sc*1n}
.param vinj = 1m
.param fb = {50k/sc}
.param t_on = {sc*8u} t_ramp = {sc*2u} t_read = {sc*14u}
.param tstop = {t_read + 1/fb}
vdd vdd 0 pwl(0 0 0.5u {vdd})
ven en 0 pwl(0 0 1u 0 1.001u {vdd})
iamp 0 iamp dc 10u
eband band 0 vdd 0 {band}
* the top's leaf cells, vss at 0
xbs vdd 0 band dl bsw band_sel
xbias vdd 0 en iamp enb pg pc nc vcas0 vcas1 iref nref dl ptat_bias
xinv vdd 0 enb ba ab ioi deti detib vkb pg pc nc vcas0 vcas1 iref vbtq vbrq nref bsw integ_inv
xni vdd 0 enb ab ba ioq detq detqb pg pc nc vcas0 vcas1 iref vbti vbri nref bsw integ_ni
xpk vdd 0 enb deti detib detq detqb vpk vref pg nc vcas0 vcas1 ti tib tq tqb nref bsw peak_det
xsv vdd 0 enb vpk vref vka pg nc bsw servo_ota
xct vdd 0 enb ti tib tq tqb vbti vbri vbtq vbrq pg nc nref vcas1 centre
vli ioi 0 {vload}
vlq ioq 0 {vload}
* the injection: on, its switch (0 before t_on, 1 after the ramp); binj, a bench source, not IP
bon on 0 v = time < {t_on} ? 0 : (time < {t_on + t_ramp}
+ ? 0.5*(1 - cos({pi/t_ramp}*(time - {t_on}))) : 1)
binj vkb vka v = {vinj}*v(on)*(sin({6*pi*fb}*time) + sin({10*pi*fb}*time + {1.6*pi})
+ + sin({14*pi*fb}*time + {0.8*pi}) + sin({18*pi*fb}*time + {1.6*pi}) + sin({22*pi*fb}*time))
.option method=gear reltol=1e-4
.save i(vli) v(vka) v(vkb) v(vpk) v(vref) v(en) v(on)
.tran 1n {tstop} 0 {tmax}
.control
run
* the run's own CPU time into run.log, for the bench's cost
rusage time
wrdata loopgain.txt i(vli) v(vka) v(vkb) v(vpk) v(vref) v(en) v(on)
.endc
.end
