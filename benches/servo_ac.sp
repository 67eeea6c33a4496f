servo_ota ac bench: the amplitude loop's gain around servo_ota with its real load
* The servo drives the gate of integ_inv's damping pair (the same device, biased as there, with
* an estimate of the wire to it) and a model of what it closes the loop through: the plant from
* vk to vpk, an integrator of gain kint (V/s per V of vk), and the four-phase detector, a pole at
* its lag tdet and the hold's refresh delay of T/8 (a matched lossless line). The loop is broken
* at vk for ac (lbk, cbk) and closed at dc. benches/servo_ac.py prints the crossover and phase
* margin at 0.7 and 1.4 times kint (a and b) and the servo's own gain from vpk to vk.

* kint (V/s per V of vk), tdet (s) and f0 (Hz) are not set here: benches/servo_ac_run.py writes
* them as .param lines above this deck from the plant and detector decks that it runs at the
* corner (kint = -dsigma_dvk times the detector's gain per unit of ln A, tdet the detector's lag,
* f0 the plant's frequency), so a run without them stops on an unknown parameter
.param ib = {vdd < 2.6 ? 5.5u : (vdd > 2.9 ? 10.9u : 7.8u)}
* the second band (band = 1): servo_ota's banks are in (bsw at vdd); the plant and detector decks
* run in the same band
.param band = 0
ebsw bsw 0 vdd 0 {band}
.param tref = {1/(8*f0)}
.param vrefdc = 0.6
vdd vdd 0 {vdd}
venb enb 0 0
ipg pg 0 {ib}
xpgd pg pg vdd vdd sg13_hv_pmos w=8u l=2u
inc vdd nc {ib}
xncd nc nc 0 0 sg13_hv_nmos w=4u l=2u
vref vref 0 {vrefdc}

* two loops side by side: 0.7*kint and 1.4*kint
xsa vdd 0 enb pka vref outa pg nc bsw servo_ota
xla 0 outa lsa lsa sg13_hv_pmos w=4u l=1u
rla vdd lsa 1meg
cwa outa 0 20f
lbka outa pina 1e12
cbka pina aca 1e12
vaca aca 0 dc 0 ac 1
gpa vpa vref pina nc {0.7*kint*1e-12}
cpa vpa 0 1p
rpa vpa vref 1.59g
eda vba 0 vpa 0 1
rda vba vla 1k
cda vla 0 {tdet/1e3}
eta vta 0 vla 0 2
rta vta ta 1k
tda ta 0 pka 0 z0=1k td={tref}
rtla pka 0 1k

xsb vdd 0 enb pkb vref outb pg nc bsw servo_ota
xlb 0 outb lsb lsb sg13_hv_pmos w=4u l=1u
rlb vdd lsb 1meg
cwb outb 0 20f
lbkb outb pinb 1e12
cbkb pinb acb 1e12
vacb acb 0 dc 0 ac 1
gpb vpb vref pinb nc {1.4*kint*1e-12}
cpb vpb 0 1p
rpb vpb vref 1.59g
edb vbb 0 vpb 0 1
rdb vbb vlb 1k
cdb vlb 0 {tdet/1e3}
etb vtb 0 vlb 0 2
rtb vtb tb 1k
tdb tb 0 pkb 0 z0=1k td={tref}
rtlb pkb 0 1k

* the sparse solver: under KLU, gmin and source stepping both failed at slow and the transient
* op settled on a clamped servo, which reads no crossover (design notes 91 and 97)
.option sparse
.nodeset v(vpa)={vrefdc} v(vpb)={vrefdc} v(pka)={vrefdc} v(pkb)={vrefdc} v(vba)={vrefdc} v(vbb)={vrefdc} v(outa)=0.9 v(pina)=0.9 v(outb)=0.9 v(pinb)=0.9
.control
ac dec 40 1k 100meg
wrdata servo_ac.txt v(outa) v(pina) v(outb) v(pinb) v(pka)
.endc
.end
