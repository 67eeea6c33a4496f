* servo_ota: amplitude servo, a two-stage Miller OTA in sg13_hv
* vk = Gm*(Rz + 1/(s*Cc))*(vpk - vref): the integral and proportional paths of the amplitude
* loop, with Gm = 2/Rd. vk higher gives more damping in integ_inv.
.subckt servo_ota vdd vss enb inp inn out pg nc

* first stage: degenerated P pair on separate tails of 4/20, 0.25 / 0.36 / 0.51 uA at slow / tt /
* fast. Gm is 2/Rd whatever the tails carry, but every current error of the tails and the load
* reaches the input divided by Gm, so the tails are small: offset about 30 mV under mismatch, and
* smaller ones cost the loop's phase margin (design note 50)
xmta sa pg vdd vdd sg13_hv_pmos w=4u l=20u
xmtb sb pg vdd vdd sg13_hv_pmos w=4u l=20u
* each input device in its own well: no body effect, so the inputs work from 0.3 V up; W/L 4 on
* the small tail keeps about the density, and so the Vgs, of 20/1 on I_B/4, which sets that range
xm1 x1 inp sa sa sg13_hv_pmos w=8u l=2u
xm2 y inn sb sb sg13_hv_pmos w=8u l=2u
* Rd: 43 rhigh units of 296 kohm, 12.7 Mohm between the sources: Gm = 2/Rd = 0.16 uS
xrd1 sa d1 vss rhigh w=0.5u l=100u b=0
xrd2 d1 d2 vss rhigh w=0.5u l=100u b=0
xrd3 d2 d3 vss rhigh w=0.5u l=100u b=0
xrd4 d3 d4 vss rhigh w=0.5u l=100u b=0
xrd5 d4 d5 vss rhigh w=0.5u l=100u b=0
xrd6 d5 d6 vss rhigh w=0.5u l=100u b=0
xrd7 d6 d7 vss rhigh w=0.5u l=100u b=0
xrd8 d7 d8 vss rhigh w=0.5u l=100u b=0
xrd9 d8 d9 vss rhigh w=0.5u l=100u b=0
xrd10 d9 d10 vss rhigh w=0.5u l=100u b=0
xrd11 d10 d11 vss rhigh w=0.5u l=100u b=0
xrd12 d11 d12 vss rhigh w=0.5u l=100u b=0
xrd13 d12 d13 vss rhigh w=0.5u l=100u b=0
xrd14 d13 d14 vss rhigh w=0.5u l=100u b=0
xrd15 d14 d15 vss rhigh w=0.5u l=100u b=0
xrd16 d15 d16 vss rhigh w=0.5u l=100u b=0
xrd17 d16 d17 vss rhigh w=0.5u l=100u b=0
xrd18 d17 d18 vss rhigh w=0.5u l=100u b=0
xrd19 d18 d19 vss rhigh w=0.5u l=100u b=0
xrd20 d19 d20 vss rhigh w=0.5u l=100u b=0
xrd21 d20 d21 vss rhigh w=0.5u l=100u b=0
xrd22 d21 d22 vss rhigh w=0.5u l=100u b=0
xrd23 d22 d23 vss rhigh w=0.5u l=100u b=0
xrd24 d23 d24 vss rhigh w=0.5u l=100u b=0
xrd25 d24 d25 vss rhigh w=0.5u l=100u b=0
xrd26 d25 d26 vss rhigh w=0.5u l=100u b=0
xrd27 d26 d27 vss rhigh w=0.5u l=100u b=0
xrd28 d27 d28 vss rhigh w=0.5u l=100u b=0
xrd29 d28 d29 vss rhigh w=0.5u l=100u b=0
xrd30 d29 d30 vss rhigh w=0.5u l=100u b=0
xrd31 d30 d31 vss rhigh w=0.5u l=100u b=0
xrd32 d31 d32 vss rhigh w=0.5u l=100u b=0
xrd33 d32 d33 vss rhigh w=0.5u l=100u b=0
xrd34 d33 d34 vss rhigh w=0.5u l=100u b=0
xrd35 d34 d35 vss rhigh w=0.5u l=100u b=0
xrd36 d35 d36 vss rhigh w=0.5u l=100u b=0
xrd37 d36 d37 vss rhigh w=0.5u l=100u b=0
xrd38 d37 d38 vss rhigh w=0.5u l=100u b=0
xrd39 d38 d39 vss rhigh w=0.5u l=100u b=0
xrd40 d39 d40 vss rhigh w=0.5u l=100u b=0
xrd41 d40 d41 vss rhigh w=0.5u l=100u b=0
xrd42 d41 d42 vss rhigh w=0.5u l=100u b=0
xrd43 d42 sb vss rhigh w=0.5u l=100u b=0
* load: W/L a twentieth of m6's, near m6's density (one N unit at I_B), so x1 and y sit near nc
* at balance (y 13 mV under x1 at tt); x1 is the integrating node
xmla y y vss vss sg13_hv_nmos w=2u l=20u
xmlb x1 y vss vss sg13_hv_nmos w=2u l=20u

* second stage. m6 3% wider than an N unit puts its balance, where vk starts, a few mV under
* nc, where the plant balances at tt and slow: Cc then has little to charge after the release
xm6 out x1 vss vss sg13_hv_nmos w=4.12u l=2u
xm7 out pg vdd vdd sg13_hv_pmos w=8u l=2u
* Miller branch: out - Rz - m - Cc - x. Rz = 18 rppd units, 1 Mohm, and Cc = 10 pF put the
* loop zero at 16 kHz, near a fifth of the crossover (loop budget in the design notes). Rz is
* rppd, whose tc is small, so the zero stays put when rhigh (Rd) falls at 105 C
xrz1 out z1 vss rppd w=0.5u l=100u b=0
xrz2 z1 z2 vss rppd w=0.5u l=100u b=0
xrz3 z2 z3 vss rppd w=0.5u l=100u b=0
xrz4 z3 z4 vss rppd w=0.5u l=100u b=0
xrz5 z4 z5 vss rppd w=0.5u l=100u b=0
xrz6 z5 z6 vss rppd w=0.5u l=100u b=0
xrz7 z6 z7 vss rppd w=0.5u l=100u b=0
xrz8 z7 z8 vss rppd w=0.5u l=100u b=0
xrz9 z8 z9 vss rppd w=0.5u l=100u b=0
xrz10 z9 z10 vss rppd w=0.5u l=100u b=0
xrz11 z10 z11 vss rppd w=0.5u l=100u b=0
xrz12 z11 z12 vss rppd w=0.5u l=100u b=0
xrz13 z12 z13 vss rppd w=0.5u l=100u b=0
xrz14 z13 z14 vss rppd w=0.5u l=100u b=0
xrz15 z14 z15 vss rppd w=0.5u l=100u b=0
xrz16 z15 z16 vss rppd w=0.5u l=100u b=0
xrz17 z16 z17 vss rppd w=0.5u l=100u b=0
xrz18 z17 m vss rppd w=0.5u l=100u b=0
xcc x1 m cap_cmim w=81.6u l=81.6u
* Rz alone would close a resistive loop around m6 above the zero, with x's own capacitance as
* its second pole (a 2 MHz peak of Q near 7); cz across Rz makes that loop capacitive again
* above 1 MHz, a pole at ten times the crossover that also keeps vk quiet at f0
xcz out m cap_cmim w=10.6u l=10.6u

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

.ends servo_ota
