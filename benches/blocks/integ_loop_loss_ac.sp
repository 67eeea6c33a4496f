integ loop loss: small-signal poles of the loop with the damping input held
* ptat_bias, both integrators and peak_det as in the macro, vk at nc + dvk through 100 kohm.
* A 1 nA ac current into c1 gives the loop's response; benches/blocks/loss_pz.py fits its pole
* pair and prints sigma_K (1/s, positive: growth) and f_K (MHz) for each case below.
* cases: dvk 0, -0.3, +0.3 V; dvk 0 with 0.1 uA more dc current into c1 (the damping gain)
.param dvk=0 idx=0
vdd vdd 0 {vdd}
ven en 0 {vdd}
iamp 0 iamp dc 10u
xbias vdd 0 en iamp enb pg pc nc vcas0 vcas1 iref nref dl ptat_bias
xinv vdd 0 enb ba ab ioi deti detib vk pg pc nc vcas0 vcas1 iref vbrq vbrq nref 0 integ_inv
xni vdd 0 enb ab ba ioq detq detqb pg pc nc vcas0 vcas1 iref vbri vbri nref 0 integ_ni
xpk vdd 0 enb deti detib detq detqb vpk vref pg nc vcas0 vcas1 ti tib tq tqb nref 0 peak_det
bk vkb 0 v = v(nc) + dvk
rk vkb vk 100k
vli ioi 0 {vload}
vlq ioq 0 {vload}
ix 0 xinv.c1 dc {idx} ac 1n
.option method=gear reltol=1e-4
.control
alterparam dvk = 0
alterparam idx = 0
reset
op
print v(vcas0) v(xinv.c1) v(xni.c2) i(vli) i(vlq)
ac lin 801 5e6 15e6
wrdata pz_0.txt v(xinv.c1)
destroy all
alterparam dvk = -0.3
reset
op
ac lin 801 5e6 15e6
wrdata pz_1.txt v(xinv.c1)
destroy all
alterparam dvk = 0.3
reset
op
ac lin 801 5e6 15e6
wrdata pz_2.txt v(xinv.c1)
destroy all
alterparam dvk = 0
alterparam idx = 0.1u
reset
op
print i(vli) i(vlq)
ac lin 801 5e6 15e6
wrdata pz_3.txt v(xinv.c1)
destroy all
.endc
.end
