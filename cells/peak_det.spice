* peak_det: four-phase AC peak detector on I, -I, Q and -Q against a replica of one follower
* deti, detib, detq, detqb: the integrators' detector copies, I_DC -+ i; vpk: the four followers'
* hold, about 0.28 V per unit ln A at tt; vref: the replica's level, vpk's at an AC peak of
* I_DC/2 (servo_ota's inp, inn); ri4, rib4, rq4, rqb4: the det strings' midpoints, to centre;
* bsw: bank switch gate. Bias ports: the block interfaces, "Bias ports"
.subckt peak_det vdd vss enb deti detib detq detqb vpk vref pg nc vcas0 vcas1 ri4 rib4 rq4 rqb4 nref bsw

* det loads, identical on all four copies: 8 rppd units of 38 sq, R = 79 kohm
* R*5 uA keeps the trough at 0.36 V (bcs) at balance, R*20 uA the crest at 1.74 V (wcs) at start
xrdi1 deti ri1 vss rppd w=0.5u l=19u b=0
xrdi2 ri1 ri2 vss rppd w=0.5u l=19u b=0
xrdi3 ri2 ri3 vss rppd w=0.5u l=19u b=0
xrdi4 ri3 ri4 vss rppd w=0.5u l=19u b=0
xrdi5 ri4 ri5 vss rppd w=0.5u l=19u b=0
xrdi6 ri5 ri6 vss rppd w=0.5u l=19u b=0
xrdi7 ri6 ri7 vss rppd w=0.5u l=19u b=0
xrdi8 ri7 vss vss rppd w=0.5u l=19u b=0
xrdib1 detib rib1 vss rppd w=0.5u l=19u b=0
xrdib2 rib1 rib2 vss rppd w=0.5u l=19u b=0
xrdib3 rib2 rib3 vss rppd w=0.5u l=19u b=0
xrdib4 rib3 rib4 vss rppd w=0.5u l=19u b=0
xrdib5 rib4 rib5 vss rppd w=0.5u l=19u b=0
xrdib6 rib5 rib6 vss rppd w=0.5u l=19u b=0
xrdib7 rib6 rib7 vss rppd w=0.5u l=19u b=0
xrdib8 rib7 vss vss rppd w=0.5u l=19u b=0
xrdq1 detq rq1 vss rppd w=0.5u l=19u b=0
xrdq2 rq1 rq2 vss rppd w=0.5u l=19u b=0
xrdq3 rq2 rq3 vss rppd w=0.5u l=19u b=0
xrdq4 rq3 rq4 vss rppd w=0.5u l=19u b=0
xrdq5 rq4 rq5 vss rppd w=0.5u l=19u b=0
xrdq6 rq5 rq6 vss rppd w=0.5u l=19u b=0
xrdq7 rq6 rq7 vss rppd w=0.5u l=19u b=0
xrdq8 rq7 vss vss rppd w=0.5u l=19u b=0
xrdqb1 detqb rqb1 vss rppd w=0.5u l=19u b=0
xrdqb2 rqb1 rqb2 vss rppd w=0.5u l=19u b=0
xrdqb3 rqb2 rqb3 vss rppd w=0.5u l=19u b=0
xrdqb4 rqb3 rqb4 vss rppd w=0.5u l=19u b=0
xrdqb5 rqb4 rqb5 vss rppd w=0.5u l=19u b=0
xrdqb6 rqb5 rqb6 vss rppd w=0.5u l=19u b=0
xrdqb7 rqb6 rqb7 vss rppd w=0.5u l=19u b=0
xrdqb8 rqb7 vss vss rppd w=0.5u l=19u b=0

* coupling: 1 pF from the load's 7/8 tap, Rb = 7.5R (592 kohm) onto the shared vbb, tau 0.59 us;
* Rb in rhigh for its small well capacitance; bottom plate on the tap
xcci bi ri1 cap_cmim w=25.8u l=25.8u
xrbi1 bi rbi1 vss rhigh w=0.5u l=50u b=0
xrbi2 rbi1 rbi2 vss rhigh w=0.5u l=50u b=0
xrbi3 rbi2 rbi3 vss rhigh w=0.5u l=50u b=0
xrbi4 rbi3 vbb vss rhigh w=0.5u l=50u b=0
xccib bib rib1 cap_cmim w=25.8u l=25.8u
xrbib1 bib rbib1 vss rhigh w=0.5u l=50u b=0
xrbib2 rbib1 rbib2 vss rhigh w=0.5u l=50u b=0
xrbib3 rbib2 rbib3 vss rhigh w=0.5u l=50u b=0
xrbib4 rbib3 vbb vss rhigh w=0.5u l=50u b=0
xccq bq rq1 cap_cmim w=25.8u l=25.8u
xrbq1 bq rbq1 vss rhigh w=0.5u l=50u b=0
xrbq2 rbq1 rbq2 vss rhigh w=0.5u l=50u b=0
xrbq3 rbq2 rbq3 vss rhigh w=0.5u l=50u b=0
xrbq4 rbq3 vbb vss rhigh w=0.5u l=50u b=0
xccqb bqb rqb1 cap_cmim w=25.8u l=25.8u
xrbqb1 bqb rbqb1 vss rhigh w=0.5u l=50u b=0
xrbqb2 rbqb1 rbqb2 vss rhigh w=0.5u l=50u b=0
xrbqb3 rbqb2 rbqb3 vss rhigh w=0.5u l=50u b=0
xrbqb4 rbqb3 vbb vss rhigh w=0.5u l=50u b=0

* four followers on one hold: a crest every T/4
xqfi cf bi vh vss npn13G2 Nx=1 selft=0
xqfib cf bib vh vss npn13G2 Nx=1 selft=0
xqfq cf bq vh vss npn13G2 Nx=1 selft=0
xqfqb cf bqb vh vss npn13G2 Nx=1 selft=0
xmcf vdd vcas1 cf vss sg13_hv_nmos w=10u l=0.5u
* I_B/4 bleed, as the replica's: holds cf's V_CE while the preset followers carry nothing
xmcfb cf nc vss vss sg13_hv_nmos w=1u l=2u
* 1.3 pF on about I_B/8: hold time constant C*V_T/I_bleed near 35 ns; off while preset
xch vh vss cap_cmim w=29.4u l=29.4u
* second band: the hold doubled, its droop and time constant scaled with the period
* ground-side switch, gate bsw; 4/0.45: 0.5 ns with 1.3 pF against the hold's 35 ns
xchb vh ph cap_cmim w=29.4u l=29.4u
xmsh2 ph bsw vss vss sg13_hv_nmos w=4u l=0.45u
xmbl vh nc bl vss sg13_hv_nmos w=1u l=4u
xmbs bl run vss vss sg13_hv_nmos w=1u l=0.5u
* output filter, 50 kohm and 0.3 pF with servo_ota's gate (15 ns): the hold's 4*f0 ripple
* down about three times; no DC flows in it
xrv1 vh rv1 vss rppd w=0.5u l=48u b=0
xrv2 rv1 vpk vss rppd w=0.5u l=48u b=0
xcv vpk vss cap_cmim w=12.9u l=12.9u
* second band: the filter pole at 30 ns, as the hold; 1/0.45 against 50 kohm
xcvb vpk pv cap_cmim w=12.9u l=12.9u
xmsv pv bsw vss vss sg13_hv_nmos w=1u l=0.45u

* preset until about 0.4 us after enb falls: bases on vbb, hold on vref, so no base moves at
* the release; 0.43 pF on I_B/4: released at 0.9 times the integrators' delay, never after
xmie enl enb vdd vdd sg13_hv_pmos w=1u l=0.5u
xmien enl enb vss vss sg13_hv_nmos w=1u l=0.5u
xmpu rel enl vdd vdd sg13_hv_pmos w=1u l=0.5u
xmpd rel nc vss vss sg13_hv_nmos w=1u l=2u
xcrel rel vss cap_cmim w=16.9u l=16.9u
* long devices: little crowbar on the slow rel ramp
xmrp run rel vdd vdd sg13_hv_pmos w=1u l=2u
xmrn run rel vss vss sg13_hv_nmos w=1u l=2u
xmhp hold run vdd vdd sg13_hv_pmos w=1u l=0.5u
xmhn hold run vss vss sg13_hv_nmos w=1u l=0.5u
* every switch opens on one edge, with the bleed turning on
xmsbi bi hold vbb vss sg13_hv_nmos w=1u l=0.5u
xmsbib bib hold vbb vss sg13_hv_nmos w=1u l=0.5u
xmsbq bq hold vbb vss sg13_hv_nmos w=1u l=0.5u
xmsbqb bqb hold vbb vss sg13_hv_nmos w=1u l=0.5u
xmsh vh hold vref vss sg13_hv_nmos w=1u l=0.5u

* I_DC copy from nref, as the windows', cascoded on vcas0; runs with the rails, ahead of enb
xmr0 cq0 nref vss vss sg13_hv_nmos w=8u l=2u
xmc0 pd vcas0 cq0 vss sg13_hv_nmos w=10u l=0.5u

* local P cascode bias, pcl = vdd - |Vgs| - I_B*42k
xmpb sb sb vdd vdd sg13_hv_pmos w=8u l=2u
xrpb1 sb rpb vss rppd w=0.5u l=20u b=0
xrpb2 rpb rpc vss rppd w=0.5u l=20u b=0
xrpb3 rpc rpd vss rppd w=0.5u l=20u b=0
xrpb4 rpd pcl vss rppd w=0.5u l=20u b=0
xmnb pcl nc vss vss sg13_hv_nmos w=4u l=2u

* mirror off while the rails are down: pd and pcl would float, and pd starts at vss
xmpdo pd up vdd vdd sg13_hv_pmos w=1u l=0.5u
xmpco pcl up vdd vdd sg13_hv_pmos w=1u l=0.5u

* 1:1 cascoded P mirror, 5 uA per unit
xmpd1 sd1 pd vdd vdd sg13_hv_pmos w=8u l=2u
xmpc1 pd pcl sd1 vdd sg13_hv_pmos w=8u l=0.5u
xmpd2 sd2 pd vdd vdd sg13_hv_pmos w=8u l=2u
xmpc2 pd pcl sd2 vdd sg13_hv_pmos w=8u l=0.5u
xmpo1 so1 pd vdd vdd sg13_hv_pmos w=8u l=2u
xmpk1 vrb pcl so1 vdd sg13_hv_pmos w=8u l=0.5u
xmpo2 so2 pd vdd vdd sg13_hv_pmos w=8u l=2u
xmpk2 vrb pcl so2 vdd sg13_hv_pmos w=8u l=0.5u

* vbb, the followers' base level: a Q unit under one det-load unit on 2*I_B and I_pd, Vbe +
* 0.25 V, so vref = vbb + 0.425R*I_pd - Vbe(xqr) carries only the offset's spread; about
* 11 kohm, so vbb settles with the four coupling caps on it
xmpv1 sv1 pg vdd vdd sg13_hv_pmos w=8u l=2u
xmpw1 vbb pcl sv1 vdd sg13_hv_pmos w=8u l=0.5u
xmpv2 sv2 pg vdd vdd sg13_hv_pmos w=8u l=2u
xmpw2 vbb pcl sv2 vdd sg13_hv_pmos w=8u l=0.5u
xrvb vbb vq vss rppd w=0.5u l=19u b=0
xqvb vq vq vss vss npn13G2 Nx=1 selft=0
* replica offset, 0.425R above vbb (129 squares): balance near I_DC/2 on the pins, above the
* release's own amplitude
xro1 vrb ro1 vss rppd w=0.5u l=19u b=0
xro2 ro1 ro2 vss rppd w=0.5u l=19u b=0
xro3 ro2 ro3 vss rppd w=0.5u l=19u b=0
xro4 ro3 vbb vss rppd w=0.5u l=7.6u b=0
* small caps, so vbb and vrb settle in the 0.8 us from the rails to the release; the replica
* base's filter takes the f0 ripple off vbb
xcbb vbb vss cap_cmim w=18.26u l=18.26u
xcrb vrb vss cap_cmim w=12.91u l=12.91u

* replica follower at I_B*0.6, about 2.4 times the followers' crest current: V_T*ln of that
* ratio, 75 uV/K, cancels the detector's own drift from -40 to 105 C
* replica base filter, 316 kohm and 0.25 pF (tau 80 ns)
xrf1 vrb rf1 vss rppd w=0.5u l=152u b=0
xrf2 rf1 rf2 vss rppd w=0.5u l=152u b=0
xrf3 rf2 rf3 vss rppd w=0.5u l=152u b=0
xrf4 rf3 vrf vss rppd w=0.5u l=152u b=0
xcrf vrf vss cap_cmim w=12.91u l=12.91u
xqr cr vrf vref vss npn13G2 Nx=1 selft=0
xmcr vdd vcas1 cr vss sg13_hv_nmos w=10u l=0.5u
xms vref nc vss vss sg13_hv_nmos w=1u l=1u
* I_B/2 bleed: holds cr's V_CE while the replica is off, its base string and filter charging
xmcb cr nc vss vss sg13_hv_nmos w=2u l=2u

* rails-down flag: dn high while vcas1 and nc are at vss; a weak pull-up against I_B/8
xmdp dn vcas1 vdd vdd sg13_hv_pmos w=0.5u l=20u
xmdn dn nc vss vss sg13_hv_nmos w=0.5u l=2u
xmup up dn vdd vdd sg13_hv_pmos w=0.5u l=10u
xmun up dn vss vss sg13_hv_nmos w=1u l=0.5u

* vref and vpk to vss only while the rails are down, so the reset never fights the replica
xmrr vref dn vss vss sg13_hv_nmos w=0.5u l=10u

* wire loads: 3 fF a net and 3 fF a device terminal, written by scripts/wire_loads.py
cw_bi bi vss 15f
cw_bib bib vss 15f
cw_bl bl vss 9f
cw_bq bq vss 15f
cw_bqb bqb vss 15f
cw_bsw bsw vss 9f
cw_cf cf vss 21f
cw_cq0 cq0 vss 9f
cw_cr cr vss 12f
cw_deti deti vss 6f
cw_detib detib vss 6f
cw_detq detq vss 6f
cw_detqb detqb vss 6f
cw_dn dn vss 18f
cw_enb enb vss 9f
cw_enl enl vss 12f
cw_hold hold vss 24f
cw_nc nc vss 24f
cw_nref nref vss 6f
cw_pcl pcl vss 30f
cw_pd pd vss 27f
cw_pg pg vss 9f
cw_ph ph vss 9f
cw_pv pv vss 9f
cw_rbi1 rbi1 vss 3f
cw_rbi2 rbi2 vss 3f
cw_rbi3 rbi3 vss 3f
cw_rbib1 rbib1 vss 3f
cw_rbib2 rbib2 vss 3f
cw_rbib3 rbib3 vss 3f
cw_rbq1 rbq1 vss 3f
cw_rbq2 rbq2 vss 3f
cw_rbq3 rbq3 vss 3f
cw_rbqb1 rbqb1 vss 3f
cw_rbqb2 rbqb2 vss 3f
cw_rbqb3 rbqb3 vss 3f
cw_rel rel vss 18f
cw_rf1 rf1 vss 3f
cw_rf2 rf2 vss 3f
cw_rf3 rf3 vss 3f
cw_ri1 ri1 vss 12f
cw_ri2 ri2 vss 3f
cw_ri3 ri3 vss 3f
cw_ri4 ri4 vss 3f
cw_ri5 ri5 vss 3f
cw_ri6 ri6 vss 3f
cw_ri7 ri7 vss 3f
cw_rib1 rib1 vss 12f
cw_rib2 rib2 vss 3f
cw_rib3 rib3 vss 3f
cw_rib4 rib4 vss 3f
cw_rib5 rib5 vss 3f
cw_rib6 rib6 vss 3f
cw_rib7 rib7 vss 3f
cw_ro1 ro1 vss 3f
cw_ro2 ro2 vss 3f
cw_ro3 ro3 vss 3f
cw_rpb rpb vss 3f
cw_rpc rpc vss 3f
cw_rpd rpd vss 3f
cw_rq1 rq1 vss 12f
cw_rq2 rq2 vss 3f
cw_rq3 rq3 vss 3f
cw_rq4 rq4 vss 3f
cw_rq5 rq5 vss 3f
cw_rq6 rq6 vss 3f
cw_rq7 rq7 vss 3f
cw_rqb1 rqb1 vss 12f
cw_rqb2 rqb2 vss 3f
cw_rqb3 rqb3 vss 3f
cw_rqb4 rqb4 vss 3f
cw_rqb5 rqb5 vss 3f
cw_rqb6 rqb6 vss 3f
cw_rqb7 rqb7 vss 3f
cw_run run vss 18f
cw_rv1 rv1 vss 3f
cw_sb sb vss 12f
cw_sd1 sd1 vss 9f
cw_sd2 sd2 vss 9f
cw_so1 so1 vss 9f
cw_so2 so2 vss 9f
cw_sv1 sv1 vss 9f
cw_sv2 sv2 vss 9f
cw_up up vss 15f
cw_vbb vbb vss 42f
cw_vcas0 vcas0 vss 6f
cw_vcas1 vcas1 vss 12f
cw_vh vh vss 30f
cw_vpk vpk vss 12f
cw_vq vq vss 12f
cw_vrb vrb vss 18f
cw_vref vref vss 15f
cw_vrf vrf vss 12f

.ends peak_det
