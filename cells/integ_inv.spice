* integ_inv: inverting lossless log-domain integrator, the I state
* C1*V_T*dI_I/dt = I_B*(I_DC - I_Q) + I_I*I_d(vk), with I_I = Is*exp(V(c1)/V_T)
* Every npn13G2 has selft=0: the kit's self-heating network gives NaN at zero current, where
* the disabled state puts every NPN; none dissipates more than 30 uW here.
.subckt integ_inv vdd vss enb in out outi det detb vk pg pc nc vcas0 vcas1 iref vbt vbr nref bsw

* state capacitor, 4.76 pF less the open bank's load, as C2 with integ_ni's kick cap: f sits 5%
* above the 9.1 MHz that 5 pF gave at tt, so the slow process at 105 C stays above 7.5 MHz. The
* open bank hangs about 0.13 pF on c1 through its far plate p1 (its switch's drain, the plate's
* wiring), with 10 fF more of c1's own wiring: 55.45 um in place of 56.3 takes them back, the
* first band's 9.43 MHz at tt on the drawn core (55.7 read 9.35, 55.2 read 9.51)
xc1 c1 vss cap_cmim w=55.45u l=55.45u
* second band's bank: C1 again, its bottom plate to vss through a ground-side switch whose gate
* bsw is at vdd in the second band and while the bias core is off. The bank with the fixed
* cap's own size against the state node's whole capacitance (cap, wiring, junctions) makes the
* band ratio 1.965 at tt on the drawn core, which keeps the slow process at 105 C above
* 3.75 MHz. 160/0.45, 4 fingers: 11 ohm at fast (17.7 ohm for 100 um at 105 C), a loss
* angle of R_on/13.6 kohm, 0.05 deg
xc1b c1 p1 cap_cmim w=56.3u l=56.3u
xms1 p1 bsw vss vss sg13_hv_nmos w=160u l=0.45u ng=4

* precharge on iref (I_I = I_DC) until 0.4 us after enb falls: pre is held at vdd while enb is
* high, then an I_B/4 sink discharges its 0.6 pF
xmpre c1 prs iref vss sg13_hv_nmos w=1u l=0.5u
xmie enl enb vdd vdd sg13_hv_pmos w=1u l=0.5u
xmien enl enb vss vss sg13_hv_nmos w=1u l=0.5u
xmpu pre enl vdd vdd sg13_hv_pmos w=1u l=0.5u
xmrel pre nc vss vss sg13_hv_nmos w=1u l=2u
* 19.5 um where integ_ni's is 20: drawn, pre's route around the bank carries 47 fF against
* 20 fF in integ_ni, which released integ_inv's state 4% of 0.4 us after integ_ni's, took the
* start kick's first cycles off and slowed the envelope's settling from 4.2 to 6.6 us at tt
* (design notes)
xcpre pre vss cap_cmim w=19.5u l=19.5u
* two inverters square pre's slow fall into prs, so the switch opens, and the kick lands, in
* about a nanosecond: spread over pre's 0.4 us, a kick excites the 10 MHz loop hardly at all
xmqa preb pre vdd vdd sg13_hv_pmos w=1u l=0.5u
xmqb preb pre vss vss sg13_hv_nmos w=1u l=0.5u
xmqc prs preb vdd vdd sg13_hv_pmos w=2u l=0.5u
xmqd prs preb vss vss sg13_hv_nmos w=1u l=0.5u

* local I_DC: an N copy of ptat_bias's I_DC line nref into a cascoded P diode; one copy to r1,
* two to the input node; 8/2 for about 1.4% a sigma on the window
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

* input stack, va = Vbe(2*I_DC - I_Q) + Vbe(I_B): integ_ni's copy sinks I_Q from in, so q1
* carries the complement and the inversion costs no mirror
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

* E- term, I_B*I_DC/I_I out of c1 by a translinear cross-over (qc, qt, qs) with no mirror on
* the state node: a mirror there (poles near 100 MHz) cost 13% of frequency and added damping.
* qt's collector carries the state again and feeds the pin stage.
xqc x c1 vss vss npn13G2 Nx=1 selft=0
* qt's base on vbt, held by centre's trim cap a few tens of mV from vbr: E- scales by
* exp((vbt - vbr)/(nf*V_T)), which centres the other state's mean on its window
xqt ct vbt x vss npn13G2 Nx=1 selft=0
xqs c1 x vss vss npn13G2 Nx=1 selft=0
xmtc nn vcas1 ct vss sg13_hv_nmos w=10u l=0.5u

* level shift to integ_ni, out = V(c1) + Vbe(I_B); q2's I_B is taken out of c1 by an N unit.
* What the two units differ by is damping, and vk's balance moves 13.6 mV per mV of the P
* source's threshold and 17.9 mV per mV of the N sink's (single-device steps at tt): each is
* stacked in series of devices 2 um long, the length of its reference diode (pg, nc), so that
* W/L stays and the area grows without moving the copy's ratio. P: two 16/2 in series, W/L 4
* as before, 4 times the area
xq2 out out c1 vss npn13G2 Nx=1 selft=0
xmpoa oam pg vdd vdd sg13_hv_pmos w=16u l=2u
xmpob oa pg oam vdd sg13_hv_pmos w=16u l=2u
xmpoc out pc oa vdd sg13_hv_pmos w=8u l=0.5u
* N: four 16/2 in series, W/L 2 as before, 16 times the area (0.62 mV a sigma)
* cascoded on vcas0 as the nc diode is: its V_DS, and so its current, follow the diode's when
* iamp moves vcas0, and q2's source and sink cancel on c1
xmn2s1 n2s1 nc vss vss sg13_hv_nmos w=16u l=2u
xmn2s2 n2s2 nc n2s1 vss sg13_hv_nmos w=16u l=2u
xmn2s3 n2s3 nc n2s2 vss sg13_hv_nmos w=16u l=2u
xmn2s4 n2c nc n2s3 vss sg13_hv_nmos w=16u l=2u
xmn2c c1 vcas0 n2c vss sg13_hv_nmos w=10u l=0.5u

* damping transconductor, I_d = I_B/4 - I_b(vk) into c1: a degenerated P pair, vk against nc,
* on an I_B/2 tail. nc is where servo_ota presets vk, so the loop starts at I_d = 0; the range
* is +-I_B/4 and the currents that oppose on c1 are only I_B/4 each. vk up, more damping.
* the tail two 8/2 in series (W/L 2 as the 4/2 before, 4 times the area): 3.4 mV of vk per mV
xmdta dtm pg vdd vdd sg13_hv_pmos w=8u l=2u
xmdtb dt pg dtm vdd sg13_hv_pmos w=8u l=2u
* 120 kohm a side: 3.4 uA/V, linear over nc +- 0.55 V
xrsa1 dt dsa1 vss rppd w=0.5u l=115u b=0
xrsa2 dsa1 dsa vss rppd w=0.5u l=115u b=0
xrsb1 dt dsb1 vss rppd w=0.5u l=115u b=0
xrsb2 dsb1 dsb vss rppd w=0.5u l=115u b=0
* each pair device in its own well: no body effect, so vk can sit near nc
xmda dda vk dsa dsa sg13_hv_pmos w=4u l=1u
xmdb dd nc dsb dsb sg13_hv_pmos w=4u l=1u
* the mirror's error is damping too, 5.3 mV of vk per mV between its two sides: each side two
* 8/4 in series (W/L 1 as the 4/4 before, 4 times the area)
xmdk dda dda vss vss sg13_hv_nmos w=2u l=2u
xmdda ddm dd vss vss sg13_hv_nmos w=8u l=4u
xmddb dd dd ddm vss sg13_hv_nmos w=8u l=4u
xmdoa dom dd vss vss sg13_hv_nmos w=8u l=4u
xmdob c1 dd dom vss sg13_hv_nmos w=8u l=4u
* 10% under I_B/4, so that the drawn core, which grows faster than its schematic (wiring,
* self-heating), balances at the servo's preset; two 3.6/2 in series, 4 times the area of the
* 1.8/2 before (3.1 mV of vk per mV)
xmdsa dsm pg dss vdd sg13_hv_pmos w=3.6u l=2u
xmdsb c1 pg dsm vdd sg13_hv_pmos w=3.6u l=2u
* while enb is high the tail is held at vss, which turns the pair off, and the I_B/4 source is
* cut: left on, it ran into iref through the precharge switch and lifted every I_DC copy
xmdz dt enb vss vss sg13_hv_nmos w=1u l=0.5u
xmdw dss enb vdd vdd sg13_hv_pmos w=4u l=0.5u

* pin stage, identical in integ_ni. qt sinks the state from a fixed 2*I_DC, so the N diode takes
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
xmnoc outi vcas0 no vss sg13_hv_nmos w=32u l=0.5u
.ends integ_inv
