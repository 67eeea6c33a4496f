* integ_ni: non-inverting lossless log-domain integrator, the Q state
* C2*V_T*dI_Q/dt = I_B*(I_I - I_DC), with I_Q = Is*exp(V(c2)/V_T); both terms reach c2 over I_Q,
* so a mismatched device moves only the gain or the DC level
* in: integ_inv's V(c1) + Vbe(I_B); out: a copy of I_Q, sunk from integ_inv's input diode;
* outq: pin sink, 8*(I_DC - i); det, detb: detector copies, I_DC - i and I_DC + i; vbt, vbr:
* qt's base and the reference stack, centre's trim of I's mean; bsw: bank switch gate. Bias
* ports: the block interfaces, "Bias ports"
* selft=0 on every npn13G2: the kit's self-heating gives NaN at zero current (disabled); none
* here dissipates over 30 uW
.subckt integ_ni vdd vss enb in out outq det detb pg pc nc vcas0 vcas1 iref vbt vbr nref bsw

* state cap: 4.36 pF and the 0.43 pF kick cap (kk at vss once running) make C2 = C1, less the
* open bank's load on c2, as in integ_inv
xc2 c2 vss cap_cmim w=53.05u l=53.05u
* second band's bank, as integ_inv's: C2's full size on a ground-side switch, gate bsw
xc2b c2 p2 cap_cmim w=53.9u l=53.9u
xms2 p2 bsw vss vss sg13_hv_nmos w=160u l=0.45u ng=8

* precharge on iref (I_Q = I_DC) until 0.4 us after enb falls, as in integ_inv
xmpre c2 prs iref vss sg13_hv_nmos w=1u l=0.5u
xmie enl enb vdd vdd sg13_hv_pmos w=1u l=0.5u
xmien enl enb vss vss sg13_hv_nmos w=1u l=0.5u
xmpu pre enl vdd vdd sg13_hv_pmos w=1u l=0.5u
xmrel pre nc vss vss sg13_hv_nmos w=1u l=2u
xcpre pre vss cap_cmim w=20u l=20u
* squarer: the switch opens, and the kick lands, within about 1 ns
xmqa preb pre vdd vdd sg13_hv_pmos w=1u l=0.5u
xmqb preb pre vss vss sg13_hv_nmos w=1u l=0.5u
xmqc prs preb vdd vdd sg13_hv_pmos w=2u l=0.5u
xmqd prs preb vss vss sg13_hv_nmos w=1u l=0.5u
* start kick: I_B across 4 R_B holds kk at 4*nf*V_T*ln 8; released, kk falls to vss and c2 by
* nf*V_T*ln 2, so I_Q starts at I_DC/2 at any temperature and supply. 0.43 pF, a little over a
* twelfth of C2 + C_k, for the charge lost in the opening switch and c2's own node
xmqe prk prs vdd vdd sg13_hv_pmos w=1u l=0.5u
xmqf prk prs vss vss sg13_hv_nmos w=1u l=0.5u
xmkp kp pg vdd vdd sg13_hv_pmos w=8u l=2u
xmks kk prk kp vdd sg13_hv_pmos w=2u l=0.5u
xrk1 kk rk1 vss rppd w=1u l=27.2u b=0
xrk2 rk1 rk2 vss rppd w=1u l=27.2u b=0
xrk3 rk2 rk3 vss rppd w=1u l=27.2u b=0
xrk4 rk3 vss vss rppd w=1u l=27.2u b=0
xckick c2 kk cap_cmim w=17u l=17u
* kick cap's bank: the same kick in either band; open in the first, it floats, never kicked
* 4/0.45: 0.4 kohm, 0.2 ns with 0.43 pF
xckb c2 kb cap_cmim w=17u l=17u
xmkb kb bsw kk vss sg13_hv_nmos w=4u l=0.45u
* kk held at vss once released: through 4 R_B alone the kick cap is a lossy shunt on c2 at f0
xmkz kk prk vss vss sg13_hv_nmos w=10u l=0.5u

* E+ follower, base on integ_inv's V(c1) + Vbe(I_B): I_B*I_I/I_Q into c2, no mirror
xqx cx in c2 vss npn13G2 Nx=1 selft=0
xmxc vdd vcas1 cx vss sg13_hv_nmos w=10u l=0.5u

* local I_DC: an N copy of nref into a cascoded P diode; one copy to r1
* 8/2: about 1.4% a sigma on the window
xmref cref nref vss vss sg13_hv_nmos w=8u l=2u
xmrefc pr vcas0 cref vss sg13_hv_nmos w=10u l=0.5u
xmrd pra pr vdd vdd sg13_hv_pmos w=8u l=2u
xmrdc pr pc pra vdd sg13_hv_pmos w=8u l=0.5u
xmr1 r1a pr vdd vdd sg13_hv_pmos w=8u l=2u
xmr1c r1 pc r1a vdd sg13_hv_pmos w=8u l=0.5u

* reference stack, vbr = Vbe(I_DC) + Vbe(I_B)
xqr1 r1 r1 vss vss npn13G2 Nx=1 selft=0
xqrb vbr vbr r1 vss npn13G2 Nx=1 selft=0
xmpb vbra pg vdd vdd sg13_hv_pmos w=8u l=2u
xmpbc vbr pc vbra vdd sg13_hv_pmos w=8u l=0.5u
xmnr r1 nc vss vss sg13_hv_nmos w=4u l=2u

* E- term, I_B*I_DC/I_Q out of c2: translinear cross-over (qc, qt, qs), no mirror on c2
* qt's collector carries the state again, into the pin stage
xqc x c2 vss vss npn13G2 Nx=1 selft=0
* qt's base on vbt, a few tens of mV from vbr: E- scales by exp((vbt - vbr)/(nf*V_T))
xqt ct vbt x vss npn13G2 Nx=1 selft=0
xqs c2 x vss vss npn13G2 Nx=1 selft=0
xmtc nn vcas1 ct vss sg13_hv_nmos w=10u l=0.5u

* copy of I_Q into integ_inv's input diode, whose Vbe holds its V_CE under 0.9 V
xqo out c2 vss vss npn13G2 Nx=1 selft=0

* pin stage, as integ_inv's: qt sinks the state from a fixed 2*I_DC, so the N diode takes
* I_DC - i with no P mirror in the pin's path
xmsa sa pr vdd vdd sg13_hv_pmos w=8u l=2u
xmsac nn pc sa vdd sg13_hv_pmos w=8u l=0.5u
xmsb sb pr vdd vdd sg13_hv_pmos w=8u l=2u
xmsbc nn pc sb vdd sg13_hv_pmos w=8u l=0.5u
xmnd nna ng vss vss sg13_hv_nmos w=2u l=0.5u
* cascodes over ng's copies at half their copy's density (xmndc, xmnkc, xmnbc, xmnoc): the
* copies' drains sit alike, high enough for the x8 copies' V_DS at the crest
xmndc nn vcas0 nna vss sg13_hv_nmos w=4u l=0.5u
* follower at 2*I_B from nn onto the mirror gates: their 21 fF off nn, whose lag would move
* with the class-A current
xqh ch nn ng vss npn13G2 Nx=1 selft=0
xmhc vdd vcas1 ch vss sg13_hv_nmos w=10u l=0.5u
xmhs ng nc vss vss sg13_hv_nmos w=8u l=2u
* floor on nn, a threshold under vcas1: past a state of 2*I_DC the N diode is off, and xmtc and
* qt would saturate; 2 um long for little leak at the normal crest
xmfl vdd vcas1 nn vss sg13_hv_nmos w=1u l=2u
* detector copy, I_DC - i, through a P mirror: its lag is in the amplitude loop alone, and an
* N sink on det would leave the trough too little headroom
xmnk nka ng vss vss sg13_hv_nmos w=2u l=0.5u
xmnkc pp vcas0 nka vss sg13_hv_nmos w=4u l=0.5u
xmpd ppa pp vdd vdd sg13_hv_pmos w=4u l=0.5u
xmpdc pp pc ppa vdd sg13_hv_pmos w=4u l=0.5u
xmpk ppk pp vdd vdd sg13_hv_pmos w=4u l=0.5u
xmpkc det pc ppk vdd sg13_hv_pmos w=4u l=0.5u
* second detector copy, I_DC + i into detb: a fixed 2*I_DC folded against an N copy of ng
* near vdd; an N copy on detb itself would need detb above its trough
xmba fb pr vdd vdd sg13_hv_pmos w=8u l=2u
xmbb fb pr vdd vdd sg13_hv_pmos w=8u l=2u
xmbac detb pc fb vdd sg13_hv_pmos w=8u l=0.5u
xmbbc detb pc fb vdd sg13_hv_pmos w=8u l=0.5u
* fold's N copy: 2.3 fF more on ng, behind the follower, a lag that does not move with the state
xmnb nkb ng vss vss sg13_hv_nmos w=2u l=0.5u
xmnbc fb vcas0 nkb vss sg13_hv_nmos w=4u l=0.5u
* x8 output, cascoded
xmno1 no ng vss vss sg13_hv_nmos w=2u l=0.5u
xmno2 no ng vss vss sg13_hv_nmos w=2u l=0.5u
xmno3 no ng vss vss sg13_hv_nmos w=2u l=0.5u
xmno4 no ng vss vss sg13_hv_nmos w=2u l=0.5u
xmno5 no ng vss vss sg13_hv_nmos w=2u l=0.5u
xmno6 no ng vss vss sg13_hv_nmos w=2u l=0.5u
xmno7 no ng vss vss sg13_hv_nmos w=2u l=0.5u
xmno8 no ng vss vss sg13_hv_nmos w=2u l=0.5u
* half the x8 copies' density, as xmndc
xmnoc outq vcas0 no vss sg13_hv_nmos w=32u l=0.5u
.ends integ_ni
