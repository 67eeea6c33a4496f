integ_ni on its own: damping angle of the non-inverting integrator (design review R2, R8)
* A log-domain source stands in for integ_inv: an ideal current I_I = I_DC + a*cos(w*(t - ts))
* into a Q-unit diode (node n1 = Vbe(I_I), as c1 is), and a Q-unit diode carrying I_B from 'in'
* down to n1 (as q2 is, with I_B taken out of n1 again), so V(in) = Vbe(I_I) + Vbe(I_B). The
* copy 'out' sinks from a Q-unit diode fed with 2*I_DC, as integ_inv's input node does.
* A lossless integrator gives an I_Q that lags I_I by exactly 90 degrees. An open lossless
* integrator has no DC level of its own, so an ideal DC servo (bench only) trims the DC of I_I:
* PI on the pin's mean, a 1 MHz loop until the drive starts and then a 100 kHz loop through a
* 500 kHz second-order low-pass, which at f0 adds under 0.002 degrees. Bias and enb come from
* ptat_bias itself (schematic), so the cell sees the rails it sees in the macro. The drive's
* own I_B sources stay ideal, at the corner's I_B by vdd: P and N units there put their drain
* capacitance on n1, a bare diode node where c1 has 4.8 pF, and read 0.16 deg more at tt. The
* supply ramps and en rises at 1 us, because the disabled operating point does not converge.
* benches/damp.py prints damping_deg (|phase(I_I) - phase(I_Q) - 90|, I_Q read from V(c2)) and
* damping_signed_deg (positive: lossy).
.param ib={vdd < 2.6 ? 5.5u : (vdd < 2.9 ? 7.8u : 10.9u)}
.param f0=9.6e6 amp=5u ts=5u kp=0.011 wi=1.26e5 kp0=0.1 wi0=1e6
.include cells/ptat_bias.spice
vdd vdd 0 pwl(0 0 0.5u {vdd})
ven en 0 pwl(0 0 1u 0 1.001u {vdd})
iamp 0 iamp 10u
xb vdd 0 en iamp enb pg pc nc vcas0 vcas1 iref nref dl ptat_bias
* log-domain drive
* the drive starts at ts in cosine phase, so its integral leaves the state no DC step
bii 0 n1 i = 10u + (time > {ts} ? {amp}*cos(2*pi*{f0}*(time - {ts})) : 0)
xq1 n1 n1 0 0 npn13G2 Nx=1 selft=0
iin 0 in {ib}
xq2 in in n1 0 npn13G2 Nx=1 selft=0
isk n1 0 {ib}
* integ_inv's input node stand-in
i2 0 inn 20u
xqin inn inn 0 0 npn13G2 Nx=1 selft=0
xni vdd 0 enb in inn outq detq detqb pg pc nc vcas0 vcas1 iref vbri vbri nref 0 integ_ni
vlq outq 0 {vload}
* detector loads, as peak_det's: 8 rppd units of 38 sq, 79 kohm, on each copy
xrdq1 detq dq1 0 rppd w=0.5u l=19u b=0
xrdq2 dq1 dq2 0 rppd w=0.5u l=19u b=0
xrdq3 dq2 dq3 0 rppd w=0.5u l=19u b=0
xrdq4 dq3 dq4 0 rppd w=0.5u l=19u b=0
xrdq5 dq4 dq5 0 rppd w=0.5u l=19u b=0
xrdq6 dq5 dq6 0 rppd w=0.5u l=19u b=0
xrdq7 dq6 dq7 0 rppd w=0.5u l=19u b=0
xrdq8 dq7 0 0 rppd w=0.5u l=19u b=0
xrdqb1 detqb dqb1 0 rppd w=0.5u l=19u b=0
xrdqb2 dqb1 dqb2 0 rppd w=0.5u l=19u b=0
xrdqb3 dqb2 dqb3 0 rppd w=0.5u l=19u b=0
xrdqb4 dqb3 dqb4 0 rppd w=0.5u l=19u b=0
xrdqb5 dqb4 dqb5 0 rppd w=0.5u l=19u b=0
xrdqb6 dqb5 dqb6 0 rppd w=0.5u l=19u b=0
xrdqb7 dqb6 dqb7 0 rppd w=0.5u l=19u b=0
xrdqb8 dqb7 0 0 rppd w=0.5u l=19u b=0
* DC servo (ideal, bench only): e in uA of state error (the pin sinks 8*(2*I_DC - I_Q)), PI
* into n1. Until ts, with no drive on, a 1 MHz loop on e itself takes up the offset between the
* drive's DC and the cell's own I_DC; from ts a 100 kHz loop behind two RC low-passes
be e 0 v = (10u - (-i(vlq))/8)*1e6*0.5*(1 - cos(pi*min(max((time - 2.6u)/0.2u, 0), 1)))
r1 e e1 1k
c1 e1 0 318p
be1 e1b 0 v = v(e1)
r2 e1b e2 1k
c2 e2 0 318p
bef ef 0 v = time < {ts} ? v(e) : v(e2)
bui 0 ui i = (time < {ts} ? {kp0*wi0} : {kp*wi})*v(ef)
cui ui 0 1
bin 0 n1 i = -((time < {ts} ? {kp0} : {kp})*v(ef) + v(ui))*1e-6
* a 0.5 ns step reads what 0.2 ns does to 0.001 deg (design notes, the benches' CPU time)
.option method=gear reltol=1e-4
.save i(vlq) v(n1) v(xni.c2)
.control
tran 0.5n 12u 0 0.5n
wrdata damp.txt v(xni.c2) i(vlq)
.endc
.end
