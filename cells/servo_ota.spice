* servo_ota: amplitude servo, a two-stage Miller OTA in sg13_hv
* vk = Gm*(Rz + 1/(s*Cc))*(vpk - vref), Gm = 2/(Rd + 2/gm); vk higher damps integ_inv more
* inp, inn: vpk and vref; out: vk; enb: hold while high; pg, nc: bias ports (the block
* interfaces, "Bias ports"); bsw: bank switch gate
.subckt servo_ota vdd vss enb inp inn out pg nc bsw

* first stage tails: 4/20, small, since each tail's error reaches the input over Gm
xmta sa pg vdd vdd sg13_hv_pmos w=4u l=20u
xmtb sb pg vdd vdd sg13_hv_pmos w=4u l=20u
* input pair, each in its own well: no body effect, inputs from 0.3 V; short gate keeps sb's
* pole far above the crossover
xm1 x1 inp sa sa sg13_hv_pmos w=4u l=1u
xm2 y inn sb sb sg13_hv_pmos w=4u l=1u
* Rd: 1.2 Mohm of rhigh, whose spread lowers Gm*Rz at slow, where the plant's gain is highest
xrd1 sa d1 vss rhigh w=0.5u l=100u b=0
xrd2 d1 d2 vss rhigh w=0.5u l=100u b=0
* lead: 1 pF across two units, a zero and a pole an octave apart about the crossover, for the
* plant's own lag and a faster zero (Cc)
xcl d1 d3 cap_cmim w=25.8u l=25.8u
xrd3 d2 d3 vss rhigh w=0.5u l=100u b=0
xrd4 d3 sb vss rhigh w=0.5u l=100u b=0
* load: a twentieth of m6's W/L, so x1 and y sit near nc at balance; x1 integrates
xmla y y vss vss sg13_hv_nmos w=0.7u l=7u
xmlb x1 y vss vss sg13_hv_nmos w=0.7u l=7u

* second stage: m6, one N unit, sets vk's preset at m7's current
xm6 out x1 vss vss sg13_hv_nmos w=4u l=2u
xm7 out pg vdd vdd sg13_hv_pmos w=8u l=2u
* second band: 15% more of m6 lowers the preset to that band's lower balance; off in the first
xm6b out x1 m6b vss sg13_hv_nmos w=0.6u l=2u
xm6s m6b bsw vss vss sg13_hv_nmos w=2u l=0.45u
* Miller branch out - Rz - m - Cc - x1: Rz, 10 rppd units (515 kohm), sets Gm*Rz and so the
* crossover; Cc sets the loop's zero; rppd's small tc holds the zero at 105 C
xrz1 out z1 vss rppd w=0.5u l=100u b=0
xrz2 z1 z2 vss rppd w=0.5u l=100u b=0
xrz3 z2 z3 vss rppd w=0.5u l=100u b=0
xrz4 z3 z4 vss rppd w=0.5u l=100u b=0
xrz5 z4 z5 vss rppd w=0.5u l=100u b=0
xrz6 z5 z6 vss rppd w=0.5u l=100u b=0
xrz7 z6 z7 vss rppd w=0.5u l=100u b=0
xrz8 z7 z8 vss rppd w=0.5u l=100u b=0
xrz9 z8 z9 vss rppd w=0.5u l=100u b=0
xrz10 z9 m vss rppd w=0.5u l=100u b=0
xcc x1 m cap_cmim w=48.1u l=48.1u
* vk's filter: cz across Rz, a pole near 12 MHz against vk's 4*f0 ripple
xcz out m cap_cmim w=3.65u l=3.65u
* second band: Cc and cz doubled, so the zero and the filter follow the halved crossover;
* transmission gates on the m side, away from x1 (m follows vk, up to pg + |Vt|)
xccb x1 mb cap_cmim w=48.1u l=48.1u
xmscn mb bsw m vss sg13_hv_nmos w=4u l=0.45u
xmscp mb bswb m vdd sg13_hv_pmos w=8u l=0.45u
xczb out mz cap_cmim w=3.65u l=3.65u
xmszn mz bsw m vss sg13_hv_nmos w=1u l=0.45u
xmszp mz bswb m vdd sg13_hv_pmos w=2u l=0.45u
* bsw inverter
xmbi bswb bsw vdd vdd sg13_hv_pmos w=2u l=0.5u
xmbn bswb bsw vss vss sg13_hv_nmos w=1u l=0.5u

* clamps x1 to out, at pg + |Vt| and nc - Vt: the Miller loop stays closed, Cc does not wind up
xmcu x1 pg out vdd sg13_hv_pmos w=8u l=0.5u
xmcl x1 nc out vss sg13_hv_nmos w=4u l=0.5u

* preset: Cc shorted until 0.4 us after enb falls, with the states and the hold; m6 then a
* diode through Rz, so vk starts at m6's balance, near nc
xmie enl enb vdd vdd sg13_hv_pmos w=1u l=0.5u
xmien enl enb vss vss sg13_hv_nmos w=1u l=0.5u
xmpu pr enl vdd vdd sg13_hv_pmos w=1u l=0.5u
xmrel pr nc vss vss sg13_hv_nmos w=1u l=2u
xcpr pr vss cap_cmim w=20u l=20u
xmpre1 x1 pr m vss sg13_hv_nmos w=1u l=0.5u
* sa to sb with Cc, so m1 is never on backwards while x1 is held
xmpre2 sa pr sb vss sg13_hv_nmos w=2u l=0.5u

* wire loads: 3 fF a net and 3 fF a device terminal, written by scripts/wire_loads.py
cw_bsw bsw vss 18f
cw_bswb bswb vss 15f
cw_d1 d1 vss 12f
cw_d2 d2 vss 3f
cw_d3 d3 vss 12f
cw_enb enb vss 9f
cw_enl enl vss 12f
cw_inn inn vss 6f
cw_inp inp vss 6f
cw_m m vss 27f
cw_m6b m6b vss 9f
cw_mb mb vss 12f
cw_mz mz vss 12f
cw_nc nc vss 9f
cw_out out vss 27f
cw_pg pg vss 15f
cw_pr pr vss 18f
cw_sa sa vss 18f
cw_sb sb vss 18f
cw_x1 x1 vss 30f
cw_y y vss 15f
cw_z1 z1 vss 3f
cw_z2 z2 vss 3f
cw_z3 z3 vss 3f
cw_z4 z4 vss 3f
cw_z5 z5 vss 3f
cw_z6 z6 vss 3f
cw_z7 z7 vss 3f
cw_z8 z8 vss 3f
cw_z9 z9 vss 3f

.ends servo_ota
