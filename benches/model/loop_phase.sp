integ_inv's and integ_ni's phases in the running loop, vk held
* The check of the integrator decks' phases, not a deck that model.py runs: the plant bench's
* loop (ptat_bias, integ_inv, integ_ni and peak_det as in the macro, vk from a bench source
* through 100 kohm at nc + dvk, no servo, no centring), with a 0 V source between integ_ni's
* copy (ba) and integ_inv's input, so that each integrator's input and output are read where the
* other one takes them: the copy i(vba) into integ_inv, V(ab) and V(c1) out of it, into integ_ni.
* One 4 us run at each of three dvk about the loop's balance; loop_phase.py reads each run's
* envelope growth, frequency and the phases over its first steady microsecond and a half.
* Run by hand beside the header.spice and cells.spice of a model bench run at the corner (any
* of its block decks' folders), ngspice -b loop_phase.sp, then python3 loop_phase.py there.
.include header.spice
.include cells.spice
vdd vdd 0 pwl(0 0 0.5u {vdd})
ven en 0 pwl(0 0 1u 0 1.001u {vdd})
iamp 0 iamp dc 10u
xbias vdd 0 en iamp enb pg pc nc vcas0 vcas1 iref nref dl ptat_bias
xinv vdd 0 enb bai ab ioi deti detib vk pg pc nc vcas0 vcas1 iref vbrq vbrq nref bsw integ_inv
* the copy of I_Q, sunk from integ_inv's input diode, read through 0 V
vba bai ba 0
xni vdd 0 enb ab ba ioq detq detqb pg pc nc vcas0 vcas1 iref vbri vbri nref bsw integ_ni
xpk vdd 0 enb deti detib detq detqb vpk vref pg nc vcas0 vcas1 ti tib tq tqb nref bsw peak_det
.param dvk = 0
* band: 0 for the first band, 1 for the second; the second runs twice as long at twice the step
.param band = 0
ebsw bsw 0 vdd 0 {band}
.csparam tp = {(band > 0.5 ? 2 : 1)*4e-6}
.csparam tq = {band > 0.5 ? 1e-9 : 0.5e-9}
bk vkb 0 v = v(nc) + dvk
rk vkb vk 100k
vli ioi 0 {vload}
vlq ioq 0 {vload}
.option method=gear reltol=1e-4
.save i(vli) i(vlq) v(vk) v(nc) i(vba) v(ab) v(xinv.c1) v(xni.c2)
.control
set dvks = ( -0.05 0.004 0.05 )
set names = ( 0 1 2 )
foreach k 1 2 3
  alterparam dvk = $dvks[$k]
  reset
  tran $&tq $&tp 0 $&tq
  wrdata loop_{$names[$k]}.txt i(vli) v(vk) v(nc) i(vba) v(ab) i(vlq) v(xinv.c1) v(xni.c2)
  destroy all
end
.endc
.end
