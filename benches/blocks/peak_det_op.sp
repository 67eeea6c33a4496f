peak_det disabled operating point (enb at vdd, bias at its disabled levels)
* The state every transient starts from: nc, vcas0, vcas1 at vss, pg at vdd, det pins
* unfed, iamp live. Prints the cell's nodes and the vdd current.
.option method=gear reltol=1e-4
Vdd vdd 0 {vdd}
Venb enb 0 {vdd}
xmnoff nc enb 0 0 sg13_hv_nmos w=2u l=0.5u
xmnd nc nc 0 0 sg13_hv_nmos w=4u l=2u
Vpg pg 0 {vdd}
Vc0 vcas0 0 0
Vc1 vcas1 0 0
Iamp 0 ir dc 10u
xqd ir ir 0 0 npn13G2 Nx=1
Rdi deti 0 1e12
Rdq detq 0 1e12
x1 vdd 0 enb deti detq vpk vref ir pg nc vcas0 vcas1 peak_det
.control
op
let idd_dis_na = -i(vdd)*1e9
print v(vpk) v(vref) v(ir) v(nc) v(x1.pd) v(x1.pcl) v(x1.sb) v(x1.cf) v(x1.cr) v(x1.cq0) v(x1.vrb) idd_dis_na
.endc
.end
