* band_sel: the band pin's receiver and the gate of every bank switch
* band low: the 10 MHz band, every bank open while the bias core runs; band high: the 5 MHz band,
* every bank in. bsw = band or dl, where dl (ptat_bias) is high while the bias core is off: each
* ground-side plate sits at vss while the macro is off, where its switch's junction is
* unbiased, and in the first band the banks open as soon as en starts the core, before iamp's
* 10 uA precharges the states: held in until enb fell, the banks doubled the charge that iamp's
* diode gives the states on the way up and delayed the bias and the release by 0.5 us (design
* notes). A band is changed only while en is low (architecture, second pilot band).
.subckt band_sel vdd vss band dl bsw

* receiver as en's in ptat_bias: inv1 long and weak, so that at band = 0.3*vdd (0.9 V at 3.0 V,
* ff, 105 C) its crowbar current stays well under 1 uA; P/N = 3 in W/L puts its switching point
* near vdd/2
xmi1n bdi band vss vss sg13_hv_nmos w=0.5u l=20u
xmi1p bdi band vdd vdd sg13_hv_pmos w=1.5u l=20u
* inv2 sees a full-rail input: no crowbar
xmi2n bdx bdi vss vss sg13_hv_nmos w=1u l=0.5u
xmi2p bdx bdi vdd vdd sg13_hv_pmos w=3u l=0.5u
* swb = nor(bdx, dl): series P of twice the single P's width, as en's nor in ptat_bias
xmnra nra bdx vdd vdd sg13_hv_pmos w=2u l=0.5u
xmnrb swb dl nra vdd sg13_hv_pmos w=2u l=0.5u
xmnrc swb bdx vss vss sg13_hv_nmos w=1u l=0.5u
xmnrd swb dl vss vss sg13_hv_nmos w=1u l=0.5u
* driver: the gates of the two 160 um state switches and the loop's small ones, about 0.9 pF;
* 8/0.5 and 4/0.5 move it in about 10 ns, long before the states' precharge
* is done, so the first band's banks are open while it runs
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
