* band_sel: the band pin's receiver and the gate of every bank switch
* band low: the 10 MHz band, every bank open while enabled; band high: the 5 MHz band, every bank
* in. bsw = band or enb, so the banks are in while the macro is disabled too: each ground-side
* plate then starts every enable at vss, where its switch's junction is unbiased, and a band is
* changed only while en is low (architecture, second pilot band).
.subckt band_sel vdd vss band enb bsw

* receiver as en's in ptat_bias: inv1 long and weak, so that at band = 0.3*vdd (0.9 V at 3.0 V,
* ff, 105 C) its crowbar current stays well under 1 uA; P/N = 3 in W/L puts its switching point
* near vdd/2
xmi1n bdi band vss vss sg13_hv_nmos w=0.5u l=20u
xmi1p bdi band vdd vdd sg13_hv_pmos w=1.5u l=20u
* inv2 sees a full-rail input: no crowbar
xmi2n bdx bdi vss vss sg13_hv_nmos w=1u l=0.5u
xmi2p bdx bdi vdd vdd sg13_hv_pmos w=3u l=0.5u
* swb = nor(bdx, enb): series P of twice the single P's width, as en's nor in ptat_bias
xmnra nra bdx vdd vdd sg13_hv_pmos w=2u l=0.5u
xmnrb swb enb nra vdd sg13_hv_pmos w=2u l=0.5u
xmnrc swb bdx vss vss sg13_hv_nmos w=1u l=0.5u
xmnrd swb enb vss vss sg13_hv_nmos w=1u l=0.5u
* driver: the gates of the two 160 um state switches and the loop's small ones, about 0.9 pF;
* 8/0.5 and 4/0.5 move it in about 10 ns, well inside the 0.4 us between enb's fall and the
* states' release, so the band-1 banks are open before the states run
xmdp bsw swb vdd vdd sg13_hv_pmos w=8u l=0.5u
xmdn bsw swb vss vss sg13_hv_nmos w=4u l=0.5u

* wire loads: 3 fF a net and 3 fF a device terminal, written by scripts/wire_loads.py
cw_band band vss 9f
cw_bdi bdi vss 15f
cw_bdx bdx vss 15f
cw_bsw bsw vss 9f
cw_enb enb vss 9f
cw_nra nra vss 9f
cw_swb swb vss 18f

.ends band_sel
