integ_inv on its own: damping angle of the inverting integrator, vk at vcas0 (I_d nominally 0)
.param ib=7.8u f0=9.6e6 amp=5u kp=0.011 wi=1.26e5 vc0=1.18
vdd vdd 0 {vdd}
ven enb 0 pwl(0 {vdd} 0.1u {vdd} 0.101u 0)
ipg pgd 0 {ib}
xpgd pgd pgd vdd vdd sg13_hv_pmos w=8u l=2u
vpgb pg pgd 0
vpc pc 0 {vdd-1.45}
inc vdd ncd {ib}
xncd ncd ncd 0 0 sg13_hv_nmos w=4u l=2u
vncb nc ncd 0
vcas0 vcas0 0 {vc0}
vcas1 vcas1 0 {vc0+0.95}
iamp 0 iref 10u
xqa iref iref 0 0 npn13G2 Nx=1 selft=0
* integ_ni's copy stand-in: an ideal sink of I_Q = I_DC + a*sin(w t) from the input node
iq inn 0 dc 10u sin(10u {amp} {f0} 1u)
* integ_ni's follower stand-in on 'ab': a Q unit from ab to a node held at 0.72 V
xqf vdd ab qfe 0 npn13G2 Nx=1 selft=0
vqf qfe 0 0.72
vk vk 0 {vc0}
xinv vdd 0 enb inn ab outi deti vk pg pc nc vcas0 vcas1 iref integ_inv
vli outi 0 {vload}
vdi deti 0 1.0
* DC servo (ideal, bench only) on the I pin's mean, into the drive's DC
be e 0 v = ((-i(vli))/8 - 10u)*1e6
r1 e e1 1k
c1 e1 0 318p
be1 e1b 0 v = v(e1)
r2 e1b e2 1k
c2 e2 0 318p
gi 0 ei e2 0 1
ci ei 0 {1/wi}
bin inn 0 i = {kp}*(v(e2) + v(ei))*1e-6
.option method=gear reltol=1e-4
.save i(vli) v(xinv.c1)
.control
tran 0.2n 12u 0 0.2n
wrdata damp.txt v(xinv.c1) i(vli)
.endc
.end
