servo_ota model deck: transfer from vpk - vref to vk on its damping-pair load, preset and clamps
.include header.spice
.include cells.spice

* ptat_bias gives the rails; each servo's enb comes from the bench, so that one can be held.
* The second band (band = 1, which model.py sets from SIGNOFF_BAND): bsw at vdd, so Cc's and cz's
* banks are in on every servo here
.param band = 0
ebsw bsw 0 vdd 0 {band}
vdd vdd 0 {vdd}
ven en 0 {vdd}
iamp 0 iamp dc 10u
xb vdd 0 en iamp enbx pg pc nc vcas0 vcas1 iref nref dl ptat_bias
vrun run 0 0
vhold hold 0 {vdd}
* P unit and P cascode into 1 V, from its own supply: I_B, to show the bias came up
vddl vddl 0 {vdd}
xlbp lba pg vddl vddl sg13_hv_pmos w=8u l=2u
xlbc lb pc lba vddl sg13_hv_pmos w=8u l=0.5u
vlb lb 0 1.0
.param vcm = 0.4
vcm cm 0 {vcm}

* transfer: inp through vpk's 50 kohm, inn through about what vref's follower presents. At dc
* lfa closes the loop through inp, which holds vk on nc; at ac cfa drives inp alone
rra cm inna 5k
bfb fb 0 v = v(cm) + v(nc) - v(outa)
lfa fb fa 1e12
vaca aca 0 dc 0 ac 1
cfa aca fa 1e12
rfa fa pka 50k
xsa vdd 0 run pka inna outa pg nc bsw servo_ota
xla 0 outa lsa lsa sg13_hv_pmos w=4u l=1u
rla vdd lsa 1meg
cwa outa 0 20f

* preset: enb held high, both inputs on vref
rpp cm inpp 50k
rpn cm innp 5k
xsp vdd 0 hold inpp innp outp pg nc bsw servo_ota
xlp 0 outp lsp lsp sg13_hv_pmos w=4u l=1u
rlp vdd lsp 1meg
cwp outp 0 20f

* clamps: inp driven vdif over inn, past the pair's linear range either way
vdif dif cm 0
rcp dif inpc 50k
rcn cm innc 5k
xsc vdd 0 run inpc innc outc pg nc bsw servo_ota
xlc 0 outc lsc lsc sg13_hv_pmos w=4u l=1u
rlc vdd lsc 1meg
cwc outc 0 20f

.control
* ptat_bias's operating point with en high is its running state: I_B below shows it
op
let ib = i(vlb)
let vnc = v(nc)
let vk_preset = v(outp)
let cc_kit = @c.xsa.xcc.c1[capacitance]
let vk_op = v(outa)
let vin_op = v(pka) - v(inna)
print ib vnc vk_preset cc_kit vk_op vin_op
alter vdif dc = 0.6
op
let vk_max = v(outc)
print vk_max
alter vdif dc = -0.6
op
let vk_min = v(outc)
print vk_min
ac dec 20 1k 100meg
wrdata servo_ota.txt v(outa) v(pka) v(inna)
.endc
.end
