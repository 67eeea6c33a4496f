* band_sel: band pin receiver and bank-switch driver
* band: the band pin, low (under 0.3*vdd) the 10 MHz band, high (over 0.7*vdd) the 5 MHz band;
* change it only while en is low. dl: ptat_bias's core-off signal, high while the core is off.
* bsw = band or dl: the gate of every bank switch, full rail, high with the banks in
.subckt band_sel vdd vss band dl bsw

* receiver, as en's in ptat_bias
* inv1 long and weak: crowbar well under 1 uA at band = 0.3*vdd; P/N = 3 in W/L for vdd/2
xmi1n bdi band vss vss sg13_hv_nmos w=0.5u l=20u
xmi1p bdi band vdd vdd sg13_hv_pmos w=1.5u l=20u
* inv2: full-rail input, no crowbar
xmi2n bdx bdi vss vss sg13_hv_nmos w=1u l=0.5u
xmi2p bdx bdi vdd vdd sg13_hv_pmos w=3u l=0.5u
* swb = nor(bdx, dl): series P twice the single P's width
xmnra nra bdx vdd vdd sg13_hv_pmos w=2u l=0.5u
xmnrb swb dl nra vdd sg13_hv_pmos w=2u l=0.5u
xmnrc swb bdx vss vss sg13_hv_nmos w=1u l=0.5u
xmnrd swb dl vss vss sg13_hv_nmos w=1u l=0.5u
* driver: about 0.9 pF of switch gates in about 10 ns, well inside the states' precharge
xmdp bsw swb vdd vdd sg13_hv_pmos w=8u l=0.5u
xmdn bsw swb vss vss sg13_hv_nmos w=4u l=0.5u

* wire loads: 3 fF a net and 3 fF a device terminal, written by scripts/wire_loads.py
cw_band band vss 9f
cw_bdi bdi vss 15f
cw_bdx bdx vss 15f
cw_bsw bsw vss 9f
cw_dl dl vss 9f
cw_nra nra vss 9f
cw_swb swb vss 18f

.ends band_sel
