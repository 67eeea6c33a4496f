servo_ota ac bench: the amplitude loop's gain around servo_ota with its real load
* The servo drives the gate of integ_inv's damping pair (the same device, biased as there) and a
* model of what it closes the loop through: the plant from vk to vpk, an integrator of gain kint
* (V/s per V of vk, from the plant and detector block benches at the corner), and the
* detector's lag, a pole at 1/tdet. The loop is broken at vk for ac (lbk, cbk) and closed at dc.
* benches/servo_ac.py prints fc_khz, pm_deg and the servo's gain at f0 (vk's quietness), at the
* corner's lowest plant gain (kint_lo) and its highest (kint_hi).
.param ib = {vdd < 2.6 ? 5.5u : (vdd > 2.9 ? 10.9u : 7.8u)}
.param kint = {vdd < 2.6 ? 3.7e6 : (vdd > 2.9 ? 2.67e6 : 2.85e6)}
.param tdet = {vdd < 2.6 ? 0.39u : (vdd > 2.9 ? 0.33u : 0.35u)}
.param vrefdc = 0.6
vdd vdd 0 {vdd}
venb enb 0 0
ipg pg 0 {ib}
xpgd pg pg vdd vdd sg13_hv_pmos w=8u l=2u
inc vdd nc {ib}
xncd nc nc 0 0 sg13_hv_nmos w=4u l=2u
vref vref 0 {vrefdc}

* two loops side by side: 0.7*kint and 1.4*kint
xsa vdd 0 enb pka vref outa pg nc servo_ota
xla 0 outa lsa lsa sg13_hv_pmos w=4u l=1u
rla vdd lsa 1meg
lbka outa pina 1e12
cbka pina aca 1e12
vaca aca 0 dc 0 ac 1
gpa vpa vref pina nc {0.7*kint*1e-12}
cpa vpa 0 1p
rpa vpa vref 1.59g
eda vba 0 vpa 0 1
rda vba pka 1k
cda pka 0 {tdet/1e3}

xsb vdd 0 enb pkb vref outb pg nc servo_ota
xlb 0 outb lsb lsb sg13_hv_pmos w=4u l=1u
rlb vdd lsb 1meg
lbkb outb pinb 1e12
cbkb pinb acb 1e12
vacb acb 0 dc 0 ac 1
gpb vpb vref pinb nc {1.4*kint*1e-12}
cpb vpb 0 1p
rpb vpb vref 1.59g
edb vbb 0 vpb 0 1
rdb vbb pkb 1k
cdb pkb 0 {tdet/1e3}

.nodeset v(vpa)={vrefdc} v(vpb)={vrefdc} v(pka)={vrefdc} v(pkb)={vrefdc} v(vba)={vrefdc} v(vbb)={vrefdc} v(outa)=0.9 v(pina)=0.9 v(outb)=0.9 v(pinb)=0.9
.control
ac dec 40 1k 100meg
wrdata servo_ac.txt v(outa) v(pina) v(outb) v(pinb) v(pka)
.endc
.end
