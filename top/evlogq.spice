* evlogq: quadrature current-mode oscillator, 10 MHz, IHP SG13G2
* Two lossless log-domain integrators in a loop, w0 = I_B/(V_T*sqrt(C1*C2)) = ln(8)/(R*sqrt(C1*C2))
* with I_B = V_T*ln(8)/R from ptat_bias. peak_det reads the crests of I, -I, Q and -Q against a
* replica of I_DC/2 and servo_ota sets integ_inv's damping current through vk until they agree.
.subckt evlogq vdd vss en band iamp ioi ioq
* band low: the 10 MHz band; band high: the 5 MHz band (change it only while en is low)
xbs vdd vss band dl bsw band_sel
xbias vdd vss en iamp enb pg pc nc vcas0 vcas1 iref nref dl ptat_bias
* ab: integ_inv's level shift V(c1) + Vbe(I_B) into integ_ni's follower
* ba: integ_ni's copy of I_Q, sunk from integ_inv's input diode
* deti, detq: I_DC - i of each state; detib, detqb: I_DC + i
xinv vdd vss enb ba ab ioi deti detib vk pg pc nc vcas0 vcas1 iref vbtq vbrq nref bsw integ_inv
xni vdd vss enb ab ba ioq detq detqb pg pc nc vcas0 vcas1 iref vbti vbri nref bsw integ_ni
xpk vdd vss enb deti detib detq detqb vpk vref pg nc vcas0 vcas1 ti tib tq tqb nref bsw peak_det
* vpk above vref raises vk: more damping
xsv vdd vss enb vpk vref vk pg nc bsw servo_ota
* nref: the I_DC line of every window and of the replica; ti, tib, tq, tqb: the det strings'
* midpoints; vbti, vbri: integ_ni's trim, which sets I's mean; vbtq, vbrq: integ_inv's, which
* sets Q's
xct vdd vss enb ti tib tq tqb vbti vbri vbtq vbrq pg nc nref vcas1 centre
.ends evlogq
