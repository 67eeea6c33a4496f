* ptat_bias: enable receiver, delta-Vbe core with start-up, bias rails, iamp input diode
* en: the enable pin; iamp: the amplitude pin, I_DC sourced into a Q-unit diode; enb, pg, pc,
* nc, vcas0, vcas1, iref, nref, dl: the bias ports, their levels in the block interfaces, "Bias ports"
* selft=0 on every npn13G2: the kit's self-heating gives NaN at zero current (disabled); none
* here dissipates over 20 uW
.subckt ptat_bias vdd vss en iamp enb pg pc nc vcas0 vcas1 iref nref dl

* enable receiver: three inverters and a supply-good level
* inv1 long and weak: crowbar well under 1 uA at en = 0.3*vdd; P/N = 3 in W/L for vdd/2
xmi1n enbi en vss vss sg13_hv_nmos w=0.5u l=20u
xmi1p enbi en vdd vdd sg13_hv_pmos w=1.5u l=20u
* inv2: full-rail input (enbi), no crowbar, short devices for edge speed
xmi2n enx enbi vss vss sg13_hv_nmos w=1u l=0.5u
xmi2p enx enbi vdd vdd sg13_hv_pmos w=3u l=0.5u
* inv3: ens, enbi at full drive for the supply-good level's gates
xmi3n ens enx vss vss sg13_hv_nmos w=1u l=0.5u
xmi3p ens enx vdd vdd sg13_hv_pmos w=3u l=0.5u

* supply good: sg high once vdd passes (Vbe + dV)*(Ra + Rb)/Rb, while en is high, at 2.23 to
* 2.40 V over the corners and -40 to 105 C: above the states' headroom (2.15 V at fast, 2.33 V
* at slow), under the 2.5 V supply. Feedforward from vdd to sg, no hysteresis: one operating
* point at every vdd. sg holds rd up, so enb and the other blocks wait for it; the core and the
* late disable never see it
xmus us ens vdd vdd sg13_hv_pmos w=4u l=0.5u
* divider in rhigh, about 0.63 Mohm: ratio only, so its corner and tc cancel; w=1u for matching;
* short, so ut follows us within about 0.1 us of the enable edge, before vcas0 is up
xrua us ut vss rhigh w=1u l=243u b=0
xrub ut vss vss rhigh w=1u l=206u b=0
* reference: the core's vb, Q1's Vbe at I_B. Before the core runs vb sits at vss and sg reads
* good, but rd's sink waits for nc and vcas0, which come up after vb
* dV: P pair 64/0.5 against 4/0.5, N mirror 2/2 into 64/2, in weak inversion: about
* n*V_T*ln(512), PTAT against Vbe's fall, so the level falls only about 1.2 mV/K
xmut uc ens vdd vdd sg13_hv_pmos w=2u l=10u
xmupa um ut uc vdd sg13_hv_pmos w=64u l=0.5u
xmupb ug vb uc vdd sg13_hv_pmos w=4u l=0.5u
xmuna um um vss vss sg13_hv_nmos w=2u l=2u
xmunb ug um vss vss sg13_hv_nmos w=64u l=2u
* off with en low: ug, the tail and the mirror to vss (us and ut sit on the resistors)
xmudg ug ens vss vss sg13_hv_nmos w=1u l=0.5u
xmudt uc ens vss vss sg13_hv_nmos w=1u l=0.5u
xmudm um ens vss vss sg13_hv_nmos w=1u l=0.5u
* ug swings only to uc, under vdd: an N stage on a weak pull-up (1/20, about 1 to 3 uA),
* no crowbar; ub at vdd with en low (ug at vss)
xmuin ub ug vss vss sg13_hv_nmos w=2u l=0.5u
xmuip ub vss vdd vdd sg13_hv_pmos w=1u l=20u
xmsgp sg ub vdd vdd sg13_hv_pmos w=2u l=0.5u
xmsgn sg ub vss vss sg13_hv_nmos w=1u l=0.5u

* late disable: the core and every rail stay up 0.3 to 0.6 us after en falls, while enb and
* nref drop at once, so the cells' local I_DC diodes and pin stages empty with the cascodes held
* ek: charged at I_B once the core runs with en high, emptied at I_B/4 after en falls, so a
* power-up with en low never holds the core on
xmekp eka pg vdd vdd sg13_hv_pmos w=8u l=2u
xmeks ek enbi eka vdd sg13_hv_pmos w=1u l=0.5u
xmekn ek enbi ekn vss sg13_hv_nmos w=1u l=0.5u
xmekc ekn nc vss vss sg13_hv_nmos w=1u l=2u
* latch: ek held at vss once the core is off
xmekh ek dl vss vss sg13_hv_nmos w=1u l=0.5u
xcek ek vss cap_cmim w=20u l=20u
* squarer: ek's slow fall switches the core off on one edge
xmeap ekb ek vdd vdd sg13_hv_pmos w=1u l=0.5u
xmean ekb ek vss vss sg13_hv_nmos w=1u l=0.5u
xmebp ekd ekb vdd vdd sg13_hv_pmos w=2u l=0.5u
xmebn ekd ekb vss vss sg13_hv_nmos w=1u l=0.5u
* dl = nor(enx, ekd): core off only with en low and ek empty; a port too, band_sel's cue to
* put the second band's banks in while the core is off
xmnra nra enx vdd vdd sg13_hv_pmos w=2u l=0.5u
xmnrb dl ekd nra vdd sg13_hv_pmos w=2u l=0.5u
xmnrc dl enx vss vss sg13_hv_nmos w=1u l=0.5u
xmnrd dl ekd vss vss sg13_hv_nmos w=1u l=0.5u
xmdbp dlb dl vdd vdd sg13_hv_pmos w=2u l=0.5u
xmdbn dlb dl vss vss sg13_hv_nmos w=1u l=0.5u
* I_B out of iref through the late disable (enbi high, nc still up); the power-up operating
* point needs it
xmis1 iref enbi is1 vss sg13_hv_nmos w=1u l=0.5u
xmis3 is1 nc vss vss sg13_hv_nmos w=4u l=2u

* delta-Vbe core
* leg A (mirror input): P unit + P cascode, wide-swing diode at pg; N cascode (gate xg)
* holds the Q2 collectors at xg - Vgs = vb, so Q2 and Q1 both run at V_CE = Vbe.
xmpa pa pg vdd vdd sg13_hv_pmos w=8u l=2u
xmpac pg pc pa vdd sg13_hv_pmos w=8u l=0.5u
xmna pg xg c2 vss sg13_hv_nmos w=10u l=0.5u
* Q2: N = 8 separate Q units in parallel, emitters on the delta-Vbe resistor
xq2a c2 vb e2 vss npn13G2 Nx=1 selft=0
xq2b c2 vb e2 vss npn13G2 Nx=1 selft=0
xq2c c2 vb e2 vss npn13G2 Nx=1 selft=0
xq2d c2 vb e2 vss npn13G2 Nx=1 selft=0
xq2e c2 vb e2 vss npn13G2 Nx=1 selft=0
xq2f c2 vb e2 vss npn13G2 Nx=1 selft=0
xq2g c2 vb e2 vss npn13G2 Nx=1 selft=0
xq2h c2 vb e2 vss npn13G2 Nx=1 selft=0
* R: I_B = nf*V_T*ln(8)/R = 7.8 uA at 27 C (nf 1.018: 54.7 mV); w=1u for matching
xrb e2 vss vss rppd w=1u l=27.2u b=0
* leg B (mirror output): P unit + P cascode into the N cascode diode xg, which sits on
* Q1 (one Q unit, base = collector = vb). xg = Vbe + Vgs is the gate of every collector
* cascode in the core.
xmpb pb pg vdd vdd sg13_hv_pmos w=8u l=2u
xmpbc xg pc pb vdd sg13_hv_pmos w=8u l=0.5u
xmnb xg xg vb vss sg13_hv_nmos w=10u l=0.5u
xq1 vb vb vss vss npn13G2 Nx=1 selft=0
* leg C: pc from a low-W/L pmos diode carrying I_B (Q3 copies Q1). Its Vgs exceeds a
* P cascode's by about 0.4 V, so P sources sit about 0.15 V past saturation.
xmpcd pc pc vdd vdd sg13_hv_pmos w=2.5u l=2u
xmnc pc xg c3 vss sg13_hv_nmos w=10u l=0.5u
xq3 c3 vb vss vss npn13G2 Nx=1 selft=0

* start-up
* Two P units sense I_B into su against a weak pull-down (about 2 uA at tt): su goes
* high, and the injector turns off, once I_B exceeds about 1 uA (< I_B,nom/4 at every corner).
xmsa sua pg vdd vdd sg13_hv_pmos w=8u l=2u
xmsac su pc sua vdd sg13_hv_pmos w=8u l=0.5u
xmsb sub pg vdd vdd sg13_hv_pmos w=8u l=2u
xmsbc su pc sub vdd sg13_hv_pmos w=8u l=0.5u
xmsw su dlb vss vss sg13_hv_nmos w=0.45u l=40u
* injector: tens of uA into xg while su is low
xmsi xg su vdd vdd sg13_hv_pmos w=0.6u l=2u

* iamp input diode and I_DC mirror
xqin iamp iamp vss vss npn13G2 Nx=1 selft=0
* Q unit on the diode sinks I_DC; collector held at xg - Vgs = about Vbe by an N cascode
xqr cr iamp vss vss npn13G2 Nx=1 selft=0
xmnr pr xg cr vss sg13_hv_nmos w=10u l=0.5u

* hold buffer: iref, the cells' hold level, copies the diode's Vbe, so the held states'
* imbalance runs into xmhf / xmhk, not into the diode; OTA into an N follower, pole at hb
* 8/2 tail at I_B; pair 8/8 in strong inversion: 14 uS, 0.4 mV of draw a side
xmht ht pg vdd vdd sg13_hv_pmos w=8u l=2u
xmha hac iamp ht vdd sg13_hv_pmos w=8u l=8u
* 0.3% wide: cancels the pair's V_DS offset (hac sits 0.6 V under hb)
xmhb hb hs ht vdd sg13_hv_pmos w=8.025u l=8u
* N mirror, long for a small share of the draw; wide-swing cascodes on vcas0
xmhm hm hac vss vss sg13_hv_nmos w=2u l=8u
xmhmc hac vcas0 hm vss sg13_hv_nmos w=4u l=0.5u
xmhn hn hac vss vss sg13_hv_nmos w=2u l=8u
xmhnc hb vcas0 hn vss sg13_hv_nmos w=4u l=0.5u
* 0.6 pF: 3 MHz unity gain, under the load's pole-zero pair near 15 MHz
xchc hb vss cap_cmim w=20u l=20u
* follower at 4 I_B over a sink on nc: sinks up to 31 uA; wide for a low V_GS under ht
xmhf vdd hb hx vss sg13_hv_nmos w=40u l=1u
xmhk hx nc vss vss sg13_hv_nmos w=16u l=2u
* handover at enb's fall: until then xmdhr holds iref on the diode and the buffer settles on
* hx; then xmsr senses iref itself, with xmhw's 0.3 kohm inside the loop
xmhw hx rdb iref vss sg13_hv_nmos w=20u l=0.5u
xmsr hs rdb iref vss sg13_hv_nmos w=1u l=0.5u
xmsx hs enb hx vss sg13_hv_nmos w=1u l=0.5u

* I_DC P mirror: wide, uncascoded, weak inversion (V_DS,sat about 0.1 V), since vcas1 sits only
* 0.2 V under vdd at slow; l=2u keeps the copy error from V_DS to about 1 %
xmpr pr pr vdd vdd sg13_hv_pmos w=60u l=2u

* nref: the one I_DC line of both integrators' windows and of peak_det's replica, an N diode
* whose 8/2 copies match to about 1.4% a sigma, so the windows and the swing's reference agree
xmpn nref pr vdd vdd sg13_hv_pmos w=60u l=2u
xmnf nref nref vss vss sg13_hv_nmos w=8u l=2u
* line cap, 5 pF: spreads a supply edge's charge (pr lags vdd) over about a period; charged on a
* replica diode with its own 60/2 copy while the rails start, joined to nref once rdb rises
xmpm npm pr vdd vdd sg13_hv_pmos w=60u l=2u
xmps nrc rdb npm vdd sg13_hv_pmos w=8u l=0.5u
xmnm nrc nrc nms vss sg13_hv_nmos w=8u l=2u
xmns nms rd vss vss sg13_hv_nmos w=8u l=0.5u
xcnf nrc vss cap_cmim w=57.7u l=57.7u
* 4/0.5: about 2 kohm against the diode's 16 kohm
xmnj nref rdb nrc vss sg13_hv_nmos w=4u l=0.5u

* vcas0: cascode source at I_DC*R0, 0.45 to 0.55 V over the res corners
xmp0 vcas0 pr vdd vdd sg13_hv_pmos w=60u l=2u
xmn0 vcas0 vcas0 v0 vss sg13_hv_nmos w=10u l=0.5u
xr0 v0 vss vss rppd w=0.5u l=97.8u b=0

* vcas1: one Q-unit Vbe at I_DC above vcas0
xmp1 vc1 pr vdd vdd sg13_hv_pmos w=60u l=2u
xmn1 vc1 vc1 n1 vss sg13_hv_nmos w=10u l=0.5u
xqv1 n1 n1 v1 vss npn13G2 Nx=1 selft=0
* R1 carries I_DC + I_B/4: the PTAT I_B*R1 lifts vcas1 at fast, for the pin followers' V_CE,
* and leaves it at slow, 0.11 V under vdd
xr1 v1 vss vss rppd w=0.5u l=89.8u b=0
xmp1t v1 pg vdd vdd sg13_hv_pmos w=2u l=2u
* 150 kohm into the gate load (about 45 ns): vcas1 trails vcas0 at the enable edge; no DC in it
xrc1 vc1 vcas1 vss rppd w=0.5u l=288u b=0

* nc: N unit with N cascode on vcas0, wide-swing diode
* four P units into a diode four N units wide: nc slews its 1 pF of gates four times faster
xmpna pna pg vdd vdd sg13_hv_pmos w=8u l=2u
xmpnac nc pc pna vdd sg13_hv_pmos w=8u l=0.5u
xmpnb pnb pg vdd vdd sg13_hv_pmos w=8u l=2u
xmpnbc nc pc pnb vdd sg13_hv_pmos w=8u l=0.5u
xmpnd pnd pg vdd vdd sg13_hv_pmos w=8u l=2u
xmpndc nc pc pnd vdd sg13_hv_pmos w=8u l=0.5u
xmpne pne pg vdd vdd sg13_hv_pmos w=8u l=2u
xmpnec nc pc pne vdd sg13_hv_pmos w=8u l=0.5u
xmnnca nc vcas0 nn vss sg13_hv_nmos w=10u l=0.5u
xmnncb nc vcas0 nn vss sg13_hv_nmos w=10u l=0.5u
xmnncd nc vcas0 nn vss sg13_hv_nmos w=10u l=0.5u
xmnnce nc vcas0 nn vss sg13_hv_nmos w=10u l=0.5u
* each diode unit two 8/2 in series (W/L 2, 4 times the area): nc's threshold error moves
* every N copy of I_B, integ_inv's q2 sink among them
xmnna nna nc vss vss sg13_hv_nmos w=8u l=2u
xmnnas nn nc nna vss sg13_hv_nmos w=8u l=2u
xmnnb nnb nc vss vss sg13_hv_nmos w=8u l=2u
xmnnbs nn nc nnb vss sg13_hv_nmos w=8u l=2u
xmnnd nnd nc vss vss sg13_hv_nmos w=8u l=2u
xmnnds nn nc nnd vss sg13_hv_nmos w=8u l=2u
xmnne nne nc vss vss sg13_hv_nmos w=8u l=2u
xmnnes nn nc nne vss sg13_hv_nmos w=8u l=2u
* clamp across the cascodes: while vcas0 is still low (up to 0.3 us after pg at slow) the four
* P units would run nc to vdd; off in DC (V_GS = nc - nn, about 0.4 V)
xmncl nc nc nn vss sg13_hv_nmos w=20u l=0.5u

* disable switches
* dlb low: P gates, pr and su to vdd; dl high: xg and the n-side rails to vss; nref at once
xmdpg pg dlb vdd vdd sg13_hv_pmos w=1u l=0.5u
xmdpc pc dlb vdd vdd sg13_hv_pmos w=1u l=0.5u
xmdpr pr dlb vdd vdd sg13_hv_pmos w=1u l=0.5u
xmdsu su dlb vdd vdd sg13_hv_pmos w=1u l=0.5u
xmdxg xg dl vss vss sg13_hv_nmos w=1u l=0.5u
xmdc0 vcas0 dl vss vss sg13_hv_nmos w=1u l=0.5u
xmdc1 vcas1 dl vss vss sg13_hv_nmos w=1u l=0.5u
* sinks the 60/2 copy xmpn (I_DC) while the late disable holds pr
xmdnf nref enbi vss vss sg13_hv_nmos w=1u l=0.5u
* the cap's side of the line to vss with it
xmdnm nrc enbi vss vss sg13_hv_nmos w=1u l=0.5u
xmdnc nc dl vss vss sg13_hv_nmos w=1u l=0.5u
* core NPN bases and collectors to vss: V_CE = 0 by construction while disabled, and no
* floating node for the disabled operating point
xmdvb vb dl vss vss sg13_hv_nmos w=1u l=0.5u
xmdc2 c2 dl vss vss sg13_hv_nmos w=1u l=0.5u
xmdc3 c3 dl vss vss sg13_hv_nmos w=1u l=0.5u
xmdcr cr dl vss vss sg13_hv_nmos w=1u l=0.5u
* hold buffer off: hb and hx to vss; iref on the diode while enb is high, so it never floats
xmdhb hb dl vss vss sg13_hv_nmos w=1u l=0.5u
xmdhx hx dl vss vss sg13_hv_nmos w=1u l=0.5u
xmdhr iref enb iamp vss sg13_hv_nmos w=1u l=0.5u
* pair's tail and mirror to vss: no floating node for the disabled operating point
xmdht ht dl vss vss sg13_hv_nmos w=1u l=0.5u
xmdha hac dl vss vss sg13_hv_nmos w=1u l=0.5u
xmdhm hm dl vss vss sg13_hv_nmos w=1u l=0.5u
xmdhn hn dl vss vss sg13_hv_nmos w=1u l=0.5u
* enb for the other blocks: falls once nc and vcas0 are up and an I_B/4 sink has pulled rd
* down through 0.6 pF (about 0.5 us at tt); two inverters square rd's fall, no static current
xmrdu rd enx vdd vdd sg13_hv_pmos w=1u l=0.5u
* held up while the supply is bad (sg low), over the I_B/4 sink; no switch in the sink, whose
* middle node would float with the core off
xmrds rd sg vdd vdd sg13_hv_pmos w=1u l=0.5u
* cascoded on vcas0, the last rail up: the delay starts only once nc and vcas0 are both up
xmrdc rd vcas0 rdn vss sg13_hv_nmos w=1u l=0.5u
xmrdd rdn nc vss vss sg13_hv_nmos w=1u l=2u
* on vdd, not vss: rd starts high on any supply ramp, so a power-up with en tied to vdd is
* held and released as an en edge is
xcrd rd vdd cap_cmim w=20u l=20u
xmb1p rdb rd vdd vdd sg13_hv_pmos w=1u l=0.5u
xmb1n rdb rd vss vss sg13_hv_nmos w=1u l=0.5u
xmb2p enb rdb vdd vdd sg13_hv_pmos w=2u l=0.5u
xmb2n enb rdb vss vss sg13_hv_nmos w=1u l=0.5u

* wire loads: 3 fF a net and 3 fF a device terminal, written by scripts/wire_loads.py
cw_c2 c2 vss 33f
cw_c3 c3 vss 12f
cw_cr cr vss 12f
cw_dl dl vss 63f
cw_dlb dlb vss 24f
cw_e2 e2 vss 30f
cw_ek ek vss 21f
cw_eka eka vss 9f
cw_ekb ekb vss 15f
cw_ekd ekd vss 15f
cw_ekn ekn vss 9f
cw_en en vss 9f
cw_enb enb vss 15f
cw_enbi enbi vss 30f
cw_ens ens vss 24f
cw_enx enx vss 24f
cw_hac hac vss 18f
cw_hb hb vss 18f
cw_hm hm vss 12f
cw_hn hn vss 12f
cw_hs hs vss 12f
cw_ht ht vss 15f
cw_hx hx vss 18f
cw_iamp iamp vss 18f
cw_iref iref vss 15f
cw_is1 is1 vss 9f
cw_n1 n1 vss 12f
cw_nc nc vss 72f
cw_nms nms vss 9f
cw_nn nn vss 30f
cw_nna nna vss 9f
cw_nnb nnb vss 9f
cw_nnd nnd vss 9f
cw_nne nne vss 9f
cw_npm npm vss 9f
cw_nra nra vss 9f
cw_nrc nrc vss 21f
cw_nref nref vss 18f
cw_pa pa vss 9f
cw_pb pb vss 9f
cw_pc pc vss 39f
cw_pg pg vss 45f
cw_pna pna vss 9f
cw_pnb pnb vss 9f
cw_pnd pnd vss 9f
cw_pne pne vss 9f
cw_pr pr vss 27f
cw_rd rd vss 24f
cw_rdb rdb vss 27f
cw_rdn rdn vss 9f
cw_sg sg vss 12f
cw_su su vss 18f
cw_sua sua vss 9f
cw_sub sub vss 9f
cw_ub ub vss 15f
cw_uc uc vss 15f
cw_ug ug vss 15f
cw_um um vss 18f
cw_us us vss 9f
cw_ut ut vss 12f
cw_v0 v0 vss 9f
cw_v1 v1 vss 12f
cw_vb vb vss 45f
cw_vc1 vc1 vss 15f
cw_vcas0 vcas0 vss 36f
cw_vcas1 vcas1 vss 9f
cw_xg xg vss 27f

.ends ptat_bias
