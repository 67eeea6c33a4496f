# evlogq datasheet

evlogq is a quadrature current-mode sine source, a hard macro on IHP SG13G2 for an optical-link
transceiver. It delivers two class-A sink currents, I and Q, with Q lagging I by 90 degrees,
each 80 uA DC with 40 uA of AC peak near 10 MHz, from one 2.5 to 3.0 V rail over -40 to 105 C.
The receive path uses them to put a pilot tone on the laser bias and to demodulate the monitor
photodiode in I and Q. The oscillator needs no trim and no clock. An enable pin starts it from
the disabled state, and a 10 uA reference current into the pin iamp sets its amplitude.

## 1. The design

### Block diagram

```
 en, iamp ──> [ptat_bias]  enable receiver, ΔVbe/rppd core (1:8), start-up, vcas0/vcas1 rails,
                  │        iamp input diode, iref (its buffered copy), the I_DC line nref
                  │  enb pg pc nc vcas0 vcas1 iref nref ──> every block
                  v
        ┌──────── ab = V(c1) + Vbe(I_B) (q2, a diode from c1) ──────────────┐
        │                                                                   v
 [integ_inv]  C1·V_T·dI_I/dt = I_B·(I_DC − I_Q) + I_I·I_d(vk)     [integ_ni]  C2·V_T·dI_Q/dt = I_B·(I_I − I_DC)
   │   │   ^    input diode carries 2·I_DC − I_Q                    │   │    │
   │   │   └──────────────── ba: copy of I_Q (sink) ─────────────────┘   │    │
   │   └─ ×8 pin stage ──> ioi                         ×8 pin stage ──> ioq  │
   └─ deti, detib ───────> [peak_det] <────────────────────── detq, detqb
                            vpk: one hold on four followers, the crests of I, −I, Q and −Q
                            (refreshed every T/4); vref: replica at an AC peak of I_DC/2
                              v
                         [servo_ota] ── vk ──> integ_inv's damping input (zero near nc)

 [centre]  two centring loops: the det strings' midpoints of each state (ti/tib, tq/tqb) into a
           hold cap between vbt and vbr of the other integrator, whose qt base then scales its
           E- term by exp(trim): I's mean onto integ_inv's window through integ_ni, Q's onto
           integ_ni's window through integ_inv
```

The macro holds seven leaf blocks, each one hand-written SPICE subcircuit: ptat_bias,
integ_inv, integ_ni, peak_det, servo_ota, centre and band_sel (the band pin's receiver, section
7). integ_inv and integ_ni, with their state capacitors and their second-band banks, mirrors and
pin stages, are drawn in Magic. ptat_bias, peak_det, servo_ota, centre and band_sel are not
drawn yet. Every window (each integrator's 2·I_DC) and peak_det's replica
current are 8/2 N copies of one I_DC line, nref, from ptat_bias.

### Technique

The oscillator is a loop of two lossless log-domain integrators, the structure of
"Log-Domain Current-mode Quadrature Sinusoidal Oscillator" (Prommee, Prapakorn and Swamy),
sections 2.1 and 3. Each integrator holds its state as the collector current of an npn13G2
whose base-emitter voltage sits on a grounded cap_cmim capacitor, so the capacitor voltage is
the logarithm of the state current. Translinear loops around that capacitor turn the linear
current equation into a voltage equation on the capacitor, as the lossless integrators of the
same paper (section 2.2) and of "Log-domain Current-mode Third-order Sinusoidal Oscillator"
(Prommee and Angkeaw, sections II.B and II.C) do. The two integrators obey

    integ_inv:  C1·V_T·dI_I/dt = I_B·(I_DC − I_Q) + I_I·I_d(vk)
    integ_ni:   C2·V_T·dI_Q/dt = I_B·(I_I − I_DC)

With x_I = I_I − I_DC and x_Q = I_Q − I_DC this is x_Q = (B/s)·x_I and x_I = −(A/s)·x_Q with
A = I_B/(C1·V_T) and B = I_B/(C2·V_T), so s² + AB = 0 and

    w0 = sqrt(AB) = I_B / (V_T·sqrt(C1·C2))

At j·w0, x_Q = −j·x_I, so Q lags I by 90 degrees. I_B comes from a delta-Vbe core, the
difference of the base-emitter voltages of one npn13G2 and eight in parallel across an rppd
resistor R:

    I_B = nf·V_T·ln(8) / R

The integrators' transconductance carries the same nf·V_T, which therefore cancels:

    w0 = ln(8) / (R·sqrt(C1·C2)),   f0 = ln(8) / (2·pi·R·sqrt(C1·C2))

The frequency follows R times C and not temperature. Its tempco is that of rppd (tc1 170 ppm/K,
tc2 0.4 ppm/K²) and of cap_cmim (3.6 ppm/K), which by themselves move f0 by about +1.0% at -40 C
and -1.6% at 105 C from its 27 C value. With R = 27.2 squares of rppd (7.07 kohm at the kit's
260 ohm per square) and C1 = C2 = 4.76 pF the formula gives 9.8 MHz. The macro measures
9.431 MHz at tt (osc, CI's run of commit 74ede17).

The quadrature paper builds a lossless integrator as a lossy one with matched positive feedback (section
2.2), and its inverting integrator adds a current mirror at the output. On this
kit, which draws every npn13G2's area with 10% sigma, that construction keeps a residual damping
of about 20% sigma, some 11 degrees of quadrature error. Each integrator here is lossless by
construction instead. The E+ term enters the state node through an emitter follower, and the E−
term, I_B·I_DC/I, leaves it through a translinear cross-over of three Q units (qc, qt, qs) with
no mirror on the state node. Both terms reach the capacitor divided by the state current, so a
mismatched device moves the gain or the DC level of the state, not its damping. integ_inv's
input diode carries the complement 2·I_DC − I_Q of integ_ni's copy, so the inversion costs no
mirror either. The only term
that is not lossless is the damping current I_d(vk) into C1, which the amplitude loop sets.

The class-A level I_DC is a copy of iamp (10 uA), constant over temperature, so the core runs
at a modulation index of 0.5. The time constants come from I_B, which is PTAT (7.81 uA at tt,
5.51 uA at slow and 10.9 uA at fast in ptat_bias's deck of the model bench, CI's run of commit
24fce1a). Each output is a cascoded ×8 sg13_hv current stage
fed from qt's collector, identical in the two integrators, so that their own lags cancel
between the pins.

### Amplitude loop

A lossless loop keeps whatever amplitude it starts with, so a servo holds it. peak_det reads
the amplitude, servo_ota compares it with a reference, and the damping input of integ_inv
closes the loop.

- peak_det: each integrator gives two copies of its state, I_DC − i on det and I_DC + i on detb,
  each into its own 79 kohm rppd load. The four copies (I, −I, Q and −Q) are AC-coupled onto one
  bias, and four npn13G2 emitter followers put their crests on one 1.3 pF hold, which is
  refreshed every quarter period and followed by a 50 kohm and 0.3 pF filter. The detector reads
  0.283 / 0.317 / 0.247 V per unit of ln A at tt / slow / fast, with a lag of 66 / 78 / 56 ns
  that holds the refresh's mean delay of T/8 (the model bench's peak_det deck, CI's run of
  commit 24fce1a). The followers' bases sit at vbb, a Q
  unit under one load unit (Vbe + 0.25 V, 1.0 V at tt). vref is a replica follower at I_B·0.6
  whose base is 0.43R·I_DC above vbb, equal to vpk at an AC peak of I_DC/2 on every copy and
  near 0.62 V (0.620 / 0.607 / 0.643 V at tt / slow / fast, osc, CI's run of commit 74ede17), so
  its spread under mismatch is that of 0.43R·I_DC alone.
- servo_ota: a two-stage Miller OTA in sg13_hv. Its first stage is a degenerated P pair
  (1.2 Mohm of rhigh in four units), and its Miller branch carries Rz (ten rppd units) and Cc
  (48.1 um square of cap_cmim), so that vk = vk0 + Gm·D(s)·(Rz + 1/(s·Cc))·(vpk − vref). The
  loop is type 2. Cc is 2/3 of its earlier 5.2 pF, so the zero is 1.5 times faster (design note
  163): Rz·Cc is 1.709 / 1.958 / 1.444 us at tt / slow / fast (rz 491 / 512 / 461 kohm, Cc 3.48 /
  3.82 / 3.13 pF), a zero at 81 to 110 kHz. A lead pays for the faster zero and for the plant's
  own lag of 4 to 10 deg at the crossover (design notes 151 and 155): 1 pF of cap_cmim across two
  of Rd's four units bypasses half of Rd at high frequency, so Gm carries a doublet
  D(s) = (1 + s/w_dz)/(1 + s/w_dp), a zero and a pole 1.5 to 1.8 times apart, at and below the
  crossover (216 / 360 kHz at tt, 127 / 229 at slow, 401 / 606 at fast). A 20 fF capacitor
  across Rz makes vk's filter a pole pair near 10 MHz (10.77 / 9.84 / 10.89 MHz; with the wire
  loads, a lead near 30 MHz and a peak near f0, design note 102). Every figure of this item but
  the drawn sizes is the model bench's fit of servo_ota's deck in CI's run of commit 24fce1a.
  Both the output and the integrating node are clamped, so nothing winds up.
- Damping input: a P pair in integ_inv compares vk with nc on an I_B/2 tail, with 120 kohm of
  degeneration a side (linear over nc ± 0.55 V; 2.64 / 2.19 / 3.16 uA/V at tt / slow / fast in
  the model bench's integ_inv_gd deck, CI's run of commit 24fce1a), and steers up to ±I_B/4
  into C1. vk higher gives more damping.

### Centring loops

Each state's mean is set by the other integrator's balance, through the area ratios of about
ten translinear devices, so under mismatch it spread about 30% of I_DC at one sigma against
its own window (2·I_DC of its own cell). centre holds each mean on its window's middle. Its
loop for I reads integ_inv's detector pair at the det strings' midpoints, whose difference is
R·(<I> − I_DC) (0.79 V a unit of the mean's error over I_DC), through 2 Mohm and 0.1 pF a side.
A degenerated P pair with a 1:2 symmetric output (0.55 uS) charges 10 pF between integ_ni's
vbt and vbr. vbt is qt's base, so the trim (vbt − vbr)/(nf·V_T) scales integ_ni's E- term by
exp(trim), the same loop gain for any draw, tau about 0.62 us at tt (design note 96). Q's loop
is the same, from integ_ni's pair into integ_inv's vbt. A replica Q unit at I_DC feeds qt's base
current into each vbt, and a transmission gate holds each trim at zero while disabled and until about 0.1 us after
the states' release, so every enable starts from a trim of zero. osc prints both converged trims
(trim_i, trim_q), which the rows trim_i and trim_q hold within ±0.3 at the nominal corners
(-0.036 to -0.001 in CI's run of commit 74ede17).


While disabled, both states are precharged to I_DC on iref (iamp's diode voltage, driven for the
last 0.4 us of the hold by a unity buffer so that the held states' imbalance does not move the
I_DC line, design note 108), the followers' bases are preset on
vbb, the hold is preset on vref and servo_ota's Cc is shorted. All four are released together
about 0.4 us after the internal enable falls. That falls about 0.5 us after the bias core and
vcas0 are up and vdd has passed a supply-good level, on a timer whose 0.6 pF hangs from vdd, so
that it starts held on any supply ramp and a power-up with en tied to vdd is precharged and
released as an en edge is, once the supply can carry the states. The level is a divider of vdd
against the core's Vbe plus a PTAT offset, with no hysteresis: about 2.23 to 2.40 V over the
corners and -40 to 105 C (design notes 170 and 172). At the release integ_ni's 0.43 pF kick capacitor pulls its state node down by
nf·V_T·ln 2, so I_Q starts at I_DC/2, the trough of the final swing, and the servo only trims.

## 2. Moves to this process

The published quadrature oscillator is an NPN core whose bias currents come from NPN and PNP
current mirrors, with a fixed stage gain ("Log-Domain Current-mode Quadrature Sinusoidal
Oscillator", sections 4.5 and 5). Each change made for SG13G2 is listed here with its reason.

**Cascoded sg13_hv PMOS mirrors, because there is no fast PNP.** The kit's only fast bipolar is
the npn13G2. Every current into a node from vdd is therefore an sg13_hv PMOS unit (w 8 um,
l 2 um, one I_B on pg) under a PMOS cascode (w 8 um, l 0.5 um, on pc). The pc diode leaves each
P source about 0.15 V past saturation. The I_DC mirror of ptat_bias is the exception. It uses
wide uncascoded devices (w 60 um, l 2 um) in weak inversion, because vcas1 sits only 0.2 V under
vdd at the slow corner. The pin stage keeps P devices out of its signal path altogether. Two P
units push a fixed 2·I_DC into the N diode, qt sinks the state from it, and the ×8 N mirror,
whose gates are driven by an npn follower, carries 8·(I_DC − i) to the pin. In the drawn core,
a P diode in that path lagged by an angle that moved with the class-A current and doubled the
pins' HD2.

**Cascoded NPN collectors, because npn13G2 breaks down near 1.6 V.** The kit gives npn13G2 a
V_CE limit of 1.6 V. Every NPN collector in the translinear loops, copies and followers is held
by an sg13_hv NMOS cascode on one of two tracking rails. vcas0 serves NPNs whose emitters are at
vss, and vcas1, one Vbe higher, serves NPNs stacked one Vbe up. Each rail comes from a replica of
an NPN stack and puts the cascode's source at 0.45 to 0.55 V at every corner. While disabled,
the rails and the core's bases and collectors are pulled to vss, so every V_CE is zero by
construction. The vce bench reads every npn13G2 disabled, enabled and at both enable edges, and
through a 5 us supply ramp with en tied to vdd (rows npn_vce_max_ramp, npn_vce_max, npn_vce_min
and npn_veb_rev): the largest V_CE is 1.420 V at the slow corner (peak_det's follower xqfi)
and 1.298 / 1.352 / 1.261 V through the tied ramp at tt / slow / fast (integ_ni's pin-stage
follower xqh), the smallest settled V_CE
0.347 V at the fast corner (integ_inv's pin-stage follower xqh), and the largest reverse V_EB
0.532 V at fast (the same follower; CI's run of commit 74ede17).

**Delta-Vbe bias, because it cancels V_T.** The core is one Q unit against eight separate Q
units across an rppd resistor of w 1 um and l 27.2 um, with a cascoded PMOS mirror. It gives
I_B = nf·V_T·ln 8/R, 7.8 uA at tt, and with it w0 = ln(8)/(R·sqrt(C1·C2)). The eight units are
separate instances, so that their area draws average. A start-up branch injects current until
I_B exceeds about 1 uA, under a quarter of its nominal value at every corner, and then turns
off. The nf of npn13G2 cancels between the core and the integrators.

**An amplitude servo in place of a fixed stage gain.** The quadrature paper sets a fixed stage
gain k above 1 (k = 1.472 in its section 5), and the oscillation grows until the transistors'
own nonlinearity stops it. A fixed overdrive cannot hold amplitude and THD across process,
supply and temperature. evlogq keeps both integrators lossless and closes a loop on the one
non-lossless term. The detector reads the four crests against a replica of I_DC/2, servo_ota
integrates the error, and the damping input of integ_inv sets the growth. The amplitude then
follows iamp at every corner (41.66 to 43.03 uA of AC peak of pin I against 40 uA over tt, slow
and fast, osc, CI's run of commit 74ede17).


## 3. Pins and operating conditions

### Pins

| pin | direction | level | function |
|---|---|---|---|
| vdd | supply | 2.5 to 3.0 V | analog rail; 0.505 mA at tt while oscillating (osc, CI's run of commit 74ede17), the pins' DC excluded |
| vss | ground | 0 V | ground of every block, substrate |
| en | input | low below 0.3·vdd, high above 0.7·vdd | enable; a transistor-level receiver of sg13_hv inverters switching near vdd/2; inside, a supply-good level holds the macro while vdd is under about 2.23 to 2.40 V (a 60 us tied ramp of ptat_bias alone at each corner, design note 172) |
| band | input | low below 0.3·vdd, high above 0.7·vdd | pilot band: low for the first band (9.431 MHz at tt), high for the second (4.798 MHz at tt, freq_band2_tt; both osc, CI's run of commit 74ede17); a receiver like en's; change it only while en is low |
| iamp | input, current sourced into the pin | 10 uA; the pin sits one Vbe up (0.726 V at tt, measured while disabled) | amplitude and class-A reference: I_DC = iamp |
| ioi | output, current sink | held at vload, 1.0 to 1.6 V | output I, 8·(2·I_DC − I_I): 80 uA DC and 40 uA peak |
| ioq | output, current sink | held at vload, 1.0 to 1.6 V | output Q, 8·(2·I_DC − I_Q): 80 uA DC and 40 uA peak, lagging I by 90 degrees |

The output pins sink current from a load that holds them at a voltage vload. Each pin stage is
a cascoded ×8 N mirror of 2·I_DC less its state, so the AC of both pins is inverted alike and Q
still lags I. The pins' DC and AC both follow iamp. A step of iamp from 10 to 11 uA moves pin
I's AC peak from 42.04 to 47.32 uA (loopstep, tt). The enable bench reads the pins' DC at
77.7 uA (I) and 79.4 uA (Q) at tt, 78.5 and 79.7 uA at slow, and 77.2 and 79.6 uA at fast.
While the bias rails start after en rises, and after a re-enable 1, 0.2 or 3 us after a
disable, either pin stays under a bound of 1.25 times the DC plus the AC peak (enable bench,
pin_spike_ratio 0.906 / 0.919 / 0.854 at tt / slow / fast). All three from CI's run of commit
74ede17. On a disable, the
bias keeps its core, its rails and the I_DC line up for 0.3 to 0.6 us while the I_DC line's
shared gate (nref) and the internal enable drop, so that every block is empty before the next
enable and a re-enable inside that time finds the rails at their levels.

With en tied to vdd the macro is held from the start of the supply ramp until vdd passes the
supply-good level, above the states' headroom (about 2.15 V at fast and 2.33 V at slow, design
note 117) and under the 2.5 V supply, and it then starts as from an en edge, about 0.5 us later.
After tied ramps of 0.1, 1, 3, 5 and 7 us both pins' envelopes are within 10% of their final
values at most 2.77 / 3.01 / 2.44 us after the ramp at tt / slow / fast (ramp_settle, the worst
on the 0.1 us ramp), and 30 us after the ramp the oscillation is osc's: 9.320 / 7.839 / 11.23
MHz, quadrature 0.267 / 0.136 / 0.481 deg, peaks 41.5 to 43.0 uA (I) and 42.3 to 43.9 uA (Q) on
every ramp (the ramp bench at its 4 ns step, where frequency reads up to 2% low against osc's
step). THD after the ramp is read at osc's step by make ramp-fine, not by CI: 0.322 / 0.489% at tt, 0.260 / 0.188% at slow and 0.643 / 0.778% at fast for I and Q on every ramp, osc's own figures (design notes 171 and 173). On
a 30 us tied ramp the pins stay under the bound above (pin_ramp 0.898 / 0.918 / 0.880 at tt /
slow / fast, the largest pin current reached at vdd 2.43 / 2.50 / 2.57 V, after the release,
startup). The figures of this paragraph are CI's run of commit 74ede17 (ramp and startup;
design notes 170 to 172), THD that commit's make ramp-fine. The level has no hysteresis, so a
supply that sags across it at the release through a source impedance can cross it again (review
P4); no bench feeds vdd through one. A supply dip with en high that stays above the level does
not pass through the disabled state, and how the macro comes back from one depends on where in
the cycle it lands (design note 167); a dip under the level was not run on this circuit. A supply step of 0.1 V in 10 ns, once settled, moves
the envelope by at most the supply_step figure below. The I_DC line that sets every window
carries 5 pF, charged on a replica diode while the rails start and joined to the line once they
run, so a supply edge's charge on the line reaches the windows spread over about a period
(design notes 116 and 120).

iamp must be sourced in every state. While disabled the macro draws 6.5 nA at tt from vdd, and
the iamp pin stays at 0.62 to 0.81 V. en must be driven to a legal level. At 0.3·vdd the macro
stays off (at most 0.185 uA from vdd), and at 0.7·vdd it runs (pin I's AC peak 41.74 to
43.28 uA). All from the enable bench at tt, slow and fast, CI's run of commit 74ede17.


### Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply vdd | 2.5 | 2.75 | 3.0 | V |
| temperature | -40 | 27 | 105 | C |
| iamp | | 10 | | uA |
| output pin voltage vload | 1.0 | 1.3 | 1.6 | V |
| en, low | 0 | | 0.3·vdd | V |
| en, high | 0.7·vdd | | vdd | V |
| band, low (first band) | 0 | | 0.3·vdd | V |
| band, high (second band) | 0.7·vdd | | vdd | V |

The figures are characterised at three corners. The benches hold both pins at the corner's
vload.

| corner | process (MOS) | res, cap, hbt | vdd | temperature | vload |
|---|---|---|---|---|---|
| tt | tt | typical | 2.75 V | 27 C | 1.3 V |
| slow | ss | wcs | 2.5 V | -40 C | 1.0 V |
| fast | ff | bcs | 3.0 V | 105 C | 1.6 V |

## 4. evlogq has no logic

The enable is a transistor-level receiver, two sg13_hv inverters inside ptat_bias, and the
macro holds no other digital circuit, no register and no state machine. There is no RTL, so
no logic bench, no reset test, no OpenROAD flow and no planted logic fault applies to it.
Sign-off reports its logic, Liberty and timing checks as not applicable for that reason.

## 5. Electrical characteristics

Every figure in the tables below comes from CI's sign-off run of commit 74ede17 on a clean clone
(`.ci/run`, SIGNOFF OPEN with every miss on the pending list), but the ramp rows' THD, which
comes from that commit's make ramp-fine, and the table of the Verilog-A
model's figures corner by corner, which comes from CI's run of commit 24fce1a, the tree before
the release timer's capacitor moved to vdd (design note 167). Figures in the text name their runs. In every
bench of the macro, integ_ni and integ_inv are taken from their extracted layouts (capacitance
only) and ptat_bias, peak_det, servo_ota, centre and band_sel from their schematics, each with an
estimate of its wiring capacitance (3 fF a net and 3 fF a device terminal); signoff's own
table labels every row "schematic" all the same (netlist_label on the pending list). The band pin is
low (the first band) in these tables; the second band's are in section 7. The source column names this netlist "extracted core". Rows
measured on one drawn cell alone say "extracted cell", and rows of the Verilog-A model say
"model". The typical figure is the tt corner's. Min and max are taken over tt, slow and fast,
and the corner that gives each is named. A figure in brackets comes from a corner at which its
row is not judged. osc steps at 1 ns at tt and slow and 0.4 ns at fast, and at 2 ns on the
mismatch seeds.

### Frequency

| parameter | min | typ | max | unit | limit | source, bench | status |
|---|---|---|---|---|---|---|---|
| frequency, freq | 7.907 (slow) | 9.431 | 11.41 (fast) | MHz | 7.5 to 12.5 | extracted core, osc | met |
| frequency at tt alone, freq_tt | | 9.431 | | MHz | 7.5 to 12.5 | extracted core, osc | met |
| drift from the 27 C value over -40 to 105 C, freq_tempco | 1.837 (fast) | 2.025 | 2.352 (slow) | % | at most 4 | extracted core, tempco | met |
| lowest frequency over -40, 27 and 105 C, freq_low_temp | 7.602 (slow) | 9.242 | 11.4 (fast) | MHz | at least 7.5 | extracted core, tempco | met |
| highest frequency over -40, 27 and 105 C, freq_high_temp | 7.91 (slow) | 9.56 | 11.75 (fast) | MHz | at most 12.5 | extracted core, tempco | met |
| model against transistors on frequency, model_freq | | 0.1032 | | % | at most 3, tt | model against extracted core, model | met |
| model against transistors at slow and fast, model_freq_ends | 0.01291 (slow) | (0.1032) | 0.2031 (fast) | % | at most 3 | model against extracted core, model | met |

### Waveform

| parameter | min | typ | max | unit | limit | source, bench | status |
|---|---|---|---|---|---|---|---|
| THD of output I, thd_i | 0.2594 (slow) | 0.3217 | 0.6429 (fast) | % | at most 1 | extracted core, osc | met |
| THD of output Q, thd_q | 0.1874 (slow) | 0.4883 | 0.7775 (fast) | % | at most 1 | extracted core, osc | met |
| THD of I, stretch, thd_i_stretch | | 0.3217 | | % | at most 0.5 | extracted core, osc | met (stretch) |
| THD of Q, stretch, thd_q_stretch | | 0.4883 | | % | at most 0.5 | extracted core, osc | met (stretch) |
| quadrature error, quad | 0.09137 (slow) | 0.1832 | 0.358 (fast) | deg | at most 2 | extracted core, osc | met |
| quadrature error at tt alone, quad_tt | | 0.1832 | | deg | at most 2 | extracted core, osc | met |
| quadrature error, stretch, quad_stretch | | 0.1832 | | deg | at most 1 | extracted core, osc | met (stretch) |
| quadrature error under mismatch, 30 seeds at tt, quad_mismatch | 0.024 | 0.293 (median) | 0.741 | deg | at most 2, every seed | extracted core, osc at a 2 ns step | pending: 27 of 30 seeds read a figure |
| AC peak of output I, peak_i | 41.66 (slow) | 42.1 | 43.03 (fast) | uA | 34 to 46 | extracted core, osc | met |
| AC peak of output Q, peak_q | 42.4 (slow) | 42.87 | 43.88 (fast) | uA | 34 to 46 | extracted core, osc | met |
| THD of I and Q, fast with both pins at 1.0 V, thd_i_fast_1v0, thd_q_fast_1v0 | | | 0.629, 0.827 (fast) | % | at most 1 | extracted core, osc | met |
| quadrature error, fast at 1.0 V, quad_fast_1v0 | | | 0.349 (fast) | deg | at most 2 | extracted core, osc | met |
| AC peaks of I and Q, fast at 1.0 V, peak_i_fast_1v0, peak_q_fast_1v0 | | | 42.81, 43.65 (fast) | uA | 34 to 46 | extracted core, osc | met |
| THD of I and Q, slow with both pins at 1.6 V, thd_i_slow_1v6, thd_q_slow_1v6 | 0.259, 0.185 (slow) | | | % | at most 1 | extracted core, osc | met |
| quadrature error, slow at 1.6 V, quad_slow_1v6 | 0.094 (slow) | | | deg | at most 2 | extracted core, osc | met |
| AC peaks of I and Q, slow at 1.6 V, peak_i_slow_1v6, peak_q_slow_1v6 | 41.79, 42.53 (slow) | | | uA | 34 to 46 | extracted core, osc | met |

THD is that of the AC part of each pin, harmonics 2 to 10, over the whole cycles of the last
5.9 us of a 17.9 us run, from 11 us after en. The quadrature error is |phase(I) − phase(Q) − 90| from the
fundamentals.

The corners pair slow with 1.0 V and fast with 1.6 V on the pins; the rows with 1.0 and 1.6 V
in their names hold the other end of the load range at those corners.

quad_mismatch is not met on this netlist: in CI's run of commit 74ede17, 27 of the 30 mismatch
seeds at tt (osc at its 2 ns step) read a figure, all within 2 deg (0.002 to 0.640 deg), and
three read none because their envelope still moves by over 1% across the window: seed 10 by
-4.76% (trim_q -0.78), seed 12 by -1.03% and seed 30 by -2.70% (vk still rising 0.4 mV/us),
read by `make seeds-table` on that run. Every netlist change redraws the seeds; the supply-good
level's devices redrew them (design note 172).

### Spreads under mismatch

The figures of the 30 mismatch seeds of quad_mismatch at tt: osc bench at its 2 ns step, the
kit's mismatch models with `.option seed` 1 to 30, drawn integrators extracted, other blocks
schematic, CI's sign-off run of commit 74ede17 (`make spreads RUN=FOLDER` on that run's folder).
A seed whose window fails reads its DC figures (the means and vk) but no frequency, swing, THD or
phase, so those rows hold 27 seeds. Sigma is the sample standard deviation over the seeds read.

| figure | seeds read | min | median | max | sigma |
|---|---|---|---|---|---|
| f0 (MHz) | 27 of 30 | 8.37 | 9.12 | 11.92 | 1.00 (ln f0: 0.101) |
| mean of I (uA) | 30 of 30 | 58.0 | 75.2 | 116.9 | 15.5 |
| mean of Q (uA) | 30 of 30 | 59.4 | 82.0 | 121.6 | 14.1 |
| half swing of I (uA) | 27 of 30 | 25.7 | 40.9 | 62.8 | 9.6 |
| half swing of Q (uA) | 27 of 30 | 31.4 | 41.1 | 68.6 | 9.3 |
| Q's swing over I's | 27 of 30 | 0.756 | 1.010 | 1.600 | 0.179 |
| THD of I (%) | 27 of 30 | 0.26 | 0.62 | 1.18 | 0.26 |
| THD of Q (%) | 27 of 30 | 0.33 | 0.73 | 2.04 | 0.41 |
| quadrature error (deg) | 27 of 30 | 0.002 | 0.310 | 0.640 | 0.167 |
| vk (V) | 30 of 30 | 0.802 | 0.887 | 0.960 | 0.037 |

A demodulator that reads the pilot's phase from I and Q as atan(Q/I) errs by -7.9 deg at the smallest swing ratio (0.756) and +13.0 deg at the largest (1.600).

What the spreads mean to a user:
- f0 is untrimmed. Its spread at one sigma is about 10% (ln f0), set mostly by the npn13G2
  area draws of the gain path. On this draw the 27 seeds that read a figure lie within 8.37 to
  11.92 MHz, inside the corners' 7.5 to 12.5 MHz, but at 10% a sigma some parts will not.
- Each pin's mean and half swing follow the one I_DC line and its HBT ratio: at one sigma the
  mean spreads 18 to 19% of its 80 uA and the half swing about 24% (I) and 23% (Q) of its 40 uA.
  A receiver that needs the pilot's amplitude to a few percent calibrates it.
- Q's swing over I's (g) sets the phase that a demodulator reads from I and Q alone: with g
  from 0.756 to 1.600 it errs by -7.9 to +13.0 deg (atan(g) - 45 deg), against the 0.64 deg of
  the quadrature error itself. A demodulator that must hold 2 deg needs |g - 1| within about 7%,
  so it normalises I and Q (or measures g once) rather than relying on equal swings.
- THD is judged at the corners only. Under mismatch, at the seeds' 2 ns step, THD of I reads over
  1% on 4 of the 27 seeds and THD of Q on 8 (at most 1.18 and 2.04%).
- vk, the damping servo's output, spreads 37 mV at one sigma over the 30 seeds (0.802 to
  0.960 V) against the 25 mV of the plan (vk_balance, pending); it is an internal node and no
  figure of the pins depends on it once the loop settles.

### Amplitude loop and start

| parameter | min | typ | max | unit | limit | source, bench | status |
|---|---|---|---|---|---|---|---|
| time until the amplitude stays within 10% of final, settle | | | 2.842 (slow) | us | at most 10, slow | extracted core, settle | met |
| time after a supply ramp of 0.1 to 7 us with en tied to vdd until both envelopes stay within 10% of final, the worst ramp, ramp_settle | 2.438 (fast) | 2.766 | 3.011 (slow) | us | at most 10 | extracted core, ramp | met |
| frequency 30 us after each tied ramp, at the ramp bench's 4 ns step, ramp_freq | 7.839 (slow) | 9.320 | 11.23 (fast) | MHz | 7.5 to 12.5 | extracted core, ramp | met |
| quadrature error after each tied ramp, ramp_quad | 0.1363 (slow) | 0.2668 | 0.4811 (fast) | deg | at most 2 | extracted core, ramp | met |
| AC peak of I and of Q after each tied ramp, ramp_peak_i, ramp_peak_q | 41.50, 42.25 (slow) | 42.07, 42.78 | 43.01, 43.84 (fast) | uA | 34 to 46 | extracted core, ramp | met |
| THD of I and of Q after each tied ramp at osc's step, ramp_thd_i, ramp_thd_q | 0.2599, 0.1875 (slow) | 0.3219, 0.4886 | 0.6435, 0.7781 (fast) | % | at most 1 | extracted core, ramp at osc's step, make ramp-fine, not CI | met (pending ramp_thd: not in CI) |
| time until the envelope of I stays within 1% of final, env_settle | 4.806 (tt) | 4.806 | 5.375 (fast) | us | at most 7 | extracted core, osc | met |
| env_settle at tt alone, env_settle_tt | | 4.806 | | us | at most 7 | extracted core, osc | met |
| largest core modulation index during start, start_m | | | 0.5677 (slow) | | at most 0.65, slow | extracted core, settle | met |
| overshoot of the envelope after an iamp step of 10 to 11 uA along a 0.5 us raised-cosine edge, past its mean 4 to 6 us after the step (not yet settled), loop_overshoot | 0.4531 (tt) | 0.4531 | 5.1 (fast) | % | at most 25 | extracted core, loopstep | met |
| phase margin at 0.7 and 1.4 times the plant gain, servo_pm | 70.18 (slow) | 75.64 | 75.64 (tt) | deg | at least 65 | servo_ota schematic in a loop of the plant's and the detector's gains and lag, each read from its deck at the corner, servo_ac | met |
| crossover at 0.7 times the plant gain, servo_fc | 265.8 (fast) | 278.1 | 316.4 (slow) | kHz | at least 200 | as servo_pm, servo_ac | met |
| phase margin of the running loop, loop_pm | 68.34 (slow) | 71.77 | 71.96 (fast) | deg | at least 65 | extracted core, a small sine in series with vk, loopgain | met |
| crossover of the running loop, loop_fc | 405.9 (tt) | 405.9 | 409.7 (slow) | kHz | at least 200 | extracted core, loopgain | met |
| ripple of vk in the window, vk_ripple | 2.381 (fast) | 2.404 | 3.794 (slow) | mV p-p | at most 6 | extracted core, osc | met |
| PTAT core start, bias_start | 0.7462 (fast) | 0.9026 | 1.135 (slow) | us | at most 2 | extracted core, startup | met |
| largest envelope deviation after a 0.1 V supply step in 10 ns, supply_step | 3.145 (slow) | 3.858 | 5.68 (fast) | % | at most 8 | extracted core, loopstep | met |

Times count from the en edge, and ramp_settle's from the end of the supply ramp. The ramp rows read each corner's worst of the five ramps; at a corner the five ramps' windows read within 0.003 MHz, 0.002 deg and 0.05 uA of each other (ramp bench; make ramp-fine for THD, design note 171). env_settle reads 5.375 us at slow and at fast. settle and
start_m are judged at the slow corner alone. bias_start is the worse of a 10 us supply ramp with
en tied to vdd and an en edge with vdd settled. The servo's zero at Rz·Cc 1.709 / 1.957 /
1.444 us and the lead across two of Rd's units (section 1) give loop_pm 3.3 to 7.0 deg over
the 65 of the row at every corner. supply_step follows where in the cycle the step lands, and the row reads one
phase a corner: on the tree before the release timer's capacitor moved to vdd the step moved by
eighths of the period at slow read 3.41 to 7.75% (design note 163, `signoff sim` of loopstep on
that tree and copies of its deck), and the move shifts the oscillation's phase at the step by
about 80 degrees at slow, from 7.751 to 4.045% (design note 167); with the supply-good level
it reads 3.145% at slow (CI's run of commit 74ede17); the phases were not swept on this tree. The fault servo_rz (servo_ota's Rz one unit)
is caught on env_settle_tt: osc at tt on the patched copy reads the envelope of I drifting by
-3.46% and spanning 6.49% across its window, so no settling time (CI's run of commit 24fce1a;
design note 164).

### Supply, enable and disabled state

| parameter | min | typ | max | unit | limit | source, bench | status |
|---|---|---|---|---|---|---|---|
| supply current from vdd, oscillating, idd | (0.4348, slow) | 0.5054 | (0.6016, fast) | mA | at most 1.6, tt | extracted core, osc | met |
| vdd current while disabled, idd_disabled | 0.006504 (tt) | 0.006504 | 0.02731 (fast) | uA | at most 1 | extracted core, enable | met |
| iamp pin voltage while disabled, iamp_disabled | 0.6218 (fast) | 0.7263 | 0.8101 (slow) | V | at most 1.2 | extracted core, enable | met |
| vdd current with en at 0.3·vdd, en_low | 0.01577 (slow) | (0.06451) | 0.1851 (fast) | uA | at most 1 | extracted core, enable | met |
| AC peak of pin I with en at 0.7·vdd, en_high | 41.74 (slow) | (42.16) | 43.28 (fast) | uA | 34 to 46 | extracted core, enable | met |
| largest pin current over every enable edge over 1.25·DC + AC peak, pin_spike | 0.8535 (fast) | 0.9059 | 0.9193 (slow) | | at most 1 | extracted core, enable | met |
| lowest mean of pin I 1.5 to 2 us after a re-enable over its DC, pin_restart | 0.9672 (slow) | 0.9927 | 0.996 (fast) | | at least 0.9 | extracted core, enable | met |
| largest pin current on a 30 us tied supply ramp over 1.25·DC + AC peak, pin_ramp | 0.8796 (fast) | 0.8976 | 0.9179 (slow) | | at most 1 | extracted core, startup | met |

The supply current excludes the pins' 2 × 80 uA DC, which the load delivers; the row judges it
at tt, and osc prints it at slow and fast too.

### Breakdown and headroom

| parameter | min | typ | max | unit | limit | source, bench | status |
|---|---|---|---|---|---|---|---|
| largest V_CE of every npn13G2, disabled, enabled and at both enable edges, npn_vce_max | 1.301 (fast) | 1.379 | 1.42 (slow) | V | at most 1.5 | extracted core, vce | met |
| largest V_CE of every npn13G2 through a 5 us supply ramp with en tied to vdd, npn_vce_max_ramp | 1.261 (fast) | 1.298 | 1.352 (slow) | V | at most 1.5 | extracted core, vce | met |
| smallest V_CE of every npn13G2, enabled and settled, npn_vce_min | 0.3467 (fast) | 0.4149 | 0.4473 (slow) | V | at least 0.3 | extracted core, vce | met |
| largest reverse V_EB of every npn13G2, npn_veb_rev | (0.1945, slow) | (0.5252) | 0.5316 (fast) | V | at most 1.2, fast | extracted core, vce | met |

Both V_CE rows are judged at every corner. The largest V_CE is on peak_det's followers
(xpk.xqfi) at tt and slow and on integ_ni's pin-stage follower (xni.xqh) at fast; the smallest
is on integ_inv's pin-stage follower (xinv.xqh) at every corner. centre's base-current replica
sits under a vcas1 cascode, as qt does.

### Drawn cells alone

| parameter | min | typ | max | unit | limit | source, bench | status |
|---|---|---|---|---|---|---|---|
| integ_ni damping angle | 0.232 (fast) | 0.35 | 0.3564 (slow) | deg | at most 0.5 | extracted cell, integ_ni_damp | met |
| integ_inv unit-gain frequency | 7.715 (slow) | 9.055 | 11.14 (fast) | MHz | 6.5 to 13.5 | extracted cell, integ_inv_gain | met |

Both drawn cells pass DRC (the kit's KLayout deck) and LVS (Magic and Netgen) in the same run
(`signoff run` of signoff/integ_ni.toml and signoff/integ_inv.toml, SIGNOFF PASS each).
integ_ni extracts 650 fF of wiring in 424 capacitors and integ_inv 1,280 fF in 817 (the
extracted netlists of CI's run of commit f947f40, summed).

### Verilog-A model

models/evlogq.va (OpenVAF) takes every parameter from block decks that the model bench runs at
the corner through the corner's netlist, the integrators extracted: each integrator's gain per
unit bias and phase error, the damping input's current per volt and balance, the detector's
gain, balance, lag, decay and ripple, servo_ota's fitted transfer (its PI part, the lead's
doublet on Gm and vk's pole pair, design note 157), clamps and preset, and ptat_bias's I_B and
its temperature law. The bench first runs the transistors, then drives integ_inv's and
integ_ni's decks at the transistors' own frequency (design note 159), and runs the model and
the transistors from the same enable edge. Figures from the model bench in CI's run of commit
24fce1a, per corner:

| figure | tt | slow | fast | unit | row |
|---|---|---|---|---|---|
| transistors' frequency, 3 to 6.5 us after en | 9.434 | 7.912 | 11.4 | MHz |  |
| model's frequency | 9.443 | 7.91 | 11.42 | MHz |  |
| model against transistors | +0.096 | -0.019 | +0.193 | % | model_freq (tt), model_freq_ends |
| model's settling after en, within 10% | 1.29 | 1.33 | 1.43 | us | model_settle (tt, at most 10) |
| model's settling after en, within 1% | 5.21 | 2.21 | 5.55 | us |  |
| model's overshoot after loopstep's iamp step | 11.5 | 9.04 | 18.1 | % | model_loop_overshoot (tt, at most 25) |
| model's AC peak of pin I, settled | 42.1 | 41.5 | 43.1 | uA |  |
| model's vk, settled | 0.884 | 0.911 | 0.871 | V |  |
| integ_inv's and integ_ni's unit-gain frequency in their decks | 9.334, 9.576 | 7.801, 8.036 | 11.29, 11.59 | MHz | |
| integ_inv's and integ_ni's phase error in their decks, phi_inv, phi_ni | 2.027, 0.080 | 1.850, 0.042 | 2.133, 0.183 | deg | |
| damping input's balance and slope, vk0, gd | 0.7798, 2.640 | 0.8383, 2.193 | 0.7247, 3.158 | V, uA/V | |
| I_B from ptat_bias's deck | 7.81 | 5.51 | 10.9 | uA | |
| detector gain at balance, lag | 0.283, 66.1 | 0.317, 78.2 | 0.247, 56.1 | V per unit of ln A, ns | |
| servo gm, rz, cc | 1.208 uS, 491 kohm, 3.478 pF | 0.880 uS, 512 kohm, 3.824 pF | 1.303 uS, 461 kohm, 3.132 pF | | |
| servo's doublet on Gm, zero / pole | 216 / 360 | 127 / 229 | 401 / 606 | kHz | |
| vk's pole pair, f_vk, q_vk | 10.77, 1.20 | 9.84, 1.24 | 10.89, 1.29 | MHz, q | |

The model holds the frequency to 0.2% at every corner, and its loop balances where the
transistors' does: its vk within 6 mV of the transistors' settled vk (0.886 / 0.917 /
0.869 V at tt / slow / fast, osc, CI's run of commit 74ede17; model_balance, met, design note
159). It has no centring loop: it is built on the block decks, where each trim is zero, and
the transistors' converged trims at the nominal corners lie within 0.04 of zero. Its step
response is not yet the circuit's: after loopstep's iamp step it overshoots 11.7% at tt
against the transistors' 0.45% past their mean 4 to 6 us after the step (not yet settled;
model and loopstep, CI's run of commit 74ede17), within
model_loop_overshoot's 25% but off the circuit, and what sets it is not found (model_overshoot,
pending). The model has no nonlinearity of its own beyond the exponentials, so its THD says
nothing of the circuit's.

### Pending, and what was not run

- quad_mismatch: 27 of 30 seeds read a figure (all within 2 deg); three drift over 1% across the
  window (above). It stands on the pending list with its three attempts on an earlier revision,
  and waits for the start's redesign (start_trims).
- force_recover: with each state forced to either end of its window for 3 us, no case comes
  back within its 12 us segment at tt, slow and fast, so the row reads 12 us, the segment's
  length (force, CI's run of commit 74ede17): a
  saturated qt draws its trim (review R36; design notes 142, 145 and 147). It stands on the
  pending list.
- The second band (section 7) is signed off by `make band2`, with CI judging only its rows at
  tt on osc, and stands on the pending list as pilot_band_2: make band2 has not run whole on
  this tree, make seeds-band2 has not run, and band_sel is not drawn.
- vk's balance spreads 37 mV at one sigma over the 30 seeds of CI's run of commit 74ede17
  against the 25 mV of the plan, and the start on the seeds with the largest centring trims
  read start_m up to 0.839 at tt on the draws of commit ef412d3, with one seed's oscillation
  dead at slow at the end of the settle run, 11 us after en (design note 127; not read on this
  tree's draws). Both stand on the pending list (vk_balance, start_trims).
- The model's step response after the iamp step (above), pending as model_overshoot.
- The planted circuit fault no_kick no longer fails the settle row, because the faster loop grows
  the oscillation from the release itself. It stands on the pending list. The other four faults
  are caught in CI's run of commit 74ede17: swap_pins, long_release, ref_slip and servo_rz (on
  env_settle_tt).
- The 4-sigma margins that the plan asks of the operating points are not shown: with the
  centring loops closed each mean still sits 8.9 / 9.0% of I_DC off its window at one sigma
  (make budget, design note 104: the pin diode, the det copies and centre's own mirrors), and
  the pins' DC and swing follow the single-unit I_DC line (the half swing spreads 20 to 24% at

  one sigma, above); pending as operating_points.
- At fast with the pins at 1.0 V, THD of Q reads 0.827% against 1%: the output cascodes stay
  saturated only while vload exceeds vcas0 − Vt, about 0.1 V of margin at fast (design note 103).
- THD after a power-up with en tied to vdd is read at osc's step by `make ramp-fine`
  (design/ramp_fine.toml, 146 run-folder minutes), not by CI, whose ramp rows step at 4 ns,
  where THD reads over twice its value (design note 171). It stands on the pending list as
  ramp_thd. The supply-good level's mismatch is not read (review P3), and no bench feeds vdd
  through a source impedance (review P4).
- osc steps at 1 ns at tt and slow and 0.4 ns at fast. Against a 0.25 ns step its THD reads
  within a tenth of each corner's margin (0.040% high at tt against 0.062, design note 114, an
  earlier revision; not rerun on this tree).
- CI's run of commit 74ede17 took 48 wall minutes and 322.2 CPU-minutes against `.ci/run`'s
  budget of 200 and about 30, its longest seed 2.22 minutes, so 145.4 seed units against 100;
  the ramp bench at every corner is 41.1 of its 282.9 run-folder minutes (ci_cpu, pending).

- Not run: any noise analysis (ngspice has no periodic noise analysis, and no bench runs
  .noise), the output resistance of the pins, supply rejection other than the 0.1 V step, vload
  other than 1.0, 1.3 and 1.6 V and mismatch at corners other than tt. The long settling and
  spectrum records are run on the model (`make records`, the page "Long records on the
  Verilog-A model"), rerun on this tree by `make records` on commit 24fce1a: the settling and
spectrum records ran, and the grid of frequency over temperature and supply read no figure at
105 C, where the model bench's integ_ni deck stopped at its operating point (time step too
small at xqa) at each of the three supplies at the tt process; at -40 and 27 C the model reads
within +0.076 to +0.128% of the transistors.



## 6. Plots

![spectrum of pin I at tt](spectrum_i_tt.png)

Figure 1. Spectrum of pin I at tt, in dBc of the fundamental. osc bench, corner tt (2.75 V,
27 C, vload 1.3 V), drawn integrators extracted, other blocks schematic, CI's sign-off run of
commit f947f40. It is taken as the bench takes it, over the 54 whole cycles of the last 5.9 us,
resampled at 64 points a cycle, with no window: f0 9.4323 MHz, THD 0.322%, HD2 −51.3 dBc,
HD3 −55.4 dBc.

![settling envelope of pin I](settling_i.png)

Figure 2. Envelope of pin I after the en edge, as the half peak-to-peak of each cycle, at the
three corners. osc bench, corners tt, slow and fast, drawn integrators extracted, other blocks
schematic, CI's sign-off run of commit f947f40. The dashed lines mark where the envelope stays
within 1% of its final value (4.84, 5.40 and 5.40 us; slow's and fast's lie on one another).
The grey band is the peak row's 34 to 46 uA.

![frequency against temperature](tempco.png)

Figure 3. Frequency against temperature at each process and supply corner, absolute and from
its 27 C value. tempco bench, corners tt, slow and fast, each at -40, 27 and 105 C, drawn
integrators extracted, other blocks schematic, CI's sign-off run of commit f947f40. The dotted
lines are the limits of freq (7.5 and 12.5 MHz) and of freq_tempco (±4%).

![quadrature error over the mismatch seeds](quad_mismatch.png)

Figure 4. Quadrature error of each of the 30 mismatch seeds at tt. osc bench at its 2 ns step,
corner tt with the kit's mismatch models, seeds 1 to 30, drawn integrators extracted, other
blocks schematic, CI's sign-off run of commit f947f40. The three seeds that read no figure
(seeds 3, 12 and 23: their envelope drifts over 1% across the window) are drawn on the bottom
line, by their reason; none of the 27 others reads over 2 deg.


![the model's long settling record](model_settling.png)

Figure 5. The Verilog-A model's envelope of pins I and Q and its vk over 210 us: en at 1 us, iamp
from 10 to 11 uA at 70 us and to 9 uA at 140 us on 10 ns edges. Model only, with the parameters
that the model bench read from the block decks at tt (`make records` on commit 24fce1a, drawn
integrators extracted in the block decks; the page "Long records on the Verilog-A model"). The
model now balances where the transistors do (vk about 0.884 V against their 0.886 V at tt,
design note 159), so its start passes its final envelope of 42.09 uA by 1.92% and is within 1%
5.18 us after en; vk holds a quiet level between the events.

![integ_ni layout](integ_ni_layout.png)

Figure 6. Drawing of integ_ni, 232.7 × 77.8 um, with its state capacitor, mirrors and pin
stage (make layout-png, the drawing of commit 4283c74).

![integ_inv layout](integ_inv_layout.png)

Figure 7. Drawing of integ_inv, 150.4 × 137.1 um, with its state capacitor, damping input,
its matched stacks (q2's source and sink, the damping tail, mirror and xmds, each
common-centroid with dummies), mirrors and pin stage (make layout-png, the drawing of commit
4283c74).

Every plot except the two drawings is made by `python3 doc/plots.py BUILD --records DIR`, where
BUILD is the macro's sign-off folder (build/signoff/evlogq after `make signoff`) and DIR the
model's records. The script reads the runs' waveforms with the benches' own rules, checks each
figure it draws against what the run printed, and stops on any difference or missing input.
Figures 1 to 4 are from CI's folder of commit f947f40; plots.py reads the seeds from folders
named tt_sample_K, where that run holds them as tt_tmax_2n_sample_K (quad_mismatch's seeds at
their 2 ns step), so it read them through links of the first name to the second.


## 7. Second pilot band

The pin band selects a second, lower pilot band (high: about 4.8 MHz at tt) by switching an
equal cap_cmim bank onto every capacitor of the loop. CI judges its rows at tt on osc (frequency,
THD, quadrature, peaks and env_settle, in signoff/evlogq.toml); the rest stand in
design/band2.toml and run by `make band2`, not by CI: both bands whole cost about 260 CPU-minutes
against CI's 200, so the second band is on the pending list as pilot_band_2 (design notes 130 to
139 and 158). CI gates seven rows at tt with the band pin high (one osc run), which in CI's run
of commit 74ede17 read freq_band2_tt 4.798 MHz, thd_i_band2_tt 0.213%, thd_q_band2_tt 0.339%,
quad_band2_tt 0.118 deg, peak_i_band2_tt 40.73 uA, peak_q_band2_tt 41.28 uA and
env_settle_band2_tt 4.877 us, all met; make band2 has not run whole on this tree. Every other
figure in this section is from `make band2` (signoff run of what is now


design/band2.toml) on commit a6b0cdf, but the start and enable rows at slow, which are from
`signoff sim` of startup and enable (design note 158); all on the drawn core: integ_ni and
integ_inv extracted with their banks, the other blocks from their schematics with estimated wire
loads.

**What is switched.** C1 and C2 each get a bank of the fixed cap's size, its bottom plate to vss
through a 160/0.45 sg13_hv NMOS of 16 fingers (11 ohm at fast), so both integrators keep equal
gains; integ_ni's kick cap gets its own bank, so the kick still starts I_Q at I_DC/2. peak_det's
hold and its filter get banks on ground-side switches, servo_ota's Cc and the cap across Rz get
banks through transmission gates on the m side, so that every time constant of the amplitude
loop doubles with the period, and servo_ota's preset moves down by a unit on m6 (the plant
balances lower at half the frequency). band_sel drives every switch's gate: high in the second
band and while the bias core is off, so each ground-side plate sits at vss whenever the macro is
off. In the first band the open banks load each state by about 130 fF, which the fixed caps take
back by being drawn smaller. The band ratio is 1.965 at tt. The banks add 8,572 um² to the drawn
cells; the core is 0.0387 mm².

**Using it.** Change the band only while en is low. A change while enabled is an error of use,
from which the macro recovers: into the second band the envelope is within 10% of its final
value 0.96 / 1.15 us after the move at tt / slow, into the first 1.12 / 2.11 us, with no dead or
clipped state (bandchange bench). The band pin has en's receiver: at 0.3·vdd the macro runs in
the first band (7.901 / 11.388 MHz at slow / fast) and at 0.7·vdd in the second (4.010 / 5.814
MHz), drawing at most 0.19 uA while disabled with the pin at either level (bandpin bench).

**The second band's figures** (tt / slow / fast):

| parameter | tt | slow | fast | limit | row |
|---|---|---|---|---|---|
| frequency (MHz) | 4.798 | 4.011 | 5.821 | 3.75 to 6.25 | freq_band2 |
| drift over -40 to 105 C (%) | 2.04 | 2.36 | 1.87 | at most 4 | freq_tempco_band2 |
| lowest / highest over temperature (MHz) | 4.700 / 4.862 | 3.853 / 4.010 | 5.814 / 5.994 | 3.75 to 6.25 | freq_low_temp_band2, freq_high_temp_band2 |
| THD of I / Q (%) | 0.213 / 0.339 | 0.183 / 0.115 | 0.409 / 0.504 | at most 1 | thd_i_band2, thd_q_band2 |
| quadrature error (deg) | 0.118 | 0.078 | 0.157 | at most 2 | quad_band2 |
| AC peak of I / Q (uA) | 40.74 / 41.29 | 40.49 / 41.05 | 41.56 / 42.16 | 34 to 46 | peak_i_band2, peak_q_band2 |
| envelope within 1% after en (us) | 9.10 | **15.36** | 6.85 | at most 14 | env_settle_band2 (missed at slow) |
| vk's ripple (mV p-p) | 1.34 | 1.64 | 1.38 | at most 6 | vk_ripple_band2 |
| loop overshoot after the iamp step, past its mean 8 to 12 us after the step (not yet settled) (%) | 3.41 | 3.31 | 6.61 | at most 25 | loop_overshoot_band2 |
| phase margin (deg) / crossover (kHz) of the amplitude loop | 68.9 / 110.5 | 70.3 / 107.9 | 67.4 / 116.7 | at least 65 / 100 | servo_pm_band2, servo_fc_band2 |
| V_CE of every npn13G2, smallest / largest (V) | 0.415 / 1.391 | 0.447 / 1.358 | 0.349 / 1.242 | 0.3 to 1.5 | npn_vce_min_band2, npn_vce_max_band2 |
| supply current (mA) | 0.490 | | | at most 1.6 | idd_band2 |
| settle, start_m (slow) | | 2.18 us, 0.544 | | 10 us, 0.65 | settle_band2, start_m_band2 |
| enable edges' largest pin current over R15's bound, restart's pin I mean over its DC (slow) | | 0.891, 1.005 | | at most 1, at least 0.9 | pin_spike_band2, pin_restart_band2 |
| PTAT core's start-up (us, slow) | | 1.283 | | at most 2 | bias_start_band2 |

At the other ends of the load range (fast with the pins at 1.0 V, slow at 1.6 V) THD is at most
0.556%, the quadrature error at most 0.152 deg and the peaks 40.61 to 41.95 uA. Over 10 mismatch
seeds at tt every seed reads its quadrature error, 0.017 to 0.298 deg (quad_mismatch_band2); the
30 seeds of make seeds-band2 have not run. The reverse V_EB is 0.509 V at fast.

**Not met or not built.** env_settle_band2 at slow: the envelope overshoots to 42.6 uA 7.5 us
after en and comes down to 40.4 uA on the loop's slow pole (Rz times the doubled Cc, 5.4 us),
15.36 us against 14. The Verilog-A model holds the first band only (a two-band model stopped at
the en edge on the drawn core and was taken back), so model_freq_band2 has no figure. band_sel is
not drawn.
