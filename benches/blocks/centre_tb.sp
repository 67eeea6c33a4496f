centre block bench: the centring transconductors' output current against the input difference
* centre with ptat_bias for its gates and nref; I's loop (ti, tib into vbti) is swept, Q's pair
* held at zero difference. Its inputs are a midpoint pair of the det strings: each
* tap carries R/2 (39.5 kohm) of a det copy of 0 to 2*I_DC, so each sits in 0 to 0.79 V and their
* difference is 0.79 V a unit of the state's mean error, +-0.79 V when a copy runs empty.
* vbti and vbtq are held at their vbr by sources, so their currents are the outputs, each with the
* base-current replica's feed (qt's base current, about 14 nA at tt, in the macro). en rises at
* 1 us; from 4 to 24 us the difference ramps from -0.79 to +0.79 V about 0.395 V (a ramp 100
* times slower than the input filters' 0.2 us).
*   gm_us: I's slope over +-0.1 V; lin_lo_v and lin_hi_v: the differences where I's output departs
*   from that line by 10% of its value (none: not within the sweep); ioff_na: Q's output with its
*   pair held at zero difference, the replica's feed in it (the ramp's 16 mV of lag in the input
*   filters leaves I's own zero-crossing about 8 nA off)
vdd vdd 0 {vdd}
ven en 0 pwl(0 0 1u 0 1.001u {vdd})
Iamp 0 iamp dc 10u
xb vdd 0 en iamp enb pg pc nc vcas0 vcas1 iref nref dl ptat_bias
vd vd 0 pwl(0 -0.79 4u -0.79 24u 0.79)
ea ina 0 vol = '0.395 - v(vd)/2'
eb inb 0 vol = '0.395 + v(vd)/2'
vbr vbr 0 1.45
vbt vbt vbr 0
vbtq vbtq vbr 0
vq tq 0 0.395
xc vdd 0 enb ina inb tq tq vbt vbr vbtq vbr pg nc nref vcas1 centre
.option method=gear reltol=1e-4
.save v(vd) i(vbt) i(vbtq) v(enb)
.control
tran 10n 24u 0 20n
* current out of vbt into the cell: the source's current with its sign
let iout = -i(vbt)
meas tran vdm1 find v(vd) at=12.734u
meas tran iom1 find iout at=12.734u
meas tran vdp1 find v(vd) at=15.266u
meas tran iop1 find iout at=15.266u
meas tran io0 find iout at=14u
let gm_us = (iop1 - iom1) / (vdp1 - vdm1) * 1e6
meas tran iq0 find i(vbtq) at=14u
let ioff_na = -iq0 * 1e9
print gm_us ioff_na
let gm = (iop1 - iom1) / (vdp1 - vdm1)
let err = abs(iout - io0 - gm * v(vd)) - 0.1 * abs(gm * v(vd))
meas tran lin_lo_v find v(vd) when err=0 fall=1 from=4u to=14u
meas tran lin_hi_v find v(vd) when err=0 rise=1 from=14u to=24u
.endc
.end
