* peak_det: emitter-follower peak detector with hold, and its replica reference.
* Per phase the det copy current (I_DC + i, sourced in) develops a voltage across an
* rppd resistor to vss; two npn13G2 followers charge one cap_cmim hold node vpk with a
* fractional bleed.  vref is the same resistor fed with 1.5*I_DC (made from iref) and a
* replica follower biased near the detector followers' crest current (review R7).
* vpk is the hold node itself (unbuffered; it drives a MOS gate only).
* Disabled (enb high; nc, vcas0, vcas1 at vss): no current path from vdd (0.5 nA at
* fast), vpk and vref pulled to vss.  pg is not used: the P mirror here carries the
* iref copy (I_DC), not I_B, and makes its own cascode gate (there is no pc port).
* Every npn13G2 here has selft=0: disabled, the followers sit at zero current and the
* iref copy is saturated under an off cascode, where the kit's self-heating network
* returns NaN and the disabled operating point fails (at -40 C, and at tt with three
* copies).  Each dissipates at most 8 uW: under 0.1 K with rth 11 kK/W at Nx=1.
* Block bench (benches/blocks/peak_det_tb.sp): balance 5.00 / 4.99 / 4.98 uA peak,
* dvpk/dA 75 / 83 / 68 mV per uA, vdd 36 / 33 / 41 uA (tt / slow / fast).
.subckt peak_det vdd vss enb deti detq vpk vref iref pg nc vcas0 vcas1

* ---- detector resistors: 8 rppd units of 38 sq each (about 79 kOhm) per phase.
* R*15 uA puts the follower bases at about Vbe + 0.45 V at the crest, so the hold
* (one Vbe lower) sits near 0.5 V at every corner (R*15 uA is fixed, Vbe drops on both).
* At 20 uA (start) the node is at 1.58 V (tt), 1.72 V (slow): inside vdd - 0.7.
xrdi1 deti ri1 vss rppd w=0.5u l=19u b=0
xrdi2 ri1  ri2 vss rppd w=0.5u l=19u b=0
xrdi3 ri2  ri3 vss rppd w=0.5u l=19u b=0
xrdi4 ri3  ri4 vss rppd w=0.5u l=19u b=0
xrdi5 ri4  ri5 vss rppd w=0.5u l=19u b=0
xrdi6 ri5  ri6 vss rppd w=0.5u l=19u b=0
xrdi7 ri6  ri7 vss rppd w=0.5u l=19u b=0
xrdi8 ri7  vss vss rppd w=0.5u l=19u b=0
xrdq1 detq rq1 vss rppd w=0.5u l=19u b=0
xrdq2 rq1  rq2 vss rppd w=0.5u l=19u b=0
xrdq3 rq2  rq3 vss rppd w=0.5u l=19u b=0
xrdq4 rq3  rq4 vss rppd w=0.5u l=19u b=0
xrdq5 rq4  rq5 vss rppd w=0.5u l=19u b=0
xrdq6 rq5  rq6 vss rppd w=0.5u l=19u b=0
xrdq7 rq6  rq7 vss rppd w=0.5u l=19u b=0
xrdq8 rq7  vss vss rppd w=0.5u l=19u b=0

* ---- detector followers onto the hold; collectors share one N cascode on vcas1, whose
* source sits at Vbe + 0.45..0.55 V: V_CE 0.5..0.65 V with the emitter at the hold
* level, at most 1.4 V (slow, 2.5 V) and 1.21 V (fast, 3.0 V) at the enable edge while
* the hold is still at vss.
xqfi cf deti vpk vss npn13G2 Nx=1 selft=0
xqfq cf detq vpk vss npn13G2 Nx=1 selft=0
xmcf vdd vcas1 cf vss sg13_hv_nmos w=10u l=0.5u

* ---- hold capacitor, 4 pF (51.6 um square); bleed about I_B/11 from one N device on nc
* as long as 11 sink units in series (w=4u l=22u; one device, so no floating inner nodes
* when disabled): decay 0.19 V/us at tt, 0.12 V/us at slow (I_B 5.5 uA, C x1.1).
* Ripple p-p is at most decay * 3T/4 (crests at 0 and T/4 in each period): 10.5 mV at tt.  Only the ratio
* of bleed to replica bias matters, and only logarithmically (20% is 4.7 mV of vref).
xch vpk vss cap_cmim w=51.6u l=51.6u
xmb vpk nc vss vss sg13_hv_nmos w=4u l=22u
* hold reset while disabled
xmrh vpk enb vss vss sg13_hv_nmos w=2u l=0.5u

* ---- local I_DC: a Q unit on iref (emitter vss) sinks I_DC, collector cascoded on vcas0
* (V_CE 0.45..0.55 V, like the iamp diode's 0.73 V within 0.2 V of Early).
xqr0 cq0 iref vss vss npn13G2 Nx=1 selft=0
xmc0 pd vcas0 cq0 vss sg13_hv_nmos w=10u l=0.5u

* ---- local P cascode bias: pcl = vdd - |Vgs|(P unit at I_B) - I_B*40k, so every P source
* below keeps V_SD about 0.45..0.6 V and the mirror ratio does not see the output level.
xmpb sb sb vdd vdd sg13_hv_pmos w=8u l=2u
xrpb1 sb rpb vss rppd w=0.5u l=20u b=0
xrpb2 rpb rpc vss rppd w=0.5u l=20u b=0
xrpb3 rpc rpd vss rppd w=0.5u l=20u b=0
xrpb4 rpd pcl vss rppd w=0.5u l=20u b=0
xmnb pcl nc vss vss sg13_hv_nmos w=4u l=2u

* ---- disabled: a local inverter of enb (no static current) holds the P mirror gate pd and
* the cascode gate pcl at vdd, so the P sources are hard off and no P node is left to
* leakage (the disabled operating point at -40 C needs it to converge).
xmip enl enb vdd vdd sg13_hv_pmos w=1u l=0.5u
xmin enl enb vss vss sg13_hv_nmos w=1u l=0.5u
xmpdo pd enl vdd vdd sg13_hv_pmos w=1u l=0.5u
xmpco pcl enl vdd vdd sg13_hv_pmos w=1u l=0.5u

* ---- 2 : 3 cascoded P mirror: 2 units carry I_DC, 3 units source 1.5*I_DC into the
* replica resistor (5 uA per unit).
xmpd1 sd1 pd vdd vdd sg13_hv_pmos w=8u l=2u
xmpc1 pd pcl sd1 vdd sg13_hv_pmos w=8u l=0.5u
xmpd2 sd2 pd vdd vdd sg13_hv_pmos w=8u l=2u
xmpc2 pd pcl sd2 vdd sg13_hv_pmos w=8u l=0.5u
xmpo1 so1 pd vdd vdd sg13_hv_pmos w=8u l=2u
xmpk1 vrb pcl so1 vdd sg13_hv_pmos w=8u l=0.5u
xmpo2 so2 pd vdd vdd sg13_hv_pmos w=8u l=2u
xmpk2 vrb pcl so2 vdd sg13_hv_pmos w=8u l=0.5u
xmpo3 so3 pd vdd vdd sg13_hv_pmos w=8u l=2u
xmpk3 vrb pcl so3 vdd sg13_hv_pmos w=8u l=0.5u

* ---- replica resistor: the detector's 8 units (ratio to the detector is what counts).
xrr1 vrb rr1 vss rppd w=0.5u l=19u b=0
xrr2 rr1 rr2 vss rppd w=0.5u l=19u b=0
xrr3 rr2 rr3 vss rppd w=0.5u l=19u b=0
xrr4 rr3 rr4 vss rppd w=0.5u l=19u b=0
xrr5 rr4 rr5 vss rppd w=0.5u l=19u b=0
xrr6 rr5 rr6 vss rppd w=0.5u l=19u b=0
xrr7 rr6 rr7 vss rppd w=0.5u l=19u b=0
xrr8 rr7 vss vss rppd w=0.5u l=19u b=0

* ---- replica follower, collector cascoded on vcas1 as the detector's; biased at the
* detector followers' crest current, about I_B/3 (w=4u l=6u; about 4x the bleed,
* trimmed in the block bench for a 5.0 uA balance at tt).
xqr cr vrb vref vss npn13G2 Nx=1 selft=0
xmcr vdd vcas1 cr vss sg13_hv_nmos w=10u l=0.5u
xms vref nc vss vss sg13_hv_nmos w=4u l=6u
* vref reset while disabled
xmrr vref enb vss vss sg13_hv_nmos w=2u l=0.5u

.ends peak_det
