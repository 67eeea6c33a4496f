evlogq plant bench: envelope growth rate of the loop with the damping input held
* The loop without its servo: ptat_bias, integ_inv, integ_ni and peak_det as in the macro, with
* vk driven from a bench source through 100 kohm at nc + dvk (nc: where the servo presets vk). One transient a dvk; the post
* script takes the envelope of pin I and its growth rate as it passes 40 uA at each dvk, and
* from them the plant's gain and the dvk of balance.
vdd vdd 0 pwl(0 0 0.5u {vdd})
ven en 0 pwl(0 0 1u 0 1.001u {vdd})
iamp 0 iamp dc 10u
xbias vdd 0 en iamp enb pg pc nc vcas0 vcas1 iref nref dl ptat_bias
xinv vdd 0 enb ba ab ioi deti detib vk pg pc nc vcas0 vcas1 iref vbrq vbrq nref bsw integ_inv
xni vdd 0 enb ab ba ioq detq detqb pg pc nc vcas0 vcas1 iref vbri vbri nref bsw integ_ni
xpk vdd 0 enb deti detib detq detqb vpk vref pg nc vcas0 vcas1 ti tib tq tqb nref bsw peak_det
.param dvk = 0
* band: 0 for the first band, 1 for the second (the banks' gate bsw at vdd); the second runs twice
* as long at twice the step, the same points a period
.param band = 0
ebsw bsw 0 vdd 0 {band}
* outer = 1: the two outer runs alone, 3.5 us each (7 in the second band), servo_ac's read of the
* plant's gain; their slope is the four runs' within 0.3% at each corner (design notes)
.param outer = 0
.csparam outer = {outer}
.csparam tp = {(band > 0.5 ? 2 : 1)*(outer > 0.5 ? 3.5e-6 : 6e-6)}
.csparam tq = {band > 0.5 ? 1e-9 : 0.5e-9}
bk vkb 0 v = v(nc) + dvk
rk vkb vk 100k
vli ioi 0 {vload}
vlq ioq 0 {vload}
.option method=gear reltol=1e-4
.save i(vli) i(vlq) v(vk) v(nc)
.control
set dvks = ( -0.04 -0.013 0.013 0.04 )
set names = ( 0 1 2 3 )
if $&outer > 0.5
  set runs = ( 1 4 )
else
  set runs = ( 1 2 3 4 )
end
foreach k $runs
  alterparam dvk = $dvks[$k]
  reset
  tran $&tq $&tp 0 $&tq
  wrdata plant_{$names[$k]}.txt i(vli) v(vk) v(nc)
  destroy all
end
.endc
.end
