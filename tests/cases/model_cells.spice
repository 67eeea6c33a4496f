* Cases for benches/model.py's cell_caps: the loop's cells cut down to the caps on the model's
* nodes and the devices on their far plates. integ_inv and servo_ota as schematics;
* integ_ni and peak_det as an extraction writes them (instances renumbered, a far plate on an
* unlabelled net, wiring capacitance on the nets). Expected sizes in tests/cases/model.json.
.subckt integ_inv vdd vss enb in out c1 bsw
xc1 c1 vss cap_cmim w=55.7u l=55.7u
xc1b c1 p1 cap_cmim w=56.3u l=56.3u
xms1 p1 bsw vss vss sg13_hv_nmos w=160u l=0.45u ng=16
* another cap on c1 whose far plate a non-bank device also reaches: fixed
xcx c1 pre cap_cmim w=20u l=20u
xmpu pre enl vdd vdd sg13_hv_pmos w=1u l=0.5u
.ends integ_inv
.subckt integ_ni vdd vss enb c2 kk bsw
X6 c2 vss cap_cmim l=53.3u
+ w=53.3u
X9 c2 a_120_44# cap_cmim l=53.9u w=53.9u
X10 a_120_44# bsw vss vss sg13_hv_nmos ad=1p pd=2u as=1p ps=2u w=160u l=0.45u
C3 a_120_44# vss 0.12f
* the kick cap: kk also meets the kick's own switches, so it is fixed; its bank is not
X70 c2 kk cap_cmim l=17u w=17u
X71 c2 kb cap_cmim l=17u w=17u
X72 kb bsw kk vss sg13_hv_nmos w=4u l=0.45u
X73 kk prk vss vss sg13_hv_nmos w=10u l=0.5u
C4 c2 vss 0.3f
.ends integ_ni
.subckt peak_det vdd vss vh vpk bsw
X1 vh vss cap_cmim l=29.4u w=29.4u
X2 vh ph cap_cmim l=29.4u w=29.4u
X3 ph bsw vss vss sg13_hv_nmos w=4u l=0.45u
X4 vpk vss cap_cmim l=12.9u w=12.9u
X5 vpk pv cap_cmim l=12.9u w=12.9u
X7 pv bsw vss vss sg13_hv_nmos w=1u l=0.45u
.ends peak_det
.subckt servo_ota vdd vss x1 m out bsw
xcc x1 m cap_cmim w=58.9u l=58.9u
* m is the Miller branch's, which Rz reaches too: Cc is fixed, its bank on mb is not
xrz10 z9 m vss rppd w=0.5u l=100u b=0
xccb x1 mb cap_cmim w=58.9u l=58.9u
xmscn mb bsw m vss sg13_hv_nmos w=4u l=0.45u
xmscp mb bswb m vdd sg13_hv_pmos w=8u l=0.45u
xmbi bswb bsw vdd vdd sg13_hv_pmos w=2u l=0.5u
.ends servo_ota
