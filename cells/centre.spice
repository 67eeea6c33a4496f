* centre: two centring loops, each holding one state's mean mid-window
* ti, tib, tq, tqb: peak_det's det-string midpoints, V(tib) - V(ti) = R*(<I> - I_DC), 0.79 V a
* unit of (mean - I_DC)/I_DC. vbti, vbri: integ_ni's qt base and reference stack, which set I's
* mean; vbtq, vbrq: integ_inv's, which set Q's. trim = (vbt - vbr)/(nf*V_T) scales that cell's
* E- term by exp(trim). I: trim up, I's mean up; Q: trim up, Q's mean down, so its inputs swap.
.subckt centre vdd vss enb ti tib tq tqb vbti vbri vbtq vbrq pg nc nref vcas1
* release timer: the integrators' I_B/4 sink on 0.75 pF against their 0.6 pF, so the trims
* run about 0.1 us after the states' release
xmie enl enb vdd vdd sg13_hv_pmos w=1u l=0.5u
xmien enl enb vss vss sg13_hv_nmos w=1u l=0.5u
xmpu rel enl vdd vdd sg13_hv_pmos w=1u l=0.5u
xmrel rel nc vss vss sg13_hv_nmos w=1u l=2u
xcrel rel vss cap_cmim w=22.4u l=22.4u
* long devices: little crowbar on the slow rel ramp
xmra run rel vdd vdd sg13_hv_pmos w=1u l=2u
xmrb run rel vss vss sg13_hv_nmos w=1u l=2u
xmrc hold run vdd vdd sg13_hv_pmos w=1u l=0.5u
xmrd hold run vss vss sg13_hv_nmos w=1u l=0.5u
* base-current replica: a Q unit at I_DC under a vcas1 cascode, as qt, its base fed by a
* follower; a P mirror copies that base current, qt's, into each vbt
xmrn rn nref vss vss sg13_hv_nmos w=8u l=2u
xmrp rn rn vdd vdd sg13_hv_pmos w=8u l=2u
xmrq cbx rn vdd vdd sg13_hv_pmos w=8u l=2u
xmcc cbx vcas1 cb vss sg13_hv_nmos w=10u l=0.5u
xqbr cb bb vss vss npn13G2 Nx=1 selft=0
xmbf fd cbx bb vss sg13_hv_nmos w=1u l=1u
* follower loop compensation, 0.2 pF
xccb cbx vss cap_cmim w=11.5u l=11.5u
xmbd fd fd vdd vdd sg13_hv_pmos w=2u l=2u
xmbi vbti fd vdd vdd sg13_hv_pmos w=2u l=2u
xmbq vbtq fd vdd vdd sg13_hv_pmos w=2u l=2u
* I's loop, Q's loop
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

* one loop: sinks from vbt while inb is above ina; run and hold zero the trim until high
* tau = C_t*nf*V_T/(Gm*0.79 V) = 10p*27m/(0.55u*0.79) = 0.62 us at tt
.subckt centre_gm vdd vss enb run hold ina inb vbt vbr pg nc
* input filters, 2 Mohm and 0.1 pF a side (800 kHz): f0 ripple down 12 times, about 1% of
* each det string's AC taken, alike on all four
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

* separate tails, about 0.5 uA each at tt, cut while enb is high; they run through the hold,
* so the mirrors have settled when the zeroing switch opens
xmta sa pg ta vdd sg13_hv_pmos w=2u l=8u
xmtb sb pg tb vdd sg13_hv_pmos w=2u l=8u
xmea ta enb vdd vdd sg13_hv_pmos w=1u l=0.5u
xmeb tb enb vdd vdd sg13_hv_pmos w=1u l=0.5u
* inputs near 0.4 V: each in its own well, as servo_ota's
xma da ga sa sa sg13_hv_pmos w=4u l=1u
xmb db gb sb sb sg13_hv_pmos w=4u l=1u
* degeneration, 1.6 Mohm: Gm about 1.1 uS, linear over about +-1 V
xrd1 sa d1 vss rhigh w=0.5u l=133u b=0
xrd2 d1 d2 vss rhigh w=0.5u l=133u b=0
xrd3 d2 d3 vss rhigh w=0.5u l=133u b=0
xrd4 d3 sb vss rhigh w=0.5u l=133u b=0

* output: N diodes copied 1:2, Gm 0.55 uS into C_t; b's side through a P mirror
xmla da da vss vss sg13_hv_nmos w=2u l=4u
xmlb db db vss vss sg13_hv_nmos w=2u l=4u
xmoa vbt da vss vss sg13_hv_nmos w=1u l=4u
xmob pm db vss vss sg13_hv_nmos w=1u l=4u
xmpm pm pm vdd vdd sg13_hv_pmos w=2u l=4u
xmpo vbt pm vdd vdd sg13_hv_pmos w=2u l=4u

* C_t, 10 pF from vbt to vbr: vbt follows vbr through the rails' edges, and qt's base
* displacement current at f0 (about 0.1 uA) sees 1.6 kohm
xct vbt vbr cap_cmim w=81.6u l=81.6u
* zeroing switch, a transmission gate: vbr spans about 0.5 to 1.5 V; equal halves, so their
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
