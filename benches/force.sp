evlogq force bench: once settled, each state forced to either end of its window, in turn
* The whole macro (top/evlogq.spice over the six leaf cells), started as osc.sp starts it: the
* supply ramps from 0 V over 0.5 us with en low, en steps up at 1 us, no .ic, both pins held at
* vload. From 8 us after the en edge (t_f1) each state is forced for t_on = 3 us, in turn:
* I to zero, I to its window's top, Q to zero, Q to its window's top, each force followed by
* t_rec = 12 us of recovery before the next. A force is a bench current, not part of the IP,
* out of or into the state capacitor's node (integ_inv's c1, integ_ni's c2, named so in the
* extracted netlists) on 10 ns edges. A state nears zero only as its node falls without bound
* (I = Is*exp(V(c)/V_T)), so a state is held at zero while its pin stays within 5% of its window
* (2*I_DC) of the window's top, and at the top while its pin stays within 5% of zero.
* benches/force.py finds each force from its column fi0, fit, fq0, fqt (0 or 1), reads the
* envelope of pin I cycle by cycle against its value before the first force, and prints each
* case's recovery, force_recover_us, and the trims, vk and vpk - vref at the end of each force.
* 12 us of recovery: a case within 10% of final by 10 us after the force reads its figure with
* 1 us of whole cycles after it (force.py's hold). tmax 2 ns: the envelope is all it reads.
.param tmax = 2n
.param t_f1 = 9u t_on = 3u t_rec = 12u t_edge = 10n
.param t_i0 = {t_f1} t_it = {t_f1 + t_on + t_rec} t_q0 = {t_f1 + 2*(t_on + t_rec)}
.param t_qt = {t_f1 + 3*(t_on + t_rec)}
.param tstop = {t_f1 + 4*(t_on + t_rec)}
* the forces' sizes: each the smallest of a sweep (12.6 us runs, one force from 9 us) that held
* its state at its end for the whole force at tt, slow and fast (design notes). Below them: I to
* zero at 150 uA held pin I 4.9 to 6.1% of its window off its top at fast; I or Q to the top at 3 uA
* (4 uA for Q) only grows the swing to both rails; Q to zero at 400 uA leaves pin Q at 136 uA
* at tt, where integ_ni's E+ term, I_B*I_I/I_Q with I past its top, pushes back
.param a_i0 = 200u a_it = 5u a_q0 = 800u a_qt = 5u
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
* each force's shape, 0 or 1, and its current: out of the state node to zero, into it to the top
vfi0 fi0 0 pwl(0 0 {t_i0} 0 {t_i0 + t_edge} 1 {t_i0 + t_on} 1 {t_i0 + t_on + t_edge} 0)
vfit fit 0 pwl(0 0 {t_it} 0 {t_it + t_edge} 1 {t_it + t_on} 1 {t_it + t_on + t_edge} 0)
vfq0 fq0 0 pwl(0 0 {t_q0} 0 {t_q0 + t_edge} 1 {t_q0 + t_on} 1 {t_q0 + t_on + t_edge} 0)
vfqt fqt 0 pwl(0 0 {t_qt} 0 {t_qt + t_edge} 1 {t_qt + t_on} 1 {t_qt + t_on + t_edge} 0)
gfi0 xdut.xinv.c1 0 fi0 0 {a_i0}
gfit 0 xdut.xinv.c1 fit 0 {a_it}
gfq0 xdut.xni.c2 0 fq0 0 {a_q0}
gfqt 0 xdut.xni.c2 fqt 0 {a_qt}
.option method=gear reltol=1e-4
* each centring trim in ln units of its cell's reference current, as in osc.sp
btri trim_i 0 v = (v(xdut.vbti) - v(xdut.vbri))/(1.018*8.617e-5*(temper + 273.15))
btrq trim_q 0 v = (v(xdut.vbtq) - v(xdut.vbrq))/(1.018*8.617e-5*(temper + 273.15))
* force_nodes.txt: the states' nodes, each cell's qt (its collector ct, the pin stage's nn, the
* cross-over's x, its base current, which is the cell's load on its vbt port) for the notes
.save i(vli) i(vlq) v(xdut.vk) v(xdut.vpk) v(xdut.vref) v(en) v(trim_i) v(trim_q)
.save v(fi0) v(fit) v(fq0) v(fqt)
.save v(xdut.xinv.c1) v(xdut.xni.c2) v(xdut.xni.ct) v(xdut.xni.nn) v(xdut.xni.x)
.save v(xdut.xinv.ct) v(xdut.xinv.nn) v(xdut.xinv.x)
.save @q.xdut.xni.xqt.qnpn13g2[ib] @q.xdut.xinv.xqt.qnpn13g2[ib]
.save v(xdut.vbti) v(xdut.vbri) v(xdut.vbtq) v(xdut.vbrq)
.tran 2n {tstop} 0 {tmax}
.control
run
* the run's own CPU time into run.log, for the bench's cost
rusage time
wrdata force.txt i(vli) i(vlq) v(xdut.vk) v(xdut.vpk) v(xdut.vref) v(en) v(trim_i) v(trim_q) v(fi0) v(fit) v(fq0) v(fqt)
wrdata force_nodes.txt v(xdut.xinv.c1) v(xdut.xni.c2) v(xdut.xni.ct) v(xdut.xni.nn) v(xdut.xni.x) v(xdut.xinv.ct) v(xdut.xinv.nn) v(xdut.xinv.x) @q.xdut.xni.xqt.qnpn13g2[ib] @q.xdut.xinv.xqt.qnpn13g2[ib] v(xdut.vbti) v(xdut.vbri) v(xdut.vbtq) v(xdut.vbrq)
.endc
.end
