core bench: integ_ni and integ_inv in their loop, ideal bias stand-ins, vk from a source
.param ib=7.8u vkv=0.8 vc0=1.18 vc1=1.91
vdd vdd 0 {vdd}
ven enb 0 pwl(0 {vdd} 0.2u {vdd} 0.201u 0)
* stand-ins for ptat_bias
ipg pgd 0 {ib}
xpgd pgd pgd vdd vdd sg13_hv_pmos w=8u l=2u
vpgb pg pgd 0
vpc pc 0 {vdd-1.45}
inc vdd ncd {ib}
xncd ncd ncd 0 0 sg13_hv_nmos w=4u l=2u
vncb nc ncd 0
vcas0 vcas0 0 {vc0}
vcas1 vcas1 0 {vc1}
iamp 0 iref 10u
xqa iref iref 0 0 npn13G2 Nx=1 selft=0
vk vk 0 {vkv}
* the core
xni vdd 0 enb ab ba outq detq pg pc nc vcas0 vcas1 iref integ_ni
xinv vdd 0 enb ba ab outi deti vk pg pc nc vcas0 vcas1 iref integ_inv
* loads
vli outi 0 {vload}
vlq outq 0 {vload}
vdi deti 0 1.0
vdq detq 0 1.0
.option method=gear reltol=1e-4
.save v(xni.c2) v(xinv.c1) i(vli) i(vlq) i(vdd) i(vdi) i(vdq) v(ab) v(ba) v(xinv.va) v(xni.vbr) v(xni.r1) v(xinv.vbr) v(xinv.r1) v(pg) v(xni.pra) v(xni.vbra) v(xni.pr) v(xni.cx) v(xni.x) v(xni.ct) v(xni.pp) v(xni.ppa) v(xinv.dd) v(iref)
.control
tran 0.5n 6u 0 0.5n
meas tran ipk_i max i(vli) from=5u to=6u
meas tran imn_i min i(vli) from=5u to=6u
meas tran ipk_q max i(vlq) from=5u to=6u
meas tran imn_q min i(vlq) from=5u to=6u
meas tran t1 when i(vli)=-80u cross=20 from=4u
meas tran t2 when i(vli)=-80u cross=40 from=4u
let fq = 10/(t2-t1)/1e6
print ipk_i imn_i ipk_q imn_q fq
meas tran idd avg i(vdd) from=5u to=6u
print idd
wrdata core.txt v(xni.c2) v(xinv.c1) i(vli) i(vlq)
wrdata probe.txt v(ab)-v(xinv.c1) v(xinv.va)-v(ba) v(xni.vbr)-v(xni.r1) v(xni.r1) v(xinv.vbr)-v(xinv.r1) v(xinv.r1) v(ba) v(pg) v(xni.pra) v(xni.vbra) v(xni.pr) v(xni.cx) v(xni.x) v(xni.ct) v(xni.pp) v(xni.ppa) v(xinv.dd) v(iref)
.endc
.end
