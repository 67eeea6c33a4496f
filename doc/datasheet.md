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
9.486 MHz at tt.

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
at a modulation index of 0.5. The time constants come from I_B, which is PTAT (7.8 uA at tt,
about 5.6 uA at slow and 10.8 uA at fast). Each output is a cascoded ×8 sg13_hv current stage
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
  about 0.28 V per unit of ln A with a lag of 40 to 60 ns. The followers' bases sit at vbb, a Q
  unit under one load unit (Vbe + 0.25 V, 1.0 V at tt). vref is a replica follower at I_B·0.6
  whose base is 0.43R·I_DC above vbb, equal to vpk at an AC peak of I_DC/2 on every copy and
  near 0.62 V, so its spread under mismatch is that of 0.43R·I_DC alone.
- servo_ota: a two-stage Miller OTA in sg13_hv. Its first stage is a degenerated P pair
  (1.2 Mohm of rhigh), and its Miller branch carries Rz = 515 kohm and Cc = 5.2 pF, so that
  vk = vk0 + Gm·(Rz + 1/(s·Cc))·(vpk − vref). The loop is type 2. Its zero sits at 52 to 76 kHz,
  and a 20 fF capacitor across Rz makes vk's filter a pole pair near 13 MHz (with the wire loads, a
  lead near 30 MHz and a peak near f0, design note 102). Both the output and the
  integrating node are clamped, so nothing winds up.
- Damping input: a P pair in integ_inv compares vk with nc on an I_B/2 tail, with 120 kohm of
  degeneration a side (3.4 uA/V, linear over nc ± 0.55 V), and steers up to ±I_B/4 into C1. vk
  higher gives more damping.

### Centring loops

Each state's mean is set by the other integrator's balance, through the area ratios of about
ten translinear devices, so under mismatch it spread about 30% of I_DC at one sigma against
its own window (2·I_DC of its own cell). centre holds each mean on its window's middle. Its
loop for I reads integ_inv's detector pair at the det strings' midpoints, whose difference is
R·(<I> − I_DC) (0.79 V a unit of the mean's error over I_DC), through 2 Mohm and 0.1 pF a side.
A degenerated P pair with a 1:2 symmetric output (0.55 uS) charges 10 pF between integ_ni's
vbt and vbr. vbt is qt's base, so the trim (vbt − vbr)/(nf·V_T) scales integ_ni's E- term by
exp(trim), the same loop gain for any draw, tau about 0.62 us at tt. Q's loop is the same, from
integ_ni's pair into integ_inv's vbt. A replica Q unit at I_DC feeds qt's base current into each
vbt, and a transmission gate holds each trim at zero while disabled and until about 0.1 us after
the states' release, so every enable starts from a trim of zero. osc prints both converged trims
(trim_i, trim_q), which the rows trim_i and trim_q hold within ±0.3 at the nominal corners.

While disabled, both states are precharged to I_DC on iref (iamp's diode voltage, driven for the
last 0.4 us of the hold by a unity buffer so that the held states' imbalance does not move the
I_DC line, design note 108), the followers' bases are preset on
vbb, the hold is preset on vref and servo_ota's Cc is shorted. All four are released together
about 0.4 us after the internal enable falls. At the release integ_ni's 0.43 pF kick capacitor pulls its state node down by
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
construction. The vce bench reads every npn13G2 in every state (rows npn_vce_max, npn_vce_min
and npn_veb_rev): the largest V_CE is 1.449 V at the slow corner (peak_det's follower xqfi),
the smallest settled V_CE 0.347 V at the fast corner (integ_inv's pin-stage follower xqh), and
the largest reverse V_EB 0.548 V at fast (the same follower; CI's run of commit ef412d3).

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
follows iamp at every corner (40.06 to 40.77 uA of AC peak against 40 uA).

## 3. Pins and operating conditions

### Pins

| pin | direction | level | function |
|---|---|---|---|
| vdd | supply | 2.5 to 3.0 V | analog rail; 0.491 mA at tt while oscillating (osc, CI's run of commit f0f5395), the pins' DC excluded |
| vss | ground | 0 V | ground of every block, substrate |
| en | input | low below 0.3·vdd, high above 0.7·vdd | enable; a transistor-level receiver of two sg13_hv inverters switching near vdd/2 |
| band | input | low below 0.3·vdd, high above 0.7·vdd | pilot band: low for the first band (9.430 MHz at tt, osc, CI's run of commit 12d204a), high for the second (4.798 MHz at tt, osc, make band2 on commit a6b0cdf); a receiver like en's; change it only while en is low |
| iamp | input, current sourced into the pin | 10 uA; the pin sits one Vbe up (0.726 V at tt, measured while disabled) | amplitude and class-A reference: I_DC = iamp |
| ioi | output, current sink | held at vload, 1.0 to 1.6 V | output I, 8·(2·I_DC − I_I): 80 uA DC and 40 uA peak |
| ioq | output, current sink | held at vload, 1.0 to 1.6 V | output Q, 8·(2·I_DC − I_Q): 80 uA DC and 40 uA peak, lagging I by 90 degrees |

The output pins sink current from a load that holds them at a voltage vload. Each pin stage is
a cascoded ×8 N mirror of 2·I_DC less its state, so the AC of both pins is inverted alike and Q
still lags I. The pins' DC and AC both follow iamp. A step of iamp from 10 to 11 uA moves pin
I's AC peak from 40.21 to 44.79 uA (loopstep, tt, CI's run of commit 4476466). The enable
bench reads the pins' DC at 78.0 uA (I) and 79.3 uA (Q) at tt, 79.3 and 79.8 uA at slow, and
77.4 and 79.3 uA at fast. While the bias rails start after en rises, and after a re-enable
1, 0.2 or 3 us after a disable, either pin stays under a bound of 1.25 times the DC plus the AC
peak (enable bench, pin_spike_ratio 0.898 / 0.905 / 0.861 at tt / slow / fast, CI's run of
commit ef412d3). On a disable, the
bias keeps its core, its rails and the I_DC line up for 0.3 to 0.6 us while the I_DC line's
shared gate (nref) and the internal enable drop, so that every block is empty before the next
enable and a re-enable inside that time finds the rails at their levels.

The macro has no supply-good level yet. With en tied to vdd it runs from about 1.4 V on a
rising supply, starved of headroom until about 2.3 V at slow and 2.1 V at tt, and on a 30 us
tied ramp the pins pass the bound above (pin_ramp, pending; design notes 117 and 119). En should
therefore rise once vdd is in its range. A supply step of 0.1 V in 10 ns, once settled, moves
the envelope by at most the supply_step figure below. The I_DC line that sets every window
carries 5 pF, charged on a replica diode while the rails start and joined to the line once they
run, so a supply edge's charge on the line reaches the windows spread over about a period
(design notes 116 and 120).

iamp must be sourced in every state. While disabled the macro draws 1.1 nA at tt from vdd, and
the iamp pin stays at 0.62 to 0.81 V. en must be driven to a legal level. At 0.3·vdd the macro
stays off (at most 0.166 uA from vdd), and at 0.7·vdd it runs (pin I's AC peak 39.85 to
41.17 uA).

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

Every figure in the tables below comes from CI's sign-off run of commit 12d204a on a clean clone,
but the rows servo_pm, servo_fc, loop_pm, loop_fc and supply_step, which come from CI's run of
commit f9a5940 (the banks' switches in fewer fingers, design note 153; the README gives that
run's figures of every row, design note 156 its seeds), and the table of the Verilog-A model's figures
corner by corner, which comes from `signoff sim` of the model bench on the commit after f0f5395
and names its run; figures in the text name their runs where they are older. In every
bench of the macro, integ_ni and integ_inv are taken from their extracted layouts (capacitance
only) and ptat_bias, peak_det, servo_ota, centre and band_sel from their schematics, each with an
estimate of its wiring capacitance (3 fF a net and 3 fF a device terminal). The band pin is
low (the first band) in these tables; the second band's are in section 7. The source column names this netlist "extracted core". Rows
measured on one drawn cell alone say "extracted cell", and rows of the Verilog-A model say
"model". The typical figure is the tt corner's. Min and max are taken over tt, slow and fast,
and the corner that gives each is named. A figure in brackets comes from a corner at which its
row is not judged. osc steps at 1 ns at tt and slow and 0.4 ns at fast.

### Frequency

| parameter | min | typ | max | unit | limit | source, bench | status |
|---|---|---|---|---|---|---|---|
| frequency, freq | 7.906 (slow) | 9.43 | 11.41 (fast) | MHz | 7.5 to 12.5 | extracted core, osc | met |
| frequency at tt alone, freq_tt | | 9.428 | | MHz | 7.5 to 12.5 | extracted core, osc | met |
| drift from the 27 C value over -40 to 105 C, freq_tempco | 1.835 (fast) | 2.018 | 2.332 (slow) | % | at most 4 | extracted core, tempco | met |
| lowest frequency over -40, 27 and 105 C, freq_low_temp | 7.604 (slow) | 9.241 | 11.4 (fast) | MHz | at least 7.5 | extracted core, tempco | met |
| highest frequency over -40, 27 and 105 C, freq_high_temp | 7.909 (slow) | 9.557 | 11.74 (fast) | MHz | at most 12.5 | extracted core, tempco | met |
| model against transistors on frequency, model_freq | | 0.4619 | | % | at most 3, tt | model against extracted core, model | met |
| model against transistors at slow and fast, model_freq_ends | 0.3935 (fast) | (0.4619) | 0.4952 (slow) | % | at most 3 | model against extracted core, model | met |

### Waveform

| parameter | min | typ | max | unit | limit | source, bench | status |
|---|---|---|---|---|---|---|---|
| THD of output I, thd_i | 0.2622 (slow) | 0.3212 | 0.6427 (fast) | % | at most 1 | extracted core, osc | met |
| THD of output Q, thd_q | 0.1883 (slow) | 0.4881 | 0.7774 (fast) | % | at most 1 | extracted core, osc | met |
| THD of I, stretch, thd_i_stretch | | 0.3244 | | % | at most 0.5 | extracted core, osc | met (stretch) |
| THD of Q, stretch, thd_q_stretch | | 0.4895 | | % | at most 0.5 | extracted core, osc | met (stretch) |
| quadrature error, quad | 0.09164 (slow) | 0.1833 | 0.3589 (fast) | deg | at most 2 | extracted core, osc | met |
| quadrature error, stretch, quad_stretch | | 0.1837 | | deg | at most 1 | extracted core, osc | met (stretch) |
| quadrature error under mismatch, 30 seeds at tt, quad_mismatch | 0.000 | 0.222 (median) | 0.651 | deg | at most 2, every seed | extracted core, osc | pending: 27 of 30 seeds read a figure |
| AC peak of output I, peak_i | 41.68 (slow) | 42.1 | 43.05 (fast) | uA | 34 to 46 | extracted core, osc | met |
| AC peak of output Q, peak_q | 42.41 (slow) | 42.88 | 43.89 (fast) | uA | 34 to 46 | extracted core, osc | met |
| THD of I and Q, fast with both pins at 1.0 V, thd_i_fast_1v0, thd_q_fast_1v0 | | | 0.636, 0.832 (fast) | % | at most 1 | extracted core, osc | met |
| quadrature error, fast at 1.0 V, quad_fast_1v0 | | | 0.339 (fast) | deg | at most 2 | extracted core, osc | met |
| AC peaks of I and Q, fast at 1.0 V, peak_i_fast_1v0, peak_q_fast_1v0 | | | 42.79, 43.70 (fast) | uA | 34 to 46 | extracted core, osc | met |
| THD of I and Q, slow with both pins at 1.6 V, thd_i_slow_1v6, thd_q_slow_1v6 | 0.258, 0.185 (slow) | | | % | at most 1 | extracted core, osc | met |
| quadrature error, slow at 1.6 V, quad_slow_1v6 | 0.095 (slow) | | | deg | at most 2 | extracted core, osc | met |
| AC peaks of I and Q, slow at 1.6 V, peak_i_slow_1v6, peak_q_slow_1v6 | 41.75, 42.53 (slow) | | | uA | 34 to 46 | extracted core, osc | met |

THD is that of the AC part of each pin, harmonics 2 to 10, over the whole cycles of the last
5.9 us of a 17.9 us run, from 11 us after en. The quadrature error is |phase(I) − phase(Q) − 90| from the
fundamentals.

The corners pair slow with 1.0 V and fast with 1.6 V on the pins; the rows with 1.0 and 1.6 V
in their names hold the other end of the load range at those corners.

quad_mismatch is not met on this netlist: in CI's run of commit 12d204a, 27 of the 30 mismatch
seeds at tt read a figure, all within 2 deg (0.000 to 0.651 deg), and three read none because
their envelope still moves by over 1% across the window: seed 14 with vk still swinging between
0.59 and 0.85 V, seed 18 on a start whose envelope nearly dies from 7 to 9 us (its trim_q -1.31)
and seed 27 on the slow tail. The banks added devices, so these are new draws: every netlist
change redraws the seeds (design notes 126, 129 and 140).

### Spreads under mismatch

The figures of the 30 mismatch seeds of quad_mismatch at tt: osc bench, the kit's mismatch
models with `.option seed` 1 to 30, drawn integrators extracted, other blocks schematic, CI's
sign-off run of commit 12d204a (`make spreads RUN=build/signoff/evlogq` on that run). A seed
whose window fails reads its DC figures (the means and vk) but no frequency, swing, THD or
phase, so those rows hold 27 seeds. Sigma is the sample standard deviation over the seeds read.

| figure | seeds read | min | median | max | sigma |
|---|---|---|---|---|---|
| f0 (MHz) | 27 of 30 | 6.74 | 9.75 | 13.43 | 1.39 (ln f0: 0.141) |
| mean of I (uA) | 30 of 30 | 58.4 | 84.0 | 111.1 | 12.8 |
| mean of Q (uA) | 30 of 30 | 58.7 | 80.9 | 113.3 | 12.9 |
| half swing of I (uA) | 27 of 30 | 27.6 | 41.0 | 62.8 | 8.7 |
| half swing of Q (uA) | 27 of 30 | 25.9 | 44.1 | 61.4 | 8.7 |
| Q's swing over I's | 27 of 30 | 0.752 | 1.048 | 1.439 | 0.192 |
| THD of I (%) | 27 of 30 | 0.18 | 0.46 | 0.80 | 0.18 |
| THD of Q (%) | 27 of 30 | 0.23 | 0.66 | 1.20 | 0.28 |
| quadrature error (deg) | 27 of 30 | 0.000 | 0.222 | 0.651 | 0.167 |
| vk (V) | 30 of 30 | 0.605 | 0.887 | 0.940 | 0.061 |

A demodulator that reads the pilot's phase from I and Q as atan(Q/I) errs by -8.1 deg at the smallest swing ratio (0.752) and +10.2 deg at the largest (1.439).

What the spreads mean to a user:
- f0 is untrimmed. Its spread at one sigma is about 14% (ln f0), set mostly by the npn13G2
  area draws of the gain path, so some parts run outside the 7.5 to 12.5 MHz of the corners (at
  6.74 and 13.43 MHz among the 27 seeds that read a figure).
- Each pin's mean and half swing follow the one I_DC line and its HBT ratio: at one sigma the
  mean spreads about 16% of its 80 uA and the half swing about 21% of its 41 uA. A receiver that
  needs the pilot's amplitude to a few percent calibrates it.
- Q's swing over I's (g) sets the phase that a demodulator reads from I and Q alone: with g
  from 0.752 to 1.439 it errs by -8.1 to +10.2 deg (atan(g) - 45 deg), against the 0.65 deg of
  the quadrature error itself. A demodulator that must hold 2 deg needs |g - 1| within about 7%,
  so it normalises I and Q (or measures g once) rather than relying on equal swings.
- vk, the damping servo's output, spreads 61 mV at one sigma over the 30 seeds, 0.605 V on seed
  14, whose loop has not settled in the window, and 0.816 to 0.940 V on the others; it is an
  internal node and no figure of the pins depends on it once the loop settles.

### Amplitude loop and start

| parameter | min | typ | max | unit | limit | source, bench | status |
|---|---|---|---|---|---|---|---|
| time until the amplitude stays within 10% of final, settle | | | 1.681 (slow) | us | at most 10, slow | extracted core, settle | met |
| time until the envelope of I stays within 1% of final, env_settle | 4.625 (tt) | 4.625 | 6.102 (fast) | us | at most 7 | extracted core, osc | met |
| largest core modulation index during start, start_m | | | 0.556 (slow) | | at most 0.65, slow | extracted core, settle | met |
| overshoot of the envelope after an iamp step of 10 to 11 uA, loop_overshoot | 0.3388 (tt) | 0.3388 | 4.12 (fast) | % | at most 25 | extracted core, loopstep | met |
| phase margin at 0.7 and 1.4 times the plant gain, servo_pm | 67.08 (fast) | 68.74 | 70.47 (slow) | deg | at least 65 | servo_ota schematic in a loop of the plant's and the detector's gains and lag, each read from its deck at the corner, servo_ac | met |
| crossover at 0.7 times the plant gain, servo_fc | 212.5 (slow) | 216.5 | 232.6 (fast) | kHz | at least 200 | as servo_pm, servo_ac | met |
| phase margin of the running loop, loop_pm | 61.92 (slow) | 64.21 | 66.06 (fast) | deg | at least 65 | extracted core, a small sine in series with vk, loopgain | pending |
| crossover of the running loop, loop_fc | 276.7 (slow) | 302.0 | 339.6 (fast) | kHz | at least 200 | extracted core, loopgain | met |
| ripple of vk in the window, vk_ripple | 2.271 (tt) | 2.271 | 2.777 (fast) | mV p-p | at most 6 | extracted core, osc | met |
| PTAT core start, bias_start | 0.74 (fast) | 0.8957 | 1.153 (slow) | us | at most 2 | extracted core, startup | met |
| largest envelope deviation after a 0.1 V supply step in 10 ns, supply_step | 2.946 (fast) | 6.324 | 8.015 (slow) | % | at most 8 | extracted core, loopstep | pending |

Times count from the en edge. env_settle reads 4.827 us at slow and 5.944 us at fast. settle and start_m are judged
at the slow corner alone. bias_start is the worse of a 10 us supply ramp with en tied to vdd and
an en edge with vdd settled.

### Supply, enable and disabled state

| parameter | min | typ | max | unit | limit | source, bench | status |
|---|---|---|---|---|---|---|---|
| supply current from vdd, oscillating, idd | (0.4903, tt) | 0.4903 | (0.4903, tt) | mA | at most 1.6, tt | extracted core, osc | met |
| vdd current while disabled, idd_disabled | 0.006558 (tt) | 0.006558 | 0.02678 (fast) | uA | at most 1 | extracted core, enable | met |
| iamp pin voltage while disabled, iamp_disabled | 0.6218 (fast) | 0.7263 | 0.8101 (slow) | V | at most 1.2 | extracted core, enable | met |
| vdd current with en at 0.3·vdd, en_low | 0.01575 (slow) | (0.064) | 0.1846 (fast) | uA | at most 1 | extracted core, enable | met |
| AC peak of pin I with en at 0.7·vdd, en_high | 41.81 (slow) | (42.2) | 43.47 (fast) | uA | 34 to 46 | extracted core, enable | met |
| largest pin current on a 30 us tied supply ramp over 1.25·DC + AC peak, pin_ramp | 1.066 (tt) | 1.066 | 1.069 (slow, fast) | | at most 1 | extracted core, startup | pending |

The supply current excludes the pins' 2 × 80 uA DC, which the load delivers.

### Breakdown and headroom

| parameter | min | typ | max | unit | limit | source, bench | status |
|---|---|---|---|---|---|---|---|
| largest V_CE of every npn13G2 in every state, npn_vce_max | 1.302 (fast) | 1.373 | 1.415 (slow) | V | at most 1.5 | extracted core, vce | met |
| smallest V_CE of every npn13G2, enabled and settled, npn_vce_min | 0.3465 (fast) | 0.4149 | 0.4473 (slow) | V | at least 0.3 | extracted core, vce | met |
| largest reverse V_EB of every npn13G2, npn_veb_rev | | | 0.548 (fast) | V | at most 1.2, fast | extracted core, vce | met |

Both V_CE rows are judged at every corner. The largest V_CE is on peak_det's followers
(xpk.xqfi); centre's base-current replica sits under a vcas1 cascode, as qt does.

### Drawn cells alone

| parameter | min | typ | max | unit | limit | source, bench | status |
|---|---|---|---|---|---|---|---|
| integ_ni damping angle | 0.2458 (fast) | 0.3502 | 0.3579 (slow) | deg | at most 0.5 | extracted cell, integ_ni_damp | met |
| integ_inv unit-gain frequency | 7.744 (slow) | 9.042 | 11.15 (fast) | MHz | 6.5 to 13.5 | extracted cell, integ_inv_gain | met |

Both drawn cells pass DRC (the kit's KLayout deck) and LVS (Magic and Netgen) in the same run.
integ_ni extracts 540 fF of wiring and integ_inv 1,130 fF (the drawing of commit 2ea3379).

### Verilog-A model

models/evlogq.va (OpenVAF) takes every parameter from block decks that the model bench runs at
the corner through the corner's netlist, the integrators extracted: each integrator's gain per
unit bias and phase error, the damping input's current per volt and balance, the detector's
gain, balance, lag, decay and ripple, servo_ota's fitted transfer, clamps and preset, and
ptat_bias's I_B and its temperature law. The bench then runs the model and the transistors
from the same enable edge. Figures from the model bench (`signoff sim` of model at each corner
on the commit after f0f5395), per corner:

| figure | tt | slow | fast | unit | row |
|---|---|---|---|---|---|
| transistors' frequency, 3 to 6.5 us after en | 9.423 | 7.881 | 11.43 | MHz | |
| model's frequency | 9.456 | 7.880 | 11.28 | MHz | |
| model against transistors | +0.34 | -0.02 | -1.33 | % | model_freq (tt), model_freq_ends |
| model's settling after en, within 10% | 5.41 | 1.2 | 6.05 | us | model_settle (tt, at most 10) |
| model's settling after en, within 1% | 9.12 | 6.02 | 7.64 | us | |
| model's overshoot after loopstep's iamp step | 15.9 | 13.0 | 21.5 | % | model_loop_overshoot (tt, at most 25) |
| model's AC peak of pin I, settled | 41.6 | 40.3 | 42.5 | uA | |
| model's vk, settled | 0.947 | 0.909 | 0.964 | V | |
| integ_inv's and integ_ni's unit-gain frequency in their decks | 9.245, 9.561 | 7.644, 8.005 | 11.21, 11.6 | MHz | |
| I_B from ptat_bias's deck | 7.81 | 5.51 | 10.91 | uA | |
| detector gain at balance | 0.283 | 0.317 | 0.247 | V per unit of ln A | |
| servo gm, rz, cc | 1.206 uS, 496 kohm, 5.21 pF | 0.878 uS, 539 kohm, 5.73 pF | 1.302 uS, 456 kohm, 4.69 pF | | |

The model holds the frequency to 0.9% at every corner. It has no centring loop: it is built on
the block decks, where each trim is zero, and the transistors' converged trims at the nominal
corners lie within 0.04 of zero. Its amplitude loop does not yet agree with the transistors'
in two ways, both stated in the design notes (notes 73 and 74) and on the pending list as
model_balance. It balances where the block decks put it, with vk 69 mV above the transistors'
at tt (0.947 against 0.878 V), so it starts further from its balance and settles later after en
(within 1% 9.2 us after en at tt, against the transistors' 2.3 us). And its loop overshoots more
after an iamp step (16.2% against 0.3% at tt). The model has no nonlinearity of its own beyond
the exponentials, so its THD says nothing of the circuit's.

### Pending, and what was not run

- quad_mismatch: 27 of 30 seeds read a figure (all within 2 deg); three drift over 1% across the
  window (above). It stands on the pending list with its three attempts on an earlier revision.
- supply_step: 8.015% at slow against 8 in CI's run of commit f9a5940. The figure follows where
  in the cycle the step lands: moved by eighths of the period it reads 2.97 to 8.17% at slow on
  commit aef87de's tree, and 2.79 to 8.74% on the tree before the banks (design note 150). It
  stands on the pending list.
- loop_pm: the running loop's phase margin reads 64.21 / 61.92 / 66.06 deg at tt / slow / fast
  against 65: the plant lags an integrator by 4 to 10 deg at the crossover. A lead in servo_ota
  met it at every corner but broke the model bench's servo fit and was taken back (design notes
  151, 154 and 155). It stands on the pending list.
- The second band (section 7) is signed off by `make band2`, with CI judging only its rows at
  tt on osc, and stands on the pending list as pilot_band_2: env_settle in that band at slow and
  its model are not met.
- vk's balance spreads 30 mV at one sigma over the seeds against the 25 mV of the plan, after
  the matched stacks (67 mV before), and the start on the seeds with the largest centring trims
  reads start_m up to 0.839 at tt, with one seed's oscillation dead at slow at the end of the
  settle run, 11 us after en (design note 127). Both stand on the pending list.
- The model's amplitude loop sits off the transistors' (above), pending as model_balance.
- The planted circuit fault no_kick no longer fails the settle row, because the faster loop grows
  the oscillation from the release itself. It stands on the pending list.
- The 4-sigma margins that the plan asks of the operating points are not shown: with the
  centring loops closed each mean still sits 8.9 / 9.0% of I_DC off its window at one sigma
  (make budget: the pin diode, the det copies and centre's own mirrors), and the pins' DC and
  swing follow the single-unit I_DC line (the half swing spreads about 20% at one sigma); pending
  as operating_points.
- At fast with the pins at 1.0 V, THD of Q reads 0.814% against 1%: the output cascodes stay
  saturated only while vload exceeds vcas0 − Vt, about 0.1 V of margin at fast (design note 103).
- A power-up with en tied to vdd drives the pins over their bound while the rail passes about
  1.9 to 2.4 V (pin_ramp 1.066 / 1.069 / 1.069 at tt / slow / fast): none of three attempts at a
  supply-good level landed (design notes 117, 119 and 121). It stands on the pending list.
- osc steps at 1 ns at tt and slow and 0.4 ns at fast. Against a 0.25 ns step its THD reads
  within a tenth of each corner's margin (0.040% high at tt against 0.062, design note 114).
- Not run: any noise analysis (ngspice has no periodic noise analysis, and no bench runs
  .noise), the output resistance of the pins, supply rejection other than the 0.1 V step, vload other than 1.0, 1.3 and
  1.6 V and mismatch at corners other than tt. The long settling and spectrum records are
  run on the model (`make records`, the page "Long records on the Verilog-A model"), and were
  not rerun on this revision.

## 6. Plots

![spectrum of pin I at tt](spectrum_i_tt.png)

Figure 1. Spectrum of pin I at tt, in dBc of the fundamental. osc bench, corner tt (2.75 V,
27 C, vload 1.3 V), drawn integrators extracted, other blocks schematic, CI's sign-off run of
commit ef412d3. It is taken as the bench takes it, over the 55 whole cycles of the last 5.9 us,
resampled at 64 points a cycle, with no window: f0 9.4279 MHz, THD 0.324%, HD2 −51.2 dBc,
HD3 −55.4 dBc.

![settling envelope of pin I](settling_i.png)

Figure 2. Envelope of pin I after the en edge, as the half peak-to-peak of each cycle, at the
three corners. osc bench, corners tt, slow and fast, drawn integrators extracted, other blocks
schematic, CI's sign-off run of commit ef412d3. The dashed lines mark where the envelope stays
within 1% of its final value (4.18, 4.83 and 6.03 us). The grey band is the peak row's 34 to
46 uA.

![frequency against temperature](tempco.png)

Figure 3. Frequency against temperature at each process and supply corner, absolute and from
its 27 C value. tempco bench, corners tt, slow and fast, each at -40, 27 and 105 C, drawn
integrators extracted, other blocks schematic, CI's sign-off run of commit ef412d3. The dotted
lines are the limits of freq (7.5 and 12.5 MHz) and of freq_tempco (±4%).

![quadrature error over the mismatch seeds](quad_mismatch.png)

Figure 4. Quadrature error of each of the 30 mismatch seeds at tt. osc bench, corner tt with
the kit's mismatch models, seeds 1 to 30, drawn integrators extracted, other blocks schematic,
CI's sign-off run of commit ef412d3. The six seeds that read no figure (their envelope drifts
over 1% across the window) are drawn on the bottom line, by their reason; none of the 24 others
reads over 2 deg.

![the model's long settling record](model_settling.png)

Figure 5. The Verilog-A model's envelope of pins I and Q and its vk over 210 us: en at 1 us, iamp
from 10 to 11 uA at 70 us and to 9 uA at 140 us on 10 ns edges. Model only, with the parameters
that the model bench read from the block decks at tt (`make records`, run of commit 4397a18,
drawn integrators extracted in the block decks; the page "Long records on the Verilog-A model").
The start's overshoot is the model's own: it balances where the block decks put it, 70 mV of vk
above the transistors (design note 73). vk holds a quiet level between the events.

![integ_ni layout](integ_ni_layout.png)

Figure 6. Drawing of integ_ni, 232.7 × 77.8 um, with its state capacitor, mirrors and pin
stage (make layout-png, the drawing of commit 4283c74).

![integ_inv layout](integ_inv_layout.png)

Figure 7. Drawing of integ_inv, 150.4 × 137.1 um, with its state capacitor, damping input,
its matched stacks (q2's source and sink, the damping tail, mirror and xmds, each
common-centroid with dummies), mirrors and pin stage (make layout-png, the drawing of commit
4283c74).

Every plot except the two drawings is made by `python3 doc/plots.py BUILD`, where BUILD is the
macro's sign-off folder (build/signoff/evlogq after `make signoff`). The script reads the runs'
waveforms with the benches' own rules, checks each figure it draws against what the run
printed, and stops on any difference or missing input.

## 7. Second pilot band

The pin band selects a second, lower pilot band (high: about 4.8 MHz at tt) by switching an
equal cap_cmim bank onto every capacitor of the loop. CI judges its rows at tt on osc (frequency,
THD, quadrature, peaks and env_settle, in signoff/evlogq.toml); the rest stand in
design/band2.toml and run by `make band2`, not by CI: both bands whole cost about 260 CPU-minutes
against CI's 200, so the second band is on the pending list as pilot_band_2 (design notes 130 to
139 and 158). Every figure in this section is from `make band2` (signoff run of what is now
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
| loop overshoot after the iamp step (%) | 3.41 | 3.31 | 6.61 | at most 25 | loop_overshoot_band2 |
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
