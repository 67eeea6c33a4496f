evlogq plant_preset bench: the envelope's growth rate with vk held at the servo's preset
* As the plant bench (benches/plant.sp), one run with vk at nc, where servo_ota presets it; the
* seeds of the row plant_spread give the spread of the growth rate under mismatch.
vdd vdd 0 pwl(0 0 0.5u {vdd})
ven en 0 pwl(0 0 1u 0 1.001u {vdd})
iamp 0 iamp dc 10u
xbias vdd 0 en iamp enb pg pc nc vcas0 vcas1 iref nref dl ptat_bias
xinv vdd 0 enb ba ab ioi deti detib vk pg pc nc vcas0 vcas1 iref vbrq vbrq nref 0 integ_inv
xni vdd 0 enb ab ba ioq detq detqb pg pc nc vcas0 vcas1 iref vbri vbri nref 0 integ_ni
xpk vdd 0 enb deti detib detq detqb vpk vref pg nc vcas0 vcas1 ti tib tq tqb nref 0 peak_det
bk vkb 0 v = v(nc)
rk vkb vk 100k
vli ioi 0 {vload}
vlq ioq 0 {vload}
.option method=gear reltol=1e-4
.save i(vli) v(vk) v(nc)
.control
tran 1n 5u 0 1n
wrdata plant_0.txt i(vli) v(vk) v(nc)
.endc
.end
