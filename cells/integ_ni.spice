* integ_ni: non-inverting lossless log-domain integrator of evlogq (the Q state).
*
*   C2*V_T*dI_Q/dt = I_Q*(I_up - I_down) = I_B*(I_I - I_DC)
*
* I_Q = Is*exp(V(c2)/V_T) is the state, read by Q-unit copies whose bases sit on c2.
* I_up   = I_B*I_I/I_Q  : emitter follower qx, base on 'in' = V(c1) + Vbe(I_B) (made in integ_inv).
* I_down = I_B*I_DC/I_Q : sunk from c2 by qs, whose base x = Vbe(I_DC) + Vbe(I_B) - Vbe(I_Q) comes
*                         from a translinear cross-over (qc, qt); no mirror anywhere on c2.
* Both terms carry the factor 1/I_Q, so I_Q*(I_up - I_down) holds no term in I_Q: the integrator
* is lossless by construction, and a mismatched device moves its gain or its DC level only.
* The signal path from the I tap (the copy on c1) to the Q tap (the copy on c2) is q2 (in
* integ_inv), qx and c2: no mirror.
*
* Ports: vdd vss enb in out outq det pg pc nc vcas0 vcas1 iref
*   in   : base of qx, driven by integ_inv (V(c1) + Vbe(I_B))
*   out  : collector of a Q-unit copy of I_Q, sinking from integ_inv's input diode node
*   outq : pin Q, cascoded x8 sink (80 uA DC + 40 uA peak)
*   det  : PMOS copy of I_Q sourced into peak_det
* Every npn13G2 is called with selft=0: the kit's self-heating network gives NaN at zero current,
* so the disabled operating point does not converge with it; no NPN here dissipates more than
* 30 uW, under 0.4 K with the kit's rth.
.subckt integ_ni vdd vss enb in out outq det pg pc nc vcas0 vcas1 iref

* ---- state capacitor ----
* C2 = 5 pF sets w0 = I_B/(V_T*sqrt(C1*C2)) with C1 = C2; 57.7 um square cap_cmim (3,329 um2).
xc2 c2 vss cap_cmim w=57.7u l=57.7u
* precharge: while disabled, and until the bias rails are up, c2 sits on iref = Vbe(I_DC), so the
* state starts at I = I_DC with the bias already settled (released at once, the caps integrated
* the bias rails' uneven turn-on: a start far past m = 1).
xmpre c2 pre iref vss sg13_hv_nmos w=1u l=0.5u
* release: a local inverter makes a full-rail low-when-disabled enl; pre is held at vdd while
* enb is high, and once enb falls (ptat_bias drops it only after the bias is up) an I_B/4 sink
* discharges it with the 0.6 pF cap: the switch opens about 0.4 us after enb, with no static
* current in either state.
xmie enl enb vdd vdd sg13_hv_pmos w=1u l=0.5u
xmien enl enb vss vss sg13_hv_nmos w=1u l=0.5u
xmpu pre enl vdd vdd sg13_hv_pmos w=1u l=0.5u
xmrel pre nc vss vss sg13_hv_nmos w=1u l=2u
xcpre pre vss cap_cmim w=20u l=20u
* start kick: pre's fall, once the switch is open (the last 1.2 V of it), pulls c2 down about
* 18 mV, so I_Q starts near I_DC/2, the trough of the final swing: the loop starts at about its
* final amplitude and the servo only trims; 73 fF
xckick c2 pre cap_cmim w=7u l=7u

* ---- signal follower (E+): I_up = I_B*I_I/I_Q into c2 ----
xqx cx in c2 vss npn13G2 Nx=1 selft=0
* collector cascode on vcas1: qx's emitter sits one Vbe up, so its collector sits at Vbe + 0.5 V
xmxc vdd vcas1 cx vss sg13_hv_nmos w=10u l=0.5u

* ---- local I_DC source: a Q unit on iref sinks I_DC from a cascoded PMOS diode ----
xqref cref iref vss vss npn13G2 Nx=1 selft=0
xmrefc pr vcas0 cref vss sg13_hv_nmos w=10u l=0.5u
* wide-swing cascoded P diode: P source unit + P cascode unit, gate of the unit on its cascode drain
xmrd pra pr vdd vdd sg13_hv_pmos w=8u l=2u
xmrdc pr pc pra vdd sg13_hv_pmos w=8u l=0.5u
* one I_DC copy into the reference stack node r1
xmr1 r1a pr vdd vdd sg13_hv_pmos w=8u l=2u
xmr1c r1 pc r1a vdd sg13_hv_pmos w=8u l=0.5u

* ---- reference stack: V(vbr) = Vbe(I_DC) + Vbe(I_B) ----
* qr1 carries I_DC: r1 gets I_DC from xmr1 plus I_B from qrb's emitter, less I_B sunk by xmnr.
xqr1 r1 r1 vss vss npn13G2 Nx=1 selft=0
xqrb vbr vbr r1 vss npn13G2 Nx=1 selft=0
* I_B into the upper diode: P source unit + cascode
xmpb vbra pg vdd vdd sg13_hv_pmos w=8u l=2u
xmpbc vbr pc vbra vdd sg13_hv_pmos w=8u l=0.5u
* I_B out of r1: N sink unit (r1 moves only a few mV, so no cascode is needed)
xmnr r1 nc vss vss sg13_hv_nmos w=4u l=2u

* ---- reference term (E-): -I_B*I_DC/I_S sunk from c2 with no mirror ----
* A translinear cross-over: qc copies the state and sinks it from x, so qt (base on vbr) carries
* the state current and x = vbr - Vbe(I_S) = Vbe(I_DC) + Vbe(I_B) - Vbe(I_S). qs, base on x and
* collector on c2, then sinks Is*exp(V(x)/V_T) = I_B*I_DC/I_S. Every node of the loop is an
* NPN node near 2.6 kohm and 10 fF, so the term is instantaneous; a mirror here (poles near
* 100 MHz) had added a capacitance w0*tau*C*I_DC/I_S to the state node: frequency error,
* damping and distortion. qs has r_o = VAF/I above 10 Mohm and V_CE = V(c2), one Vbe.
xqc x c2 vss vss npn13G2 Nx=1 selft=0
xqt ct vbr x vss npn13G2 Nx=1 selft=0
xqs c2 x vss vss npn13G2 Nx=1 selft=0
* qt's collector current is the state again (plus qs's base current, 0.1%): it feeds the pin
* stage, so qc is the only copy that the pin stage and this term cost the state node.
xmtc pp vcas1 ct vss sg13_hv_nmos w=10u l=0.5u

* ---- copy of I_Q to integ_inv ----
* collector held at one Vbe by integ_inv's input diode, so V_CE <= 0.9 V in every state.
xqo out c2 vss vss npn13G2 Nx=1 selft=0

* ---- pin stage (identical in integ_inv): qt's collector current, P mirror 1:1:1, N mirror x8 ----
* P mirror at 10 uA, short channel for speed; wide-swing cascodes on pc
xmpd ppa pp vdd vdd sg13_hv_pmos w=4u l=0.5u
xmpdc pp pc ppa vdd sg13_hv_pmos w=4u l=0.5u
xmpo1 ppo1 pp vdd vdd sg13_hv_pmos w=4u l=0.5u
xmpo1c nn pc ppo1 vdd sg13_hv_pmos w=4u l=0.5u
* det copy into peak_det
xmpo2 ppo2 pp vdd vdd sg13_hv_pmos w=4u l=0.5u
xmpo2c det pc ppo2 vdd sg13_hv_pmos w=4u l=0.5u
* N mirror 1:8, wide-swing: the diode's cascode on vcas0 gives it the outputs' V_DS
xmnd nna nn vss vss sg13_hv_nmos w=2u l=0.5u
xmndc nn vcas0 nna vss sg13_hv_nmos w=2u l=0.5u
xmno1 no nn vss vss sg13_hv_nmos w=2u l=0.5u
xmno2 no nn vss vss sg13_hv_nmos w=2u l=0.5u
xmno3 no nn vss vss sg13_hv_nmos w=2u l=0.5u
xmno4 no nn vss vss sg13_hv_nmos w=2u l=0.5u
xmno5 no nn vss vss sg13_hv_nmos w=2u l=0.5u
xmno6 no nn vss vss sg13_hv_nmos w=2u l=0.5u
xmno7 no nn vss vss sg13_hv_nmos w=2u l=0.5u
xmno8 no nn vss vss sg13_hv_nmos w=2u l=0.5u
* output cascode: R_out above 1 Mohm, and 0.3 V left across it with the pin at 1.0 V
xmnoc outq vcas0 no vss sg13_hv_nmos w=16u l=0.5u
.ends integ_ni
