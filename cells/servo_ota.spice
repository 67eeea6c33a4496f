* servo_ota: amplitude servo of evlogq, a two-stage Miller OTA in sg13_hv.
*
* inp = vpk, inn = vref (peak_det); out = vk (integ_inv damping gate). out rises when
* vpk > vref. With the plant dvpk/dt = -K_p*(vk - v_bal) the loop is type 2; the OTA is a
* PI controller vk = Gm*(Rz + 1/(s*Cc))*(vpk - vref) with
*   Gm = 2/(Rd + 2/gm1) = 1.95 uS     (degenerated pair; Gm*Rz = 2*Rz/Rd, a ratio of rppd)
*   Rz = 356 kohm, Cc = 9.8 pF        (zero 1/(Rz*Cc) = 2.9e5 rad/s, 46 kHz)
* so the crossover is w_c ~ K_p*Gm*Rz = 1.0e6 rad/s at K_p = 1.5e6 1/s, w_c/w_z ~ 3.4.
* Bench (tt): 156 kHz, PM 73 deg; K_p = 0.7e6: 81 kHz, 60 deg; K_p = 3e6: 303 kHz, 81 deg.
* Gm is tiny on purpose: Gm/Cc must be ~2e5 1/s with Cc <= 10 pF.
*
* Bias: pg (P source unit, I_B) and nc (N sink unit, I_B) only. I_B/4 branches are four units
* in series (same density as one unit at I_B, so Vgs matches: the first-stage load stack and
* the second-stage driver M6 sit at the same Vgs, giving no systematic offset).
* vdd current: 2*I_B/4 (pair) + I_B (2nd stage) + I_B (fast path) + I_B/4 (trip ref)
* = 2.75*I_B = 21 uA at tt.
*
* Anti-windup: the output clamps are MOS devices from out to the integrating node x, gated by
* pg and nc. At a clamp they carry the first-stage current from x into out (or back), so the
* Miller loop stays closed: out stops at its limit and x stays within ~i1/gm6 (mV) of its
* working point. Nothing is left to unwind on Cc.
*   upper: out <= pg + |Vgs(Mcu)|: 2.50 V at tt (vdd - 0.25; 2.31 slow, 2.68 fast)
*   lower: out >= nc - Vgs(Mcl):   0.21 V at tt (0.16 slow, 0.29 fast)
*
* Disabled (enb = vdd): pg = vdd and nc = vss turn every source off (no vdd current); x, out
* and the fast-path node are held at vss, so Cc holds 0 V.
* PRESET (the one place to move it): at the en edge vk(0+) = x_nom + V(Cc) = Vgs(M6 at I_B)
* = 0.87 V at tt (0.90 slow, 0.85 fast): a little below the balance window, slight growth.
* To move the preset, change V(Cc) held while disabled (the Cc-side node held by Mpre2),
* or the geometry of M6 together
* with the load stacks Mla*/Mlb*.
*
* Fast path (R4): a second PMOS pair compares vpk with vref; its vpk-side current falls below
* a fixed I_B/4 once vpk exceeds vref by 81 mV at tt (62 slow, 106 fast: n*V_T*ln 3, PTAT);
* node nf rises and Mf3 sinks up to I_B/4 from x: vk steps up by Rz*I_B/4 ~ 0.7 V in tens
* of ns, then ramps. Below the trip it is off.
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
* Rd: degeneration between the sources, 19 rppd units of 51 kohm = 0.97 Mohm; sets Gm
xrd1  sa  d1  vss rppd w=0.5u l=100u b=0
xrd2  d1  d2  vss rppd w=0.5u l=100u b=0
xrd3  d2  d3  vss rppd w=0.5u l=100u b=0
xrd4  d3  d4  vss rppd w=0.5u l=100u b=0
xrd5  d4  d5  vss rppd w=0.5u l=100u b=0
xrd6  d5  d6  vss rppd w=0.5u l=100u b=0
xrd7  d6  d7  vss rppd w=0.5u l=100u b=0
xrd8  d7  d8  vss rppd w=0.5u l=100u b=0
xrd9  d8  d9  vss rppd w=0.5u l=100u b=0
xrd10 d9  d10 vss rppd w=0.5u l=100u b=0
xrd11 d10 d11 vss rppd w=0.5u l=100u b=0
xrd12 d11 d12 vss rppd w=0.5u l=100u b=0
xrd13 d12 d13 vss rppd w=0.5u l=100u b=0
xrd14 d13 d14 vss rppd w=0.5u l=100u b=0
xrd15 d14 d15 vss rppd w=0.5u l=100u b=0
xrd16 d15 d16 vss rppd w=0.5u l=100u b=0
xrd17 d16 d17 vss rppd w=0.5u l=100u b=0
xrd18 d17 d18 vss rppd w=0.5u l=100u b=0
xrd19 d18 sb  vss rppd w=0.5u l=100u b=0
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
* Miller branch: out - Rz - m - Cc - x. Rz = 7 rppd units = 356 kohm (the loop zero).
xrz1 out z1 vss rppd w=0.5u l=100u b=0
xrz2 z1  z2 vss rppd w=0.5u l=100u b=0
xrz3 z2  z3 vss rppd w=0.5u l=100u b=0
xrz4 z3  z4 vss rppd w=0.5u l=100u b=0
xrz5 z4  z5 vss rppd w=0.5u l=100u b=0
xrz6 z5  z6 vss rppd w=0.5u l=100u b=0
xrz7 z6  m  vss rppd w=0.5u l=100u b=0
* Cc = 81u x 81u cap_cmim ~ 9.8 pF; bottom plate on the driven side (m)
xcc x1 m cap_cmim w=81u l=81u

* ---- clamps (anti-windup), from out to the integrating node x ----
* upper: conducts once out > pg + |Vt|; passes i1 from out into x, which holds M6 on
xmcu x1 pg out vdd sg13_hv_pmos w=8u l=0.5u
* lower: conducts once out < nc - Vt; passes i1 from x into out, which holds M6 back
xmcl x1 nc out vss sg13_hv_nmos w=4u l=0.5u

* ---- fast path (R4), one-sided ----
* pair with an I_B tail; trip when the vpk-side current falls below I_B/4
xmft vdd pg sf vdd sg13_hv_pmos w=8u l=2u
xmfa fa inp sf sf sg13_hv_pmos w=20u l=1u
xmfb vss inn sf sf sg13_hv_pmos w=20u l=1u
* vpk-side current into an N unit diode, copied onto nf against a fixed I_B/4 source
xmfd fa fa vss vss sg13_hv_nmos w=4u l=2u
xmfc nf fa vss vss sg13_hv_nmos w=4u l=2u
xmfr1 vdd pg fr1 vdd sg13_hv_pmos w=8u l=2u
xmfr2 fr1 pg fr2 vdd sg13_hv_pmos w=8u l=2u
xmfr3 fr2 pg fr3 vdd sg13_hv_pmos w=8u l=2u
xmfr4 fr3 pg nf  vdd sg13_hv_pmos w=8u l=2u
* nf high -> Mf3 sinks from x, limited to I_B/4 by a 4-unit N sink stack
xmf3 x1 nf fs vss sg13_hv_nmos w=4u l=1u
xmfs1 fs  nc fs1 vss sg13_hv_nmos w=4u l=2u
xmfs2 fs1 nc fs2 vss sg13_hv_nmos w=4u l=2u
xmfs3 fs2 nc fs3 vss sg13_hv_nmos w=4u l=2u
xmfs4 fs3 nc vss vss sg13_hv_nmos w=4u l=2u

* ---- disable / preset: enb high holds x, the Cc plate m and out at vss, and nf low ----
* long switches: off-state leakage into x must stay far below Gm*1 mV = 2 nA at 105 C
xmpre1 x1  enb vss vss sg13_hv_nmos w=1u l=2u
xmpre2 m   enb vss vss sg13_hv_nmos w=1u l=2u
xmpre3 out enb vss vss sg13_hv_nmos w=1u l=2u
xmpre4 nf  enb vss vss sg13_hv_nmos w=1u l=2u
* the pair's sources (and through Rd the whole degeneration chain) and the fast path's tail would
* float with every tail off: hold them at vss too, so the disabled state is defined
xmpre5 sa  enb vss vss sg13_hv_nmos w=1u l=2u
xmpre6 sf  enb vss vss sg13_hv_nmos w=1u l=2u

.ends servo_ota
