integ_inv on its own: unity-gain frequency of the inverting integrator
* A sine current I_Q = I_DC + a*cos(w*t) is sunk from 'in', as integ_ni's copy is; the state
* comes out at the x8 pin (outi, held at vload), which sinks 8*(2*I_DC - I_I). A lossless
* integrator gives |I_I| = a*f_u/f at f, so f_u = f0*|I_I(f0)|/a; near the oscillation the two
* amplitudes are close.
* Bias and enb from ptat_bias itself (schematic), so the cell sees the rails it sees in the
* macro; en rises at 1 us, as in the macro's benches.
* The open integrator has no DC level of its own, and at vk = nc it leaves about 0.25 uA of
* growth on c1. An ideal servo (bench only) sets vk from the pin's mean until ts, 1 MHz loop with
* no drive on, then slower; the drive starts at ts in cosine phase, so its integral has no DC.
* benches/ugf.py prints ugf_mhz.
.param f0=9.6e6 amp=5u ts=4.5u kv=2.3e-2 wi=3e6 kv2=2.3e-3 wi2=1.26e5
.include cells/ptat_bias.spice
vdd vdd 0 pwl(0 0 0.5u {vdd})
ven en 0 pwl(0 0 1u 0 1.001u {vdd})
iamp 0 iamp 10u
xb vdd 0 en iamp enb pg pc nc vcas0 vcas1 iref nref dl ptat_bias
* integ_ni's copy of I_Q, sunk from the input diode
biq in 0 i = 10u + (time > {ts} ? {amp}*cos(2*pi*{f0}*(time - {ts})) : 0)
xinv vdd 0 enb in out outi det detb vk pg pc nc vcas0 vcas1 iref vbrq vbrq nref 0 integ_inv
vlo outi 0 {vload}
* detector loads, as peak_det's: 8 rppd units of 38 sq, 79 kohm, on each copy
xrdi1 det di1 0 rppd w=0.5u l=19u b=0
xrdi2 di1 di2 0 rppd w=0.5u l=19u b=0
xrdi3 di2 di3 0 rppd w=0.5u l=19u b=0
xrdi4 di3 di4 0 rppd w=0.5u l=19u b=0
xrdi5 di4 di5 0 rppd w=0.5u l=19u b=0
xrdi6 di5 di6 0 rppd w=0.5u l=19u b=0
xrdi7 di6 di7 0 rppd w=0.5u l=19u b=0
xrdi8 di7 0 0 rppd w=0.5u l=19u b=0
xrdib1 detb dib1 0 rppd w=0.5u l=19u b=0
xrdib2 dib1 dib2 0 rppd w=0.5u l=19u b=0
xrdib3 dib2 dib3 0 rppd w=0.5u l=19u b=0
xrdib4 dib3 dib4 0 rppd w=0.5u l=19u b=0
xrdib5 dib4 dib5 0 rppd w=0.5u l=19u b=0
xrdib6 dib5 dib6 0 rppd w=0.5u l=19u b=0
xrdib7 dib6 dib7 0 rppd w=0.5u l=19u b=0
xrdib8 dib7 0 0 rppd w=0.5u l=19u b=0
* servo: PI on the pin's error in uA from the precharge's release; until ts at 1 MHz, then at
* 100 kHz behind a 500 kHz second-order low-pass (30 uV of the drive left on vk)
be e 0 v = (10u - (-i(vlo))/8)*1e6*0.5*(1 - cos(pi*min(max((time - 2.6u)/0.2u, 0), 1)))
r1 e e1 1k
c1 e1 0 318p
be1 e1b 0 v = v(e1)
r2 e1b e2 1k
c2 e2 0 318p
bef ef 0 v = time < {ts} ? v(e) : v(e2)
bui 0 ui i = (time < {ts} ? {kv*wi} : {kv2*wi2})*v(ef)
cui ui 0 1
bvk vk 0 v = v(nc) + v(ui) + (time < {ts} ? {kv} : {kv2})*v(ef)
* a 0.5 ns step reads what 0.2 ns does to 0.1% (design notes, the benches' CPU time)
.option method=gear reltol=1e-4
.save i(vlo)
* the sparse solver: under KLU this deck stopped with a time step too small at every corner in
* ptat_bias's vcas1 diode near the enb edge, on the drawing of design note 106 and on three
* drawings before it; on the drawing of commit 1740e0a both solvers read the same ugf
.option sparse
.control
tran 0.5n 7.7u 0 0.5n
wrdata gain.txt i(vlo)
.endc
.end
