integ_ni for the model: gain per unit bias and excess phase
* integ_ni's own bench (its damping angle) with the same log-domain drive and DC servo,
* shortened: the drive from ts = 4.5 us, read over the whole cycles from 5.5 us to 8.4 us.
* model.py takes the fundamental of the copy that drives integ_inv in the macro (i(vmo), sunk
* from the 2*I_DC diode) and of the state V(c2) against integ_ni's own input V(in), which in the
* macro is integ_inv's out (the drive's diodes xq1 and xq2 lag the drive by about 0.6 deg at
* tt). The 1 ns step reads the copy's gain 0.1% and its phase 0.01 deg under a 0.5 ns step at tt.
* The stand-ins' I_B and rails (ib; pg, pc, nc and the cascode rails vc0, vc1) are what
* ptat_bias's deck reads at the same point: model.py writes them into standins.spice beside the
* deck. The gate rails are sources at ptat_bias's levels: diodes on I_B in their place, and pc
* at vdd - 1.45 V, put pg 1.7 mV, nc 0.7 mV and pc 142 mV off the running loop's at tt, where
* integ_inv's unit-gain frequency read 0.9% low (design notes). The I_DC line stays a diode on
* the drive's 10 uA, so that the cell's own I_DC and the drive's agree.
* The second band (band = 1, which model.py sets from SIGNOFF_BAND): bsw at vdd, so C2's bank and
* the kick cap's are in; every time after the enb edge twice the first band's at twice the step,
* and the servo's integral gains and low-pass poles at half theirs. The drive runs at the
* macro's own frequency at the corner and band (drive.spice, from the transistors' run).
.include header.spice
.include cells.spice
.include standins.spice
* the drive at the macro's frequency at this corner and band, the transistors' (model.py)
.include drive.spice
.param band = 0
.param sc = {band > 0.5 ? 2 : 1}
.param f0={fdrive} amp=5u ts={1u + 3.5u*sc} kp=0.011 wi={1.26e5/sc} kp0=0.1 wi0={1e6/sc}
.param tsv = {1u + 0.6u*sc} tsr = {0.2u*sc}
.csparam tq = {1e-9*sc}
.csparam te = {1e-6 + 7.4e-6*sc}
vdd vdd 0 pwl(0 0 0.5u {vdd})
ven enb 0 pwl(0 0 0.5u {vdd} 1u {vdd} 1.001u 0)
vpg pg 0 pwl(0 0 0.5u {vdd} 1u {vdd} 1.1u {vpg})
vpc pc 0 pwl(0 0 0.5u {vdd} 1u {vdd} 1.1u {vpc})
vncd ncd 0 pwl(0 0 1u 0 1.1u {vnc})
vncb nc ncd 0
vcas0 vcas0 0 pwl(0 0 1u 0 1.1u {vc0})
vcas1 vcas1 0 pwl(0 0 1.05u 0 1.15u {vc1})
iamp 0 iref 10u
xqa iref iref 0 0 npn13G2 Nx=1 selft=0
* ptat_bias's I_DC line: an N diode on I_DC, up with the rails
inref 0 nref pwl(0 0 1u 0 1.1u 10u)
xmnrd nref nref 0 0 sg13_hv_nmos w=8u l=2u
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
* the copy that drives integ_inv in the macro, read through a 0 V source
vmo innx inn 0
* bsw on vdd in the second band, on vss in the first: a source on bsw, even at 0 V, moved the
* solver's steps and the first band's readings by up to 0.07% (ugf), the step's own error
.if (band > 0.5)
xni vdd 0 enb in innx outq detq detqb pg pc nc vcas0 vcas1 iref vbri vbri nref vdd integ_ni
.else
xni vdd 0 enb in innx outq detq detqb pg pc nc vcas0 vcas1 iref vbri vbri nref 0 integ_ni
.endif
vlq outq 0 {vload}
* detector loads, as peak_det's: 8 rppd units of 38 sq, 79 kohm, on each copy
* the detector copies read through 0 V sources: their AC against the state's sets the
* crest that peak_det sees
vmd detq detqm 0
xrdq1 detqm dq1 0 rppd w=0.5u l=19u b=0
xrdq2 dq1 dq2 0 rppd w=0.5u l=19u b=0
xrdq3 dq2 dq3 0 rppd w=0.5u l=19u b=0
xrdq4 dq3 dq4 0 rppd w=0.5u l=19u b=0
xrdq5 dq4 dq5 0 rppd w=0.5u l=19u b=0
xrdq6 dq5 dq6 0 rppd w=0.5u l=19u b=0
xrdq7 dq6 dq7 0 rppd w=0.5u l=19u b=0
xrdq8 dq7 0 0 rppd w=0.5u l=19u b=0
vmdb detqb detqbm 0
xrdqb1 detqbm dqb1 0 rppd w=0.5u l=19u b=0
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
be e 0 v = (10u - (-i(vlq))/8)*1e6*0.5*(1 - cos(pi*min(max((time - {tsv})/{tsr}, 0), 1)))
r1 e e1 1k
c1 e1 0 {318p*sc}
be1 e1b 0 v = v(e1)
r2 e1b e2 1k
c2 e2 0 {318p*sc}
bef ef 0 v = time < {ts} ? v(e) : v(e2)
bui 0 ui i = (time < {ts} ? {kp0*wi0} : {kp*wi})*v(ef)
cui ui 0 1
bin 0 n1 i = -((time < {ts} ? {kp0} : {kp})*v(ef) + v(ui))*1e-6
* a 0.5 ns step reads what 0.2 ns does to 0.001 deg (design notes, the benches' CPU time)
.option method=gear reltol=1e-4
.save i(vlq) i(vmo) v(xni.c2) i(vmd) i(vmdb) v(in)
.control
tran $&tq $&te 0 $&tq
wrdata ni.txt i(vmo) v(xni.c2) i(vlq) i(vmd) i(vmdb) v(in)
.endc
.end
