* integ_inv: inverting lossless log-domain integrator of evlogq (the I state), with the
* damping input of the amplitude servo and the level shift that drives integ_ni.
*
*   C1*V_T*dI_I/dt = I_I*(I_up - I_down + I_d) = I_B*(I_DC - I_Q) + I_I*I_d(vk)
*
* I_I = Is*exp(V(c1)/V_T), read by Q-unit copies whose bases sit on c1.
* Input: integ_ni's copy sinks I_Q from node 'in'; the diode q1 there carries 2*I_DC - I_Q, the
*   complement, so the inversion costs no mirror in the signal path.
* I_up   = I_B*(2*I_DC - I_Q)/I_I : follower qx, base on Vbe(2*I_DC - I_Q) + Vbe(I_B).
* I_down = I_B*I_DC/I_I          : the translinear cross-over (qc, qt, qs), as in integ_ni.
* I_d    = damping current into c1 from the transconductor on vk: growth when positive. It is a
*   constant current on a log-domain node, so it adds exactly I_I*I_d: a linear damping term.
* Output to integ_ni: q2, a diode from 'out' to c1 carrying I_B, gives V(out) = V(c1) + Vbe(I_B).
*   Its I_B into c1 is taken out again by an N sink unit; what the two leave is absorbed by the
*   servo, because damping in this integrator does not move the phase between the pins.
*
* Ports: vdd vss enb in out outi det vk pg pc nc vcas0 vcas1 iref
* Every npn13G2 is called with selft=0: the kit's self-heating network gives NaN at zero current,
* so the disabled operating point does not converge with it; no NPN here dissipates more than
* 30 uW, under 0.4 K with the kit's rth.
.subckt integ_inv vdd vss enb in out outi det vk pg pc nc vcas0 vcas1 iref

* ---- state capacitor ----
* C1 = 5 pF, equal to C2; 57.7 um square cap_cmim.
xc1 c1 vss cap_cmim w=57.7u l=57.7u
* precharge: while disabled, and until the bias rails are up, c1 sits on iref = Vbe(I_DC), so the
* state starts at I = I_DC with the bias already settled (released at once, the caps integrated
* the bias rails' uneven turn-on: a start far past m = 1).
xmpre c1 pre iref vss sg13_hv_nmos w=1u l=0.5u
* release: a local inverter makes a full-rail low-when-disabled enl; pre is held at vdd while
* enb is high, and once enb falls (ptat_bias drops it only after the bias is up) an I_B/4 sink
* discharges it with the 0.6 pF cap: the switch opens about 0.4 us after enb, with no static
* current in either state.
xmie enl enb vdd vdd sg13_hv_pmos w=1u l=0.5u
xmien enl enb vss vss sg13_hv_nmos w=1u l=0.5u
xmpu pre enl vdd vdd sg13_hv_pmos w=1u l=0.5u
xmrel pre nc vss vss sg13_hv_nmos w=1u l=2u
xcpre pre vss cap_cmim w=20u l=20u

* ---- local I_DC source (as in integ_ni): Q unit on iref into a cascoded P diode ----
xqref cref iref vss vss npn13G2 Nx=1 selft=0
xmrefc pr vcas0 cref vss sg13_hv_nmos w=10u l=0.5u
xmrd pra pr vdd vdd sg13_hv_pmos w=8u l=2u
xmrdc pr pc pra vdd sg13_hv_pmos w=8u l=0.5u
* I_DC into the reference node r1
xmr1 r1a pr vdd vdd sg13_hv_pmos w=8u l=2u
xmr1c r1 pc r1a vdd sg13_hv_pmos w=8u l=0.5u
* 2 I_DC into the input node: two separate units
xmi1 ia1 pr vdd vdd sg13_hv_pmos w=8u l=2u
xmi1c in pc ia1 vdd sg13_hv_pmos w=8u l=0.5u
xmi2 ia2 pr vdd vdd sg13_hv_pmos w=8u l=2u
xmi2c in pc ia2 vdd sg13_hv_pmos w=8u l=0.5u

* ---- input stack: V(va) = Vbe(2 I_DC - I_Q) + Vbe(I_B) ----
* q1 carries 2 I_DC - I_Q: node 'in' gets 2 I_DC and I_B (qb's emitter), loses I_Q (integ_ni's
* copy) and I_B (xmni).
xq1 in in vss vss npn13G2 Nx=1 selft=0
xqb va va in vss npn13G2 Nx=1 selft=0
xmpa vaa pg vdd vdd sg13_hv_pmos w=8u l=2u
xmpac va pc vaa vdd sg13_hv_pmos w=8u l=0.5u
xmni in nc vss vss sg13_hv_nmos w=4u l=2u

* ---- signal follower (E+): I_B*(2 I_DC - I_Q)/I_I into c1 ----
xqx cx va c1 vss npn13G2 Nx=1 selft=0
xmxc vdd vcas1 cx vss sg13_hv_nmos w=10u l=0.5u

* ---- reference stack, as in integ_ni ----
xqr1 r1 r1 vss vss npn13G2 Nx=1 selft=0
xqrb vbr vbr r1 vss npn13G2 Nx=1 selft=0
xmpb vbra pg vdd vdd sg13_hv_pmos w=8u l=2u
xmpbc vbr pc vbra vdd sg13_hv_pmos w=8u l=0.5u
xmnr r1 nc vss vss sg13_hv_nmos w=4u l=2u
* ---- reference term (E-): -I_B*I_DC/I_S sunk from c1 with no mirror ----
* A translinear cross-over: qc copies the state and sinks it from x, so qt (base on vbr) carries
* the state current and x = vbr - Vbe(I_S) = Vbe(I_DC) + Vbe(I_B) - Vbe(I_S). qs, base on x and
* collector on c1, then sinks Is*exp(V(x)/V_T) = I_B*I_DC/I_S. Every node of the loop is an
* NPN node near 2.6 kohm and 10 fF, so the term is instantaneous; a mirror here (poles near
* 100 MHz) had added a capacitance w0*tau*C*I_DC/I_S to the state node: frequency error,
* damping and distortion. qs has r_o = VAF/I above 10 Mohm and V_CE = V(c1), one Vbe.
xqc x c1 vss vss npn13G2 Nx=1 selft=0
xqt ct vbr x vss npn13G2 Nx=1 selft=0
xqs c1 x vss vss npn13G2 Nx=1 selft=0
* qt's collector current is the state again (plus qs's base current, 0.1%): it feeds the pin
* stage, so qc is the only copy that the pin stage and this term cost the state node.
xmtc pp vcas1 ct vss sg13_hv_nmos w=10u l=0.5u

* ---- level shift to integ_ni: q2 from 'out' to c1 carries I_B ----
* a diode: V_CE = Vbe in every state
xq2 out out c1 vss npn13G2 Nx=1 selft=0
xmpo oa pg vdd vdd sg13_hv_pmos w=8u l=2u
xmpoc out pc oa vdd sg13_hv_pmos w=8u l=0.5u
* q2's I_B taken out of c1 again: N sink unit; c1 moves about 30 mV, so its r_o costs little
xmn2 c1 nc vss vss sg13_hv_nmos w=4u l=2u

* ---- damping transconductor: I_d = I_B/4 - I_b(vk) into c1 ----
* A degenerated P pair, vk against nc, on an I_B/2 tail. nc is Vgs of an N unit at I_B, which is
* also where servo_ota presets vk, so the loop starts at I_d = 0. I_b (0 to I_B/2) is mirrored out
* of c1 and a constant I_B/4 goes in: the range is symmetric, +-I_B/4, and the two currents that
* oppose on c1 are only I_B/4 each. vk up: more I_b, more damping.
xmdt dt pg vdd vdd sg13_hv_pmos w=4u l=2u
* 120 kohm a side: 3.4 uA/V, linear over nc +- 0.55 V, where servo_ota can put vk
xrsa1 dt dsa1 vss rppd w=0.5u l=115u b=0
xrsa2 dsa1 dsa vss rppd w=0.5u l=115u b=0
xrsb1 dt dsb1 vss rppd w=0.5u l=115u b=0
xrsb2 dsb1 dsb vss rppd w=0.5u l=115u b=0
* each device in its own well: no body effect, so vk can sit near nc
xmda dda vk dsa dsa sg13_hv_pmos w=4u l=1u
xmdb dd nc dsb dsb sg13_hv_pmos w=4u l=1u
xmdk dda dda vss vss sg13_hv_nmos w=2u l=2u
xmdd dd dd vss vss sg13_hv_nmos w=2u l=2u
xmdo c1 dd vss vss sg13_hv_nmos w=2u l=2u
xmds c1 pg vdd vdd sg13_hv_pmos w=2u l=2u
* disabled: pg at vdd leaves the tail node floating; hold it at vss, which turns the pair off
* (held at vdd, the pair conducted with vk and nc at vss and the mirror pulled c1 under iref)
xmdz dt enb vss vss sg13_hv_nmos w=1u l=0.5u

* ---- pin stage (identical to integ_ni's) ----
xmpd ppa pp vdd vdd sg13_hv_pmos w=4u l=0.5u
xmpdc pp pc ppa vdd sg13_hv_pmos w=4u l=0.5u
xmpo1 ppo1 pp vdd vdd sg13_hv_pmos w=4u l=0.5u
xmpo1c nn pc ppo1 vdd sg13_hv_pmos w=4u l=0.5u
xmpo2 ppo2 pp vdd vdd sg13_hv_pmos w=4u l=0.5u
xmpo2c det pc ppo2 vdd sg13_hv_pmos w=4u l=0.5u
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
xmnoc outi vcas0 no vss sg13_hv_nmos w=16u l=0.5u
.ends integ_inv
