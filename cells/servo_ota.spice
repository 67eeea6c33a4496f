* servo_ota: amplitude servo, a two-stage Miller OTA in sg13_hv
* vk = Gm*(Rz + 1/(s*Cc))*(vpk - vref): the integral and proportional paths of the amplitude
* loop, with Gm = 2/(Rd + 2/gm). vk higher gives more damping in integ_inv.
.subckt servo_ota vdd vss enb inp inn out pg nc bsw

* first stage: degenerated P pair on separate tails of 4/20, 0.25 / 0.36 / 0.51 uA at slow / tt /
* fast. Every current error of the tails and the load reaches the input divided by Gm, so the
* tails stay small; with Gm at 1.2 uS the offset under mismatch is about 9 mV at one sigma
xmta sa pg vdd vdd sg13_hv_pmos w=4u l=20u
xmtb sb pg vdd vdd sg13_hv_pmos w=4u l=20u
* each input device in its own well: no body effect, so the inputs work from 0.3 V up. W/L 4
* keeps the density, and so the Vgs, that sets that range; the short gate keeps sb's pole with
* 1/gm, which lags half the pair's current, far above the crossover
xm1 x1 inp sa sa sg13_hv_pmos w=4u l=1u
xm2 y inn sb sb sg13_hv_pmos w=4u l=1u
* Rd, 1.2 Mohm of rhigh (+45% at slow, -37% at fast): Gm*Rz rises at fast, where the zero, on
* rppd and cap_cmim at their bcs corner, sits highest against the crossover, and falls at slow,
* where the plant's gain is highest; rhigh's capacitance per ohm is a fifth of rppd's
xrd1 sa d1 vss rhigh w=0.5u l=100u b=0
xrd2 d1 d2 vss rhigh w=0.5u l=100u b=0
xrd3 d2 d3 vss rhigh w=0.5u l=100u b=0
xrd4 d3 sb vss rhigh w=0.5u l=100u b=0
* load: W/L a twentieth of m6's, near m6's density (one N unit at I_B), so x1 and y sit near nc
* at balance; x1 is the integrating node. The short gate keeps y's pole near 12 MHz, since half
* the pair's current passes y
xmla y y vss vss sg13_hv_nmos w=0.7u l=7u
xmlb x1 y vss vss sg13_hv_nmos w=0.7u l=7u

* second stage. m6, one N unit, sets vk's preset, its balance at m7's current: on the drawn core
* the plant then settles 16 to 19 mV above it at every corner, so the states grow only a little
* past the target after the release and Cc has little to charge
xm6 out x1 vss vss sg13_hv_nmos w=4u l=2u
xm7 out pg vdd vdd sg13_hv_pmos w=8u l=2u
* second band: the plant balances lower there (less of the integrators' excess-phase growth
* at half the frequency: vk 0.859 against 0.886 V at tt on the drawn core, -16 / -42 mV at slow
* / fast), so 15% more of m6 in parallel lowers the preset by about 20 / 16 / 27 mV (its Vgs at
* I_B) and the loop starts nearer its balance: env_settle 9.10 us at tt against 12.85 without
* it and 10.77 with a fifth more; slow's 15.4 us tail it does not move (design notes); off in
* the first band (bsw low)
xm6b out x1 m6b vss sg13_hv_nmos w=0.6u l=2u
xm6s m6b bsw vss vss sg13_hv_nmos w=2u l=0.45u
* Miller branch: out - Rz - m - Cc - x. Rz = 10 rppd units, 515 kohm, sets Gm*Rz = 0.60 (tt),
* a crossover of 223 kHz at 0.7 times the plant's gain; Cc = 5.2 pF puts the loop zero at
* 62 kHz, 52 kHz at slow (loop budget in the design notes). Rz is rppd, whose tc is small, so the
* zero stays put when rhigh falls at 105 C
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
xcc x1 m cap_cmim w=58.9u l=58.9u
* vk's filter pole: cz across Rz makes the resistive loop around m6 capacitive again above
* about 12 MHz, which keeps vk's 4*f0 ripple under 3.2 mV p-p for 3% p-p on vpk and costs about
* 2 deg of margin at 1.4 times the plant's gain
xcz out m cap_cmim w=3.65u l=3.65u
* second band: Cc and cz doubled, so that the zero and the filter pole move with the plant's
* crossover, which halves with the states' capacitance. Each bank's switch sits in series on
* the m side, away from the integrating node x1, as a transmission gate (m follows vk, which
* may reach pg + |Vt|): 4/0.45 N and 8/0.45 P, a few kohm against Rz's 515 kohm
xccb x1 mb cap_cmim w=58.9u l=58.9u
xmscn mb bsw m vss sg13_hv_nmos w=4u l=0.45u
xmscp mb bswb m vdd sg13_hv_pmos w=8u l=0.45u
xczb out mz cap_cmim w=3.65u l=3.65u
xmszn mz bsw m vss sg13_hv_nmos w=1u l=0.45u
xmszp mz bswb m vdd sg13_hv_pmos w=2u l=0.45u
xmbi bswb bsw vdd vdd sg13_hv_pmos w=2u l=0.5u
xmbn bswb bsw vss vss sg13_hv_nmos w=1u l=0.5u

* clamps from out to x: at a limit (pg + |Vt| above, nc - Vt below) they pass the first stage's
* current between x and out, so the Miller loop stays closed and nothing winds up on Cc
xmcu x1 pg out vdd sg13_hv_pmos w=8u l=0.5u
xmcl x1 nc out vss sg13_hv_nmos w=4u l=0.5u

* preset: Cc is shorted until 0.4 us after enb falls, as the integrators' states and the
* detector's hold are, so that all four start together. m6 then stands as a diode through Rz at
* m7's current, the loop's own proportional path, so at the release the Miller loop is at rest
* with vk on m6's balance, near nc, where the damping current is zero. Clamping x1 or out to a
* copy of nc instead left out open while the switches faded, and vk drifted 13 to 26 mV high
* before the release, which the loop took over 20 us to take back at slow.
xmie enl enb vdd vdd sg13_hv_pmos w=1u l=0.5u
xmien enl enb vss vss sg13_hv_nmos w=1u l=0.5u
xmpu pr enl vdd vdd sg13_hv_pmos w=1u l=0.5u
xmrel pr nc vss vss sg13_hv_nmos w=1u l=2u
xcpr pr vss cap_cmim w=20u l=20u
xmpre1 x1 pr m vss sg13_hv_nmos w=1u l=0.5u
* sa and sb shorted with Cc. Held low instead, they turned m1 on backwards once x1 stood above
* them, and that sink pulled x1 down and vk up to pg + |Vt| for the whole enb delay (slow)
xmpre2 sa pr sb vss sg13_hv_nmos w=2u l=0.5u

* wire loads: 3 fF a net and 3 fF a device terminal, written by scripts/wire_loads.py
cw_bsw bsw vss 18f
cw_bswb bswb vss 15f
cw_d1 d1 vss 3f
cw_d2 d2 vss 3f
cw_d3 d3 vss 3f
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
