ptat_bias model deck: I_B under the block's loads at the corner, at -40, 27 and 105 C, and its start after en
.include header.spice
.include cells.spice

* the supply ramps from 0 V over 0.5 us with en low, so the deck starts from the disabled state
* reached by power-up, as the macro's benches do: the disabled operating point at the full
* supply has nodes that only off devices hold, and ngspice's stepping does not reach it
vdd vdd 0 pwl(0 0 0.5u {vdd})
ven en 0 pwl(0 0 1u 0 1.01u {vdd})
* the loads run from their own supply
vddl vddl 0 {vdd}
iamp 0 iamp dc 10u
xb vdd 0 en iamp enb pg pc nc vcas0 vcas1 iref nref dl ptat_bias

* P unit and P cascode into 1 V: its current is I_B
xlp lpa pg vddl vddl sg13_hv_pmos w=8u l=2u
xlpc lp pc lpa vddl sg13_hv_pmos w=8u l=0.5u
vlp lp 0 1.0
xlq lqa pg vddl vddl sg13_hv_pmos w=8u l=2u
xlqc lq pc lqa vddl sg13_hv_pmos w=8u l=0.5u
vlq lq 0 {vdd - 0.6}
* N unit with its cascode, and N cascodes over Q units on vcas0 and vcas1
vln ln 0 1.5
xlnc ln vcas0 lns 0 sg13_hv_nmos w=10u l=0.5u
xln lns nc 0 0 sg13_hv_nmos w=4u l=2u
vl0 l0 0 1.5
xl0c l0 vcas0 s0 0 sg13_hv_nmos w=10u l=0.5u
xql0 s0 iref 0 0 npn13G2 Nx=1 selft=0
vl1 l1 0 1.5
xl1c l1 vcas1 s1 0 sg13_hv_nmos w=10u l=0.5u
xql1 s1 b2 e1 0 npn13G2 Nx=1 selft=0
xqe1 e1 e1 0 0 npn13G2 Nx=1 selft=0
ib2 0 b2 dc 10u
xqb2 b2 b2 b1 0 npn13G2 Nx=1 selft=0
xqb1 b1 b1 0 0 npn13G2 Nx=1 selft=0
* gate loads of the other blocks
cl0 vcas0 0 0.3p
cl1 vcas1 0 0.3p
clpg pg vddl 1p
clpc pc vddl 0.5p
clnc nc 0 0.4p

* the circuit's temperature, as the devices see it
btemp tc 0 v=temper

.option method=gear
.save i(vlp) v(en) v(tc) v(vcas0) v(vcas1) v(pg) v(pc) v(nc)

.control
* at the corner's own temperature: I_B and its start
tran 1n 2.5u 0 2n
let vhalf = v(en)[length(v(en)) - 1]/2
meas tran t_en when v(en)=vhalf rise=1
meas tran temp_1 avg v(tc) from=2u to=2.5u
meas tran ib_1 avg i(vlp) from=2u to=2.5u
* the rails, which the integrator decks of the model bench take as their stand-ins: the cascode
* rails and the gate rails of every P unit, P cascode and N unit (gates only, so the loads here
* hold them where the running loop's do: within 0.5 mV at tt)
meas tran vcas0_1 avg v(vcas0) from=2u to=2.5u
meas tran vcas1_1 avg v(vcas1) from=2u to=2.5u
meas tran pg_1 avg v(pg) from=2u to=2.5u
meas tran pc_1 avg v(pc) from=2u to=2.5u
meas tran nc_1 avg v(nc) from=2u to=2.5u
let ib = i(vlp)
let err = abs(ib - ib_1) - 0.02*ib_1
let k = length(time) - 1
let t_last = -1
while k > 0
  if err[k] > 0
    let t_last = time[k]
    let k = 0
  end
  let k = k - 1
end
let t_settle = t_last - t_en
* first moment of the start: a first-order rise's time constant, its delay included
let short = 1 - ib/ib_1
meas tran tau_area integ short from=t_en to=2.5u
print t_settle

* the other two of -40, 27 and 105 C; the start is read at the corner only
set temp_a = 27
set temp_b = 105
if temp_1 < -39.5
  set temp_a = 27
  set temp_b = 105
end
if abs(temp_1 - 27) < 0.5
  set temp_a = -40
  set temp_b = 105
end
if temp_1 > 104.5
  set temp_a = -40
  set temp_b = 27
end
option temp=$temp_a
tran 1n 2.5u 0 5n
meas tran temp_2 avg v(tc) from=2u to=2.5u
meas tran ib_2 avg i(vlp) from=2u to=2.5u
option temp=$temp_b
tran 1n 2.5u 0 5n
meas tran temp_3 avg v(tc) from=2u to=2.5u
meas tran ib_3 avg i(vlp) from=2u to=2.5u
.endc
.end
