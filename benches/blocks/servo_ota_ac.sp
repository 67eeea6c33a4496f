servo_ota loop AC only (quick look; the full bench is servo_ota_tb): amplitude loop with a behavioural plant, loop AC, clamps, supply
* signoff supplies models, .temp, {vdd}, {vload}; the cell servo_ota is included by signoff.
* Stand-ins (bench only): ideal I_B into unit diodes for pg and nc; plant
* dvpk/dt = -K_p*(vk - v_bal) as a B-source into 1 pF; vref fixed at 1.0 V.
*
* x1: closed loop from the disabled state (enb PWL vdd -> 0 at 0.5 us), 2 mV ripple at 4*f0
*     on vpk, vref step 1.0 -> 1.1 V at 30 us; idd from its own supply vdd1.
* x2..x4: broken loop for AC at K_p = 0.7e6, 1.5e6, 3e6 (always enabled, own bias stand-in).
* x5: open loop, driven into each clamp for ~15 us, then reversed (recovery, out range).

.param ib = {vdd < 2.6 ? 5.5u : (vdd > 2.9 ? 10.9u : 7.8u)}
.param kp = 1.5e6
.param vbal = 1.2
.param cpl = 1p
* 4*f0 ripple on vpk (set rip = 2m to add it; it needs a 2 ns step)
.param rip = 0

vdd vdd 0 {vdd}
vdd1 vdd1 0 {vdd}
venb enb 0 pwl(0 {vdd} 0.5u {vdd} 0.51u 0)
* enable-gated bias stand-ins (pg -> vdd, nc -> vss while disabled)
.model swm sw vt={vdd/2} vh=0.01 ron=100 roff=1e13
xmpg pg pg vdd vdd sg13_hv_pmos w=8u l=2u
ipg pg 0 pwl(0 0 0.5u 0 0.6u {ib})
spg pg vdd enb 0 swm
xmnc nc nc 0 0 sg13_hv_nmos w=4u l=2u
inc vdd nc pwl(0 0 0.5u 0 0.6u {ib})
snc nc 0 enb 0 swm
* always-on stand-ins for the AC loops
xmpga pga pga vdd vdd sg13_hv_pmos w=8u l=2u
ipga pga 0 {ib}
xmnca nca nca 0 0 sg13_hv_nmos w=4u l=2u
inca vdd nca {ib}
ven0 en0 0 0
vref vref 0 1.0
vbal vbal 0 {vbal}

* ---- x1: closed loop ----
vref1 vref1 0 pwl(0 1.0 30u 1.0 30.01u 1.1)
x1 vdd1 0 enb inp1 vref1 out1 pg nc servo_ota
cvk1 out1 0 50f
cp1 vpk1 0 {cpl}
* plant
gp1 vpk1 0 out1 vbal {kp*cpl}
* held at 0.6 V (low amplitude) while disabled
spl vpk1 vhold enb 0 swm
vhold vhold 0 0.6
bin1 inp1 0 v = v(vpk1) + {rip}*sin(2*3.14159265*40e6*time)

* ---- x2..x4: broken loops for AC (loop closed at DC by lbk, opened at AC, driven by vac) ----
* rlk gives the plant a pole at 1 kHz so that the operating point is regular; the AC
* figures take it out again (lg*(1 + wl/s)), so they are those of the pure integrator
x2 vdd 0 en0 vpk2 vref out2 pga nca servo_ota
cvk2 out2 0 50f
lbk2 out2 pin2 1e12
cbk2 pin2 ac2 1e12
vac2 ac2 0 dc 0 ac 1
cp2 vpk2 0 {cpl}
rlk2 vpk2 vref 159meg
gp2 vpk2 0 pin2 vbal {0.7e6*cpl}
x3 vdd 0 en0 vpk3 vref out3 pga nca servo_ota
cvk3 out3 0 50f
lbk3 out3 pin3 1e12
cbk3 pin3 ac3 1e12
vac3 ac3 0 dc 0 ac 1
cp3 vpk3 0 {cpl}
rlk3 vpk3 vref 159meg
gp3 vpk3 0 pin3 vbal {1.5e6*cpl}
x4 vdd 0 en0 vpk4 vref out4 pga nca servo_ota
cvk4 out4 0 50f
lbk4 out4 pin4 1e12
cbk4 pin4 ac4 1e12
vac4 ac4 0 dc 0 ac 1
cp4 vpk4 0 {cpl}
rlk4 vpk4 vref 159meg
gp4 vpk4 0 pin4 vbal {3.0e6*cpl}

* ---- x5: clamps; err = vpk - vref: -0.5 V to 20 us, +0.2 V to 50 us, then -0.2 V ----
vin5 inp5 0 pwl(0 0.5 20u 0.5 20.01u 1.2 50u 1.2 50.01u 0.8)
x5 vdd 0 enb inp5 vref out5 pg nc servo_ota
cvk5 out5 0 50f

.nodeset v(vpk2)=1.0 v(vpk3)=1.0 v(vpk4)=1.0 v(out2)=1.2 v(out3)=1.2 v(out4)=1.2
.option method=gear reltol=1e-4
* every node gets 1e12 ohm to ground: the disabled cells float otherwise and the op wanders
.option rshunt=1e12
.control
op
let vk_op = v(out3)
let vpk_op = v(vpk3)
print vk_op vpk_op
ac dec 40 1k 100meg
let wl = 1/(159meg*1p)
let corr = 1 + wl/j(2*pi*frequency)
let lg2 = -v(out2)*corr
let lg3 = -v(out3)*corr
let lg4 = -v(out4)*corr
let db2 = db(lg2)
let db3 = db(lg3)
let db4 = db(lg4)
let ph2 = 180/pi*cph(lg2)
let ph3 = 180/pi*cph(lg3)
let ph4 = 180/pi*cph(lg4)
meas ac fc_lo when db2=0 fall=1
meas ac fc_nom when db3=0 fall=1
meas ac fc_hi when db4=0 fall=1
meas ac p_lo find ph2 at=$&fc_lo
meas ac p_nom find ph3 at=$&fc_nom
meas ac p_hi find ph4 at=$&fc_hi
let fc_khz = fc_nom/1e3
let fc_lo_khz = fc_lo/1e3
let fc_hi_khz = fc_hi/1e3
* phase of a double integrator reads -180 (or +180 with the branch cph picks): fold to PM
let pm_deg = 180 - abs(p_nom)
let pm_lo_deg = 180 - abs(p_lo)
let pm_hi_deg = 180 - abs(p_hi)
print p_lo p_nom p_hi
print fc_khz pm_deg fc_lo_khz pm_lo_deg fc_hi_khz pm_hi_deg
.endc
.end
