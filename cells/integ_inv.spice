* integ_inv: inverting lossless log-domain integrator, the I state
* C1*V_T*dI_I/dt = I_B*(I_DC - I_Q) + I_I*I_d(vk), with I_I = Is*exp(V(c1)/V_T)
* in: integ_ni's copy of I_Q, sunk from the input diode; out: V(c1) + Vbe(I_B), to integ_ni;
* outi: pin sink, 8*(I_DC - i); det, detb: detector copies, I_DC - i and I_DC + i; vk: damping
* control, 3.4 uA/V, higher for more damping; vbt, vbr: qt's base and the reference stack,
* centre's trim of Q's mean; bsw: bank switch gate. Bias ports: the block interfaces, "Bias ports"
* selft=0 on every npn13G2: the kit's self-heating gives NaN at zero current (disabled); none
* here dissipates over 30 uW
.subckt integ_inv vdd vss enb in out outi det detb vk pg pc nc vcas0 vcas1 iref vbt vbr nref bsw

* state cap: 4.76 pF (C2 with the kick cap) less the open bank's 0.14 pF on c1, so slow at
* 105 C stays over 7.5 MHz
xc1 c1 vss cap_cmim w=55.45u l=55.45u
* second band's bank, C1's full size: band ratio near 2, so slow at 105 C stays over 3.75 MHz
* ground-side switch, gate bsw: 160/0.45 for 11 ohm at fast, a loss angle of 0.05 deg
xc1b c1 p1 cap_cmim w=56.3u l=56.3u
xms1 p1 bsw vss vss sg13_hv_nmos w=160u l=0.45u ng=4

* precharge on iref (I_I = I_DC) until 0.4 us after enb falls: I_B/4 on pre's 0.6 pF
xmpre c1 prs iref vss sg13_hv_nmos w=1u l=0.5u
xmie enl enb vdd vdd sg13_hv_pmos w=1u l=0.5u
xmien enl enb vss vss sg13_hv_nmos w=1u l=0.5u
xmpu pre enl vdd vdd sg13_hv_pmos w=1u l=0.5u
xmrel pre nc vss vss sg13_hv_nmos w=1u l=2u
* 19.5 um, integ_ni's 20: pre's drawn route adds about 27 fF here, and both states release
* together
xcpre pre vss cap_cmim w=19.5u l=19.5u
* squarer: the switch opens, and integ_ni's kick lands, within about 1 ns
xmqa preb pre vdd vdd sg13_hv_pmos w=1u l=0.5u
xmqb preb pre vss vss sg13_hv_nmos w=1u l=0.5u
xmqc prs preb vdd vdd sg13_hv_pmos w=2u l=0.5u
xmqd prs preb vss vss sg13_hv_nmos w=1u l=0.5u

* local I_DC: an N copy of nref into a cascoded P diode; one copy to r1, two to in
* 8/2: about 1.4% a sigma on the window
xmref cref nref vss vss sg13_hv_nmos w=8u l=2u
xmrefc pr vcas0 cref vss sg13_hv_nmos w=10u l=0.5u
xmrd pra pr vdd vdd sg13_hv_pmos w=8u l=2u
xmrdc pr pc pra vdd sg13_hv_pmos w=8u l=0.5u
xmr1 r1a pr vdd vdd sg13_hv_pmos w=8u l=2u
xmr1c r1 pc r1a vdd sg13_hv_pmos w=8u l=0.5u
xmi1 ia1 pr vdd vdd sg13_hv_pmos w=8u l=2u
xmi1c in pc ia1 vdd sg13_hv_pmos w=8u l=0.5u
xmi2 ia2 pr vdd vdd sg13_hv_pmos w=8u l=2u
xmi2c in pc ia2 vdd sg13_hv_pmos w=8u l=0.5u

* input stack, va = Vbe(2*I_DC - I_Q) + Vbe(I_B): in's sink of I_Q leaves q1 the complement,
* so the inversion costs no mirror
xq1 in in vss vss npn13G2 Nx=1 selft=0
xqb va va in vss npn13G2 Nx=1 selft=0
xmpa vaa pg vdd vdd sg13_hv_pmos w=8u l=2u
xmpac va pc vaa vdd sg13_hv_pmos w=8u l=0.5u
xmni in nc vss vss sg13_hv_nmos w=4u l=2u

* E+ follower: I_B*(2*I_DC - I_Q)/I_I into c1
xqx cx va c1 vss npn13G2 Nx=1 selft=0
xmxc vdd vcas1 cx vss sg13_hv_nmos w=10u l=0.5u

* reference stack, vbr = Vbe(I_DC) + Vbe(I_B)
xqr1 r1 r1 vss vss npn13G2 Nx=1 selft=0
xqrb vbr vbr r1 vss npn13G2 Nx=1 selft=0
xmpb vbra pg vdd vdd sg13_hv_pmos w=8u l=2u
xmpbc vbr pc vbra vdd sg13_hv_pmos w=8u l=0.5u
xmnr r1 nc vss vss sg13_hv_nmos w=4u l=2u

* E- term, I_B*I_DC/I_I out of c1: translinear cross-over (qc, qt, qs), no mirror on c1
* qt's collector carries the state again, into the pin stage
xqc x c1 vss vss npn13G2 Nx=1 selft=0
* qt's base on vbt, a few tens of mV from vbr: E- scales by exp((vbt - vbr)/(nf*V_T))
xqt ct vbt x vss npn13G2 Nx=1 selft=0
xqs c1 x vss vss npn13G2 Nx=1 selft=0
xmtc nn vcas1 ct vss sg13_hv_nmos w=10u l=0.5u

* level shift to integ_ni, out = V(c1) + Vbe(I_B); q2's I_B taken back out of c1 by an N sink
* source and sink differ by damping: each a series stack of units 2 um long, as its diode (pg,
* nc), for area at the copy's own ratio. P: two 16/2 in series, W/L 4, 4 times the area
xq2 out out c1 vss npn13G2 Nx=1 selft=0
xmpoa oam pg vdd vdd sg13_hv_pmos w=16u l=2u
xmpob oa pg oam vdd sg13_hv_pmos w=16u l=2u
xmpoc out pc oa vdd sg13_hv_pmos w=8u l=0.5u
* N: four 16/2 in series, W/L 2, 16 times the area
* cascode on vcas0, as the nc diode's: V_DS follows the diode's when iamp moves vcas0
xmn2s1 n2s1 nc vss vss sg13_hv_nmos w=16u l=2u
xmn2s2 n2s2 nc n2s1 vss sg13_hv_nmos w=16u l=2u
xmn2s3 n2s3 nc n2s2 vss sg13_hv_nmos w=16u l=2u
xmn2s4 n2c nc n2s3 vss sg13_hv_nmos w=16u l=2u
xmn2c c1 vcas0 n2c vss sg13_hv_nmos w=10u l=0.5u

* damping transconductor, I_d = I_B/4 - I_b(vk) into c1: degenerated P pair, vk against nc,
* on an I_B/2 tail; I_d = 0 at nc, servo_ota's preset; range +-I_B/4; vk up, more damping
* tail: two 8/2 in series, W/L 2, 4 times the area
xmdta dtm pg vdd vdd sg13_hv_pmos w=8u l=2u
xmdtb dt pg dtm vdd sg13_hv_pmos w=8u l=2u
* degeneration, 120 kohm a side: 3.4 uA/V, linear over nc +- 0.55 V
xrsa1 dt dsa1 vss rppd w=0.5u l=115u b=0
xrsa2 dsa1 dsa vss rppd w=0.5u l=115u b=0
xrsb1 dt dsb1 vss rppd w=0.5u l=115u b=0
xrsb2 dsb1 dsb vss rppd w=0.5u l=115u b=0
* pair, each in its own well: no body effect, so vk can sit near nc
xmda dda vk dsa dsa sg13_hv_pmos w=4u l=1u
xmdb dd nc dsb dsb sg13_hv_pmos w=4u l=1u
* mirror: its error is damping too; each side two 8/4 in series, W/L 1, 4 times the area
xmdk dda dda vss vss sg13_hv_nmos w=2u l=2u
xmdda ddm dd vss vss sg13_hv_nmos w=8u l=4u
xmddb dd dd ddm vss sg13_hv_nmos w=8u l=4u
xmdoa dom dd vss vss sg13_hv_nmos w=8u l=4u
xmdob c1 dd dom vss sg13_hv_nmos w=8u l=4u
* I_B/4 source, 10% under: the drawn core grows faster than its schematic, and balances at the
* servo's preset; two 3.6/2 in series, 4 times the area
xmdsa dsm pg dss vdd sg13_hv_pmos w=3.6u l=2u
xmdsb c1 pg dsm vdd sg13_hv_pmos w=3.6u l=2u
* disable: tail to vss, pair off; I_B/4 source cut, else it runs into iref through the precharge
xmdz dt enb vss vss sg13_hv_nmos w=1u l=0.5u
xmdw dss enb vdd vdd sg13_hv_pmos w=4u l=0.5u

* pin stage, as integ_ni's: qt sinks the state from a fixed 2*I_DC, so the N diode takes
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
xmnoc outi vcas0 no vss sg13_hv_nmos w=32u l=0.5u
.ends integ_inv
