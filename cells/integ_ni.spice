* integ_ni: non-inverting lossless log-domain integrator, the Q state
* C2*V_T*dI_Q/dt = I_B*(I_I - I_DC), with I_Q = Is*exp(V(c2)/V_T). Both terms reach c2 divided
* by I_Q, so no term in I_Q is left: a mismatched device moves the gain or the DC level only.
* Every npn13G2 has selft=0: the kit's self-heating network gives NaN at zero current, where
* the disabled state puts every NPN; none dissipates more than 30 uW here.
.subckt integ_ni vdd vss enb in out outq det detb pg pc nc vcas0 vcas1 iref vbt vbr nref bsw

* state capacitor: 4.36 pF here and 0.43 pF of kick cap, whose far plate is held at vss once
* the states run, make C2 about C1 = 4.76 pF; 53.05 um in place of 53.9 takes back the open
* bank's load on c2 and its wiring, as in integ_inv
xc2 c2 vss cap_cmim w=53.05u l=53.05u
* second band's bank, as integ_inv's: C2 again on a ground-side 160/0.45 switch, gate bsw
xc2b c2 p2 cap_cmim w=53.9u l=53.9u
xms2 p2 bsw vss vss sg13_hv_nmos w=160u l=0.45u ng=8

* precharge on iref (I_Q = I_DC) until 0.4 us after enb falls, as in integ_inv
xmpre c2 prs iref vss sg13_hv_nmos w=1u l=0.5u
xmie enl enb vdd vdd sg13_hv_pmos w=1u l=0.5u
xmien enl enb vss vss sg13_hv_nmos w=1u l=0.5u
xmpu pre enl vdd vdd sg13_hv_pmos w=1u l=0.5u
xmrel pre nc vss vss sg13_hv_nmos w=1u l=2u
xcpre pre vss cap_cmim w=20u l=20u
* two inverters square pre's slow fall into prs, so the switch opens, and the kick lands, in
* about a nanosecond: spread over pre's 0.4 us, a kick excites the 10 MHz loop hardly at all
xmqa preb pre vdd vdd sg13_hv_pmos w=1u l=0.5u
xmqb preb pre vss vss sg13_hv_nmos w=1u l=0.5u
xmqc prs preb vdd vdd sg13_hv_pmos w=2u l=0.5u
xmqd prs preb vss vss sg13_hv_nmos w=1u l=0.5u
* start kick: while the states are held, a P unit holds I_B across 4 R_B (four units of the
* delta-Vbe resistor), so kk sits at 4*nf*V_T*ln 8. A gate delay after the switch opens, kk is
* pulled to vss and pulls c2 down by nf*V_T*ln 2: I_Q starts at I_DC/2, the trough of the
* final swing, at every temperature and supply, because the step is a multiple of V_T. 0.43 pF
* is a little over a twelfth of C2 + C_k: some of the charge goes while the switch opens and
* into c2's own node capacitance
xmqe prk prs vdd vdd sg13_hv_pmos w=1u l=0.5u
xmqf prk prs vss vss sg13_hv_nmos w=1u l=0.5u
xmkp kp pg vdd vdd sg13_hv_pmos w=8u l=2u
xmks kk prk kp vdd sg13_hv_pmos w=2u l=0.5u
xrk1 kk rk1 vss rppd w=1u l=27.2u b=0
xrk2 rk1 rk2 vss rppd w=1u l=27.2u b=0
xrk3 rk2 rk3 vss rppd w=1u l=27.2u b=0
xrk4 rk3 vss vss rppd w=1u l=27.2u b=0
xckick c2 kk cap_cmim w=17u l=17u
* the kick cap's bank: the kick still a twelfth of C2 + C_k in the second band, so I_Q starts at
* I_DC/2 in both. Its far plate follows kk through the switch while bsw is high; open (the first
* band), it floats behind the switch's junction and is never kicked. 4/0.45: 0.4 kohm, 0.2 ns
* with 0.43 pF
xckb c2 kb cap_cmim w=17u l=17u
xmkb kb bsw kk vss sg13_hv_nmos w=4u l=0.45u
* kk then held hard at vss: through 4 R_B the kick cap would be a lossy shunt on c2 at f0
* (the envelope decayed at -0.8e6 1/s); through this switch's 0.3 kohm the loss is 0.02e6
xmkz kk prk vss vss sg13_hv_nmos w=10u l=0.5u

* E+ follower, base on integ_inv's V(c1) + Vbe(I_B): I_B*I_I/I_Q into c2; the path from the
* I tap to the Q tap holds no mirror
xqx cx in c2 vss npn13G2 Nx=1 selft=0
xmxc vdd vcas1 cx vss sg13_hv_nmos w=10u l=0.5u

* local I_DC: an N copy of ptat_bias's I_DC line nref into a cascoded P diode, one copy to r1.
* 8/2 for about 1.4% a sigma on the window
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

* E- term, I_B*I_DC/I_Q out of c2 by a translinear cross-over (qc, qt, qs); qt's collector
* carries the state again and feeds the pin stage
xqc x c2 vss vss npn13G2 Nx=1 selft=0
* qt's base on vbt, held by centre's trim cap a few tens of mV from vbr: E- scales by
* exp((vbt - vbr)/(nf*V_T)), which centres the other state's mean on its window
xqt ct vbt x vss npn13G2 Nx=1 selft=0
xqs c2 x vss vss npn13G2 Nx=1 selft=0
xmtc nn vcas1 ct vss sg13_hv_nmos w=10u l=0.5u

* copy of I_Q into integ_inv's input diode, whose Vbe holds its V_CE under 0.9 V
xqo out c2 vss vss npn13G2 Nx=1 selft=0

* pin stage, identical in integ_inv. qt sinks the state from a fixed 2*I_DC, so the N diode takes
* I_DC - i and no P mirror lies in the pin's path: drawn, the P diode's lag, which moved with
* the class-A current, doubled the pins' HD2
xmsa sa pr vdd vdd sg13_hv_pmos w=8u l=2u
xmsac nn pc sa vdd sg13_hv_pmos w=8u l=0.5u
xmsb sb pr vdd vdd sg13_hv_pmos w=8u l=2u
xmsbc nn pc sb vdd sg13_hv_pmos w=8u l=0.5u
xmnd nna ng vss vss sg13_hv_nmos w=2u l=0.5u
* every cascode over ng's copies at half its copy's density (xmndc, xmnkc, xmnbc, xmnoc): each
* copy's drain sits alike and higher, so the x8 copies keep their V_DS at the crest (design notes)
xmndc nn vcas0 nna vss sg13_hv_nmos w=4u l=0.5u
* nn drives the mirror gates through an npn follower at 2*I_B: hung on nn itself, their
* 21 fF gave a lag that moved with the class-A current
xqh ch nn ng vss npn13G2 Nx=1 selft=0
xmhc vdd vcas1 ch vss sg13_hv_nmos w=10u l=0.5u
xmhs ng nc vss vss sg13_hv_nmos w=8u l=2u
* floor on nn: past a state of 2*I_DC the N diode is off, and nn would fall until xmtc and qt
* saturate and both states die. This follower holds nn near a threshold under vcas1; at the
* normal crest it leaks 0.4 nA at tt and 3.5 nA at fast, which its length keeps low
xmfl vdd vcas1 nn vss sg13_hv_nmos w=1u l=2u
* detector copy, I_DC - i, through a P mirror: its lag is in the amplitude loop alone, and an
* N sink on det itself would leave the trough too little headroom
xmnk nka ng vss vss sg13_hv_nmos w=2u l=0.5u
xmnkc pp vcas0 nka vss sg13_hv_nmos w=4u l=0.5u
xmpd ppa pp vdd vdd sg13_hv_pmos w=4u l=0.5u
xmpdc pp pc ppa vdd sg13_hv_pmos w=4u l=0.5u
xmpk ppk pp vdd vdd sg13_hv_pmos w=4u l=0.5u
xmpkc det pc ppk vdd sg13_hv_pmos w=4u l=0.5u
* second detector copy, I_DC + i into detb: a fixed 2*I_DC folded against an N copy of ng,
* whose cascode drains into the fold node near vdd; the P cascodes pass the rest into detb. An
* N copy sinking from detb itself would need detb above about 0.5 V at slow (its cascode on
* vcas0), over detb's trough at balance (0.36 to 0.43 V)
xmba fb pr vdd vdd sg13_hv_pmos w=8u l=2u
xmbb fb pr vdd vdd sg13_hv_pmos w=8u l=2u
xmbac detb pc fb vdd sg13_hv_pmos w=8u l=0.5u
xmbbc detb pc fb vdd sg13_hv_pmos w=8u l=0.5u
* 2.3 fF more on ng, behind the follower's fixed 2*I_B: a lag that does not move with the state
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
