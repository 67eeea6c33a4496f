* evlogq: quadrature current-mode oscillator, 10 MHz, IHP SG13G2 (top level).
*
* Two class-A sink currents at the pins ioi and ioq (80 uA DC + 40 uA peak each, Q lagging I by
* 90 degrees) from a loop of two lossless log-domain integrators:
*   integ_ni : C2*V_T*dI_Q/dt = I_B*(I_I - I_DC)             (x_Q =  (B/s)*x_I)
*   integ_inv: C1*V_T*dI_I/dt = I_B*(I_DC - I_Q) + I_I*I_d   (x_I = -(A/s)*x_Q)
* so w0 = I_B/(V_T*sqrt(C1*C2)) = ln(8)/(R*sqrt(C1*C2)) with I_B = V_T*ln(8)/R from ptat_bias.
* peak_det holds the crest of both states against a replica of 1.5*I_DC; servo_ota drives the
* damping current I_d (through vk) until they agree. No logic: en goes to the enable receiver.
*
* Pins: vdd vss en iamp ioi ioq
*   vdd  2.5 to 3.0 V; en on above 0.7*vdd, off below 0.3*vdd; iamp 10 uA sourced into the pin
*   ioi, ioq  sink outputs into a load held at 1.0 to 1.6 V
.subckt evlogq vdd vss en iamp ioi ioq
xbias vdd vss en iamp enb pg pc nc vcas0 vcas1 iref ptat_bias
* ab: integ_inv's level shift, V(c1) + Vbe(I_B), into integ_ni's follower
* ba: integ_ni's copy of I_Q, sunk from integ_inv's input diode
xinv vdd vss enb ba ab ioi deti vk pg pc nc vcas0 vcas1 iref integ_inv
xni vdd vss enb ab ba ioq detq pg pc nc vcas0 vcas1 iref integ_ni
xpk vdd vss enb deti detq vpk vref iref pg nc vcas0 vcas1 peak_det
* vpk above vref raises vk: more damping, so the amplitude falls
xsv vdd vss enb vpk vref vk pg nc servo_ota
.ends evlogq
