* servo_ota: amplitude servo of evlogq, a two-stage Miller OTA in sg13_hv.
*
* inp = vpk, inn = vref (peak_det); out = vk (integ_inv damping gate). out rises when
* vpk > vref. With the plant dvpk/dt = -K_p*(vk - v_bal) the loop is type 2; the OTA is a
* PI controller vk = Gm*(Rz + 1/(s*Cc))*(vpk - vref) with
*   Gm = 2/(Rd + 2/gm1) = 1.95 uS     (degenerated pair; Gm*Rz = 2*Rz/Rd, a ratio of rppd)
*   Rz = 712 kohm, Cc = 9.8 pF        (zero 1/(Rz*Cc) = 1.4e5 rad/s, 23 kHz)
* so the crossover is w_c ~ K_p*Gm*Rz = 2.1e6 rad/s at K_p = 1.5e6 1/s (f0/30), w_c/w_z ~ 15.
* Block bench with the first cut's Rz = 356 kohm (tt): 156 kHz, PM 73 deg; K_p = 0.7e6: 81 kHz,
* 60 deg; K_p = 3e6: 303 kHz, 81 deg. Rz was doubled in the whole loop (docs/design-notes.md);
* the block bench has not been run again since.
* Gm is tiny on purpose: Gm/Cc must be ~2e5 1/s with Cc <= 10 pF.
*
* Bias: pg (P source unit, I_B) and nc (N sink unit, I_B) only. I_B/4 branches are four units
* in series (same density as one unit at I_B, so Vgs matches: the first-stage load stack and
* the second-stage driver M6 sit at the same Vgs, giving no systematic offset).
* vdd current: 2*I_B/4 (pair) + I_B (2nd stage) = 1.5*I_B = 12 uA at tt (the first cut's fast
* path, I_B + I_B/4 more, is removed).
*
* Anti-windup: the output clamps are MOS devices from out to the integrating node x, gated by
* pg and nc. At a clamp they carry the first-stage current from x into out (or back), so the
* Miller loop stays closed: out stops at its limit and x stays within ~i1/gm6 (mV) of its
* working point. Nothing is left to unwind on Cc.
*   upper: out <= pg + |Vgs(Mcu)|: 2.50 V at tt (vdd - 0.25; 2.31 slow, 2.68 fast)
*   lower: out >= nc - Vgs(Mcl):   0.21 V at tt (0.16 slow, 0.29 fast)
*
* Disabled (enb = vdd): pg = vdd and nc = vss turn every source off (no vdd current); x, out
* are held at vss, so Cc holds 0 V.
* PRESET (the one place to move it): at the en edge vk(0+) = x_nom + V(Cc) = Vgs(M6 at I_B)
* = 0.87 V at tt (0.90 slow, 0.85 fast): a little below the balance window, slight growth.
* To move the preset, change V(Cc) held while disabled (the Cc-side node held by Mpre2),
* or the geometry of M6 together
* with the load stacks Mla*/Mlb*.
*
* Fast path (R4): not in this cut; see the note above the preset switches.
*
* Breakdown: MOS only (sg13_hv), no npn13G2 in this cell.

.subckt servo_ota vdd vss enb inp inn out pg nc

* ---- first stage: degenerated PMOS pair, separate I_B/4 tails, NMOS mirror load ----
* tails: 4 P source units in series = I_B/4 (1.96 uA at tt)
xmta1 vdd pg ta1 vdd sg13_hv_pmos w=8u l=2u
xmta2 ta1 pg ta2 vdd sg13_hv_pmos w=8u l=2u
xmta3 ta2 pg ta3 vdd sg13_hv_pmos w=8u l=2u
xmta4 ta3 pg sa vdd sg13_hv_pmos w=8u l=2u
xmtb1 vdd pg tb1 vdd sg13_hv_pmos w=8u l=2u
xmtb2 tb1 pg tb2 vdd sg13_hv_pmos w=8u l=2u
xmtb3 tb2 pg tb3 vdd sg13_hv_pmos w=8u l=2u
xmtb4 tb3 pg sb vdd sg13_hv_pmos w=8u l=2u
* input pair: wide, bulk in its own source well (no body effect: Vsg 0.67 V at 2 uA, so
* the inputs work from 0.3 V up to about vdd - 1.0 V)
xm1 x1 inp sa sa sg13_hv_pmos w=20u l=1u
xm2 y inn sb sb sg13_hv_pmos w=20u l=1u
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
* x1 is the integrating node x (M1 takes vpk: vpk up -> less M1 current -> x falls -> out up)
* load: diode stack on the inn side (y), copy on the x side; 4 N units in series each,
* same density as M6 (one N unit at I_B) so V(x) = V(y) at balance
xmla1 y   y  la1 vss sg13_hv_nmos w=4u l=2u
xmla2 la1 y  la2 vss sg13_hv_nmos w=4u l=2u
xmla3 la2 y  la3 vss sg13_hv_nmos w=4u l=2u
xmla4 la3 y  vss vss sg13_hv_nmos w=4u l=2u
xmlb1 x1  y  lb1 vss sg13_hv_nmos w=4u l=2u
xmlb2 lb1 y  lb2 vss sg13_hv_nmos w=4u l=2u
xmlb3 lb2 y  lb3 vss sg13_hv_nmos w=4u l=2u
xmlb4 lb3 y  vss vss sg13_hv_nmos w=4u l=2u

* ---- second stage: common source, one N unit driven by x, one P source unit load ----
xm6 out x1 vss vss sg13_hv_nmos w=4u l=2u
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
xco out vss cap_cmim w=40.8u l=40.8u

* ---- clamps (anti-windup), from out to the integrating node x ----
* upper: conducts once out > pg + |Vt|; passes i1 from out into x, which holds M6 on
xmcu x1 pg out vdd sg13_hv_pmos w=8u l=0.5u
* lower: conducts once out < nc - Vt; passes i1 from x into out, which holds M6 back
xmcl x1 nc out vss sg13_hv_nmos w=4u l=0.5u

* ---- no fast path ----
* The first cut had a one-sided fast path (R4: a second pair that sank up to I_B/4 from x once
* vpk passed vref by about 80 mV, lifting vk by 0.7 V). In the whole loop it tripped on ordinary
* overshoot and, with the peak detector's slow decay, drove the envelope into a relaxation cycle
* (tt and slow, m from 0.35 to 0.75); without it the loop settles. It is pending (R4).

* ---- disable / preset: enb high holds x, the Cc plate m and out at vss ----
* long switches: off-state leakage into x must stay far below Gm*1 mV = 2 nA at 105 C
xmpre1 x1  enb vss vss sg13_hv_nmos w=1u l=2u
xmpre2 m   enb vss vss sg13_hv_nmos w=1u l=2u
xmpre3 out enb vss vss sg13_hv_nmos w=1u l=2u
* the pair's sources (and through Rd the whole degeneration chain) would float with every tail
* off: hold them at vss too, so the disabled state is defined
xmpre5 sa  enb vss vss sg13_hv_nmos w=1u l=2u

.ends servo_ota
