evlogq budget bench: the DC levels of the macro after the en edge, on schematic cells
* As benches/osc.sp, ending at tstop: the centring loops (tau about 0.6 us from 0.1 us after
* the release) have taken up each mean by the window, and scripts/budget.py reads each pin's
* mean, half swing and trough over the whole cycles of the last 2 us. The states (qt's
* collector, xmtc), the pin stages' 2*I_DC sources (xmsac, xmsbc) and N diodes (xmndc) give each
* pin's window; prs marks each release; trim_i and trim_q are the centring trims as in osc.sp,
* in ln units of each cell's reference current.
.param tstop = 8u
.include top/evlogq.spice
vdd vdd 0 pwl(0 0 0.5u {vdd})
ven en 0 pwl(0 0 1u 0 1.001u {vdd})
iamp 0 iamp dc 10u
* band: 0 for the first band (the pin at vss), 1 for the second (the pin tied to vdd)
.param band = 0
eband band 0 vdd 0 {band}
xdut vdd 0 en band iamp ioi ioq evlogq
vli ioi 0 {vload}
vlq ioq 0 {vload}
.option method=gear reltol=1e-4
btri trim_i 0 v = (v(xdut.vbti) - v(xdut.vbri))/(1.018*8.617e-5*(temper + 273.15))
btrq trim_q 0 v = (v(xdut.vbtq) - v(xdut.vbrq))/(1.018*8.617e-5*(temper + 273.15))
.save i(vli) i(vlq) v(en) v(xdut.vk) v(xdut.vpk) v(xdut.vref) v(xdut.xpk.vbb)
+ v(xdut.xinv.prs) v(xdut.xni.prs)
+ @n.xdut.xinv.xmtc.nsg13_hv_nmos[ids] @n.xdut.xni.xmtc.nsg13_hv_nmos[ids]
+ @n.xdut.xinv.xmsac.nsg13_hv_pmos[ids] @n.xdut.xinv.xmsbc.nsg13_hv_pmos[ids]
+ @n.xdut.xni.xmsac.nsg13_hv_pmos[ids] @n.xdut.xni.xmsbc.nsg13_hv_pmos[ids]
+ @n.xdut.xinv.xmndc.nsg13_hv_nmos[ids] @n.xdut.xni.xmndc.nsg13_hv_nmos[ids]
+ v(trim_i) v(trim_q)
.tran 1n {tstop} 0 1n
.control
run
wrdata budget.txt i(vli) i(vlq) v(en) v(xdut.vk) v(xdut.vpk) v(xdut.vref) v(xdut.xpk.vbb)
+ v(xdut.xinv.prs) v(xdut.xni.prs)
+ @n.xdut.xinv.xmtc.nsg13_hv_nmos[ids] @n.xdut.xni.xmtc.nsg13_hv_nmos[ids]
+ @n.xdut.xinv.xmsac.nsg13_hv_pmos[ids] @n.xdut.xinv.xmsbc.nsg13_hv_pmos[ids]
+ @n.xdut.xni.xmsac.nsg13_hv_pmos[ids] @n.xdut.xni.xmsbc.nsg13_hv_pmos[ids]
+ @n.xdut.xinv.xmndc.nsg13_hv_nmos[ids] @n.xdut.xni.xmndc.nsg13_hv_nmos[ids]
+ v(trim_i) v(trim_q)
.endc
.end
