servo_ota block bench: input offset, preset, output range and supply current
* ptat_bias gives the rails and enb; en rises at 1 us from the disabled state. xsf sits in unity
* feedback (vk on inn) with inp at 0.85 V through 100 kohm, which puts vk near nc as in the loop,
* and its vk - inp at the end, some six of its time constants after the release, is the input
* offset. xsr runs open loop with both inputs on 1.0 V, as the detector's preset holds vpk on
* vref, so its vk - nc as the release begins is the preset; from 3 to 35 us inp is driven 0.6 V
* over inn and from 35 to 80 us 0.6 V under it, past the pair's linear range, so that vk slews
* (at 2*I_B/20 into Cc, 0.05 V/us at slow) onto each clamp. Both drive a damping-pair gate as in integ_inv, with 20 fF of wire, and each
* has its own supply source, so i(vsf) is one servo's own current.
vdd vdd 0 pwl(0 0 0.5u {vdd})
ven en 0 pwl(0 0 1u 0 1.01u {vdd})
iamp 0 iamp pwl(0 0 0.5u 10u)
xb vdd 0 en iamp enb pg pc nc vcas0 vcas1 iref nref dl ptat_bias

vin vin 0 0.85
rin vin inf 100k
vsf vdd vddf 0
xsf vddf 0 enb inf vkf vkf pg nc 0 servo_ota
xlf 0 vkf lsf lsf sg13_hv_pmos w=4u l=1u
rlf vdd lsf 1meg
cwf vkf 0 20f

vdr dr 0 pwl(0 1.0 3u 1.0 3.01u 1.6 35u 1.6 35.01u 0.4)
rdr dr inr 100k
vrr vrr 0 1.0
rref vrr refr 100k
vsr vdd vddr 0
xsr vddr 0 enb inr refr vkr pg nc 0 servo_ota
xlr 0 vkr lsr lsr sg13_hv_pmos w=4u l=1u
rlr vdd lsr 1meg
cwr vkr 0 20f

.option method=gear
.save v(vkf) v(inf) v(nc) v(vkr) i(vsf) v(xsr.pr)
.control
tran 5n 80u 0 20n
meas tran vk_pre find v(vkr) when v(xsr.pr)=1.8 fall=1
meas tran nc_pre find v(nc) when v(xsr.pr)=1.8 fall=1
meas tran vkf_end find v(vkf) at=79.9u
meas tran inf_end find v(inf) at=79.9u
meas tran idd_f avg i(vsf) from=78u to=79.9u
meas tran vk_hi find v(vkr) at=34.9u
meas tran vk_lo find v(vkr) at=79.9u
meas tran nc_end find v(nc) at=79.9u
let vos_mv = 1000*(vkf_end - inf_end)
let preset_mv = 1000*(vk_pre - nc_pre)
let idd_ua = 1e6*idd_f
let vk_hi_mv = 1000*(vk_hi - nc_end)
let vk_lo_mv = 1000*(vk_lo - nc_end)
echo "vos_mv = $&vos_mv"
echo "preset_mv = $&preset_mv"
echo "idd_ua = $&idd_ua"
echo "vk_hi_mv = $&vk_hi_mv"
echo "vk_lo_mv = $&vk_lo_mv"
.endc
.end
