evlogq start debug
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
.save i(vli) i(vlq) v(en) v(xdut.vk) v(xdut.vpk) v(xdut.vref) v(xdut.nc) v(xdut.vcas0) v(xdut.enb) v(xdut.pg) v(xdut.pc) v(xdut.vcas1) v(xdut.iref) v(xdut.xinv.c1) v(xdut.xni.c2) v(xdut.xinv.pre) v(xdut.xsv.x1) v(xdut.xsv.m) v(xdut.xbias.rd)
.control
tran 0.5n 4u 0 0.5n
wrdata dbg.txt i(vli) i(vlq) v(en) v(xdut.vk) v(xdut.vpk) v(xdut.vref) v(xdut.nc) v(xdut.vcas0) v(xdut.enb) v(xdut.pg) v(xdut.pc) v(xdut.vcas1) v(xdut.iref) v(xdut.xinv.c1) v(xdut.xni.c2) v(xdut.xinv.pre) v(xdut.xsv.x1) v(xdut.xsv.m) v(xdut.xbias.rd)
.endc
.end
