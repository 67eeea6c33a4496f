integ_inv for the model: gain per unit bias
* integ_inv's own bench (the inverting integrator's unity-gain frequency) with its drive and
* servo, shortened: the drive from ts = 4.5 us, and model.py reads the fundamental of the x8
* pin over the whole cycles from 5.5 us to 8.4 us (22 at slow's 7.9 MHz). At tt, driven at
* 9.6 MHz, it read 9.250 MHz, where the full bench reads 9.263 from 8 us at a 0.5 ns step; the
* 1 ns step here reads 0.07% under 0.5 ns.
* The stand-ins' I_B and rails (ib; pg, pc, nc and the cascode rails vc0, vc1) are what
* ptat_bias's deck reads at the same point: model.py writes them into standins.spice beside the
* deck. The gate rails are sources at ptat_bias's levels: diodes on I_B in their place, and pc
* at vdd - 1.45 V, put pg 1.7 mV, nc 0.7 mV and pc 142 mV off the running loop's at tt, where
* integ_inv's unit-gain frequency read 0.9% low (design notes). The I_DC line stays a diode on
* the drive's 10 uA, so that the cell's own I_DC and the drive's agree.
* The second band (band = 1, which model.py sets from SIGNOFF_BAND): bsw at vdd, so C1's bank is
* in; every time after the enb edge twice the first band's at twice the step, and the servo's
* integral gains and low-pass poles at half theirs, so that the servo meets the cell's halved
* gain as it does in the first band. The drive runs at the macro's own frequency at the corner
* and band (drive.spice, from the transistors' run): at 9.6 MHz at fast, where the loop runs at
* 11.4 MHz, the phase read 0.50 deg under the running loop's at c1 (design notes).
.include header.spice
.include cells.spice
.include standins.spice
* the drive at the macro's frequency at this corner and band, the transistors' (model.py)
.include drive.spice
.param band = 0
.param sc = {band > 0.5 ? 2 : 1}
.param f0={fdrive} amp=5u ts={1u + 3.5u*sc} kv=2.3e-2 wi={3e6/sc} kv2=6.9e-3 wi2={3.78e5/sc}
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
* integ_ni's copy of I_Q, sunk from the input diode
biq in 0 i = 10u + (time > {ts} ? {amp}*cos(2*pi*{f0}*(time - {ts})) : 0)
* bsw on vdd in the second band, on vss in the first: a source on bsw, even at 0 V, moved the
* solver's steps and the first band's readings by up to 0.07% (ugf), the step's own error
.if (band > 0.5)
xinv vdd 0 enb in out outi det detb vk pg pc nc vcas0 vcas1 iref vbrq vbrq nref vdd integ_inv
.else
xinv vdd 0 enb in out outi det detb vk pg pc nc vcas0 vcas1 iref vbrq vbrq nref 0 integ_inv
.endif
vlo outi 0 {vload}
* detector loads, as peak_det's: 8 rppd units of 38 sq, 79 kohm, on each copy
* the detector copies read through 0 V sources: their AC against the state's sets the
* crest that peak_det sees
vmd det detm 0
xrdi1 detm di1 0 rppd w=0.5u l=19u b=0
xrdi2 di1 di2 0 rppd w=0.5u l=19u b=0
xrdi3 di2 di3 0 rppd w=0.5u l=19u b=0
xrdi4 di3 di4 0 rppd w=0.5u l=19u b=0
xrdi5 di4 di5 0 rppd w=0.5u l=19u b=0
xrdi6 di5 di6 0 rppd w=0.5u l=19u b=0
xrdi7 di6 di7 0 rppd w=0.5u l=19u b=0
xrdi8 di7 0 0 rppd w=0.5u l=19u b=0
vmdb detb detbm 0
xrdib1 detbm dib1 0 rppd w=0.5u l=19u b=0
xrdib2 dib1 dib2 0 rppd w=0.5u l=19u b=0
xrdib3 dib2 dib3 0 rppd w=0.5u l=19u b=0
xrdib4 dib3 dib4 0 rppd w=0.5u l=19u b=0
xrdib5 dib4 dib5 0 rppd w=0.5u l=19u b=0
xrdib6 dib5 dib6 0 rppd w=0.5u l=19u b=0
xrdib7 dib6 dib7 0 rppd w=0.5u l=19u b=0
xrdib8 dib7 0 0 rppd w=0.5u l=19u b=0
* servo: PI on the pin's error in uA from the precharge's release, along a raised cosine; until ts at 1 MHz, then at
* 300 kHz behind a 500 kHz second-order low-pass (90 uV of the drive left on vk). At 100 kHz the
* state's mean drifted 2 uA over the read window at tt on the drawn core; at 300 kHz 0.5 uA, and
* model.py's fit takes a straight line beside the drive (2.238 against 2.173 deg at 100 kHz)
be e 0 v = (10u - (-i(vlo))/8)*1e6*0.5*(1 - cos(pi*min(max((time - {tsv})/{tsr}, 0), 1)))
r1 e e1 1k
c1 e1 0 {318p*sc}
be1 e1b 0 v = v(e1)
r2 e1b e2 1k
c2 e2 0 {318p*sc}
bef ef 0 v = time < {ts} ? v(e) : v(e2)
bui 0 ui i = (time < {ts} ? {kv*wi} : {kv2*wi2})*v(ef)
cui ui 0 1
bvk vk 0 v = v(ncd) + v(ui) + (time < {ts} ? {kv} : {kv2})*v(ef)
* a 0.5 ns step reads what 0.2 ns does to 0.1% (design notes, the benches' CPU time)
.option method=gear reltol=1e-4
* the sparse solver: under KLU this deck stopped with a time step too small near the enb edge
* at tt and slow on the drawing of design note 106, as integ_inv_gain did
.option sparse
.save i(vlo) i(vmd) i(vmdb) v(out) v(vk)
.control
tran $&tq $&te 0 $&tq
wrdata inv.txt i(vlo) i(vmd) i(vmdb) v(out) v(vk)
.endc
.end
