evlogq osc bench: enable at t = 0 from the disabled state, settle, then at least 100 cycles
* The whole macro (top/evlogq.spice over the five leaf cells). Nothing but the en edge starts the
* oscillation (no .ic, no kick, no noise source). Both pins are held at vload by voltage sources. The waveform file feeds
* benches/fft.py, which prints freq_mhz, thd_i_pct, thd_q_pct, phase_i_q_deg, quad_err_deg,
* peak_i_ua, peak_q_ua and idd_ma over the whole cycles from 10 us after the edge to the end
* (at least 100 cycles down to 7.5 MHz).
* The supply ramps from 0 V over 0.5 us with en low, so the bench starts from the disabled state
* reached by power-up (the disabled operating point itself does not converge in ngspice: see
* docs/design-notes.md); en steps up at t_en = 1.5 us, which is t = 0 of every figure.
.include top/evlogq.spice
vdd vdd 0 pwl(0 0 0.5u {vdd})
ven en 0 pwl(0 0 1.5u 0 1.501u {vdd})
iamp 0 iamp dc 10u
xdut vdd 0 en iamp ioi ioq evlogq
vli ioi 0 {vload}
vlq ioq 0 {vload}
.option method=gear reltol=1e-4
.save i(vli) i(vlq) i(vdd)
.control
tran 0.5n 25.5u 0 0.5n
wrdata osc.txt i(vli) i(vlq) i(vdd)
.endc
.end
