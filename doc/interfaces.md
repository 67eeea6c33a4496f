# evlogq block interfaces

The electrical meaning of every port between the seven leaf blocks. Ports and their order are
those of the architecture (section "Blocks"); this page fixes what each port carries, so that
the blocks can be designed apart and still join. Figures are targets at the typical corner
(tt, 2.75 V, 27 C) unless a corner is named.

## Currents

| name | what | value |
|---|---|---|
| I_B | PTAT time-constant current, ΔVbe/R from ptat_bias | 7.8 uA at 27 C; 5.6 uA at slow, about 10.8 uA at fast |
| I_DC | class-A level, a copy of the current sourced into the pin iamp | 10 uA at every corner |

## Unit devices (shared so that mirrors in different blocks match)

| unit | device | job |
|---|---|---|
| P source | sg13_hv_pmos w=8u l=2u, source at vdd, gate pg | one I_B per unit |
| P cascode | sg13_hv_pmos w=8u l=0.5u, gate pc | cascode over a P source |
| N sink | sg13_hv_nmos w=4u l=2u, source at vss, gate nc | one I_B per unit |
| N cascode | sg13_hv_nmos w=10u l=0.5u, gate vcas0 (or vcas1) | cascode over an N sink or an NPN collector |
| Q unit | npn13G2 Nx=1 | every translinear, copy and diode NPN; iref's diode too |

## Bias ports (driven by ptat_bias, read by the others)

| port | enabled | disabled |
|---|---|---|
| enb | 0 V (full rail), about 0.5 us after nc and vcas0 are up and vdd has passed the supply-good level (2.234 to 2.402 V over the corners and -40 to 105 C on a 60 us tied ramp of ptat_bias alone, design note 172) | vdd (full rail) |
| pg | gate of P source units: each P unit (with its cascode) sources I_B | vdd (P sources off) |
| pc | gate of P cascodes: P source V_DS about 0.3 V past its saturation | vdd |
| nc | gate of N sink units: each N unit (with its cascode) sinks I_B | vss |
| vcas0 | gate of N cascodes over NPNs whose emitters are at vss, and over N sinks: puts the cascode's source at 0.45 to 0.55 V at every corner | vss |
| vcas1 | vcas0 plus one Vbe of a Q unit at I_DC: puts the cascode's source at one Vbe plus 0.45 to 0.55 V (NPNs whose emitters sit one Vbe up) | vss |
| iref | the states' hold level: the iamp input diode's Vbe (a Q unit carrying iamp, base and collector at iamp), tied to the diode while enb is high and driven by a unity buffer for the last 0.4 us of the hold, so the held states' imbalance does not reach the diode under the I_DC line (design note 108). Each state is held on iref until its release. About 0.73 V at tt | tied to the iamp diode (the bench sources iamp while disabled too) |
| dl | ptat_bias's core-off signal, read by band_sel: low once en starts the core | vdd once the late disable has ended and the core is off |
| nref | gate of the one I_DC line: an 8/2 N diode on a copy of ptat_bias's I_DC; an 8/2 sg13_hv_nmos on it (source at vss) sinks I_DC. It feeds each integrator's local I_DC diode (every window), peak_det's replica current and centre's base-current replica | at vss as soon as en falls (each window's local diode then charges off while the rails hold through the late disable, design note 101) |

A block that needs an I_DC source makes it locally: an 8/2 N copy on nref (drain cascoded by an N
cascode on vcas0) sinks I_DC from a local PMOS diode, which a PMOS mirror copies.

## Signal ports

| port | from | to | what |
|---|---|---|---|
| integ_ni.in = integ_inv.out | integ_inv | integ_ni | voltage: V_C1 + Vbe(I_B), the base of integ_ni's input emitter follower |
| integ_ni.out = integ_inv.in | integ_ni | integ_inv | current sunk by a Q copy of the Q state (I_DC + i_Q) from integ_inv's input diode node (about one Vbe) |
| integ_inv.outi, integ_ni.outq | integ | pins ioi, ioq | sink current of the ×8 pin stage, 8·(I_DC − i): 80 uA DC + 40 uA peak, the AC inverted alike at both pins, into a load held at vload 1.0 to 1.6 V |
| integ_inv.det, integ_ni.det | integ | peak_det.deti, detq | current sourced by a cascoded PMOS mirror of the pin stage's N diode, I_DC − i (10 uA DC, 5 uA peak), into peak_det; the node may sit from 0.3 V to vdd − 0.7 V |
| integ_inv.detb, integ_ni.detb | integ | peak_det.detib, detqb | I_DC + i (10 uA DC, 5 uA peak), what two cascoded P sources of I_DC leave after an N copy of the pin stage's N diode; same range as det, and drawn within about 10 fF of det's wiring |
| peak_det.vpk, vref | peak_det | servo_ota.inp, inn | vpk: the hold of four followers on the AC-coupled copies I, −I, Q and −Q, refreshed every quarter period, about 0.28 V per unit of ln A at tt; vref: a replica follower's level, equal to vpk at an AC peak of I_DC/2 on every copy; the servo drives vpk to vref; both near 0.62 V (0.620 / 0.607 / 0.642 V at tt / slow / fast, osc on the drawn core in CI's run of commit 6240a53), the hold preset on vref until the states are released |
| peak_det.ri4, rib4, rq4, rqb4 = centre.ti, tib, tq, tqb | peak_det | centre | the det strings' midpoints, half of each det voltage: R·(I_DC ∓ i)/2, 0.39 V DC at tt; tib - ti = R·(<I> - I_DC), 0.79 V a unit of (mean - I_DC)/I_DC; centre loads each with 2 Mohm and 0.1 pF |
| integ_ni.vbt, vbr = centre.vbti, vbri; integ_inv.vbt, vbr = centre.vbtq, vbrq | centre, integ | integ, centre | vbr: the cell's reference stack, Vbe(I_DC) + Vbe(I_B); vbt: qt's base, held by centre's 10 pF a few tens of mV from vbr. trim = (vbt - vbr)/(nf·V_T) scales that cell's E- term by exp(trim): integ_ni's sets I's mean, integ_inv's sets Q's. centre feeds qt's base current (about 14 nA) into vbt and holds vbt on vbr while disabled and until just after the release |
| servo_ota.out = integ_inv.vk | servo_ota | integ_inv | damping control, 3.4 uA/V: vk higher gives more damping (amplitude falls), about 1.1e7 1/s of envelope growth rate per V at tt (plant bench; 3.4 uA/V through 2·C1·nf·V_T alone would give 1.36e7, and the gap is not traced); zero damping current near nc (where the servo presets it), linear over nc ± 0.55 V |

## The band (second pilot band)

| port | from | to | what |
|---|---|---|---|
| band (pin) | outside | band_sel | low below 0.3·vdd: the first band; high above 0.7·vdd: the second; changed only while en is low |
| bsw | band_sel | integ_inv, integ_ni, peak_det, servo_ota | the gate of every bank switch, full rail: vdd in the second band and while the core is off (dl high), vss in the first band while the core runs. In the second band C1, C2, integ_ni's kick cap, peak_det's hold and filter and servo_ota's Cc and cz each double, and servo_ota's preset moves down by a unit on m6 |

## Sign of the loop

integ_ni: C2·V_T·dI_Q/dt = I_B·(I_I − I_DC). integ_inv: C1·V_T·dI_I/dt = I_B·(I_DC − I_Q) + I_I·I_d(vk).
So x_Q = (B/s)·x_I and x_I = −(A/s)·x_Q: Q lags I by 90 degrees, and the damping current I_d
into C1 (positive: growth) is the only term that is not lossless.
