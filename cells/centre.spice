* centre: two centring loops, each holding one state's mean on the middle of its own window
* A state's mean is set by the other integrator's balance. Each loop reads its state's detector
* pair at the det strings' midpoints (V(tib) - V(ti) = R*(<I> - I_DC)) and integrates it on a
* hold cap between that other cell's vbr and vbt (qt's base): dV = V(vbt) - V(vbr) scales the
* cell's E- term by exp(dV/(nf*V_T)), an exponential trim with the same loop gain at any draw.
* I: integ_inv's pair into integ_ni's vbt (dV up, I's mean up);
* Q: integ_ni's pair into integ_inv's vbt (dV up, Q's mean down), so its pair's inputs swap.
.subckt centre vdd vss enb ti tib tq tqb vbti vbri vbtq vbrq pg nc nref vcas1
* trims held at zero until just after the states' release: rel is the integrators' own timer
* (an I_B/4 sink) on 0.75 pF against their 0.6 pF, so run rises about 0.1 us after their release
* and the first cycles' start transient is not integrated; held, vbt's wiring cannot pull the
* trim across the rails' rise, nor the held states' offsets charge it
xmie enl enb vdd vdd sg13_hv_pmos w=1u l=0.5u
xmien enl enb vss vss sg13_hv_nmos w=1u l=0.5u
xmpu rel enl vdd vdd sg13_hv_pmos w=1u l=0.5u
xmrel rel nc vss vss sg13_hv_nmos w=1u l=2u
xcrel rel vss cap_cmim w=22.4u l=22.4u
* long devices limit the crossing current of the slow rel ramp
xmra run rel vdd vdd sg13_hv_pmos w=1u l=2u
xmrb run rel vss vss sg13_hv_nmos w=1u l=2u
xmrc hold run vdd vdd sg13_hv_pmos w=1u l=0.5u
xmrd hold run vss vss sg13_hv_nmos w=1u l=0.5u
* qt's base current, about 14 nA at tt, is each trim's one DC load: against the Gm it stood
* 25 mV of the midpoints' difference, 3% of I_DC on the mean (7 to 20 nA over -40 to 105 C).
* A replica, a Q unit at I_DC whose base is fed by a follower from its collector, copies its
* base current into each vbt. Its collector sits under a vcas1 cascode, as qt's does, at about
* 0.6 V of V_CE; the follower's Vgs alone would set it over 1.5 V
xmrn rn nref vss vss sg13_hv_nmos w=8u l=2u
xmrp rn rn vdd vdd sg13_hv_pmos w=8u l=2u
xmrq cbx rn vdd vdd sg13_hv_pmos w=8u l=2u
xmcc cbx vcas1 cb vss sg13_hv_nmos w=10u l=0.5u
xqbr cb bb vss vss npn13G2 Nx=1 selft=0
xmbf fd cbx bb vss sg13_hv_nmos w=1u l=1u
* 0.2 pF holds the follower's loop steady
xccb cbx vss cap_cmim w=11.5u l=11.5u
xmbd fd fd vdd vdd sg13_hv_pmos w=2u l=2u
xmbi vbti fd vdd vdd sg13_hv_pmos w=2u l=2u
xmbq vbtq fd vdd vdd sg13_hv_pmos w=2u l=2u
xci vdd vss enb run hold ti tib vbti vbri pg nc centre_gm
xcq vdd vss enb run hold tqb tq vbtq vbrq pg nc centre_gm

* wire loads: 3 fF a net and 3 fF a device terminal, written by scripts/wire_loads.py
cw_bb bb vss 9f
cw_cb cb vss 9f
cw_cbx cbx vss 15f
cw_enb enb vss 15f
cw_enl enl vss 12f
cw_fd fd vss 18f
cw_hold hold vss 15f
cw_nc nc vss 12f
cw_nref nref vss 6f
cw_pg pg vss 9f
cw_rel rel vss 18f
cw_rn rn vss 15f
cw_run run vss 21f
cw_ti ti vss 6f
cw_tib tib vss 6f
cw_tq tq vss 6f
cw_tqb tqb vss 6f
cw_vbri vbri vss 6f
cw_vbrq vbrq vss 6f
cw_vbti vbti vss 9f
cw_vbtq vbtq vss 9f
cw_vcas1 vcas1 vss 6f

.ends centre

* one loop: sink from vbt while inb is above ina
* tau = C_t*nf*V_T/(Gm*R*I_DC) = 10p*27m/(0.55u*0.79) = 0.62 us at tt (R*I_DC of a midpoint
* pair, 0.79 V per unit of (mean - I_DC)/I_DC)
.subckt centre_gm vdd vss enb run hold ina inb vbt vbr pg nc
* 2 Mohm and 0.1 pF a side (800 kHz): f0 ripple down 12 times; 2 Mohm takes about 1% of
* each det string's AC, alike on all four
xrfa1 ina rfa1 vss rhigh w=0.5u l=166u b=0
xrfa2 rfa1 rfa2 vss rhigh w=0.5u l=166u b=0
xrfa3 rfa2 rfa3 vss rhigh w=0.5u l=166u b=0
xrfa4 rfa3 ga vss rhigh w=0.5u l=166u b=0
xcfa ga vss cap_cmim w=8.2u l=8.2u
xrfb1 inb rfb1 vss rhigh w=0.5u l=166u b=0
xrfb2 rfb1 rfb2 vss rhigh w=0.5u l=166u b=0
xrfb3 rfb2 rfb3 vss rhigh w=0.5u l=166u b=0
xrfb4 rfb3 gb vss rhigh w=0.5u l=166u b=0
xcfb gb vss cap_cmim w=8.2u l=8.2u

* separate tails, about 0.5 uA each at tt, cut while enb is high. They run through the hold,
* into the zeroing switch, so the mirrors have settled when the release opens it
xmta sa pg ta vdd sg13_hv_pmos w=2u l=8u
xmtb sb pg tb vdd sg13_hv_pmos w=2u l=8u
xmea ta enb vdd vdd sg13_hv_pmos w=1u l=0.5u
xmeb tb enb vdd vdd sg13_hv_pmos w=1u l=0.5u
* each input in its own well, as servo_ota's: inputs near 0.4 V
xma da ga sa sa sg13_hv_pmos w=4u l=1u
xmb db gb sb sb sg13_hv_pmos w=4u l=1u
* 1.6 Mohm: Gm of the pair about 1.1 uS, linear over about +-1 V
xrd1 sa d1 vss rhigh w=0.5u l=133u b=0
xrd2 d1 d2 vss rhigh w=0.5u l=133u b=0
xrd3 d2 d3 vss rhigh w=0.5u l=133u b=0
xrd4 d3 sb vss rhigh w=0.5u l=133u b=0

* N diodes, each copied 1:2 to the output: Gm 0.55 uS into C_t, the sink from a's side,
* the source from b's through a P mirror
xmla da da vss vss sg13_hv_nmos w=2u l=4u
xmlb db db vss vss sg13_hv_nmos w=2u l=4u
xmoa vbt da vss vss sg13_hv_nmos w=1u l=4u
xmob pm db vss vss sg13_hv_nmos w=1u l=4u
xmpm pm pm vdd vdd sg13_hv_pmos w=2u l=4u
xmpo vbt pm vdd vdd sg13_hv_pmos w=2u l=4u

* hold cap across the trim, vbt to vbr: vbt moves with vbr while the rails rise and fall, and
* the cap takes qt's base-emitter displacement current at f0 (about 0.1 uA) at 1.6 kohm
xct vbt vbr cap_cmim w=81.6u l=81.6u
* trim to zero while run is low: a transmission gate, since vbr runs from about 0.5 V while the
* rails rise (the P half off) to 1.5 V and more (the N half off); equal halves, so that their
* overlap charges cancel at the release
xmz vbt run vbr vdd sg13_hv_pmos w=2u l=0.5u
xmzn vbt hold vbr vss sg13_hv_nmos w=2u l=0.5u

* wire loads: 3 fF a net and 3 fF a device terminal, written by scripts/wire_loads.py
cw_d1 d1 vss 3f
cw_d2 d2 vss 3f
cw_d3 d3 vss 3f
cw_da da vss 15f
cw_db db vss 15f
cw_enb enb vss 9f
cw_ga ga vss 12f
cw_gb gb vss 12f
cw_hold hold vss 6f
cw_ina ina vss 6f
cw_inb inb vss 6f
cw_pg pg vss 9f
cw_pm pm vss 15f
cw_rfa1 rfa1 vss 3f
cw_rfa2 rfa2 vss 3f
cw_rfa3 rfa3 vss 3f
cw_rfb1 rfb1 vss 3f
cw_rfb2 rfb2 vss 3f
cw_rfb3 rfb3 vss 3f
cw_run run vss 6f
cw_sa sa vss 15f
cw_sb sb vss 15f
cw_ta ta vss 9f
cw_tb tb vss 9f
cw_vbr vbr vss 12f
cw_vbt vbt vss 18f

.ends centre_gm
