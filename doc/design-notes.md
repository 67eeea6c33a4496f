# evlogq design notes

Each design failure met on the way, with its cause and its fix. Newest last. Where the figures
come from, all on schematic netlists:
- notes 1 to 3: the block benches named in each note (benches/blocks/integ_tb.sp,
  benches/integ_ni_damp.sp), ideal bias stand-ins, tt, on the integrators of commits 4d9ccb3
  to 4140e9b;
- note 4: the osc deck's operating point on the whole macro of commit 4d9ccb3 (no figures);
- notes 5 to 12: the block benches of each block (benches/blocks/), on the first cuts of
  commit 4d9ccb3;
- note 13: the whole signoff run of commit 4140e9b's circuit (osc at tt, slow, fast);
- notes 14 to 18: debug runs of the osc deck (10 to 14 us, 1 ns step, internal nodes saved)
  at tt, slow or fast, on circuits between commits 4140e9b and 7631347 that were not
  committed as such; each note says which change it was run with;
- notes 19 to 21: the whole signoff run of commit b90ff32's circuit, and CI's run of 72d93b2
  (the same circuit).

## Integrators

1. **The E− term through a PMOS mirror made the loop slow, lossy and 13% low in frequency.**
   First cut: the reference follower qy injected I_B·I_DC/I_S into the state node and a 1:2 PMOS
   mirror and an NPN mirror took 2·I_y out again. Core bench (benches/blocks/integ_tb.sp, ideal
   bias, tt): 8.37 MHz against 9.4 expected, and the oscillation decayed even with the damping
   transconductor at full growth. Cause: a delay τ in the cancelling term adds a capacitance
   w0·τ·C·I_DC/I_S to the state node: it moves the frequency, adds a damping of order (w0·τ)²
   and, being signal-dependent, distortion; the mirror's poles sat near 100 MHz (w0·τ about
   0.15). Fix: a translinear cross-over (qc, qt, qs in each integrator): qc copies the state and
   sinks it from x, qt with its base on the reference stack carries it, and qs, base on x,
   collector on the state node, sinks I_B·I_DC/I_S with no mirror. Same bench: 9.10 MHz, and
   balance within the transconductor's range. qt's collector current is the state again and feeds
   the pin stage, so the term costs the state node no extra copy.
2. **The disabled operating point did not converge with the kit's NPN self-heating.** Cause: the
   npn13G2 self-heating network gives NaN at zero current (kit notes), and every NPN sits at zero
   current while disabled. Fix: selft=0 on every npn13G2 instance; no NPN here dissipates more
   than 30 uW (under 0.4 K with the kit's rth per device).
3. **The block bench of integ_ni drifted.** An open lossless integrator has no DC level of its
   own, so any mismatch between the drive's DC and the reference stack ramps the state. Fix: the
   bench (benches/integ_ni_damp.sp) trims the drive's DC with an ideal PI servo behind a 500 kHz
   second-order low-pass, which adds under 0.002° at f0. integ_ni_damp at tt, ideal bias:
   damping −0.063° (lossless within the measurement), pin stage lag 3.5°.

## Whole circuit

4. **The disabled operating point of the whole macro does not converge in ngspice.** Dynamic and
   true gmin stepping and source stepping fail, with singular-matrix warnings on the rppd chains
   of servo_ota and peak_det and then NaN; KLU, gmin and a .nodeset of the bias block's disabled
   nodes did not help. Fix in the benches: the supply ramps from 0 V over 0.5 us with en low,
   so every transient starts from the disabled state reached by power-up (its operating point,
   at vdd = 0, converges at once), and en steps up at 1 us, which is t = 0 of every figure.
   servo_ota also gained two switches that hold its input pair's sources and the fast path's
   tail at vss while disabled, so that no node of it floats then.

## Blocks (first cuts, from their block benches)

5. **peak_det, replica follower bias:** the first bias (I_B/2) read 11 mV high, balance at
   4.86 uA; the crest-to-bleed ratio is nearer 4 than 5.5 here. Fix: the bias device's length
   set to 6 um. peak_det_tb: balance 4.997 / 4.992 / 4.983 uA at tt / slow / fast.
6. **peak_det, floating nodes while disabled:** PMOS mirror and cascode gates and the inner
   nodes of series N stacks floated (singular matrix). Fix: a local enb inverter holds the PMOS
   gates at vdd, and the bleed and replica-bias stacks became single long devices.
7. **peak_det, det node headroom at slow:** 40-square resistor units put a 20 uA det node at
   1.81 V, past vdd − 0.7 V. Fix: 38-square units.
8. **peak_det, ripple against decay:** with one follower a phase the crests come T/4 and 3T/4
   apart, so the ripple is at least decay × 75 ns: 10.5 mV peak-to-peak at tt for 0.19 V/us.
   Not fixed: a full-wave detector would halve it.
9. **ptat_bias, vcas1 loads at V_CE 0.44 V at slow:** the cascoded P copy feeding the vcas1
   replica had 0.2 V of headroom (body effect lifts vcas1 to 2.39 V on 2.5 V). Fix: a wide
   uncascoded PMOS mirror (w=60u l=2u) for that copy.
10. **ptat_bias, vcas1 cascodes 20 mV below vcas0's:** their drains see less V_DS than the
    diode-connected replica. Fix: the vcas1 replica resistor 5% above vcas0's.
11. **ptat_bias, pc:** a 1.5 um pc diode left the P sources 0.52 V of V_SD, so they reached only
    vdd − 0.67 V. Fix: 2.5 um: 0.38 V, vdd − 0.6 V within 0.5%.
12. **servo_ota, input pair's threshold:** with its bulk at vdd the PMOS pair needed 1.18 V of
    V_SG at 2 uA. Fix: each input device's bulk on its own source well (0.67 V).

## The amplitude loop in the whole circuit

13. **At slow the macro did not oscillate within the osc bench; at fast it kept 1.3 uA.** First
    whole run (signoff run of the version before notes 13 to 18): osc at tt met freq, THD,
    quad, peak and idd (9.140 MHz, 0.93 / 0.88 %, 0.24 deg, 42.4 / 42.4 uA, 0.295 mA), but
    at slow fft.py found no cycle after 8 us and at fast the AC peak was 1.3 uA. Cause: the
    bias rails overshoot as they start (vcas0 to 1.51 V against 1.30 V final), the pin stages'
    det copies spike and charge the peak detector's hold; at slow vpk sat 0.7 V above vref, the
    servo held full damping for 6 us, and growth then started again from nothing. Fix: ptat_bias
    gives the other blocks an enb that falls only once nc has risen and an I_B/4 sink has pulled
    a 0.6 pF node down (about 0.4 us); the integrators' precharge release follows it.
14. **The loop grows by itself.** With vk held (core in the macro, tt), I_d = 0 grew the envelope
    at 2.4e6 1/s and I_d = -0.45 uA still at 1.1e6 1/s: the lag of integ_inv's input nodes (q1
    and qb, near 2.6 kohm each, and qo's collector) is excess phase in the loop, so the servo
    had to hold about -0.7 uA of damping against a range centred on zero. Fix: 175 ohm in series
    with C1 (a zero at 180 MHz, 3 deg of lead in integ_inv only, which does not move the phase
    between the pins): the same test then grew at 0.8e6 1/s. The damping range now leans to
    damping, -5/32 to +3/32 of I_B.
15. **The undegenerated damping pair gave the loop three times the plant gain it was designed
    for,** 3 to 4 uA/V against 1 uA/V, and the loop cycled. Fix: split tails and 500 kohm of
    degeneration, 1.5 uA/V, linear over vcas0 +- 0.65 V.
16. **servo_ota's fast path drove the envelope into a relaxation cycle.** It tripped on ordinary
    overshoot (at about +80 mV of vpk - vref at tt, +62 mV at slow), lifted vk by 0.7 V, and the
    peak detector, which decays at 0.12 to 0.29 V/us, held vpk high while the amplitude fell:
    m swung from 0.35 to 0.75 at tt and slow. Without it (same runs) the loop settles: pins
    36.7 to 117.5 uA at tt and 38.0 to 116.5 at slow, 12 us after the edge. Fix: the fast path
    is removed; R4's fast path stays pending. The Miller resistor was doubled (712 kohm) so
    that the proportional path reacts twice as hard to overshoot.
17. **The power-up operating point fell into NaN at slow** once the cells of notes 13 and 15 were
    both in ("trouble with xq2a" at the first time point). Either change alone converged. Fix:
    the ngspice option noopiter in [spice] (straight to gmin stepping); rshunt = 1e12 worked too
    and was not used, since it adds a conductance to every node.
18. **At fast the macro does not oscillate.** osc at fast (this cut): the AC peak left at the
    pins is 2.7 nA. The loop's own damping at fast is a loss, larger than the +3/32·I_B of
    growth that the damping range allows (at tt it is a small growth). Widening the range to
    ±5/32·I_B (a 5:4 mirror into C1) made fast oscillate (debug run, 12 us) but let tt and slow
    overshoot to m ≈ 0.95 and still be settling 12 us after the edge: the servo crosses its
    output range slowly while the transconductor is saturated, and the peak detector cannot
    follow a falling envelope (0.12 to 0.29 V/us of decay). Not fixed: pending. The loss that
    moves with the corner (growth at tt, loss at fast) is not yet explained by any block
    bench: integ_ni alone is lossless (0.05 to 0.09°), integ_inv alone shows a growth of 1.6°
    at tt (benches/blocks/integ_inv_damp.sp, ideal bias).
19. **The osc post script measured a frequency, THD and phase on a decaying residual.** At fast
    fft.py printed 11.28 MHz, 0.31 % and 1.56° from a 2.7 nA remainder, and tempco.py a drift
    of 1.08 %: rows read as met on an oscillator that was not oscillating. Fix: both scripts
    now treat an AC peak under 1 uA as no oscillation; fft.py then prints only the peaks, idd
    and the cycle count, and tempco.py fails.
20. **Under mismatch the amplitude loop does not regulate.** quad_mismatch, 30 seeds at tt: 5
    give no figure and 14 more hold pin I at 1.3 to 22 uA, where the quadrature error reaches
    15.4°; the 11 that regulate read 0.18 to 1.25°. Cause, as far as read: the damping range
    (-5/32 to +3/32 of I_B) is narrower than what mismatch moves (q2's I_B into C1 against its
    N sink, the E- and input-stack offsets, the loop's own damping). Not fixed: pending, with the
    amplitude loop (notes 16 and 18).
21. **An NPN V_CE of 1.60 V at fast** (vce bench), on peak_det's replica follower xqr; 1.73 V on
    the same device at slow. Its state (an enable edge or the disabled state) is not yet traced,
    and nothing is fixed: pending.

## The second amplitude loop

Figures in notes 22 to 31 come from the design benches named in each note, on the schematic
netlists of the work tree between commits 2dde020 and the commit that adds these notes. The
plant bench (benches/plant.sp, `make loop`) holds vk and reads the envelope's growth rate;
servo_ota's ac bench (benches/servo_ac.sp) closes the loop around the servo with its real load.

22. **The lead resistor on C1 was the loop's main loss, and it had been added to cancel an offset
    of the damping transconductor.** A block bench of the loop with vk held and an ac current
    into c1 (benches/blocks/integ_loop_loss_ac.sp, on the first cut) split the loop's own damping
    at vk = vcas0 into four parts, in 1e6 1/s at tt / slow / fast: the lead resistor −1.59 /
    −1.33 / −1.96 (by hand −w0·φ/2 with φ = nf·ln 8·R_lead/R_B, the same at every corner); the
    transconductor's own offset +1.39 / +0.61 / +0.32 (it gave +0.37 uA of growth at tt where
    −0.24 uA was meant); a coupling through peak_det's nc devices +1.12 / +0.61 / +1.10; and the
    rest, −0.39 / −0.44 / −0.39, flat, half of it base currents. The growth of note 14 was the
    transconductor's offset, not excess phase. Fix: the lead resistor is removed and the damping
    input redesigned (note 23). Plant bench after both, tt and fast: balance at nc − 18 mV and
    nc − 16 mV, dsigma/dvk = −0.99e7 and −1.04e7 1/(V·s).
23. **The damping input could not grow the fast corner, and its centre moved with the corner.**
    The first cut's N pair compared vk with vcas0 and starved its tails on the growth side
    (+0.7 uA at most at tt in a dc sweep of the transconductor alone). Fix: a P pair compares vk
    with nc, the gate voltage of an N unit at I_B, which is where servo_ota presets vk. Its tail
    is I_B/2, so the range is ±I_B/4 (±1.95 uA at tt), symmetric, with 120 kohm of degeneration
    a side (3.4 uA/V, linear over nc ± 0.55 V). The currents that oppose on c1 are I_B/4 each.
24. **Disabled, the new pair drew 47.6 uA** (enable bench, tt): its tail was held at vdd, so with
    vk and nc at vss both sides conducted and the mirror pulled c1 under iref. Fix: the tail is
    held at vss while enb is high.
25. **The precharge switches ran current into iref.** While enb is high the states sit on iref;
    any current left over on c1 (the I_B/4 source of the damping input, q2's I_B against an N sink
    whose gate nc was still rising) flowed into iref, which rose by 15 to 30 mV and lifted every
    I_DC copy: vcas0 reached 1.85 V against 1.30 V and the pins 2.6 to 4.5 times their DC
    (benches/dbg_start.sp, tt). Fixes: the I_B/4 source is cut while enb is high, and servo_ota's
    preset no longer loads nc (note 27).
26. **The start kick excited the loop hardly at all.** It hung on pre, which falls over about
    0.4 us, four periods; a charge spread over four periods has little of it at 10 MHz, and the
    pins started at 3 to 5 uA whatever the kick capacitor. Fix: two inverters square pre into
    prs, which drives the precharge switches and the kick capacitor, so the kick lands in about a
    nanosecond. 73 fF then started the pins at 57 uA at tt; 50 fF is kept.
27. **servo_ota's preset on nc slowed nc by 1 us.** Holding the servo's x, m and out on nc hung
    the Miller branch and the output on the bias line: nc trailed pg by about 1 us at the enable
    edge (note 25). Preset to vss instead, vk jumped to 1.35 to 1.6 V at the release and damped
    the kicked oscillation away. Fix: the preset is a local N unit diode at I_B (ncl), and the
    servo is released with the states by its own delayed release.
28. **The loop is too slow for the offsets that mismatch leaves.** The detector's small-signal
    time constant is C_hold·V_T/I_bleed, about 0.35 us, and the ripple limit of ±1.5% fixes it:
    ripple p-p and time constant multiply to V_T·T. Designed for 65 degrees at the lowest plant
    gain, the loop crosses over at 45 to 65 kHz and its zero sits at 16 kHz, so an offset of the
    plant at the preset takes about 10 us to be absorbed. At the corners the offset is small
    (nc − 35 mV at tt, nc − 40 mV at fast before note 29); over 10 mismatch seeds at tt the plant's
    growth rate at the preset spreads by about ±0.7e6 1/s at one sigma (plant bench, 10 seeds),
    mostly from the mismatch of q2's I_B source and sink on c1 and of the damping mirror. Open:
    quad_mismatch (see the pending list).
29. **The preset sat 35 to 40 mV of vk from balance.** After notes 22 to 27 the plant at vk = nc
    still decayed at −0.35e6 (tt) and −0.4e6 1/s (fast): the flat rest of note 22. Fix: the
    I_B/4 source into c1 is 5% wider (about +0.1 uA), which moves the zero of the damping current
    by about −35 mV of vk.
30. **In the macro the detector balanced 10% low.** Its replica offset, 3R/8, was trimmed on the
    block bench against a 1 Mohm shunt on the copy; the integrators' cascoded copies are stiffer,
    so the AC gain at the follower base is higher and the pins settled at 35.8 uA (osc, tt).
    Fix: the offset is 0.42 R.
31. **Two trials that made the start worse were taken back.** A replica base filter of 0.6 us,
    to match the follower base's coupling so that an iamp step moves vpk and vref together,
    left loop_overshoot at fast where it was (54% against 49%) and made vref settle 2 us late
    after the release. Decoupling caps of 2 pF on vcas0, vcas1 and pc cut the rails' ripple at
    f0 (vcas0 from 12 to 1.6 mV p-p at tt) but slowed the rails' start, so the pins spiked to
    165 uA at the enable edge again and osc no longer settled within 1% in its window (tt and
    fast). Both were reverted (osc and loopstep at tt and fast, dbg_start at tt).
32. **Bias start at slow: nc ran to vdd** (dbg_start, slow). The nc diode's cascodes sit on vcas0,
    which arrives about 0.3 us after pg at slow because iref is still charging the states through
    the precharge switches; with the cascodes off, the four P units drove nc to 2.5 V, every N
    sink turned hard on, c1 was pulled to 0 V and enb fell after 0.22 us (its delay sink hangs on
    nc). Fix: a diode-connected NMOS across the nc cascodes holds nc near its final value until
    they conduct, and the enb delay sink is cascoded on vcas0, so the delay starts only once nc and
    vcas0 are both up. nc now peaks 3.1% above final at slow; enb follows en by 0.65 / 0.92 /
    0.52 us at tt / slow / fast.
33. **The pins spiked to 2.1 times their DC at the enable edge (R15).** nc trailed pg by about
    100 ns, so the P side pushed current into the states through their precharge switches and iref
    rose with them; a second, 10 ns spike came from vcas1 rising with vcas0. Fixes in ptat_bias:
    nc driven by four P units into a diode four N units wide, and vcas1 through 150 kohm so it
    trails vcas0. The enable bench prints pin_max_ua, the larger pin's maximum in the first 2 us
    after the edge, and pin_bound_ua (1.25 times the DC plus the AC peak) beside it.
34. **The pins' HD2 came from the pin stages, not from the loop.** Both pins showed the same HD2
    (0.79% at tt, 1.17% at fast on osc), so it looked like loop distortion; with the state
    currents probed at the qc collectors the states held under 0.1% HD2. A pin stage driven
    alone by a clean 10 ± 5 uA sine at 9.6 MHz gave 0.68% HD2 at tt, at −90 degrees: the diode
    nodes of the two mirrors (pp with three P gates, nn with nine N gates, about 21 fF against
    96 uS) lag by several degrees, and the lag moves with the class-A current. Fix: an npn
    follower at 2·I_B drives the ×8 mirror's gates from nn, so their capacitance hangs on a node
    of constant impedance. Pin stage alone: HD2 0.38% at tt and 0.62% at fast; osc: THD 0.58 /
    0.55% at tt and 0.89 / 0.93% at fast. The rest is the P mirror, which has no headroom for a
    follower. Open: the follower also moved integ_ni's own phase on its block bench
    (integ_ni_damp, tt) from −0.16 to −0.57 degrees, past the 0.5 degree row, by a path back to c2
    not yet traced; the macro's quadrature error did not grow (0.25 degrees at tt).
35. **An iamp step moved the plant's balance by 17 mV of vk at fast.** The nc diode in ptat_bias
    is cascoded on vcas0, which follows I_DC (+61 mV for iamp +10%), so nc moves with it (−1 mV),
    while xmn2, the N unit that takes q2's I_B out of c1, was not cascoded: it sank 59 nA less
    after the step, and the growth rate jumped by 1.8e5 1/s (loss bench with vk held, fast). The
    same V_DS difference had made it sink 0.16 uA too much all along, which the 5% wider I_B/4
    source of note 29 was hiding. Fix: xmn2 cascoded on vcas0 like the diode, and the I_B/4
    source 2.5% under I_B/4. loopstep before and after: 62% and 22% at fast, 27.5% and 3.6% at tt.
36. **Bench CPU time** (8-core machine, one thread a run, schematic): osc 25 us about 7
    CPU-minutes a run, so its 33 runs (3 corners and 30 seeds) are most of a sign-off run;
    tempco 3 × 10 us about 8, loopstep 21 us about 6, settle 17 us about 5, enable about 5,
    startup 1.5 to 3, vce 14 us about 4, servo_ac under 0.1 a corner.

## The servo's preset and the loop's integral

Figures in notes 37 to 39 come from debug runs of the osc deck (25 us, 1 ns step, servo_ota's
internal nodes saved) and from `signoff sim` of each bench, at the corners named, on schematic
netlists of the work tree before commit 16c205a: every block from its schematic, integ_inv's
xmds still at 1.95 um, and servo_ota at each step named in the note.

37. **At slow, osc never settled: the servo's preset threw vk 15 to 20 mV off the plant's
    balance, and only the loop's integral could take it back.** The preset held x1, m and out on
    ncl, a local copy of nc. While the release pr fell over about 0.4 us the switches faded one
    by one; out, held only through a fading switch, was left open while x1 and m were still
    clamped, and drifted up with the 15 nA by which m7 and m6 differ (vk 16 mV over ncl at tt,
    more at slow, before the states were even released). The plant balances at nc − 7 mV at tt
    and slow and at nc − 0.5 mV at fast. The error is an offset of the integrator's state, which
    the loop can only integrate away (note 38): at slow the envelope fell to 33.5 uA and was
    still 1.95% off across the window at 25 us. Fix: the preset shorts Cc alone, so m6 stands as
    a diode through Rz at m7's current, the loop's own proportional path, and vk starts where the
    Miller loop is at rest; the clamp on ncl and its copy are gone. Two further faults came out.
    With only sa held low while enb was high, the sb side's load current reached x1 and, with
    Cc shorted, pulled vk to vdd through Rz; with both ends held low, m1 conducted backwards
    from x1 into sa and vk sat on the upper clamp (2.3 V at slow) for the whole enb delay. sa and
    sb are now shorted to each other with Cc, so the pair is balanced by symmetry. vk still rises to
    1.45 V for about 0.3 us while the bias rails come up (settle, slow), before enb falls; the
    damping pair's tail is held off then, so nothing reaches c1. And with m6
    a plain N unit, Cc still had to charge by vk_bal − x1 = −6.0 mV (tt) and −5.7 mV (slow) after
    the release, and the envelope then hung 5% low for over 10 us. The plant's balance is not the
    same at every corner (nc − 7 mV at tt and slow, nc − 0.5 mV at fast), so m6's width only
    shares the error out: 4.4 um (+10%) overshot to a 49 uA envelope at tt; over 4.04, 4.08 and
    4.12 um the largest envelope drift of the three corners across osc's window was 1.3, 0.86
    and 0.7% (debug runs of 25 us at a 1 ns step, and osc itself for 4.08 um), and 4.12 um (+3%)
    is kept. The fast corner then starts at 46 uA and falls to 41.5 uA.
38. **The loop's integral fixes how long any offset of the plant takes.** vk = x1 + V_Cc +
    Rz·I_1, and at rest I_1 = 0, so every offset of the plant at the preset (its balance against
    the preset vk) has to be charged onto Cc by the first stage, Gm·e into 10 pF. The product of
    the detector's error and time that this needs is Cc·ΔV/Gm, 0.06 V·us per mV of vk (Gm
    0.16 uS): an offset of 6 mV keeps the envelope about 10% low for 12 us (detector 0.32 V per
    unit of ln A, slow). The loop's crossover and zero (45 to 60 kHz and 16 kHz, servo_ac) are
    at the phase-margin limit that the detector's 0.35 us lag sets, so Gm/Cc cannot be raised
    without a faster detector: servo_ac with Rd of 29 units (Gm 1.48 times) reads pm_min 68.5 /
    71.4 / 64.9 deg at tt / slow / fast, and of 22 units (1.95 times) 63.7 / 64.8 / 58.2 deg. For the corners the preset is trimmed into a few mV (note 37).
    Mismatch moves the plant's balance by about 70 mV of vk at one sigma (note 28), which would
    need about 4 V·us: the 30 seeds of quad_mismatch cannot settle within the osc window with
    this detector, whatever the preset.
39. **The osc bench keeps its 0.5 ns step.** osc at tt with a 0.25 / 0.5 / 1 ns largest step
    (reltol 1e-4): 9.574 / 9.573 / 9.566 MHz, THD of I 0.556 / 0.549 / 0.516%, of Q 0.544 /
    0.547 / 0.558%, quad error 0.251 / 0.251 / 0.252 deg; at fast 1 ns moved THD from 0.843 /
    0.926% to 0.800 / 0.956%. The waveform of the 0.25 ns run decimated to 1 ns reads the same
    THD within 0.001%, so the error is the integration's, not the resampling's. 1 ns would cut
    the run from about 6.5 to 1.7 CPU-minutes but moves THD by 0.04%, too much at fast against
    the 1% row. reltol 1e-3 halved the run at tt with the same figures, but stopped at fast with
    a timestep too small in ptat_bias at the release. Resistors of fewer, longer segments (servo
    Rd in 5 and Rz in 2) saved 7%, and were not kept.

## The drawn core in the loop

Figures in notes 40 and 41 come from debug runs of the osc deck (25 us, 1 ns step, servo_ota's
internal nodes saved) with integ_ni and integ_inv taken from their extracted layouts
(capacitance only), and from `signoff sim` of each bench, on the work tree of the commit that
adds these notes.

40. **The drawn core balances the plant far from where the schematic did.** With both
    integrators extracted and nothing else changed, the envelope overshot to 68 uA at tt and was
    still falling at 25 us, vk climbing past 0.94 V: the plant balanced 64 mV of vk above the
    preset, where the schematic had balanced 3 mV under it. About 10 mV of that is self-heating:
    Magic's netlist carries no selft=0, so the extracted npn13G2 run with the kit's default
    selft=1 (the same decks rerun by hand with selft=0 added balanced 10 mV lower at tt and at
    fast). The rest is the wiring. integ_ni alone already showed it: its damping angle fell from
    0.57 to 0.09 deg at tt once extracted, and its cx collector's coupling to c2 alone had moved
    it by half a degree at fast in an earlier drawing. Fix: the I_B/4 source into c1 (xmds) is
    10% under I_B/4 instead of 2.5% (1.8 um), which puts the plant's balance 1 mV under the
    preset at tt and 7 mV under it at slow. 2.15 um went the wrong way (73 uA at tt); 1.75 um
    overshot (balance 18 to 20 mV under the preset, the envelope down to 29 uA at tt and 23 uA at
    slow); 1.785 um left it 5 mV under at tt and 9 mV under at slow, where osc drifted 2.9%
    across its window (debug run).
41. **The extracted core's balance moves with the corner, and the preset does not.** Against
    nc, the balance sits at −9 mV at tt, −13 mV at slow and +16 mV at fast (xmds 1.785 um), a
    spread of 29 mV where the schematic's was 7 mV, and m6 and xmds shift every corner alike. At fast
    the envelope starts at 46 uA, overshoots to 53 uA and is still 1.9% off across the osc
    window at 25 us; with the loop's integral (note 38) a 20 mV offset takes some 40 us. The
    spread follows process and temperature, not the supply (plant bench, note 44). With xmds at
    1.8 um osc settles at tt (0.3% across the window) and drifts 1.97% at slow and −2.58% at fast. Open: osc at fast (see the
    pending list).
42. **The drawn pin stages double the THD.** osc at tt on the extracted core reads THD 1.10 /
    1.07% (HD2 about 1.0%) against 0.55 / 0.55% on the schematic, at both pins alike; the
    frequency falls 1.7% to 9.41 MHz and the quadrature error rises to 0.58 deg. Debug runs at tt
    with integ_inv's extracted capacitors dropped by group, on the THD of pin I (12 us, 1 ns
    step): all of them 1.00%; without the pin stage's (pp, nn, ng, no, ppa, ppo1, ppo2, nna, ch,
    ct) 0.31%; without those on pp alone 0.66%, on nn, no, nna and ch 0.62%, on ct 0.94%, on ng
    0.93%, without the 11 fF from ct to pp 1.00%. The core's own nodes are not the cause. It is
    the mechanism of note 34: the pin stages' diode nodes, pp with three P gates and nn, lag by
    an angle that moves with the class-A current, and 25 to 34 fF of wiring on each (integ_ni's
    are alike) adds to their gate capacitance. With integ_ni alone extracted, pin I (integ_inv's
    stage still on the schematic) read 0.31%. Open: thd_i and thd_q on the drawn core (see the
    pending list). A tighter pin stage drawing alone cannot reach the fast corner, whose
    schematic already reads 0.85 / 0.94%: the stage needs its diode nodes off the signal path
    (a follower on pp, as nn has, which wants headroom the P side lacks at 2.5 V). Halving every P
    device on pp in the extracted netlists by hand read 1.00 to 0.83% in the debug run. Drawn that
    way in both cells (2 um, DRC and LVS clean), it also moved the plant's balance at tt by about
    18 mV of vk: osc at tt overshot to 53 uA and drifted 2.8% across its window. With xmds retrimmed to
    1.745 um as well, osc at tt settled again and read THD 0.945 / 0.847%, quad 0.61 deg, and
    loopstep at tt 9.2%; but at slow the smaller P mirror's larger gate drive took the headroom
    of an NPN (vce_min_on 0.286 V against the 0.3 V row, from 0.438 V), en_high rose to 50.9 uA,
    loopstep no longer settled and osc drifted 3.0%. Both trials were taken back: the pin stage
    needs its P side redesigned for headroom and lag together, not narrowed.

## The pin stage without a P mirror

Figures in notes 43 to 45 come from a pin-stage bench (the old and the new stage side by side,
each driven at qt's cascode by a bench sine of 10 ± 5 uA at 9.5 MHz, with 30 fF on each of its
diode and gate nodes for the wiring, ptat_bias for the rails), from the plant bench with vk held
(benches/plant.sp) on the extracted core at the corners named, from integ_ni's own bench and from
`signoff sim` of osc, all on the work tree of the commit that adds these notes.

43. **The pins' HD2 came from the P diode, and the stage no longer needs one.** qt's collector
    sank the state from a P diode whose mirror copied it to the N diode and to det; that diode
    node's lag moved with the class-A current (note 42). Now two P units at I_DC from the local
    pr diode push a fixed 2·I_DC into nn, qt sinks the state from it, and the N diode takes
    I_DC − i, so the ×8 output carries 8·(I_DC − i) through one mirror whose gates hang on the
    follower. The AC at both pins is inverted alike, so Q still lags I. det gets I_DC − i from
    an N copy through the P mirror that stays, whose lag is in the amplitude loop alone. An N
    sink on det itself was tried first: it left the trough 0.39 V, where its cascode runs out of
    headroom, and the AC coupling then moved det's mean, so the crest read 2 to 4% low. The pin
    bench at slow / tt / fast read THD 0.63 / 1.06 / 1.47% for the old stage and 0.41 / 0.48 /
    0.58% for the new one, and det's fundamental the same as before within 0.1%. The stage's
    headroom grew too: the cascode over qt had 0.03 V across it at slow on the P diode, and has
    0.25 V on nn. osc at tt on the extracted core: THD 0.412 / 0.409% (from 1.10 / 1.07%),
    quad 0.86 deg, 9.444 MHz, peaks 40.7 / 41.1 uA.
44. **The plant's balance moves with process and temperature, not with the supply** (this
    corrects note 41). Plant bench on the extracted core of commit ccd8fc8, balance against nc:
    tt −8.5 mV at 2.75 V, −8.2 at 2.5 V and −8.5 at 3.0 V; tt at −40 C +2.1 and at 105 C −25.0;
    ss at 2.75 V and 27 C −36.8, slow (ss, 2.5 V, −40 C) −11.9, fast (ff, 3.0 V, 105 C) +14.9,
    and ff at 2.75 V and 27 C beyond the bench's +40 mV. The ff process moves the balance up by
    more than 40 mV and the ss process down by 28 mV, and heat moves it down, so at the slow
    and fast corners the two partly cancel. At tt, 27 C and 2.75 V with one model set at its
    fast corner: mos_ff −8.2 mV, res_bcs −1.8, cap_bcs −2.8, hbt_bcs −0.15. The balance rises
    with frequency (R and C alike) and with the NPN corner, not with the MOS corner, as an
    excess phase of ω0 times a fixed delay would; the xmds trim gives a growth rate that is
    proportional to ω0 alone, so one trim cannot hold every corner. The new pin stage left tt
    at −7.8 mV and fast at +9.6 mV.
45. **integ_ni's damping bench had read the state at a level that the bench had not set.** The
    bench started from an operating point with enb high, which ngspice found only by its
    transient fallback, and with the new pin stage not at all (tt and slow). Ramped from 0 V
    as the macro is, its DC servo, a 100 kHz loop behind a 500 kHz low-pass, took up the offset
    between the drive's DC and the cell's own I_DC so slowly that the state sat at 2.4 to 2.9 uA
    instead of 10 uA when the drive began at fast, and the bench read −1.3 to −1.6 deg for the old
    and the new stage alike. The servo now runs a 1 MHz loop on the unfiltered error until the
    drive starts, in cosine phase so that its integral leaves no DC step, and the 100 kHz loop
    after it. On the extracted layouts, signed damping at tt / slow / fast: old stage 0.249 /
    0.193 / 0.258 deg, new stage 0.226 / 0.185 / 0.222 deg (the bench's earlier readings of the
    old stage, 0.094 / 0.216 / 0.288, came from the fallback's operating point). With the new
    stage's P sources fed from an ideal copy of pr instead of pr itself, tt read −0.249 deg: the
    sources' coupling onto pr moves integ_ni's phase by about half a degree, which the row still
    holds.
46. **At fast the preset sits 23 mV under the plant's balance, and the loop then settles on its
    zero.** Debug runs of the osc deck (1 ns step, servo_ota's nodes saved; 12 us at fast, 4 us
    at tt) on the extracted core of commit 8e9cae6: at the release vk stands 10 mV under nc at tt
    and 11 mV under it at fast, where the plant balances 7.8 mV under nc and 11 mV over it. At
    fast vk climbs 25 mV in the first 8 us while the envelope overshoots to 51 uA, and from 10 to
    25 us it stays within 1 mV while the detector's error falls from 50 to 7 mV: the first stage
    charges Cc at Gm·e/Cc (0.7 mV/us at 41 mV, Gm 0.17 uS) exactly as fast as the proportional
    path gives vk back, the tail of note 38. osc at fast drifted −1.80% across its window and at
    slow 1.94% (from −2.58 and 1.97% before the new pin stage), and en_high at fast read
    48.4 uA (from 51.2).
47. **The new pin stage lets an overdriven state kill the core.** In CI's run of commit 8e9cae6
    the 30 mismatch seeds at tt fared worse than with the old stage (CI's run of 16c205a: 6
    settled, 13 drifting, 11 not oscillating or under 32 cycles). Read from the seeds' osc
    waveforms (pins, vk, vpk, vref): in seeds 2 and 13 the envelope overshoots after the release
    to a pin amplitude of 55 and 91 uA (a state crest of 17 and 21 uA, past 2·I_DC), and within
    2 us both states fall to zero and stay there. The pins then sink 8·2·I_DC, 164 uA, with no
    AC, while vk creeps down with vpk 0.2 to 0.31 V under vref. The likely path: once qt would
    sink more than the fixed 2·I_DC, the N diode is off, nn falls, xmtc leaves saturation and qt
    saturates, which loads vbr and x inside the translinear cross-over. A debug run of seed 2
    with a bench-only current into nn of 1 mA/V below 1.35 V (in both cells' extracted
    netlists) kept the oscillation: the pin envelope held 51 uA to 25 us while the servo pulled
    vk up at 0.3 mV/us. The old stage's P diode passed any current qt sank. Open: the stage needs a
    floor on nn that keeps qt's cascode in saturation when the state runs past 2·I_DC, and the
    start must keep the state's crest under it (see the pending list).
48. **tempco did not start at -40 C at tt and fast.** In CI's run of commit 8e9cae6 the bench's
    first transient, at -40 C, stopped in its operating point at the tt and fast corners
    (gmin and source stepping failed, timestep too small in ptat_bias's xq2a), with the supply
    at 0 V and iamp's 10 uA already flowing; the slow corner and the 27 and 105 C transients ran.
    Fix: iamp's source ramps with the supply, as a bench source does at power-up, so the
    operating point at t = 0 has every source at zero. `signoff sim` of tempco then ran at every
    corner: drift 1.80 / 2.13 / 1.66% at tt / slow / fast, over 9.28 to 9.55, 7.63 to 7.90 and
    11.44 to 11.74 MHz.

## Overdrive, and the servo's offset under mismatch

Figures in notes 49 to 51 come from debug runs of the osc deck (25 us, or 10 us where named,
1 ns step, the nodes named saved) with integ_ni and integ_inv from their extracted layouts, at
tt, slow, fast and the mismatch seeds named (`.option seed`, the kit's mismatch model sets at
tt); from servo_ota's operating point in unity feedback (ptat_bias for its rails, vk on inn,
inp at 0.85 V) over mismatch seeds 1 to 8 at tt; and from servo_ac, by hand on the first-stage
sizes named and by `signoff sim` on the sizes kept. All on the work tree of the commit that adds
these notes, or on it with the one change named; the envelope drift is fft.py's (a line fitted
to the cycle amplitudes of the last 4.5 us).

49. **A floor on nn keeps an overdriven state alive.** Note 47's collapse read again with nn, ct
    and vcas1 saved: in seed 2, integ_ni's state ran past 2·I_DC within 1 us of the release, nn
    fell to 0.575 V and ct to 0.569 V, under qt's base at vbr = 1.45 V, and both states stayed
    at zero (the I pin at 164 uA, Q at 0) to 25 us. In normal operation nn swings 1.48 to 1.59 V
    at tt (1.27 to 1.45 V at fast) against vcas1 at 2.18 V (1.91 V). Fix: in each cell an N
    follower from vdd, gate on vcas1, source on nn (xmfl, 1/2 um), which holds nn near a
    threshold under vcas1 once the N diode is off, so that xmtc and qt stay out of saturation.
    Its leak at the normal crest, read from a 0 V source in its drain: 0.4 nA at tt and 3.5 nA
    at fast (a 1/0.5 um device leaked 38 nA at fast). With the floor and servo_ota as it was,
    seed 2 clipped at both pins' zero instead, the servo pulled vk up at 3 mV/us, and nn and ct
    stayed over 0.91 and 0.89 V (integ_inv's). Drawn in both cells; DRC and LVS clean.
50. **servo_ota's offset under mismatch was about 0.2 V.** The first stage's tails were I_B/4
    each (1.95 uA at tt) and its Gm 2/Rd = 0.16 uS, so every current error of the tails and the
    load reached the input divided by Gm, 12 V per unit of relative error. In unity feedback
    seeds 1 to 8 read +138, −166, +144, +376, −310, +114, +48 and +204 mV, where the detector
    reads 0.32 V per unit of ln A. In the seeds' osc runs, seed 1 held its pins at 12 uA with
    vpk 0.22 V under vref and vk still, and in seed 6 vk rose while vpk sat 0.29 V under vref and
    the oscillation died: with vpk under about 0.3 V the input device leaves saturation, the
    stage delivers at most (x1 − sb)/Rd, about 16 nA, and a load 1% off overruns it (the R12
    failure). Fix: tails of 4/20 (0.25 / 0.36 / 0.51 uA at slow / tt / fast), the pair 8/2 to
    keep its density, the load 2/20, Rd and the second stage as they were: seeds 1 to 8 read
    +23, −5, −15, −20, +57, +47, +53 and +48 mV. Tails of 4/40 with a 4/2 pair and a 2/40 load
    read +10, +1, −10, −9, +24, +16, +19 and +16 mV but left servo_ac's phase margin at 64.5 /
    69.5 / 62.4 deg at tt / slow / fast (the row asks 65); with a 2/40 or a 3/30 load on the 4/20
    tails fast read 62.2 to 64.8. The sizes kept read 67.4 / 72.4 / 65.9 deg (68.8 / 73.7 / 67.5
    before). Seeds 1 to 7 with the floor and this stage: seed 5 settled (drift +0.38%), seeds 1
    and 2 oscillate within 1.5% of settled (seed 2 with its I pin clipping at zero: its state's
    mean sits high), seed 3 grows back from a dip, seed 6 clips and is pulled back, and seeds 4
    and 7 decay while vk falls at 3.4 and 2.8 mV/us, still 113 and 95 mV under nc at 25 us. The
    plant's own balance, spread by mismatch in integ_inv (note 38), is what is left, with the
    loop's integral too slow to reach it in the osc window. Two side effects met: at tt the
    load's diode node y trails x1 by up to 70 mV for about 2 us after enb falls (not traced
    further), so vk leaves the preset about 10 mV lower than before and the envelope
    overshoots to about 47 uA before it settles (open; a switch shorting y to x1 with the preset
    did not help and was not kept); and servo_ac's operating point fell on the OTA's rail (no
    crossing of unity loop gain) for three of the sizings tried (a 1/20 load at slow and at tt,
    8/40 tails at slow), not for the sizes kept, whose operating point at each corner gives the
    phase margins above.
51. **Where one device sits in integ_inv moves the drawn plant's balance by tens of mV.** The
    channel router packs tracks left edge first, so a device added to a band moves the tracks of
    every net whose terminals lie beyond it. With xmfl beside xmhc or xmtc, vk at tt sat 7 mV
    over where the drawing without it had settled (10 us runs, servo_ota of commit 97b2a6a);
    beside xmdk or xmqd it sat 20 and 28 mV under, with the envelope not yet settled at 10 us;
    c1's couplings to pp, no, dda, in, vbr, nc and ct each moved by 2 to 3.5 fF. integ_ni's one
    change (xmfl beside xmhc) moved it by 1 mV. Beside xmnkc vk sat 0.6 mV under, and it is
    drawn there. osc on that drawing with servo_ota of note 50: tt drift +0.47% (settled),
    slow +2.53% and fast −1.83% (not settled, as before). The plant's balance hangs on a few fF
    around c1: a drawing that shields c1, or a damping input with more authority per mV of vk,
    would make it robust (see the pending list).

## The four-phase detector and the faster loop

Figures in notes 52 to 60 come from the block benches named in each note (`signoff sim` of one
bench at one corner), from the plant and servo_ac benches of signoff/loop.toml on schematic
netlists, and from debug runs of the osc deck on the macro, on the work tree of the commit that
adds these notes or on it with the one change named.

52. **The loop was slow because of the detector, not the servo.** A type-2 loop keeps a slow
    closed-loop pole near 1.4 times its zero, and the zero must sit about five times under the
    crossover, which the detector's lag caps: one refresh a period gives ripple times lag =
    V_T·T, 0.35 us of lag at ±1.15% ripple. After the start the envelope returned to its final
    value with about 7 us of time constant at every corner, so osc read no figure at slow and
    fast. Fix: the architecture's third revision, four followers refreshing the hold every T/4
    (notes 53 to 55), and servo_ota retuned to a crossover over 200 kHz (note 57).
53. **peak_det, four followers.** Each of deti, detib, detq and detqb has its own 79 kohm rppd
    load and its own coupling onto the shared vbb, so I and −I cancel on vbb, as do Q and −Q. A
    single hold could not meet 70 ns of lag and ±1.5% of ripple together (2 pF on I_B/8: 60 ns
    and ±1.64% at tt, about 72 ns at slow); a 1.3 pF hold followed by 50 kohm and 0.3 pF (15 ns)
    read 50 ns and ±0.94%. Unequal wiring on the copies makes ripple at f0 and 2·f0, which that
    filter cannot remove: with 30 fF on deti and detq against 50 fF on detib and detqb the −I
    crest read about 2% low (the 79 kohm load's pole sits at 40 to 70 MHz, about 1% of crest per
    10 fF of difference), so the drawn det and detb lines are kept within about 10 fF.
54. **peak_det's balance moved with f·R·C.** With the Rb strings in rppd the bases read the
    copies' AC through the strings' own well capacitance: the base AC was 61.8 kohm per A at
    10 MHz against 67.3 for an ideal 553 kohm, falling from 63.6 to 59.7 over 7.5 to 12.5 MHz,
    so balance read +1.95% at slow and −1.68% at fast. Fix: Rb in rhigh (68.1 kohm per A, 68.9 to
    67.1 over the band) and the coupling caps on the load's 7/8 tap, which restores the gain.
    Without that term the balance drifted about −53 uV/K; a replica at I_B·0.6 (xms 1/1, 2.4
    times the followers' crest current) cancels it, and the offset string was retrimmed to
    0.411R. A replica nearer the crest current (the first proposal) made the drift worse
    (−94 uV/K at 0.75 uA). The −53 uV/K itself was not traced. Balance 4.991 / 4.985 /
    4.998 uA at slow / tt / fast.
55. **peak_det's start read 10% low.** Presetting four bases on vbb hung about 4 pF, in series
    with the det loads, on the 79 kohm replica string (about 0.36 us), so vbb was 69 mV low at
    the release at tt and the reading started about 10% low. In the macro this threw vk low at
    the release and the envelope overshot to 51 uA (osc at tt on the schematic, servo of note 57
    before its retune). Fix: each base is preset on its own det node, so the coupling cap holds
    the det-to-tap drop and nothing loads vbb. The 1.22 V of reverse V_EB that this first
    showed after the rails fell came from the block bench, whose copies kept their AC with the
    rails down and drove the det nodes below vss, which no mirror does; with the bench's AC
    falling with the rails the largest reverse V_EB is 0.62 V. Start error −0.27 / −0.20 /
    −0.30% at 0.5 us (tt / slow / fast).
56. **The integrators' −I and −Q copies are folded.** An N copy sinking from detb, cascoded on
    vcas0, would put detb's floor near 0.5 V at slow, above its trough at balance (0.36 to
    0.43 V), the failure of note 43. detb instead takes what two P units of I_DC leave after an N
    copy of ng, with the N cascode drained into the fold node near vdd. detb's swing matches
    det's within 0.3% (integ_ni_damp with its nodes saved, slow and tt). xmnb adds 2.3 fF of gate
    to ng, behind qh's fixed 2·I_B. Drawn, integ_ni's damping on its own bench rose from 0.24 to
    0.45 deg at every corner (row 0.5); neither the six new devices alone nor the new wiring
    alone explains it (each read 0.43), and the cause is open.
57. **servo_ota for a four-times faster loop.** Rebuilt from the plant bench and the detector's
    block bench. The plant's gain is dsigma/dvk −1.241e7 / −1.115e7 / −1.017e7 1/(V·s) at slow /
    tt / fast on the integrated schematic, the detector's 0.316 / 0.281 / 0.242 V per unit of
    ln A, its lag 60 / 50 / 40 ns, and the refresh adds T/8. The first sizing assumed 0.4 V per
    unit of ln A, so the loop it gave was 30% slower than servo_ac said: at tt the envelope still
    took 10.6 us into 1% with its tail at about 2.2 us. Sizes kept: the pair 4/1, the load 0.7/7
    (at 2/20 the load's diode node had a pole near 1 MHz and took 18 deg at 400 kHz), Rd four
    rhigh units (Gm·Rz rises at fast, where the zero sits highest against the crossover), Rz ten
    rppd units, Cc 5.2 pF and cz 20 fF. servo_ac: crossover at 0.7 times 212 / 217 / 229 kHz,
    servo_pm 69.7 / 68.4 / 66.8 deg, zero 52 / 62 / 76 kHz, vk's pole 12.2 / 12.7 / 12.3 MHz,
    vk's ripple 2.0 / 2.6 / 3.2 mV p-p for 3% p-p on vpk (slow / tt / fast). With a zero of
    47 kHz at slow (Cc 5.8 pF) slow missed the 50 kHz of the loop budget, and with the lag at its
    70 ns bound fast read 64.8 deg; the measured lags are used. Input offset under mismatch
    8.7 mV at one sigma (servo_ota_tb, 8 seeds) with the first sizing's Rd of two rhigh and
    eleven rppd units (1.1 Mohm); the offset was not measured again on the 1.2 Mohm kept. The same servo on the old detector's 0.35 us lag reads 40 deg.
58. **Constant currents on c1 set the plant's spread under mismatch (open; a fix tried and not
    kept).** A constant current into c1 grows or damps the loop at about 2.9e6 1/s per uA. In an
    operating point of the sources alone over 12 seeds, q2's I_B source (8/2 on pg) and sink
    (4/2 on nc) differed by 0.19 uA at one sigma, the damping source and mirror by 0.04 uA. Over
    10 seeds the plant_preset bench (vk at nc, schematic, before the detector's revision) read a
    growth rate from −1.65e6 to 0 1/s, 0.54e6 at one sigma. Tried: q2's source and sink from one
    P line through a local cascoded N diode, so the P and N lines' own ratio drops out, at 40
    times a unit's area (P 52.8/12, N 36/18), and the damping tail 8.6/4, source 8.8/8 and
    mirror 8/8. A long device at a unit's W/L carries 7 to 12% less than the unit: at 48/12 q2
    carried 7.0 uA where integ_ni's gain asks for what an 8/2 unit carries (7.7 uA), and a tail
    of 8/4 for 4/2 moved the plant's balance 43 mV up, so each W was set to carry what the unit
    does. On the schematic 8 of 10 seeds then read −0.61e6 to −0.03e6 1/s (0.2e6 at one sigma)
    and two left the fit's 20 to 60 uA band. Drawn, the cell grew from 13,608 to 20,034 um², and
    the 3 pF that the two 634 um² P gates add to pg delayed pg's settling from about 1.2 to
    1.8 us: integ_inv's unit-gain bench, whose DC servo starts at 1.6 us, wound up and read no
    figure at tt and 5.2 MHz at slow (row 6.5 to 13.5). Not kept. Next: the same bias at smaller
    P area or from a local P line, and the bench's servo started after the rails.
59. **The osc bench's step.** On the integrated schematic at tt, gear at a largest step of
    0.25 / 1 / 2 ns read 9.5472 / 9.5385 / 9.5107 MHz, THD of I 0.201 / 0.248 / 0.401%, of Q
    0.234 / 0.284 / 0.450%, quad 0.063 / 0.064 / 0.077 deg. On the drawn core at fast (before the
    trims of notes 61 and 62) gear at 0.25 / 1 ns read THD 0.776 / 0.851% of I and 0.596 /
    0.664% of Q, so 1 ns read 0.075% high where a tenth of the margin is 0.022%; osc therefore
    runs at 0.5 ns at the fast corner and 1 ns elsewhere. The trapezoidal rule at 2 ns read what
    gear does at 1 ns (fast: 0.847 / 0.659%; tt: 0.535 / 0.388% against 0.536 / 0.391%) in 60%
    of the CPU time, and at 1 ns 0.790 / 0.608% at fast, but it is not used: enable at tt
    stopped with a timestep too small at the release (integ_ni's qt), and with xmu 0.45 osc at
    fast stopped the same way in ptat_bias and quad at tt moved from 0.48 to 0.80 deg. tempco,
    which needs the frequency alone, stopped the same way at a 2 ns gear step at the fast
    process and -40 C, and runs at 1 ns.
60. **Where the CPU goes.** One osc run of the drawn core costs 0.3 CPU-minutes per us of
    simulated time at a 1 ns step (3 us profile: 3103 equations, 3.2 Newton iterations a
    timepoint, device loading 72% of the time). The 251 MOS devices, each a PSP103 OSDI model,
    carry most of it: replacing servo_ota's 61 resistor units by 6 saved nothing, and reltol
    1e-3 saved 12%. In CI's run of commit 1700a99 (four simulations at a time, run-minutes over
    the macro's run folder) the benches cost: osc's 30 seeds 163.6 CPU-minutes (8.6 at most), tempco
    36.9 (12.5), osc at the three corners 26.2 (10.9 at fast, at 0.5 ns), enable 20.4 (9.4), loopstep
    16.1 (7.2), startup 12.6 (6.4), settle 6.4, the fault no_kick 6.0, vce 5.8, servo_ac 0.1;
    about 300 in all with the fault swap_pins, against a budget of 200 for the whole of .ci/run.
    Seeds that clip or do not settle cost most (5.5 on average against 3 to 4.7 for the nominal
    run at tt), so the plant's spread (note 58) is also the largest lever on CI's time.
61. **The preset sat above the drawn plant's balance at every corner.** With m6 at 4.12 um vk
    started 14 / 5.5 / 1.5 mV above the balance at slow / tt / fast (osc on the drawn core, vk at
    the release against vk at 17 us), and at slow the envelope dipped to 35 uA and took 8.4 us
    into 1%. m6 at 4.45 um lowers the preset about 8 mV: the envelope is within 1% by 2.3 us at
    tt and 6.4 us at slow.
62. **The pins sat 5% low in the macro.** The replica offset trimmed on the block bench (0.411R)
    held the pins at 37.7 uA (osc at tt, drawn core): the integrators' copies reach peak_det with
    less AC than the bench's stiff sources. At 0.43R the pins read 40.2 uA at tt and 40.1 uA at
    slow.

63. **The KLU solver and shorter benches.** ngspice's KLU sparse solver (`klu` in the [spice]
    options of every configuration) reads what the default solver reads, to the digits printed,
    in osc at tt, slow and fast, tempco at fast, enable at tt, servo_ac at tt, startup at slow,
    vce at fast and settle at slow (`signoff sim` of each on the drawn core, commit 48bb06c with
    the klu option that commit 2f01839 adds, against CI's run of commit 1700a99); loopstep at
    slow read 2.907% overshoot against 2.936%. Run side by side on the same machine, loopstep at
    slow cost 2.5 CPU-minutes with KLU against 5.7 without it, and osc at tt 3.3 against 5.1
    (each run with seven others going). The one difference seen is at the nanoampere level: at
    slow the disabled macro draws 2.2 nA with KLU against 0.29 nA without it (10.8 against 8.9
    nA at 0.3*vdd), where the rows allow 1 uA; KLU's figure is the larger and is the one judged.
    No bench runs .noise, which KLU breaks (kit notes). Three benches were also shortened where
    their figure does not move: integ_inv_gain and integ_ni_damp at a 0.5 ns step in place of
    0.2 ns read a unit-gain frequency of 9.262 / 7.694 / 11.35 MHz against 9.265 / 7.697 / 11.36
    and a damping of 0.4508 / 0.4284 / 0.4382 deg against 0.4505 / 0.4289 / 0.4375 (`signoff
    sim` of the drawn cells at tt / slow / fast, commit 48bb06c with 2f01839's steps), at 1.4 to
    2.7 CPU-minutes a run against up to 7.2; tempco's three runs end 6.5 us after the en edge in
    place of 9 us, and its window of 4 us starts 2.5 us after the edge (on CI's waveforms of
    commit 1700a99 the three frequencies over that window read what the window 5 us later did to
    0.04% at every corner; at slow with KLU the bench read a drift of 2.148% against 2.169%);
    enable's two disabled runs step at 10 ns, and read the same idle currents to 0.3% and the
    same figures of the two enabled runs.
64. **osc's step on the drawn core.** osc at 0.25 ns against the bench's own step (`make
    step-check` and `signoff sim osc --at tmax=...`, commit 48bb06c; the 0.85 and 0.4 ns runs
    with KLU). THD falls with the square of the step. At tt THD of I read 0.5327 / 0.5437 /
    0.5701 / 0.5876 / 0.7598% at 0.25 / 0.5 / 0.85 / 1 / 2 ns (Q 0.3871 / 0.3962 / 0.4190 /
    0.4342 / 0.5963%): 1 ns read 0.055% high where a tenth of the margin is 0.041%, 0.85 ns
    0.037%. At fast 0.25 / 0.4 / 0.5 ns read 0.8663 / 0.8745 / 0.8821% (Q 0.6727 / 0.6799 /
    0.6867%): 0.5 ns read 0.016% high where a tenth of the margin is 0.012%, 0.4 ns 0.008%. At
    slow 0.25 / 1 ns read 0.1597 / 0.1854% (Q 0.1549 / 0.1511%): 0.026% high against a tenth of
    0.081%. osc therefore steps at 0.4 ns at fast and 1 ns at slow. At tt it also steps at 1 ns,
    which misses the bound by 0.014% (reading high, with 0.41% of margin left): at 0.85 ns the
    30 seeds, which run at tt, cost about 18% more, and CI at 1 ns took 194.5 and 208.8 of its
    200 CPU-minutes in two runs (notes 66 and 69). The quadrature error and the frequency hardly move: at tt 0.4795 /
    0.4812 deg and 9.4942 / 9.4860 MHz at 0.25 / 1 ns. The figures of the THD by linear and by
    four-point interpolation onto the FFT's grid agree to 0.001%, so the difference is the
    integration's, not the resampling's.
65. **How the mismatch seeds fail (read from CI's 30 seeds of commit 1700a99).** Plotted
    together, the envelope of I, vk and vpk - vref of every seed. As in the nominal run at tt
    (commit 48bb06c), the pins step to their DC when the bias rails come up, 0.15 us after the
    en edge, and the oscillation starts at the states' release, about 1.1 us after the edge, at
    close to its final amplitude; in between, vpk and vref settle together, and vk, still
    preset, swings to 1.47 V for 0.1 us as the rails start and is back at its preset 0.8 us
    before the release. Over the last 3 us, 19 seeds hold vk still (under 0.5 mV/us) with
    envelopes from 31 to 52 uA and vpk - vref from -6 to +55 mV (12 mV on average, 15 mV at one
    sigma; servo_ota's own offset over 10 seeds is 10 mV at one sigma, servo_ota_tb at tt on the
    schematic); their windows hold 35 to 55 cycles (7.8 to 12.2 MHz: I_B itself spreads under
    mismatch). Six seeds have vk still falling, at 0.32 to 0.63 V (0.25 to 0.55 V under nc,
    inside or at the edge of the damping pair's linear range of nc +- 0.55 V), at 7 to 29 mV/us
    with vpk 20 to 225 mV under vref and the envelope at 26 to 37 uA (one seed at 0.3 uA): there
    the envelope no longer grows with vk as the plant bench's gain at the preset says, and the
    servo's integral path, Gm*(vpk - vref)/Cc, is all that moves vk. Three more drift near nc at
    1.3 to 2.1 mV/us. Two have vk rising at 61 and 69 mV/us, one of them on the upper clamp at
    2.3 V, with the envelope clipped at 78 and 67 uA. So the plant's balance under mismatch lies
    where the damping input's gain has fallen, and the spread of the balance, not the servo's
    speed, decides which seeds settle.
66. **What CI costs with KLU.** CI's run of commit 2f01839 (clean clone, `.ci/run` with an empty
    HOME, eight simulations at a time, with two design runs going beside it): 47 wall minutes
    and 234.2 CPU-minutes, against 101 and 343.5 for commit 1700a99. By run folder
    (`../shared/tools/run-minutes`, wall minutes of each run, so about 1.25 times its CPU
    minutes with ten runs on eight cores): osc's 30 seeds at 0.85 ns 182 (4.3 to 9.7 a seed),
    osc at the three corners 19.8 (10.9 at fast, at 0.4 ns), tempco 17.6, startup 8.1, loopstep
    and settle about 5 each, vce 2.4, enable 0.9 per corner plus its enabled runs, servo_ac 0.1;
    the integrator cells' spec checks 92 and 105 s of wall time, the faults 504 s. CI's run of
    commit 0b7dc3a, the same with osc at 1 ns at tt (note 64): 41 wall minutes and 219.2
    CPU-minutes, another model run using about two cores beside it for ten minutes. By run
    folder: osc's 30 seeds 145.7 (4.3 to 8.2 a seed; the seeds that clip or drift cost the
    most), osc at the corners 20.1 (12.3 at fast), tempco 18.1, loopstep 10.5, enable 9.1,
    startup 8.0, swap_pins's three osc runs 7.7, vce 3.7, settle 3.1, no_kick's settle 2.8,
    servo_ac 0.1. CI's run of commit 2b0bf5e, the same benches on a machine idle but for it: 35
    wall minutes and 194.5 CPU-minutes, within the budget in that run (note 69); by run folder the seeds 104.9 (at
    most 5.2 a seed), swap_pins's osc runs 16.6 (8.7 at fast), osc at the corners 15.6 (8.2 at
    fast), tempco 14.6, loopstep 8.1, enable 8.0, startup 6.8, vce 3.2, no_kick's settle 2.8,
    settle 2.2, servo_ac 0.1; the seeds read as in commit 0b7dc3a's run, seed for seed, and so
    did every other figure. Under contention a run's CPU time grows: the same seeds cost 145.7
    beside a design run and 182 at 0.85 ns beside two. Checked and not taken: tempco at a 2 ns
    step, which stopped at the fast corner and -40 C with a timestep too small on integ_ni's qt,
    as it did without KLU; en at 0.5 us after a 0.3 us supply ramp in osc, which read the same
    figures but started the envelope 0.2 us later and saves under 3%; a shorter osc, which on
    CI's seed waveforms cut off at 16.5 / 15.5 / 14.5 us read 16 / 16 / 15 seeds against 18 at
    17.5 us (fft.py on the truncated files).
67. **The plant's spread under mismatch: what carries it, and a third fix (schematic only, not
    kept).** plant_preset's 10 seeds at tt on the schematic (commit 48bb06c, `signoff sim
    signoff/loop.toml plant_preset`, then ngspice on copies of its decks), rerun with the
    mismatch of one device family at a time (the others' sections typical, same seeds): MOS
    alone 0.38e6 1/s at one sigma over the 9 seeds in the fit's band (0.56e6 over all 10 with a
    band of 10 to 70 uA), HBT alone 0.21e6 over 5 (0.36e6 over 9 with the wider band; one seed
    clips), R and C alone 0.008e6; all together 0.63e6 over 8. Probes on c1's terminals over the
    same seeds: q2's source minus sink 108 nA at one sigma; the damping net 62 nA (the mirror
    xmdd/xmdo 1.8%, 36 nA; xmds against the tail 1.35%, 25 nA; the pair's split 10 nA); growth
    against their sum 3.57e6 1/s per uA, with 0.24e6 left over. The HBT part is no constant
    current: the kit draws each npn13G2's area with 10% sigma whatever its Nx, the draws in the
    translinear loops move each state's DC level (the pin's mean ran from 54 to 136 uA against
    79 nominal, f0 from 7.4 to 10.7 MHz), the growth rate follows f0, and seeds whose state sits
    far from I_DC clip; parallel units would cut it only as the root of their number. The fix
    tried: q2's source and sink from one local P line, a diode xmpl fed by an N unit on nc
    (whose error scales source and sink alike), with xmpl, xmpo and the sink's P copy xmpq at
    20/5 side by side, and an N diode xmnl with xmn2 at 24/12, all cascoded, so that pg carries
    no large gate. A first sizing at 32/8 and 32/16 settled only after enb fell and starved q2
    through the start. At 20/5 and 24/12 q2's net current fell to 32 nA at one sigma, but
    plant_preset still read 0.36e6 over 6 seeds in the band (0.51e6 over 9 with the wider band,
    against 0.60e6 for main on the same command; new instances reshuffle the draws, so the seeds
    are not the same devices), the balance moved -7.0 / -4.9 / -12.8 mV at tt / slow / fast
    (fast past +-7 mV), and integ_inv's unit-gain frequency on the schematic fell 0.5 and 0.6%
    at tt and fast (slow was not rerun on main's schematic). (Those runs are of branch wip-q3,
    commit aea2393.) Not kept and not drawn; it is the third attempt at the spread on this
    architecture. What is left: the damping mirror and source at larger area, and the HBT area
    draws in the translinear loops, which no sizing of the MOS sources reaches. These runs also
    showed that plant.py took the pins' DC step at slow, before the release, for the released
    envelope; its fit now passes over a pass of 20 uA that leaves the band within 0.5 us
    (tests/test_posts.py, the plant cases).
68. **The control nodes of the final loop.** CI's osc runs of commit 2b0bf5e at tt / slow /
    fast, read over the last 4.5 us: vk a quiet level at 0.8695 / 0.8975 / 0.8620 V with 1.11 /
    1.87 / 1.27 mV p-p of ripple and vpk - vref 0.12 / -0.02 / 1.22 mV on average. At the enable
    edge vk, still preset, swings to 1.47 / 1.66 / 1.47 V for about 0.1 us while the rails
    start, and is back 0.8 us before the release; the pins step once to their DC (about 90 uA
    for a moment) as the rails come up. At slow and fast the envelope starts a few percent high
    and comes down over about 5 us, the loop's slow closed-loop pole, which sets env_settle
    there (6.41 / 6.09 us). osc at tt and slow with the bias rails and the state nodes also
    saved (a copy of osc.sp with more .save lines, commit ad6ad36, drawn core): pg, nc and iref
    still to 0.03 / 0.36 / 0.09 mV p-p at tt over the window (0.03 / 0.29 / 0.05 at slow), none
    drifting by more than 0.04 mV from 3 us on; the cascode rails carry f0 ripple, vcas0 6.6 and
    vcas1 9.4 mV p-p at tt (5.9 and 8.0 at slow), pc 2.4 mV; c1 and c2 swing 30 / 31 mV p-p at
    tt and 23 / 24 mV at slow about 0.725 and 0.809 V, the log of the state current at its
    modulation.
69. **CI's CPU time varies from run to run.** CI's run of commit c6a2547 (clean clone, the
    machine idle but for it) ran the same simulations as that of commit 2b0bf5e and read every
    figure the same, row for row and seed for seed, but printed 208.8 CPU-minutes in 37 wall
    minutes against 194.5 in 35. By run folder the seeds took 116.0 against 104.9 minutes (at
    most 6.4 a seed against 5.2), and the other benches about the same. A spread of this size
    between identical runs puts the budget of 200 at its edge: it is met in one run and missed in
    the other, and stays pending until the seeds cost less. The lever left is the seeds
    themselves, which clip or drift under mismatch (notes 65 and 67) and then cost the most.
70. **The Verilog-A model and its bench.** models/evlogq.va writes the macro as its equations:
    the two log-domain states on their capacitors, C*nf*V_T*dI/dt = kg*I_B*(...), with kg each
    integrator's gain per unit bias, each integrator's phase error as a lag of its input tap,
    integ_inv's damping input -gd*(vk - vk0) limited to I_B/4, the detector as a hold that a
    follower charges and a bleed discharges, with the four-phase refresh ripple on vpk, the servo
    as gm*(rz + 1/(s*cc)) behind the pole f_vk with its clamps and preset, I_B =
    nf*V_T*ln(8)/R_B(T), and the pins as sinks of 8*(2*I_DC - I). The command bench `model`
    (benches/model.py) runs, at each corner, block decks of the five cells through the corner's
    header and netlist (the integrators extracted): ptat_bias first (I_B at -40, 27 and 105 C,
    and the cascode rails, which the integrator decks then take as their stand-ins, note 78),
    integ_inv (gain, and its phase on `out`), integ_inv_gd (the damping input), integ_ni (gain
    and phase on the copy that drives integ_inv), peak_det (gain, balance, lag, decay, ripple)
    and servo_ota (its AC transfer fitted, clamps, preset). It compiles the model, runs it with
    what it found, runs the transistors for their frequency over 3 to 6.5 us after en (the osc
    window's frequency to 0.04% at each corner, read from CI's osc runs of commit c6a2547) and
    prints freq_err_pct. CI's run of commit 059c277: the model's frequency 9.461 / 7.882 / 11.518
    MHz against the transistors' 9.486 / 7.923 / 11.530 at tt / slow / fast, -0.26 / -0.51 /
    -0.11%. With the stand-ins by the supply's table instead, the same bench had read -0.87 /
    -1.13 / -0.39%. The integrator decks step at 1 ns: at tt integ_inv's gain reads 0.07% and
    integ_ni's 0.1% under a 0.5 ns step, and integ_ni's phase 0.01 deg. CPU: about 3 minutes a
    corner, of which the transistors' run is about one.
71. **integ_inv's state node is not a log of its state current.** The first integ_inv deck read
    the state's amplitude from V(c1) as exp(V/V_T) and found a unit-gain frequency of 13.47 MHz
    where the pin reads 9.25 at tt (ngspice of the deck on the tt header and extracted cells that
    `signoff sim` wrote from the tree of commit d65e854): the state's follower does not have its emitter at vss, so
    V(c1) carries I_I through more than one junction. The deck reads the gain at the x8 pin, as
    integ_inv's own bench does, and the phase on `out`, the level shift that integ_ni takes (a
    memoryless map keeps the fundamental's phase). The first deck also stepped the input's DC
    before the drive and kept it through the drive: the damping current that held that step
    moved the state's mean as the state swung, and the state ran down to 2.4 uA. The damping
    input has its own deck (integ_inv_gd), with no drive and a 5 ns step.
72. **The integrators have no DC operating point open, so no AC analysis.** An .ac of integ_inv
    about its balance failed every way tried at tt (ngspice on the same header and cells as note
    71): .op from scratch (NaN in the rppd's thermal
    node), optran, nodesets of every node from a settled transient with an ideal DC servo on vk
    through two 1e6 H sections (gmin stepping fell to the dead state, with the pin at 0 uA), and
    Newton alone from those nodesets. An open lossless integrator has no DC level of its own,
    and the servo loop around it is too stiff for the solver. The decks stay transient.
73. **The model balances where the blocks say, not where the loop does (open).** The block
    decks read integ_inv 1.02 deg and integ_ni 0.70 deg of excess phase at tt, both growing the
    loop, and integ_inv alone balances at vk0 = nc - 24 mV (CI's run of commit 059c277). The
    model therefore settles with vk at 0.941 V, 85 mV above vk0 to cancel 1.7 deg of growth,
    where the transistors settle at 0.870 V (CI's osc at tt), 13 mV above vk0: the loop of
    transistors shows about a sixth of the growth that the block decks add up to. Read against
    its own preset (0.867 V), the model starts 75 mV from its balance and the transistors 3 mV, so
    the model's envelope overshoots after en (by 53% in `make records` of commit 1de66b8, with vk
    at 0.962 V; 39% in that of commit 4397a18) and comes within 1% 9.5 us after en at tt, where the transistors' overshoots by 4.5%
    and settles in 2.3 us. integ_ni's copy into integ_inv also sat 2.7% under I_DC in its deck
    (9.73 uA, with the table's rails), which would move the model's balance further up, not
    down. The model's figures after en are therefore the model's, not the circuit's, and the
    records say so; its frequency and the servo's transfer do not hang on the balance. What moves
    the loop's balance off the blocks' (the loads on ab and ba, the copies' DC) is not found yet.
    The model's loop also overshoots more after loopstep's iamp step than the transistors' (13.8
    / 12.0 / 16.0% against 5.3 / 2.9 / 3.5% at tt / slow / fast): the loop's phase margin from
    servo_ota's fitted transfer and the detector's lag reads about 70 deg by hand at tt, so the
    extra ringing is the model's detector or plant, not yet found.
74. **peak_det's deck feeds ideal copies.** Its balance reads a crest of 0.525*I_DC at tt, but
    the integrators' own detector copies carry 1.011 (integ_inv) and 1.005 (integ_ni) of the
    state's AC in their decks with ptat_bias's rails (1.025 and 1.015 with the table's), so the
    model takes det_ref over their mean: 0.521. The model's pin I then peaks at 41.4 / 40.7 /
    41.9 uA against the transistors' 40.2 / 40.1 / 40.8 at tt / slow / fast (CI, commit
    059c277). Its Q peaks 1.7% above its I (the two gains per unit bias differ by 1.9% and the
    model's states scale by their square root), where the transistors' pins agree to 0.1%.
75. **integ_inv's tap: a derivative of the other state would not start.** integ_ni's phase
    error is a delay written with ddt of its input state; the same for integ_inv made each
    state's equation carry the other's derivative, and the solver stopped at the enable edge
    (timestep 1.25e-21 s on an implicit equation; with phi_inv = 0 the lag node without
    capacitance ran 10 CPU-minutes for 40 us; ngspice of the model alone with the model bench's
    tt parameters, tree before commit 1de66b8). The tap is now V(c2) less k_inv times its
    difference from a 1 ns lag of itself, a derivative at f0 of either sign.
76. **The cell benches' length.** integ_inv_gain drives from 4.5 us and reads from 5.5 us, as
    the model's deck does, and ends at 7.7 us (16 us before): CI's run of commit 059c277 read
    ugf 9.256 / 7.684 / 11.36 MHz against 9.262 / 7.694 / 11.35 at 16 us (commit c6a2547), 2.6
    CPU-minutes against 5.7. integ_ni_damp was shortened alike in that run and read the damping
    0.4519 / 0.4699 / 0.4398 deg against 0.4508 / 0.4284 / 0.4382 at 12 us: at slow the shorter
    window read 0.04 deg higher, a tenth of the row's bound, so integ_ni_damp is back at 12 us.
77. **Planted faults for the model and the start.** servo_rz (servo_ota's Rz one rppd unit in
    place of ten) leaves gm*rz at a sixteenth in the servo's deck (rz fit 31.6 kohm at tt), and
    the model's envelope then swings between about 25 and 77 uA for the whole run: model_settle
    reads the whole span, 23.17 us against 10 in CI's run of commit 059c277. long_release
    (integ_inv's release sink 20 um long in place of 2 um, schematic and drawing) releases
    integ_inv's state about 9.2 us after en at slow; the servo winds vk 0.4 V under its balance
    meanwhile, and the oscillation grows from rest to twice its amplitude in the settle bench's
    last 2 us: t_settle_us 10.94 against 10 (the same run). That is the largest figure the
    settle bench can print (it ends 11 us after en and takes its final value from the last 3
    us), and a dead oscillator reads no figure, which the faults check does not count; so a
    start fault is caught only when its event falls in that last window. A sink 12 um long
    (release at 5.75 us) was still caught, the ptat_bias delay cap ten times larger (start 7.0
    us after en) was not (7.05 us). no_kick stays in as a listed miss.
78. **The integrator cell benches' cascode stand-ins sit 0.12 V under ptat_bias's rail (open).**
    integ_inv_gain, integ_ni_damp and the model's first integrator decks bias the cell from
    ideal stand-ins by a table on the supply: vcas0 1.28 / 1.18 / 1.07 V at slow / tt / fast,
    vcas1 0.95 V above it. ptat_bias's own deck reads vcas0 at 1.304 V and vcas1 at 2.180 V at tt
    under its loads (the model bench in CI's run of commit 059c277), the 1.30 V that design note 10 gives for the macro. The model bench now takes
    I_B, vcas0 and vcas1 from ptat_bias's deck at each point (the table held only at the three
    corners, and at tt, 3.0 V, 27 C the model read 4.1% under the transistors with the fast
    corner's stand-ins, in `make records` of commit 1de66b8). At tt, with the rails as ptat_bias
    gives them, integ_inv's unit-gain frequency reads 9.379 MHz (CI, commit 059c277) against
    9.250 with the table (`signoff sim` of the model bench, tree of commit 1de66b8), the damping balance vk0 moves from
    nc - 3 mV to nc - 24 mV, and integ_ni's state phase (the damping row's figure) reads 0.442
    deg against 0.441. The cells' own rows (ugf, damping) are still judged at the table's rails.
79. **What CI costs with the model.** CI's runs of commits 059c277 and 4476466 (clean clone,
    `.ci/run` with an empty HOME, the machine idle but for it; the same transistor figures as
    commit c6a2547's run, row for row and seed for seed) printed 220.1 and 213.0 CPU-minutes in
    40 and 38 wall minutes. By run folder the macro's benches and faults took 200.2 and 192.0
    (the seeds 114.1 and 111.9, osc 17.4 and 16.4, swap_pins 16.7 and 13.9, tempco 16.3 and
    15.8, long_release's settle 2.4 and 1.9), integ_inv's cell bench 2.6 and 2.3 (5.7 at 16 us)
    and integ_ni's 2.4 at 7.7 us and 3.8 back at 12 us. run-minutes does not count the command
    bench: the model bench costs about 3 CPU-minutes a corner (3.0 at tt in `make records`),
    and servo_rz reruns it at tt, so the model adds about 12 to 13. The budget of 200 is missed
    by 13 to 20 (pending as ci_cpu); the seeds, half of the whole, are still the lever. CI's run
    of commit 85438bd, the same figures row for row and seed for seed, printed 206.7 in 36 wall
    minutes.
80. **Measurement and bench failures met while building the model, its records and plots.**
    - The model bench first stopped with an error when the model's envelope did not settle,
      and the faults check does not count an error as a catch: servo_rz read no figure
      (`signoff sim` of the model bench on a patched copy of commit 1de66b8's tree, tt). The
      settling time now reads the whole span when the envelope never stays in its band, and an
      unreadable overshoot leaves only its own row without a figure.
    - The records' grid at tt process (`make records` of commit 1de66b8): at -40 C the
      transistors' operating point at t = 0 failed with 10 uA forced into the unpowered macro
      (iamp now ramps with the supply, as in the tempco bench); at -40 C and 3.0 V integ_inv's
      deck stopped on the fast corner's cascode stand-ins; at 105 C and 2.5 V the model's run
      hung past 600 s on parameters from the slow corner's stand-ins. All three ran once the
      stand-ins came from ptat_bias's deck (note 78); the model's run is bounded to 300 s.
    - The spectrum record's HD2 moved with the step (-75.4 dBc at 1 ns, -89.1 at 31.25 ps, in
      `make records` on the model's defaults at commit dd66738 of the records' branch) and coarse steps showed loop spurs that did not converge: the record runs at
      62.5 and 31.25 ps and marks any figure that moves by more than 1 dB as not resolved.
    - In the settling record, a pins' DC step before the release read as a first crest, the
      cycle that straddles the next iamp edge read as the old final value, and an iamp edge of
      10 ns was missed by a sample-to-sample test: cycles count only within 20% of the period
      and before the next event, and an edge is where iamp leaves its level of 1 us before by
      0.5%. doc/plots.py's settling plot met the same DC step and keeps the same 20% rule.
    - peak_det's deck: a lag read from one step depended on where the step fell between
      refreshes (45 to 59 ns at tt); it is the first moment of the rise after a step ramped over
      T/4, less the same stretch whole periods earlier. Its gain read 0.5% low from a window
      opened too soon after the release, and vpk - vref is nearly linear in the crest, so the
      gain is the slope at balance from three amplitudes. servo_ota's AC transfer fixes only
      gm/cc and gm*rz, so cc is the kit's Miller capacitance at the corner.

81. **The control nodes of the last whole-loop runs.** CI's run of commit 4476466, read over
    osc's window (12 to 17.5 us): vk a quiet level at 0.8695 / 0.8975 / 0.8620 V at tt / slow /
    fast with 1.12 / 1.89 / 1.28 mV p-p of 4*f0 ripple, drifting 0.8 / 3.7 / 2.8 mV from 3 us to
    the end; vpk - vref 0.13 / -0.06 / 1.24 mV on average; vref 0.399 / 0.410 / 0.411 V with
    0.16 to 0.33 mV p-p. At the enable edge vk, still preset, swings to 1.47 / 1.66 / 1.47 V
    for about 0.1 us while the rails start, as note 68 read. The bias rails are not saved in
    osc; the circuit is that of note 68's runs, and its figures are the same row for row. The
    model's run in the same CI (model bench, 15 to 25 us): vk at 0.941 / 0.955 / 0.934 V, a
    quiet level with 0.5 mV p-p of ripple (the model's refresh ripple, a third of the
    transistors'), the hold 0.05 / 0.23 / 0.00 mV from vref, and vk back on the same level
    after the iamp step.

## Operating points under mismatch

Every run of notes 82 to 86 is `signoff sim signoff/budget.toml budget --corner tt` (tt, 2.75 V, 27 C, all five cells
schematic, 1 ns step, KLU), on cells whose netlists equal commit c39f899's (the working tree's
cells differ from it in comments only). benches/budget_cases.py writes the copies of the netlists
(build/budget/cases/), and benches/budget_table.py reads the runs and writes the tables of notes
83 and 86; `make budget` ran it all (about 105 CPU-minutes then; the three stiff-switch runs of
note 85 were made by hand from copies that budget_cases.py no longer writes). Notes 88 to 100
change the circuit after these runs; note 104 is the budget rerun on the centring loops' circuit
(six cells, about 140 CPU-minutes).

82. **The DC-level bench.** benches/budget.sp is benches/osc.sp ending at 8 us (en at 1 us,
    each state released 1.10 us after it), saving each state (qt's collector, xmtc), each pin
    stage's 2*I_DC sources (xmsac, xmsbc) and N diode (xmndc), vbb and each cell's prs.
    benches/budget.py reads the whole cycles of the last 2 us:
    - each pin's mean, half swing, trough and crest;
    - the pin gain k8 = mean(pin)/mean(N diode), and the window win = k8*(xmsac + xmsbc): the pin
      is k8*(2*I_DC - state), so win is the pin at a state of zero, and the pin clips at zero
      where the state reaches 2*I_DC of its own cell;
    - the same in the state's own terms, k8 divided out: the state's mean 2*I_DC - mean/k8, its
      half swing, its trough above zero and its headroom under 2*I_DC (the figures that the
      requirement bounds; a pin-gain error moves the pin, not where the state clips);
    - amp_fin, the half swing scaled by exp((vref - vpk)/0.30 V): the swing once the servo has
      brought vpk to vref. The amplitude loop is still moving at 8 us (vpk 7.8 mV under vref);
    - vref, vpk, vbb, vk as means;
    - the release offset of each state: its value 2 ns before its own prs falls through vdd/2
      (the precharge, before Q's kick), less its mean in the window, in % of the nominal I_DC;
      and m_first, the largest |state - mean|/mean of either state over the first two periods
      after the release (the start's modulation index).
    Nominal: pin means 79.03 / 78.50 uA (I / Q), settled half swings 39.84 / 39.88 uA, windows
    156.6 / 156.6 uA (I_DC 9.924 uA in each cell, k8 7.889 / 7.891); states 9.829 / 9.899 uA,
    troughs 4.78 / 4.85 uA (0.478 / 0.485 I_DC), headroom 4.97 / 4.89 uA; vref 0.4020, vpk
    0.3941, vbb 0.7765, vk 0.8344 V; held states 9.699 / 9.801 uA, release offsets -1.09 /
    -0.77%; m_first 0.540; the two releases 0.25 ns apart.
    Settling (one nominal run to 14 us, read over 2 us windows ending at 7, 9, 11 and 14 us):
    pin mean I 79.03 / 79.03 / 79.04 / 79.04 uA, Q 78.47 / 78.52 / 78.52 / 78.54 uA, so the means
    are settled by the window (0.07 uA, 0.09% of I_DC); the half swing 38.09 / 39.26 / 39.65 /
    39.80 uA with vpk - vref at -13.4 / -4.4 / -1.4 / -0.2 mV, which gives the detector gain of
    0.297 to 0.315 V per unit ln A; amp_fin read at 8 us, 39.84 uA, against 39.80 read at 14 us.
    `python3 benches/budget.py --test` checks the script on synthetic traces: unequal pins in
    both orders, a known k8 and window, a release offset of either sign, a 4% drift of the mean,
    and a run without a release, a short run, a missing, a garbled and a NaN file, which fail;
    each of five planted errors (the state's mean sign, pins swapped, full in place of half
    swing, the offset's sign, vref - vpk reversed) fails it.
    Cost: 0.63 to 0.66 CPU-minutes a run on a quiet machine, 0.88 on average with three at a time.
83. **Single-device shares.** One device moved by one sigma at a time, all others nominal.
    - npn13G2: a copy of the cell with Nx=1.1 on the instance (area 10% high, one sigma of the
      kit's draw). Nx scales is and the base and knee currents (ibei, iben, ikf, itf) exactly as
      the kit's area draw does; cje scales as Nx^0.975, cjcp as Nx^0.8, rb as Nx^-0.95, re and rc as
      1/Nx, and the substrate network outside the device (Rsub, Csub) moves slightly with Nx
      where the area leaves it. Checked on integ_inv's xqref against the kit's own draw: the
      mismatch sections (--samples 2) with mm_ok=0 on every other instance drew its area at
      0.8861 and 0.9252 (read as integ_inv's I_DC over integ_ni's); Q's state read 8.762 and
      9.151 uA against 8.759 and 9.150 from the Nx row scaled to the drawn area, and I's release
      offset -16.60 and -11.25% against -16.61 and -11.29. With every draw off, the mismatch
      sections read vref 1.2 mV higher and the windows 0.05% lower than the typical ones.
    - sg13_hv MOS: a series source on the gate that raises |Vth| by A_VT/sqrt(W*L) (7.0 mV*um
      n, 4.5 mV*um p; the device weaker), not the kit's mismatch parameters; factuo and the
      3 nm W and L draws are left out. The x8 outputs xmno1 to xmno8 are one run (xmno1) counted
      eight times in the sums.
    Shares at one sigma: states' means, half swings (amp_fin, k8 divided out), windows (2*I_DC
    of the cell), troughs and headroom in % of I_DC; k8 in %; pin means (pmean) in % of the
    pin's 80 uA; voltages in mV; release offsets in points of % of I_DC; m_first as a change.
    Root sums: rss over the rows, xmno1 eight times.

| device | 1 sigma | mean_i | mean_q | amp_i | amp_q | win_i | win_q | k8_i | k8_q | pmean_i | pmean_q | trough_i | trough_q | head_i | head_q | vref | vbb | vpk | vk | rel_i | rel_q | m_first |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| integ_inv xqref | Nx 1.1 | 0.05 | 10.01 | -0.18 | 0.05 | 19.81 | -0.03 | -0.12 | 0.05 | 19.35 | -9.85 | 0.23 | 9.96 | 19.95 | -10.08 | 0.1 | 0.1 | 0.8 | -2.5 | 13.62 | 2.18 | 0.08 |
| integ_inv xq1 | Nx 1.1 | -0.05 | -9.66 | -1.29 | 0.97 | 0.00 | -0.00 | 0.01 | -0.06 | 0.06 | 9.46 | 1.24 | -10.63 | 1.34 | 8.69 | -0.1 | -0.1 | 1.1 | -4.8 | -12.52 | -1.72 | 0.02 |
| integ_inv xqb | Nx 1.1 | -0.05 | -9.61 | -1.27 | 0.95 | 0.00 | -0.00 | 0.00 | -0.06 | 0.06 | 9.41 | 1.21 | -10.56 | 1.32 | 8.66 | -0.1 | -0.1 | 1.3 | -4.7 | -12.51 | -1.78 | 0.02 |
| integ_inv xqx | Nx 1.1 | 0.04 | 8.91 | 1.05 | -1.26 | 0.00 | 0.00 | -0.00 | 0.05 | -0.04 | -8.74 | -1.01 | 10.18 | -1.09 | -7.65 | 0.1 | 0.1 | -1.9 | 1.0 | 12.96 | 2.70 | 0.10 |
| integ_inv xqr1 | Nx 1.1 | 0.03 | 8.88 | -0.03 | 0.04 | 0.00 | 0.00 | 0.00 | 0.05 | -0.03 | -8.72 | 0.06 | 8.84 | 0.00 | -8.92 | 0.1 | 0.1 | -2.0 | 0.2 | 12.24 | 2.06 | 0.07 |
| integ_inv xqrb | Nx 1.1 | 0.03 | 8.87 | -0.03 | 0.04 | 0.00 | 0.00 | 0.00 | 0.05 | -0.03 | -8.71 | 0.06 | 8.83 | 0.00 | -8.91 | 0.1 | 0.1 | -2.0 | 0.2 | 12.21 | 2.05 | 0.07 |
| integ_inv xqc | Nx 1.1 | 9.83 | 8.77 | 1.88 | -2.86 | 0.00 | 0.00 | 0.05 | 0.06 | -9.65 | -8.60 | 7.95 | 11.64 | -11.71 | -5.91 | 0.1 | 0.1 | -4.5 | 3.7 | 13.41 | 2.22 | 0.08 |
| integ_inv xqt | Nx 1.1 | -0.04 | -9.59 | 0.05 | -0.07 | 0.00 | -0.00 | -0.00 | -0.05 | 0.04 | 9.40 | -0.09 | -9.52 | -0.01 | 9.67 | -0.1 | -0.1 | 0.4 | -5.3 | -13.32 | -2.53 | 0.02 |
| integ_inv xqs | Nx 1.1 | -0.04 | -9.89 | 0.05 | -0.07 | 0.00 | -0.00 | -0.00 | -0.06 | 0.04 | 9.69 | -0.09 | -9.82 | -0.00 | 9.96 | -0.1 | -0.1 | 2.6 | 2.8 | -13.33 | -2.24 | 0.02 |
| integ_inv xq2 | Nx 1.1 | 9.73 | 0.09 | 1.07 | -1.33 | 0.00 | 0.00 | 0.05 | 0.01 | -9.55 | -0.08 | 8.66 | 1.42 | -10.80 | 1.25 | -0.0 | -0.0 | -4.4 | -3.5 | -7.49 | -5.77 | 0.03 |
| integ_ni xqref | Nx 1.1 | 9.86 | -0.02 | 0.06 | -0.15 | -0.03 | 19.81 | 0.05 | -0.12 | -9.70 | 19.42 | 9.80 | 0.13 | -9.95 | 19.98 | -0.0 | 0.0 | -1.1 | -1.3 | -7.53 | -6.13 | 0.04 |
| integ_ni xqx | Nx 1.1 | -8.88 | 0.04 | -1.40 | 1.10 | -0.00 | 0.00 | -0.05 | -0.01 | 8.71 | -0.05 | -7.49 | -1.05 | 10.28 | -1.14 | 0.0 | 0.0 | 2.6 | 0.1 | 6.03 | 5.18 | -0.02 |
| integ_ni xqr1 | Nx 1.1 | -8.85 | 0.06 | -0.09 | 0.03 | -0.00 | 0.00 | -0.05 | -0.00 | 8.66 | -0.06 | -8.76 | 0.03 | 8.93 | -0.09 | 0.0 | 0.0 | 2.6 | -0.5 | 6.19 | 4.87 | 0.01 |
| integ_ni xqrb | Nx 1.1 | -8.83 | 0.06 | -0.09 | 0.03 | -0.00 | 0.00 | -0.05 | -0.00 | 8.65 | -0.06 | -8.74 | 0.03 | 8.92 | -0.09 | 0.0 | 0.0 | 2.6 | -0.5 | 6.18 | 4.86 | 0.01 |
| integ_ni xqc | Nx 1.1 | -8.87 | 9.78 | -3.00 | 1.92 | -0.00 | 0.00 | -0.04 | 0.04 | 8.70 | -9.61 | -5.88 | 7.86 | 11.87 | -11.69 | 0.0 | 0.0 | 1.5 | 3.8 | 6.19 | 5.46 | 0.01 |
| integ_ni xqt | Nx 1.1 | 9.74 | 0.12 | 0.05 | -0.01 | 0.00 | 0.00 | 0.05 | 0.00 | -9.55 | -0.12 | 9.68 | 0.14 | -9.79 | -0.11 | -0.0 | -0.0 | -4.5 | -4.5 | -7.41 | -6.15 | 0.03 |
| integ_ni xqs | Nx 1.1 | 9.73 | -0.20 | 0.07 | -0.02 | 0.00 | 0.00 | 0.05 | 0.00 | -9.55 | 0.20 | 9.66 | -0.19 | -9.80 | 0.22 | -0.0 | -0.0 | -2.2 | 3.7 | -7.40 | -5.82 | 0.03 |
| integ_ni xqo | Nx 1.1 | -0.03 | -9.05 | 1.12 | -1.38 | 0.00 | -0.00 | -0.01 | -0.05 | 0.02 | 8.88 | -1.15 | -7.68 | -1.09 | 10.43 | -0.1 | -0.1 | 2.0 | 2.3 | -13.11 | -2.87 | 0.02 |
| peak_det xqfi | Nx 1.1 | 0.00 | 0.01 | -0.11 | -0.11 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | -0.01 | 0.11 | 0.12 | 0.11 | 0.10 | 0.0 | 0.0 | -0.1 | -0.4 | -0.00 | -0.01 | 0.00 |
| peak_det xqfib | Nx 1.1 | -0.00 | -0.02 | -0.10 | -0.10 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.02 | 0.10 | 0.09 | 0.10 | 0.12 | 0.0 | 0.0 | 0.0 | 0.3 | 0.00 | 0.02 | -0.00 |
| peak_det xqfq | Nx 1.1 | 0.00 | 0.00 | -0.11 | -0.11 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | -0.00 | 0.11 | 0.12 | 0.11 | 0.11 | 0.0 | 0.0 | -0.1 | -0.1 | -0.00 | -0.00 | -0.00 |
| peak_det xqfqb | Nx 1.1 | -0.00 | -0.01 | -0.11 | -0.10 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.01 | 0.11 | 0.10 | 0.11 | 0.11 | 0.0 | 0.0 | -0.0 | 0.1 | -0.00 | 0.01 | -0.00 |
| peak_det xqr0 | Nx 1.1 | -0.02 | -0.04 | 5.82 | 5.82 | -0.03 | -0.03 | -0.03 | -0.02 | -0.04 | -0.01 | -5.84 | -5.86 | -5.83 | -5.81 | 110.0 | 77.3 | 110.7 | 0.8 | -0.03 | 0.00 | -0.00 |
| peak_det xqr | Nx 1.1 | -0.00 | -0.01 | 0.44 | 0.44 | 0.00 | 0.00 | -0.00 | -0.00 | -0.00 | 0.01 | -0.44 | -0.45 | -0.44 | -0.43 | 2.5 | -0.0 | 2.6 | 0.1 | 0.00 | 0.01 | -0.00 |
| ptat_bias xqin | Nx 1.1 | -9.31 | -9.03 | -5.35 | -5.33 | -18.00 | -18.00 | -0.13 | -0.12 | -8.68 | -8.95 | -3.97 | -3.70 | -3.34 | -3.64 | -99.9 | -70.4 | -99.5 | 2.6 | 0.32 | 0.37 | -0.00 |
| ptat_bias xqr | Nx 1.1 | 0.31 | 0.02 | 0.13 | 0.12 | 0.02 | 0.02 | 0.16 | 0.15 | -0.13 | 0.15 | 0.18 | -0.10 | -0.42 | -0.11 | 0.3 | 0.1 | -0.1 | -0.9 | -0.23 | -0.22 | 0.00 |
| integ_inv xmrd | 1.125 mV | 0.00 | 0.50 | -0.01 | -0.00 | 1.00 | 0.00 | -0.01 | 0.00 | 0.98 | -0.49 | 0.02 | 0.50 | 1.01 | -0.50 | 0.0 | 0.0 | 0.0 | -0.1 | 0.69 | 0.12 | -0.00 |
| integ_inv xmr1 | 1.125 mV | 0.00 | 0.49 | -0.01 | -0.00 | 0.00 | 0.00 | 0.00 | 0.00 | -0.00 | -0.48 | 0.01 | 0.49 | 0.00 | -0.49 | 0.0 | 0.0 | -0.1 | 0.0 | 0.69 | 0.13 | -0.00 |
| integ_inv xmi1 | 1.125 mV | -0.00 | -0.51 | -0.00 | -0.01 | 0.00 | 0.00 | -0.00 | -0.00 | 0.00 | 0.50 | -0.00 | -0.50 | 0.00 | 0.51 | -0.0 | -0.0 | 0.1 | 0.0 | -0.69 | -0.12 | 0.00 |
| integ_inv xmi2 | 1.125 mV | -0.00 | -0.51 | -0.00 | -0.01 | 0.00 | 0.00 | -0.00 | -0.00 | 0.00 | 0.50 | -0.00 | -0.50 | 0.00 | 0.51 | -0.0 | -0.0 | 0.1 | 0.0 | -0.69 | -0.12 | 0.00 |
| integ_inv xmsa | 1.125 mV | -0.00 | -0.01 | 0.00 | 0.00 | -0.50 | 0.00 | 0.00 | 0.00 | -0.49 | 0.01 | -0.00 | -0.01 | -0.50 | 0.01 | 0.0 | 0.0 | -0.1 | -0.0 | -0.00 | 0.01 | -0.00 |
| integ_inv xmsb | 1.125 mV | -0.00 | -0.01 | 0.00 | 0.00 | -0.50 | 0.00 | 0.00 | 0.00 | -0.49 | 0.01 | -0.00 | -0.01 | -0.50 | 0.01 | 0.0 | 0.0 | -0.1 | -0.0 | -0.00 | 0.01 | -0.00 |
| integ_inv xmpa | 1.125 mV | -0.01 | -1.01 | -0.07 | 0.06 | 0.00 | -0.00 | 0.00 | -0.01 | 0.01 | 0.99 | 0.06 | -1.07 | 0.08 | 0.95 | -0.0 | -0.0 | 0.3 | -0.1 | -1.41 | -0.25 | 0.00 |
| integ_inv xmni | 2.475 mV | 0.01 | 1.28 | -0.01 | 0.00 | 0.00 | 0.00 | 0.00 | 0.01 | -0.01 | -1.25 | 0.01 | 1.27 | 0.00 | -1.28 | 0.0 | 0.0 | -0.4 | -0.1 | 1.74 | 0.31 | -0.00 |
| integ_inv xmpb | 1.125 mV | 0.00 | 1.00 | -0.01 | 0.00 | 0.00 | 0.00 | 0.00 | 0.01 | -0.00 | -0.98 | 0.01 | 1.00 | 0.00 | -1.01 | 0.0 | 0.0 | -0.2 | 0.1 | 1.37 | 0.22 | -0.00 |
| integ_inv xmnr | 2.475 mV | -0.00 | -1.28 | 0.00 | -0.01 | 0.00 | -0.00 | -0.00 | -0.01 | 0.00 | 1.25 | -0.01 | -1.27 | 0.00 | 1.28 | -0.0 | -0.0 | 0.3 | -0.1 | -1.80 | -0.35 | 0.00 |
| integ_inv xmpo | 1.125 mV | 0.57 | 0.02 | 0.06 | -0.08 | 0.00 | 0.00 | 0.01 | 0.00 | -0.55 | -0.02 | 0.51 | 0.10 | -0.63 | 0.05 | -0.0 | -0.0 | -4.1 | -16.2 | -1.19 | -1.06 | 0.01 |
| integ_inv xmn2 | 2.475 mV | -0.02 | -0.07 | -0.02 | -0.02 | 0.00 | 0.00 | -0.01 | -0.01 | 0.01 | 0.06 | 0.00 | -0.05 | 0.04 | 0.09 | 0.0 | 0.0 | 11.3 | 44.9 | 2.19 | 2.04 | 0.02 |
| integ_inv xmnd | 7 mV | -0.00 | -0.01 | -2.34 | -0.95 | -0.00 | 0.00 | 6.43 | 0.00 | 6.35 | 0.01 | 2.34 | 0.94 | 2.34 | 0.96 | 0.0 | 0.0 | 2.0 | 0.2 | 0.00 | 0.01 | -0.00 |
| integ_inv xmno1 (x8) | 7 mV | 0.00 | 0.00 | 0.17 | 0.00 | 0.00 | 0.00 | -0.78 | 0.00 | -0.77 | 0.00 | -0.17 | 0.00 | -0.17 | 0.00 | 0.0 | 0.0 | 0.0 | 0.0 | 0.00 | -0.00 | 0.00 |
| integ_inv xmnk | 7 mV | -0.00 | -0.05 | 0.40 | 0.40 | 0.00 | 0.00 | -0.00 | -0.00 | -0.00 | 0.05 | -0.40 | -0.45 | -0.40 | -0.34 | -0.0 | -0.0 | -0.4 | 1.4 | -0.00 | 0.04 | -0.00 |
| integ_inv xmnb | 7 mV | 0.00 | 0.04 | 0.40 | 0.40 | 0.00 | 0.00 | -0.00 | -0.00 | -0.00 | -0.04 | -0.39 | -0.36 | -0.40 | -0.44 | 0.0 | 0.0 | -0.9 | -1.5 | -0.01 | -0.04 | 0.00 |
| integ_inv xmds | 2.372 mV | 0.00 | 0.01 | -0.01 | -0.00 | 0.00 | 0.00 | 0.00 | 0.00 | -0.00 | -0.01 | 0.01 | 0.01 | 0.00 | -0.01 | -0.0 | -0.0 | -1.9 | -7.8 | -0.39 | -0.35 | 0.00 |
| integ_inv xmdo | 1.75 mV | -0.00 | -0.02 | -0.00 | -0.01 | 0.00 | 0.00 | -0.00 | -0.00 | 0.00 | 0.02 | -0.00 | -0.01 | 0.01 | 0.03 | 0.0 | 0.0 | 2.5 | 10.0 | 0.49 | 0.47 | -0.00 |
| integ_inv xmrel | 4.95 mV | 0.00 | 0.00 | -0.01 | -0.00 | 0.00 | 0.00 | 0.00 | 0.00 | -0.00 | -0.00 | 0.01 | 0.01 | 0.00 | 0.00 | 0.0 | 0.0 | -0.5 | -0.1 | 26.12 | 0.10 | -0.00 |
| integ_inv xmqb | 9.899 mV | 0.00 | -0.01 | -0.00 | -0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.01 | 0.00 | -0.00 | 0.00 | 0.01 | 0.0 | 0.0 | -0.1 | -0.0 | 0.04 | -0.34 | 0.00 |
| integ_ni xmrd | 1.125 mV | 0.50 | 0.00 | -0.00 | -0.01 | 0.00 | 1.00 | 0.00 | -0.01 | -0.49 | 0.98 | 0.50 | 0.01 | -0.50 | 1.01 | 0.0 | 0.0 | -0.1 | -0.1 | -0.38 | -0.29 | 0.00 |
| integ_ni xmr1 | 1.125 mV | -0.50 | 0.00 | -0.01 | -0.00 | -0.00 | 0.00 | -0.00 | -0.00 | 0.49 | -0.00 | -0.49 | 0.00 | 0.50 | 0.00 | 0.0 | 0.0 | 0.2 | 0.0 | 0.36 | 0.29 | -0.00 |
| integ_ni xmsa | 1.125 mV | -0.00 | -0.01 | -0.00 | 0.00 | 0.00 | -0.50 | 0.00 | 0.00 | 0.00 | -0.48 | 0.00 | -0.01 | 0.00 | -0.49 | 0.0 | 0.0 | -0.0 | 0.0 | 0.00 | 0.01 | -0.00 |
| integ_ni xmsb | 1.125 mV | -0.00 | -0.01 | -0.00 | 0.00 | 0.00 | -0.50 | 0.00 | 0.00 | 0.00 | -0.48 | 0.00 | -0.01 | 0.00 | -0.49 | 0.0 | 0.0 | -0.0 | 0.0 | 0.00 | 0.01 | -0.00 |
| integ_ni xmpb | 1.125 mV | -1.00 | 0.00 | -0.01 | 0.00 | -0.00 | 0.00 | -0.01 | -0.00 | 0.98 | -0.00 | -0.99 | 0.00 | 1.01 | -0.00 | 0.0 | 0.0 | 0.4 | 0.1 | 0.72 | 0.59 | -0.00 |
| integ_ni xmnr | 2.475 mV | 1.27 | 0.00 | 0.01 | -0.00 | 0.00 | 0.00 | 0.01 | 0.00 | -1.25 | 0.00 | 1.26 | 0.00 | -1.28 | 0.00 | -0.0 | -0.0 | -0.5 | -0.1 | -0.93 | -0.76 | 0.00 |
| integ_ni xmnd | 7 mV | -0.00 | -0.01 | -0.96 | -2.34 | 0.00 | -0.00 | 0.00 | 6.46 | 0.00 | 6.35 | 0.95 | 2.33 | 0.96 | 2.35 | 0.0 | 0.0 | 0.3 | 0.1 | 0.00 | 0.01 | -0.00 |
| integ_ni xmno1 (x8) | 7 mV | 0.00 | 0.00 | 0.00 | 0.17 | 0.00 | 0.00 | 0.00 | -0.78 | 0.00 | -0.76 | -0.00 | -0.17 | 0.00 | -0.17 | 0.0 | 0.0 | 0.0 | 0.0 | 0.00 | 0.00 | 0.00 |
| integ_ni xmnk | 7 mV | -0.00 | -0.02 | 0.40 | 0.41 | 0.00 | 0.00 | -0.00 | -0.00 | -0.00 | 0.02 | -0.40 | -0.44 | -0.40 | -0.39 | -0.0 | -0.0 | -0.0 | 0.5 | -0.00 | 0.01 | -0.00 |
| integ_ni xmnb | 7 mV | 0.00 | 0.01 | 0.41 | 0.39 | 0.00 | 0.00 | -0.00 | -0.00 | -0.00 | -0.02 | -0.41 | -0.38 | -0.41 | -0.41 | 0.0 | 0.0 | -0.1 | -0.6 | -0.01 | -0.02 | -0.00 |
| integ_ni xmrel | 4.95 mV | 0.00 | 0.00 | -0.01 | -0.00 | 0.00 | 0.00 | 0.00 | 0.00 | -0.00 | -0.00 | 0.01 | 0.01 | 0.00 | 0.00 | 0.0 | 0.0 | -0.4 | -0.1 | 0.08 | -0.88 | 0.00 |
| peak_det xmpd1 | 1.125 mV | -0.00 | -0.01 | 0.20 | 0.21 | 0.00 | 0.00 | -0.00 | -0.00 | -0.00 | 0.01 | -0.20 | -0.21 | -0.20 | -0.20 | 3.9 | 2.8 | 3.9 | 0.0 | -0.00 | 0.01 | -0.00 |
| peak_det xmpd2 | 1.125 mV | -0.00 | -0.01 | 0.20 | 0.21 | 0.00 | 0.00 | -0.00 | -0.00 | -0.00 | 0.01 | -0.20 | -0.21 | -0.20 | -0.20 | 3.9 | 2.8 | 3.9 | 0.0 | -0.00 | 0.01 | -0.00 |
| peak_det xmpo1 | 1.125 mV | 0.00 | -0.00 | -0.21 | -0.21 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.21 | 0.20 | 0.21 | 0.21 | -3.9 | -2.8 | -3.9 | -0.0 | -0.02 | 0.01 | -0.00 |
| peak_det xmpo2 | 1.125 mV | 0.00 | -0.00 | -0.21 | -0.21 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.21 | 0.20 | 0.21 | 0.21 | -3.9 | -2.8 | -3.9 | -0.0 | -0.02 | 0.01 | -0.00 |
| peak_det xms | 7 mV | -0.00 | -0.00 | 0.23 | 0.23 | 0.00 | 0.00 | -0.00 | -0.00 | -0.00 | 0.00 | -0.23 | -0.23 | -0.23 | -0.23 | 1.3 | 0.0 | 1.4 | 0.0 | -0.00 | 0.00 | 0.00 |
| peak_det xmbl | 3.5 mV | -0.00 | -0.01 | -0.11 | -0.11 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.01 | 0.11 | 0.10 | 0.11 | 0.11 | 0.0 | 0.0 | -0.0 | 0.0 | -0.02 | -0.02 | 0.00 |
| servo_ota xm1 | 2.25 mV | 0.00 | -0.00 | -0.02 | -0.02 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.02 | 0.02 | 0.02 | 0.02 | -0.0 | -0.0 | -2.4 | -0.1 | -0.07 | -0.06 | 0.00 |
| servo_ota xm2 | 2.25 mV | -0.00 | -0.01 | 0.01 | 0.01 | 0.00 | 0.00 | -0.00 | -0.00 | -0.00 | 0.01 | -0.01 | -0.02 | -0.01 | -0.00 | 0.0 | 0.0 | 2.4 | 0.1 | 0.07 | 0.06 | -0.00 |
| servo_ota xmla | 3.162 mV | 0.00 | 0.00 | -0.06 | -0.06 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.06 | 0.06 | 0.06 | 0.05 | -0.0 | -0.0 | -6.2 | -0.1 | -0.20 | -0.18 | 0.00 |
| servo_ota xmlb | 3.162 mV | -0.00 | -0.01 | 0.03 | 0.03 | 0.00 | 0.00 | -0.00 | -0.00 | -0.00 | 0.00 | -0.03 | -0.04 | -0.03 | -0.02 | 0.0 | 0.0 | 6.2 | 0.1 | 0.19 | 0.18 | -0.00 |
| rss npn13G2 | | 29.64 | 32.39 | 9.17 | 9.10 | 26.77 | 26.77 | 0.28 | 0.29 | 34.81 | 37.26 | 26.84 | 32.84 | 37.41 | 37.31 | 148.6 | 104.6 | 149.3 | 13.3 | 45.24 | 17.26 | 0.20 |
| rss MOS | | 1.85 | 2.51 | 2.75 | 2.75 | 1.23 | 1.23 | 6.79 | 6.82 | 7.05 | 7.24 | 3.29 | 3.73 | 3.55 | 3.92 | 7.9 | 5.5 | 17.7 | 49.5 | 26.51 | 2.84 | 0.02 |
| rss all | | 29.70 | 32.49 | 9.57 | 9.50 | 26.79 | 26.79 | 6.80 | 6.83 | 35.52 | 37.96 | 27.04 | 33.05 | 37.58 | 37.52 | 148.8 | 104.7 | 150.4 | 51.2 | 52.43 | 17.49 | 0.20 |

Under 0.1 in every column (1 mV for the voltages): integ_inv xqh, integ_ni xqh, integ_inv xmba,
integ_inv xmbb, integ_inv xmpd, integ_inv xmpk, integ_ni xmba, integ_ni xmbb, integ_ni xmpd,
integ_ni xmpk, servo_ota xmta, servo_ota xmtb.

The root sums of rel_i include the two release timers (xmrel: 26.1 and 0.1); without them they
are 45.5 (all) and 4.5 (MOS); the held offsets are read with both cells released together
(note 85).

    What the table says:
    - The means follow the plan's count: I's state moves 8.8 to 9.9% for each of integ_ni's qs,
      qt, qr1, qrb, qx, qc and xqref and integ_inv's qc and q2; Q's for each of integ_inv's qs,
      qt, q1, qb, qr1, qrb, qx, qc and xqref and integ_ni's qc and qo. The cell's own xqref moves
      its window (19.8%), not its mean; both enter the margins, so I's margins carry ten draws
      and Q's twelve, as the plan counts. xqin (the iamp diode) moves every I_DC copy alike:
      means -9.3 / -9.0%, windows -18%, swing -5.3%, but the margins only -3.3 to -4.0%; the
      state means' root sums are 29.7 / 32.5%.
    - The swing: peak_det's own HBT copy xqr0 (5.8%) and xqin (5.3%) through vref; then the
      loops' areas (4.6% together: the I/Q swing ratio follows the two integrators' gains) and
      the pin stage's N diode xmnd (2.3% of its own state, 1.0% of the other's: the detector
      copies hang on ng with the pin, so the servo takes the state down where the copy gain
      rises). xmnd moves k8 by 6.4% a sigma, the largest MOS share, but k8 moves the pin, not the
      state's margins.
    - MOS shares of the means are the I_B sources of the stacks (xmpa, xmpb 1.0%; xmni, xmnr
      1.3%), which enter the balance as an area ratio does, and the pr line's P units (0.5%
      each). The damping balance vk moves 51 mV at one sigma (xmn2 45, xmpo 16, xmdo 10, xmds 8).
    - vref: xqr0 110 mV and xqin 100 mV of 149 mV (vref moves 1.154 V per unit ln I_pd at
      0.402 V), the pd mirror 7.9 mV, the replica follower xqr 2.5 mV.
84. **Family runs.** 10 seeds (signoff's fixed seeds 1 to 10) with only one family drawn
    (mm_ok=0 on every other instance, copies in build/budget/cases/fam_*), and 10 with all drawn
    (cells/). Sample sigma over the seeds against the root sums of the rows (10 seeds leave
    about 24% of uncertainty on a sigma):

    | figure (one sigma) | rows, all | all drawn | HBT only | rows, HBT | MOS only | rows, MOS | R, C only | CI's 30 seeds |
    |---|---|---|---|---|---|---|---|---|
    | state mean I, % of I_DC | 29.7 | 23.7 | 25.3 | 29.6 | 2.3 | 1.9 | 0.01 | |
    | state mean Q | 32.5 | 28.1 | 37.3 | 32.4 | 1.0 | 2.5 | 0.00 | |
    | pin mean I, % of 80 uA | 35.5 | 33.1 | 31.3 | 34.8 | 9.3 | 7.1 | 0.00 | about 30 (27 to 161 uA) |
    | pin mean Q | 38.0 | 28.6 | 44.4 | 37.3 | 7.7 | 7.2 | 0.01 | |
    | half swing I (state) | 9.6 | 6.1 | 15.3 (a) | 9.2 | 2.6 | 2.8 | 0.20 | 28.9 to 53.5 uA settled |
    | window I | 26.8 | 24.2 | 25.8 | 26.8 | 1.4 | 1.2 | 0.00 | |
    | k8 I, % | 6.8 | 10.2 | 0.3 | 0.3 | 8.7 | 6.8 | 0.01 | |
    | trough I | 27.0 | 22.8 | 25.9 | 26.8 | 2.5 | 3.3 | 0.20 | |
    | trough Q | 33.0 | 26.2 | 45.2 | 32.8 | 2.8 | 3.7 | 0.20 | |
    | headroom I | 37.6 | 30.4 | 41.2 | 37.4 | 4.2 | 3.6 | 0.19 | |
    | headroom Q | 37.5 | 27.4 | 35.7 | 37.3 | 3.1 | 3.9 | 0.20 | |
    | vref, mV | 149 | 148 | 150 | 149 | 9.7 | 7.9 | 1.4 | about 150 (0.108 to 0.732 V) |
    | vk, mV | 51 | 50 | 59 | 13 | 56 | 49 | 0.8 | |
    | release offset I, held | 45.5 (b) | 41.4 | 45.1 | 45.2 | 14.8 (c) | 4.5 (b) | 0.04 | |
    | release offset Q, held | 17.5 | 13.8 | 17.9 | 17.3 | 2.5 | 2.7 | 0.05 | |
    | m_first, range | 0.54 nominal | 0.54 to 0.93 | 0.49 to 1.72 | | 0.54 to 0.62 | | 0.54 | |

    (a) seed 2 stalled (half swing 0.4 uA at pin I, Q's pin mean 13 uA: Q's state at its
    window's top); without it 6.2. (b) without the release timers (note 85). (c) release skew.
    The sums hold the seeds within their sampling error, family by family (the HBT seeds' trough
    Q, 45 against 33, carries seed 2's 84); the R and C draws move no DC level. vk is the
    exception: the HBT seeds spread it by 59 mV against 13 from the rows, most where a state's
    mean fell far (seeds 3, 6 and 10: -43, -33 and -57% on a mean, vk -74, -114 and -131 mV), so
    the damping balance is not linear in the areas. The schematic's 10 all-drawn seeds read the
    pin means' and vref's spread as CI's 30 extracted seeds do. Two HBT seeds drift 2.0 and 3.4%
    across the window (seed 2 stalled, seed 4 with Q's pin mean at 23 uA): they are read as they
    stand.
85. **The release offset: two causes the plan does not carry.**
    - The precharge holds each state through a 1/0.5 um switch onto iref, and while held (the
      last 0.4 us, with enb already low) each state's E+ - E- imbalance, set by the other
      state's balance error, flows through it: the held I moves 1.3 to 1.45 times each share of
      Q's mean, with its sign (xq1 -12.5, xqx +13.0, integ_inv's xqref +13.6), the held Q -0.6
      times each share of I's (integ_ni's xqref -6.1, integ_ni's xqx +5.2). The plan's figure
      (the state at a copy of iref, 28 and 32%) therefore reads 45 and 17%. A 20 um switch in
      both cells (copies in build/budget/cases/ stiff_*) is no move: the nominal held states
      went to -9.5 / -11.4%, m_first to 0.75, and the shares did not shrink as a whole (held I /
      Q: xq1 -6.7 / +3.3 against -12.5 / -1.7, integ_ni's xqref -16.6 / -6.5 against -7.5 /
      -6.1); the held states then load iref, and every I_DC copy with it.
    - Each cell times its own release (xmrel, the I_B/4 sink on its 0.6 pF): one sigma of
      xmrel (4.95 mV) moves that cell's release by 14.5 ns. With integ_inv released after
      integ_ni, the held I follows Q's kick through the switch (+26% at 14.5 ns), but m_first
      does not move (0.537 against 0.540): the held value is then no start offset. The MOS seeds
      read skews of -16 to +29 ns and held offsets of I up to 40%, with m_first 0.54 to 0.62.
    The start's own figure is m_first: 0.54 nominal, 0.54 to 0.93 over the 10 all-drawn seeds (4
    over 0.65), 0.49 to 1.72 over the HBT seeds (7 over 0.65). It is not linear in the shares (the
    rows' root sum, 0.20, is no sigma of it). For a bound per state: the kick halves the held Q
    (nf*V_T*ln 2 on c2), so Q's held offset r_Q adds at half weight along the kick's 0.5, and
    I's adds across it: m near sqrt(r_I^2 + (0.5 - r_Q/2)^2), and m <= 0.65 at 3 sigma needs
    sigma(r_I) <= 13.8% and sigma(r_Q) <= 10% (one at a time); the table gives 45 and 17.
86. **The budget at 4 sigma, and what each move buys.** Each state's trough at least 0.2*I_DC
    above zero and its crest 0.2*I_DC under 2*I_DC of its own cell at 4 sigma: from the nominal
    troughs 0.478 / 0.485 and headroom 0.497 / 0.489, one sigma may be at most 6.95 / 7.11 (troughs
    I / Q) and 7.42 / 7.23% of I_DC (headroom). The rows give 27.0 / 33.0 and 37.6 / 37.5 per
    device with their signs (the seeds 22.8 / 26.2 and 30.4 / 27.4); added as the architecture
    adds them, mean, swing and window as a root sum, 31.2 / 33.8 (troughs) and 41.1 / 43.2
    (headroom). vref: 0.402 V nominal, 149 mV at one sigma, against 0.7 V and at most 75 mV;
    with vref + Vbe = 1.43 V per unit ln I_pd at 0.7 V, 75 mV needs I_pd within 5.2% (6.6% is
    at today's 0.40 V). By the table (figures: troughs I / Q, headroom I / Q, one sigma, % of
    I_DC; vref at a 0.7 V design; N the units each HBT must be split into to meet all four):

    | move | troughs | headroom | vref at 0.7 V | held offsets I / Q | N |
    |---|---|---|---|---|---|
    | as drawn | 27.0 / 33.0 | 37.6 / 37.5 | 184 mV | 45.5 / 17.5 | 38 |
    | a MOS copy of iref for every cell (1% a copy assumed) | 24.2 / 30.8 | 29.6 / 29.4 | 17 mV | 43.9 / 19.1 (d) | 25 |
    | every HBT split into N units, N = 4 / 9 / 16 / 25 | 13.8 / 16.8, 9.5 / 11.6, 7.5 / 9.0, 6.3 / 7.6 | 19.0 / 19.1, 13.0 / 13.0, 10.0 / 10.1, 8.3 / 8.4 | 93 / 62 / 47 / 38 mV | 23.0 / 9.1, 15.7 / 6.3, 12.2 / 5.1, 10.1 / 4.4 | |
    | a loop that centres each mean on its window | 13.4 / 13.3 | 13.4 / 13.3 | 184 mV | not in the table (e) | 4.2 |
    | a precharge at each state's own balance | 27.0 / 33.0 | 37.6 / 37.5 | 184 mV | 0 / 0 and its own error | 38 |
    | the detector's reference from the windows' line | 25.8 / 32.0 | 36.7 / 36.6 | 192 mV (f) | 45.5 / 17.5 | 36 |
    | MOS copies and splitting, N = 16 / 25 | 6.8 / 8.5, 5.8 / 7.1 | 8.1 / 8.2, 6.8 / 7.0 | 10 / 9 mV | 11.8 / 5.4, 9.8 / 4.6 | 25 |
    | MOS copies and a centring loop | 5.5 / 5.5 | 5.5 / 5.5 | 17 mV | (e) | none |
    | MOS copies, centring loop, reference from the windows' line | 5.5 / 5.4 | 5.5 / 5.4 | 17 mV | (e) | none |

    (d) xqin then sets only the precharge: 10% on each held state. (e) where the states sit
    while held against a moved balance is not in these runs. (f) the windows' line is itself a
    single HBT copy of iref; with MOS copies the reference follows a 1% line, and the move adds
    nothing to the margins here, since the swing's remaining spread is the loops' (4.6%) and the
    pin stage diode's (2.8%), not the reference's.
    - A MOS copy of iref for every cell takes out both cells' xqref and peak_det's xqr0, and
      xqin from every level: the windows' spread (26.8%) and vref's (to 14 mV today, 17 mV at a
      0.7 V design) go, the means' eight loop draws each stay: the margins fall by a factor 1.07
      to 1.28 only.
    - Splitting alone needs about 38 units a device (25 after the MOS copies): by the
      architecture's 0.16 to 0.3 pF for 15 units, 0.4 to 0.76 pF (25 units: 0.27 to 0.5 pF) of
      junction on each state node, 8 to 16% of C1. Splitting into 16 already brings the held
      offsets to 12.2 / 5.1% (11.8 / 5.4 with the MOS copies), within 13.8 / 10.
    - A centring loop leaves the windows' halves and the swing: 13.4% with today's HBT copies;
      with MOS copies 5.5%, inside the 6.95% with room for the loop's own error of 4.2% at one
      sigma (root sum). It is the only single move that reaches a factor of four with the MOS
      copies; its settling within env_settle and its quad cost are not measured.
    - A precharge at each state's own balance removes the held offsets by construction and
      touches no margin; the two cells' releases should come from one timer, or the skew (14.5
      ns a sigma of xmrel) moves the held state though not the start.
    - The reference from the windows' line buys about 1 point of margin alone and 0 to 0.1
      after the MOS copies, and nothing on vref while the windows are HBT copies; vref at 0.7 V
      with at most 75 mV needs I_pd from a MOS copy (17 mV): splitting xqr0 alone leaves xqin's
      124 mV.
    The moves' figures are computed from the single-device rows (linear, signs kept), not run.

    CPU-minutes: 80 single-device runs 69.4 (0.88 average, 1.25 at most, three at a time with
    other sessions' runs on the machine); the nominal run 1.15 and its 14 us check 1.24, a 7 us
    trial 0.70; the three stiff-switch runs 1.93; the kit check (2 seeds) 1.31; the families
    (10 seeds each, three at a time) 6.87 HBT, 6.28 MOS, 9.24 R and C, 6.41 all; about 105 in all.

    Not measured: the shares on the extracted core (the schematic cells only); MOS
    devices of ptat_bias, the cascodes, servo_ota's second stage, peak_det's release sink, and
    the MOS mobility (factuo) and W, L draws (the MOS seeds read k8 and vk 14 to 28% above the
    rows, within 10 seeds' error); each x8 output apart (one run, counted eight times); the
    shares at other corners; any move itself (each is computed from the rows); the CPU time of
    split devices; CI's 30 seeds seed by seed (only their spread in the architecture is on this
    machine, and the schematic's seeds draw differently).
87. **The fifth revision's plan, drafted and reviewed, not built.** The budget (note 86) leaves one
    combination that reaches the 4-sigma margins: a MOS copy of iref for every cell and a loop
    that centres each state's mean on its own window, as the reference paper proposes for area
    mismatch (Log-Domain Current-mode Quadrature Sinusoidal Oscillator, section 4.3, Area
    Mismatches: the gain error is compensated by adjusting one of the DC bias currents). The
    draft: each state's mean sensed as the mean of its own detector pair's difference, V(detib)
    - V(deti) = 2R*(<I> - I_DC), integrated on a capacitor and turned into a trim of the DC bias
    current that sets the other integrator's balance (Q's drawn from net ba, I's into integ_ni's
    reference node qr1 through a new port); the MOS copies; the detector's reference from the
    windows' line with 1% copies; vbb from a two-Vbe stack; a damped free run in the hold, so
    that each state is released at its own balance. One review of the draft against the
    specification and the plan, with small decks of its own (about 2.7 CPU-minutes), found nine
    faults (review rows V1 to V9): Q's trim at ba leaves integ_inv's input diode at k_inv*I_DC
    (5.99 uA with k = 0.6, its trough at 1.29 uA), so both trims belong on the reference nodes,
    with pedestals into ba and qr1; the trims' range is log-normal (0.32 to 3.1*I_DC at 4 sigma)
    and a linear trim spreads the loop's crossover from 19 to 186 kHz (25 us to centre a 3-sigma
    low seed), so the trim must be exponential; the two-Vbe vbb leaves the followers no V_CE at
    slow; 1% copies put 2.3 pF on ng, so about 3% is the size; the free run costs env_settle
    1 us at slow and its offset is not fixed, and without it a converged trim still leaves 14%
    of release offset at one sigma from the iref precharge; the trim's state through a disable
    is undefined; and a centring loop hides a planted DC slip unless the converged trims are
    rows. The draft is not built: the centring loop needs the exponential trim, both reference
    nodes as ports of the drawn cells, a new precharge and a row on each trim, and the release
    offset has no fix yet that keeps env_settle.
88. **vref from a Vbe level, not from R*I_pd (the revision's first move).** vbb, the followers'
    base level, was R*I_pd (the replica string from vss), so vref = 1.43*R*I_pd - Vbe moved
    1.154 V per unit ln I_pd at 0.40 V: peak_det's HBT copy xqr0 and the iamp diode gave 110 and
    100 mV of its 149 mV at one sigma (note 83), and three of CI's 30 seeds sat under servo_ota's
    input range. vbb is now a Q unit under one det-load unit on 2*I_B and the replica string's
    I_pd, Vbe + 0.25 V, 1.0 V at tt, and the four bases are preset on vbb rather than on their
    own det nodes, so that no base moves at the release. vref = vbb + 0.425R*I_pd - Vbe(xqr)
    carries only the replica offset's spread and vbb's own share of I_pd. Before the wire loads
    of note 91, `signoff sim` of osc on the drawn core read vref 0.625 / 0.615 / 0.646 V at tt /
    slow / fast with quad 0.481 / 0.176 / 1.029 deg (0.481 / 0.176 / 1.031 before), env_settle
    2.83 / 5.66 / 5.66 us (2.29 / 6.41 / 6.09) and the peaks within 0.4 uA of 40; seeds 1 to 3
    at tt read: seed 1, whose vref had sat at 0.11 to 0.20 V, settled at 0.28 deg with vref at
    0.536 V; seed 2 at 0.43 deg; seed 3 still clipped (Q's pin mean 40.7 uA, its trough at
    zero), a mean that this move does not touch (`signoff sim` of osc at tt with three samples on
    that tree; the instances that notes 91 and 93 add change which draw each device gets, so the
    seeds of note 94 are other devices). Tried first and not kept:
    - vbb raised to 1.25R*I_pd with the bases preset on it (vref 0.59 V): vref still followed
      I_pd, and the 99 kohm string with the four coupling caps on it had not settled at the
      release (vbb 0.1 V short), so the envelope started 5% high and env_settle read 5.58 us at
      tt;
    - with it, a MOS input diode for iamp (12/3, so that I_pd could be a MOS copy; iref then fed
      from four P copies of ptat_bias's I_DC line into four Q units, at vss while disabled): the
      pins came up 0.25 us later, and with vbb fed at 4*I_pd so that it settled, the envelope
      still started about 4% high (crest 122 against 117 uA, osc at tt, 8 us); its cause was not
      separated from the rest.
    With the bases preset on vbb, the followers carry next to nothing until the hold leaves
    vref, and their collector node cf floated to vcas1 - Vt over vh at vss: V_CE of xpk.xqfi read
    1.542 V at slow about 0.9 us after en (vce bench on the tree with note 93's changes); cf
    now has an I_B/4 bleed (an I_B/2 one stopped the vce run at slow with a time step too small).
    With the I_B/4 bleed and note 93's iref sink the vce bench at its 2 ns step stopped the same
    way in CI's run of commit 171e186 (integ_ni's qt, 0.7 us after en), so it now steps at 1 ns
    (about 1.3 CPU-minutes a corner).
89. **The integrator cell benches on ptat_bias.** integ_inv_gain and integ_ni_damp take their
    bias, cascode rails and enb from ptat_bias itself (schematic, included by the deck), in
    place of ideal stand-ins by a table on the supply whose vcas0 sat 0.08 to 0.17 V under
    ptat_bias's rail (note 78). en rises at 1 us, as in the macro's benches, and the ideal
    servo's error comes in on a raised cosine from 2.6 us: its linear ramp's corner stopped the
    run with a time step too small at tt and slow once ptat_bias carried note 93's changes.
    `signoff sim` of each cell's configuration on its extracted cell: integ_inv's unit-gain
    frequency 9.313 / 7.803 / 11.32 MHz at tt / slow / fast (9.256 / 7.684 / 11.36 on the
    stand-ins), integ_ni's damping 0.455 / 0.419 / 0.477 deg (0.451 / 0.428 / 0.438). With the drive's own I_B sources as P and N units
    on ptat_bias's rails as well, integ_ni's damping read 0.609 / 0.550 / 0.674 deg: their drain
    capacitance sits on n1, the drive's bare diode node, where integ_inv's c1 carries 4.8 pF, so
    those two stay ideal at the corner's I_B.
90. **What osc and settle now read.** osc prints each pin's mean and trough (the smallest sink
    current) over the spectrum's whole cycles, vref's mean and the mean of vpk - vref, and prints
    them on stderr when the window fails, so that a failed seed can still be read; on commit
    c39f899's circuit at tt 77.51 / 80.04 uA, troughs 37.15 / 39.72 uA, vref 0.3992 V. The settle
    bench's final value is the envelope's mean over its last three periods; a pin is settled at
    the end when its envelope moves by at most 1% over them and its final value lies within
    peak_i's 34 to 46 uA, and otherwise t_settle_us reads the whole span from the en edge to the
    end of the run; a dead oscillator prints no figure. On c39f899's circuit at slow it reads
    1.501 us (1.545 before, whose final value took in the envelope's last slow rise), and the
    planted fault long_release reads the whole span, 11 us (`signoff sim` of settle at slow on the
    patched copy). no_kick still settles in time and stays a listed miss.
91. **Wire loads on the schematic blocks.** The kit's sg13_hv wrappers compute each MOS device's
    junction areas and perimeters from W and ng wherever as is 0, so the schematic blocks had
    those already; what they lacked is wiring. A fit over the 133 signal nets of the extracted
    integ_ni and integ_inv (coupling capacitance counted whole on each of its nets) gives 2.8 fF
    a net plus 3.3 fF a device terminal on it, a median of 9.6 fF at three terminals. ptat_bias
    and peak_det now carry 3 fF a net plus 3 fF a terminal to vss, and a joint between two units
    of a resistor string, drawn as a short strap, 3 fF (benches/wire_loads.py writes the lines,
    make wire-loads; tests/test_generated.py checks them); the extracted integrators' own string
    joints read 0.9 to 6.6 fF. The routes between blocks at the top level are not estimated,
    since no top level is drawn. With the loads on all three blocks (osc on the drawn core, the
    tree of notes 88 and 93): the pins' AC rose 4.5% (41.81 / 41.59 / 42.32 uA at tt / slow /
    fast), the detector losing that much of its copies' AC to the loads on the det strings and
    bases, and THD of I at fast read 0.940%. A replica offset of 0.411R (125 squares, from 130.6)
    brought the pins back to 39.82 uA at tt and 40.20 at fast, THD of I to 0.572 / 0.861%, but at
    slow the envelope then settled to 39.6 uA, under the release's own amplitude, and env_settle
    read 7.10 us against the row's 7 (6.34 at 0.43R, 6.72 at 0.42R, 6.47 at 0.425R, osc at slow).
    The offset is now 0.425R (129 squares). vk's ripple doubled (2.08 / 2.47 mV p-p at tt / fast,
    against 1.09 / 1.34) and stays under the 6 mV row. servo_ota carried the loads too in CI's run
    of commit 171e186, and the model bench stopped at every corner: its fit of servo_ota's
    transfer, PI and one pole, missed by 15% (tt) and 24% (slow) in the loop's band against its
    5%, the nine joints of the 515 kohm Rz string (27 fF) taking the proportional path down by
    about that much at 2 MHz; servo_pm on servo_ac still read 69.1 / 70.7 / 67.3 deg, once that
    deck's operating point was found with the sparse solver (under KLU, gmin stepping failed at
    slow and source stepping settled on a clamped servo). servo_ota took them once the model carried the lead they add (note 102).
92. **The planted fault swap_pins at one corner.** swap_pins failed spec:quad at every corner,
    three osc runs of 14 to 17 CPU-minutes in CI (8.7 at fast, at 0.4 ns). A swap reads 180 deg
    at every corner alike, so the fault is now judged on the project row quad_tt, the row quad's
    figure at tt alone, one run.
93. **Breakdown at every corner, and the re-enable edge.** Each from `signoff sim` runs on the
    tree before notes 88 and 91 unless named.
    - xpk.xqr reached 1.600 V at slow: with the replica off while its base string and filter
      charge, its collector cr floated to vcas1 - Vt over a vref near vss. An I_B/2 bleed on cr
      holds it to 1.309 V.
    - xinv.xqh had 0.281 V of V_CE at fast, vcas1 - Vgs(xmhc) - ng at the crest: vcas1's Vbe
      falls faster with temperature than the pin mirror's Vgs, and I_DC*R0 is 10% low at bcs.
      ptat_bias's R1 now carries I_DC + I_B/4 (a P unit of 2/2 and R1 89.8 um in place of 102.7
      um), and I_B*R is PTAT and free of the res corner: vcas1 rises 58 mV at fast and 28 mV at
      tt and stays at slow. vce_min_on reads 0.411 / 0.447 / 0.339 V at tt / slow / fast, and
      every other NPN on vcas1 gains; env_settle at tt moved from 2.29 to 2.09 us and quad from
      0.481 to 0.490 deg with it.
    - After a disable of 1 us, pin I reached 404 / 793 / 177 uA at tt / slow / fast. The local
      I_DC diode pr of each integrator kept its enabled level while disabled (its cascode and its
      sink both cut), with nn and ng floating, and at the re-enable pc fell about 40 ns before
      vcas0 rose, so the copies on the stale pr drove nn up before the pin cascode opened.
      ptat_bias now disables late: vcas0 and enb drop at once, and the core, pg, pc, nc and
      vcas1 follow 0.3 to 0.6 us later (a timer node charged at I_B while enabled, emptied at
      I_B/4, squared by two inverters), so pr charges back to off and nc empties nn and ng; an
      I_B sink takes from iref what integ_inv's q2 pushes into c1 through the precharge switch
      while vcas0 is down (without it a re-enable inside the late disable reached 153 uA at
      fast). That sink was first gated from vcas0 itself (on below a threshold); integ_inv's own
      bench on ptat_bias (note 89) then died at fast: a dip of vcas0 at the enable turned the sink
      on, it took I_B (10.9 uA) from iref's 10 uA, and iref and the I_DC line behind vcas0 latched
      low (ugf 8.7e-6 MHz in CI's run of commit 1bbedee, the pin dead from 2 us). The sink is now
      gated by enbi, the receiver's own inverted enable, so it runs only while en is low and nc
      still up, and no loop through iref is left. It lets go at the re-enable edge while q2's
      I_B still flows, so a re-enable after 0.2 us low, inside the late disable, reaches 153.5 uA
      at fast (pin_spike_ratio 1.070; 0.958 / 0.901 at tt / slow); the row pin_spike stands
      pending at fast. Held on for about 80 ns past the edge by 300 kohm and 0.15 pF on its
      gate, the sink spiked the first enable from power-up at fast to 321 uA, and was not kept. The re-enables read 124.5 / 125.3 / 125.1 uA, the first enable's 124.5 / 125.2
      / 125.1, under bounds of 140.2 / 138.6 / 142.3. The enable bench now re-enables after 1,
      0.2 and 3 us low in a 15.2 us run, at a 0.5 ns step at fast (at 1 ns the run stopped with a
      time step too small at the core's restart), and prints pin_spike_ratio (the largest over
      every edge against the bound; project row pin_spike) and pin_reen_dc_ratio (pin I's mean
      1.5 to 2 us after a re-enable over its settled DC; project row pin_restart), both at every
      corner. It cost 10.8 CPU-minutes over the three corners, against 5.8. These two figures are
      computed in the deck's control block, as pin_max_ua is, and have no tests of their own.
    - In the drawn cells, a pull-up on pr and pp and a pull-down on ng while disabled would be
      the cleaner fix (a disable port or a local flag from nc), after which the late disable and
      the iref sink could go; a wider xmhc or wider pin mirror units would free vcas1 from the
      PTAT term.
94. **The 30 seeds after this revision's first move.** CI's run of commit 51f8807 (clean clone,
    `.ci/run` with an empty HOME, the machine idle but for it), osc at tt with the kit's mismatch,
    drawn integrators extracted, ptat_bias and peak_det with their wire loads. fft.py's DC
    figures are over the window's whole cycles, or, where the window failed, those it printed on
    stderr (pin means, troughs and vref in uA and V; quad in deg, or why no figure was read), and from
    each seed's waveform vk's mean over the last 1.5 us and its slope over the last 4.5 us:

    | seed | quad (deg) | THD of I (%) | mean I | mean Q | trough I | trough Q | vref (V) | vk (V) | vk's drift (mV/us) |
    |---|---|---|---|---|---|---|---|---|---|
    | 1 | drifts 45.61% |  | 40.2 | 117.0 | 19.3 | 86.9 | 0.553 | 0.473 | 7.9 |
    | 2 | 7.55 | 32.48 | 24.9 | 104.2 | 0.0 | 62.7 | 0.598 | 0.915 | -0.1 |
    | 3 | 1.73 | 2.35 | 67.4 | 117.9 | 20.0 | 77.6 | 0.677 | 0.906 | 0.0 |
    | 4 | drifts 3.66% |  | 104.9 | 133.1 | 80.8 | 92.7 | 0.607 | 0.681 | -2.9 |
    | 5 | 0.28 | 1.40 | 93.5 | 59.0 | 45.9 | 14.4 | 0.675 | 0.782 | -0.0 |
    | 6 | 0.48 | 0.74 | 90.1 | 83.2 | 32.2 | 36.0 | 0.757 | 0.813 | 0.1 |
    | 7 | drifts -1.29% |  | 55.8 | 90.3 | 4.1 | 38.7 | 0.697 | 0.992 | 0.1 |
    | 8 | 2.33 | 2.27 | 56.4 | 92.7 | 18.1 | 59.9 | 0.603 | 0.895 | -0.2 |
    | 9 | 3.20 | 9.57 | 46.6 | 89.0 | 0.3 | 49.4 | 0.684 | 0.845 | -1.0 |
    | 10 | 0.33 | 0.81 | 85.5 | 71.9 | 53.3 | 30.2 | 0.593 | 0.893 | -0.0 |
    | 11 | 0.09 | 0.28 | 99.5 | 59.9 | 58.0 | 24.0 | 0.600 | 0.866 | 0.0 |
    | 12 | 0.23 | 1.25 | 106.3 | 98.0 | 76.5 | 54.1 | 0.629 | 0.893 | 0.0 |
    | 13 | 0.39 | 0.70 | 67.8 | 33.6 | 37.3 | 6.6 | 0.527 | 0.862 | 0.0 |
    | 14 | drifts 3.81% |  | 78.5 | 25.5 | 54.4 | 0.9 | 0.471 | 0.991 | 0.9 |
    | 15 | 3.03 | 12.53 | 42.3 | 73.2 | 0.0 | 43.9 | 0.663 | 0.832 | 0.1 |
    | 16 | 0.80 | 0.79 | 140.2 | 36.8 | 120.2 | 7.4 | 0.499 | 0.844 | 0.0 |
    | 17 | drifts 2.16% |  | 81.7 | 131.7 | 31.9 | 78.7 | 0.715 | 0.744 | -1.5 |
    | 18 | 0.23 | 0.79 | 82.3 | 62.8 | 48.8 | 28.6 | 0.554 | 0.858 | 0.0 |
    | 19 | drifts 8.83% |  | 57.1 | 107.2 | 13.4 | 59.7 | 0.704 | 0.470 | -11.5 |
    | 20 | 5.42 | 48.98 | 22.0 | 109.0 | -0.0 | 60.9 | 0.680 | 0.935 | 0.0 |
    | 21 | 0.70 | 0.39 | 75.2 | 85.9 | 35.0 | 51.2 | 0.564 | 0.842 | 0.0 |
    | 22 | 0.87 | 1.84 | 67.2 | 93.0 | 27.8 | 55.4 | 0.629 | 0.873 | -0.0 |
    | 23 | 0.57 | 1.64 | 113.4 | 49.1 | 76.4 | 9.8 | 0.614 | 0.782 | 0.0 |
    | 24 | 4.75 | 17.59 | 27.6 | 94.2 | 0.0 | 56.8 | 0.568 | 0.766 | -0.1 |
    | 25 | drifts 15.05% |  | 111.6 | 132.6 | 91.5 | 104.8 | 0.597 | 0.313 | -18.6 |
    | 26 | drifts 4.72% |  | 124.3 | 122.1 | 88.7 | 71.8 | 0.668 | 0.626 | -6.9 |
    | 27 | 4.80 | 24.04 | 32.6 | 113.5 | 0.0 | 63.7 | 0.690 | 0.875 | 0.0 |
    | 28 | 0.08 | 0.71 | 118.7 | 92.0 | 81.8 | 48.1 | 0.645 | 0.941 | 0.0 |
    | 29 | 0.98 | 1.51 | 114.7 | 40.4 | 77.7 | 2.5 | 0.606 | 0.876 | 0.0 |
    | 30 | 1.20 | 1.67 | 66.3 | 79.1 | 15.3 | 19.3 | 0.771 | 0.929 | 0.0 |

    22 read a figure, 15 within 2 deg (the same count as before the revision, on other draws:
    note 88). vref reads 0.471 to 0.771 V, 0.628 V on average and 0.072 V at one sigma (0.15 V
    before, 0.108 to 0.732 V), so every seed's vref sits inside servo_ota's input range; R30's
    75 mV at one sigma is met on these 30 seeds. Every seed over 2 deg but one has pin I's trough
    at zero (the pin clips), seed 8 has its pins' means 36 uA apart, and the eight that read no
    figure drift with a state near one end of its window, four of them with vk still moving (seeds
    1, 19, 25 and 26, 6.9 to 18.6 mV/us, at 0.31 to 0.63 V); every seed that read a figure holds vk
    at 0.77 to 0.94 V, drifting 1 mV/us or less. The means, as notes 82 to 86 count them, are what is left. The seeds cost 60.6 run-folder minutes (at most 3.0 a seed) against
    112 before, and the whole .ci/run 122.4 CPU-minutes in 20 wall minutes, inside the budget of
    200 (swap_pins now runs at one corner, note 92; why each seed costs less is not traced).
95. **The control nodes of the last whole-loop runs.** CI's osc runs of commit 51f8807, read over
    the window (the last 4.5 us): vk a quiet level at 0.8697 / 0.8981 / 0.8620 V at tt / slow /
    fast, drifting 0.02 mV or less across it, with 1.14 / 1.99 / 1.35 mV p-p of 4*f0 ripple;
    vpk - vref 0.09 / 0.04 / 0.09 mV on average; vref 0.6220 / 0.6114 / 0.6425 V with 0.14 to
    0.28 mV p-p. At the enable edge vk, still preset, swings to 1.64 / 1.65 / 1.60 V for about
    0.1 us while the rails start (1.47 / 1.66 / 1.47 V in note 81's runs, before the late disable
    and vcas1's I_B term); it is back at its level by 4 us. The bias rails and the state nodes
    are not saved in osc and were not read in these runs.
96. **The fifth revision's second draft: exponential centring trims and one I_DC line.** The
    draft (centring loops that trim each cell's E- term by a voltage in series with qt's base,
    each from the state's own detector pair, and N copies of one I_DC line in place of each
    cell's Q unit on iref) was reviewed before it was built, by a review given only the
    specification, the plan and the draft, which ran about 3.9 CPU-minutes of its own checks: its
    faults are review rows W1 to W11. What was built:
    - Each drawn cell's qt takes its base from a new port vbt in place of vbr (which becomes a
      port too): E- = I_B*I_DC*exp(dV/(nf*V_T))/state with dV = V(vbt) - V(vbr), so dV is an
      exponential trim of that cell's reference current, the same loop gain at any draw (V3).
      The plant, measured first (`signoff sim` of the budget bench at tt on schematic copies with
      an ideal source in series with qt's base): +10 mV on integ_ni's trim took I's state mean
      from 9.83 to 14.21 uA (ln 0.369, 27.1 mV a unit of ln); +10 mV on integ_inv's took Q's from
      9.89 to 5.72 uA (-0.42 uA/mV, the 2*I_DC - K*I_DC balance).
    - cells/centre.spice: for each state a gm-C integrator from its own detector pair, read at the
      det strings' midpoints (peak_det's ri4, rib4, rq4, rqb4, now ports; 0.79 V a unit of (mean -
      I_DC)/I_DC) through 2 Mohm and 0.1 pF a side (800 kHz), a degenerated P pair (1.1 uS) with
      1:2 symmetric output (0.55 uS) into 10 pF from vbt to vbr of the cell that sets that state's
      mean (I's into integ_ni, Q's into integ_inv, whose inputs swap for the sign). The loop's
      budget: tau = C_t*nf*V_T/(Gm*0.79 V) = 0.62 us at tt. qt's base current, the trim's one DC
      load, is fed by a replica (a Q unit at I_DC under a vcas1 cascode, as qt, with a follower
      from its collector, whose base current a P mirror copies into each vbt).
    - The trims are held at zero by a transmission gate from vbt to vbr until about 0.1 us after
      the states' release (a copy of the integrators' release timer on 0.75 pF), so that every
      enable starts from dV = 0 (W2 / V7); the pair's tails run from the enable.
    - ptat_bias carries nref, an N diode on a 60/2 copy of its I_DC line, and each integrator's
      local P diode is fed by an 8/2 N copy of it in place of its Q unit on iref (xqref, now a
      dummy in the drawing's NPN row); peak_det's replica current is an 8/2 copy too (xqr0
      gone, and its iref port with it). iref still sets the precharge.
    - osc prints trim_i and trim_q (the trims' means over the window, in ln units of each cell's
      reference, from the deck's (vbt - vbr)/(nf*V_T)); project rows trim_i and trim_q bound them
      to +-0.3 at every nominal corner, trim_i_tt carries the planted fault ref_slip (integ_ni's
      r1 copy twice as wide, a ln 2 slip that the loop would otherwise take up, V8).
97. **What the trials of note 96 found.** Each from `signoff sim` of osc at one corner, the
    schematic cells first (scratch configurations in build/), then the drawn core:
    - Gm 0.23 uS (1:5 output) with C_t on vbt: the means were centred on the sensed pair, not the
      windows: pins at 84.5 / 73.0 uA (tt, schematic), since qt's base current (about 14 nA)
      stood 62 mV of the midpoints' difference against the Gm, 8% of I_DC.
    - A unity buffer from C_t onto vbt: the means came to 77.4 / 79.2 uA, but the buffer's output
      (about 20 kohm) let qt's base-emitter displacement current at f0 (about 0.1 uA) put 1.7 mV
      p-p of ripple on the trim: quad 1.97 deg and f0 4% up (tt, schematic). C_t on vbt itself
      (1.6 kohm at f0) leaves 0.02 mV p-p.
    - Free trims (no zeroing): the rails' rise took 5 mV off each (vbt's wiring against C_t
      across the 1.45 V step of vbr), and the pair, running through the hold, integrated the held
      states' offsets.
    - The tails cut until the release: the output mirrors' own start kicked both trims by -0.07
      within 0.15 us of the release; a P switch alone left the trims at -0.2 / -0.29 while vbr
      rose through its threshold, hence the transmission gate.
    - The drawn core on the first cut (C_t on vbt, Gm 0.55 uS, enb-gated, HBT copies): quad
      0.106 / 0.200 / 0.701 deg at tt / slow / fast (0.482 / 0.176 / 1.044 before), env_settle
      4.95 / 6.02 / 4.64 us, THD of I 0.442 / 0.143 / 0.731%. Its 30 seeds (`signoff sim` of osc at
      tt, --samples 30): 21 of the 29 that ran read a figure, all within 2 deg (0.08 to 0.90), and
      8 failed: two with too few cycles (f0 about 6.9 MHz, the window's 32 cycles need 7.1), five
      drifting 1.2 to 8% with one trim at -0.9 to -1.25 or vk still moving, one in a slow
      relaxation of the envelope (80 to 16 uA and back); seed 6 stopped with a time step too small
      at its initial point.
    - With the N copies the drawn cells' own balances moved: integ_ni's damping read 0.565 deg at
      tt (row 0.5) with its spines repitched for the new ports, 0.502 with the rows moved right
      instead (the old spines in place), 0.449 with the Q unit back (schematic: 0.042 against
      0.037, so the drawing, not the circuit): the N copy at the end of the N row with a long
      cref track did it. Beside its cascode it reads 0.356 / 0.366 / 0.288 deg (0.455 / 0.419 /
      0.477 before). integ_inv with the N copy at its N row's tail stopped the cell bench at tt
      with a time step too small on nc at 1.74 us; beside its cascode the bench reads ugf 8.924 /
      7.401 / 11.06 MHz (9.313 / 7.803 / 11.32; the schematic 9.139 against 9.367 before).
    - With both, the plant balanced at a higher vk: vk's settled level stood 31.6 / 30.8 / 40.2 mV
      over its preset at tt / slow / fast (17.2 / 13.5 / 26.8 before), so the states grew past
      the target after the release and the loop's slow zero (62 kHz) took env_settle to 7.2 /
      7.7 / 6.9 us. servo_ota's m6 at 4.0 um (from 4.45) raises the preset by about 17 mV:
      env_settle 2.60 / 5.63 / 5.16 us, servo_pm 68.4 deg at tt.
    - With m6 at 4.0 um, servo_ac at slow read no crossover in CI's run of commit e849ddd: under
      KLU its operating point failed gmin and source stepping, and the transient op settled on a
      clamped servo. The deck now runs on the sparse solver (servo_pm 68.37 / 69.71 / 66.80 deg,
      servo_fc 217.2 / 211.9 / 229.3 kHz at tt / slow / fast), as note 91 found with the wire loads.
    - The same run's startup bench read the PTAT core up 0.80 / 0.99 / 0.65 us after an en edge
      (0.357 / 0.394 / 0.344 before; row bias_start at most 2): the nref diode's 60/2 copy and
      the cells' N copies load the I_DC line that the core's start waits on. Not traced further.
    - pin_spike's re-enable after 0.2 us low, inside ptat_bias's late disable, reads 155 uA at tt
      (bound 140) and 181 uA at fast (153 before at fast). `signoff sim` of enable at tt on scratch
      copies read 155.2 uA with servo_ota's m6 back at 4.45 um and 155.4 uA with both trims held
      at zero throughout: it is the N copies of nref. A likely path, not checked: they keep every
      window's source alive through the late disable, where the Q units on iref followed iref
      and its I_B sink. The other edges read 120 to 126 uA at every corner.
98. **The 30 seeds on the centring loops.** CI's run of commit 6240a53 (clean clone, `.ci/run`
    with an empty HOME; the same seeds read alike in `signoff sim` of osc at tt with --samples 30
    on commit e849ddd's cells), drawn integrators extracted, ptat_bias, peak_det and centre with
    their wire loads, read as note 94 reads them; trim_i and trim_q are osc's new figures:

    | seed | quad (deg) | THD of I (%) | mean I | mean Q | trough I | trough Q | vref (V) | trim_i | trim_q | vk (V) | vk's drift (mV/us) |
    |---|---|---|---|---|---|---|---|---|---|---|---|
    | 1 | drifts -1.34% |  | 64.8 | 62.4 | 39.4 | 27.0 | 0.516 | -0.382 | -0.443 | 0.867 | -0.2 |
    | 2 | 0.41 | 1.07 | 65.0 | 83.1 | 28.9 | 38.9 | 0.638 | 0.314 | -0.195 | 0.932 | -0.0 |
    | 3 | 0.06 | 0.63 | 127.7 | 125.7 | 66.9 | 51.8 | 0.899 | 0.156 | -0.302 | 0.831 | 0.1 |
    | 4 | drifts 1.17% |  | 70.7 | 76.0 | 33.9 | 35.0 | 0.594 | 0.382 | 0.349 | 0.870 | -0.7 |
    | 5 | 0.61 | 1.27 | 65.7 | 78.1 | 22.8 | 35.3 | 0.574 | 0.264 | -0.096 | 0.815 | -0.0 |
    | 6 | 0.00 | 0.43 | 102.4 | 98.6 | 46.0 | 45.0 | 0.721 | -0.024 | 0.104 | 0.855 | -0.0 |
    | 7 | 0.29 | 0.84 | 67.5 | 77.8 | 26.0 | 37.4 | 0.602 | 0.212 | 0.243 | 0.936 | -0.0 |
    | 8 | drifts -1.09% |  | 69.4 | 79.9 | 32.5 | 46.6 | 0.589 | -0.136 | -0.252 | 1.007 | -0.1 |
    | 9 | 0.14 | 0.72 | 78.5 | 82.1 | 40.9 | 37.8 | 0.603 | 0.396 | -0.222 | 0.844 | 0.0 |
    | 10 | 0.00 | 0.48 | 93.3 | 108.4 | 46.2 | 52.1 | 0.732 | 0.103 | -0.393 | 0.899 | -0.0 |
    | 11 | 0.04 | 0.81 | 98.4 | 100.5 | 47.2 | 49.4 | 0.718 | 0.396 | 0.426 | 0.829 | 0.0 |
    | 12 | 0.12 | 0.76 | 75.6 | 78.4 | 29.7 | 37.0 | 0.675 | 0.037 | 0.411 | 0.897 | 0.0 |
    | 13 | 0.28 | 0.72 | 83.9 | 88.3 | 42.4 | 39.6 | 0.645 | 0.234 | -0.098 | 0.824 | 0.0 |
    | 14 | 0.33 | 0.71 | 61.3 | 66.3 | 32.8 | 32.8 | 0.545 | 0.057 | 0.048 | 0.903 | -0.0 |
    | 15 | 0.06 | 0.81 | 67.9 | 59.6 | 37.6 | 28.1 | 0.526 | -0.388 | 0.056 | 0.848 | -0.0 |
    | 16 | stopped: time step too small at the initial point |  |  |  |  |  |  |  |  |  |  |
    | 17 | 0.04 | 0.73 | 96.5 | 104.0 | 40.5 | 51.6 | 0.710 | 0.159 | -0.011 | 0.859 | 0.0 |
    | 18 | 0.03 | 0.70 | 69.2 | 62.5 | 37.1 | 28.9 | 0.564 | -0.090 | 0.051 | 0.872 | -0.0 |
    | 19 | 30 cycles |  | 56.7 | 78.4 | 23.9 | 40.9 | 0.559 | 0.129 | 0.216 | 0.914 | -0.0 |
    | 20 | 0.09 | 0.53 | 86.4 | 91.0 | 50.0 | 42.5 | 0.661 | 0.461 | 0.410 | 0.831 | 0.0 |
    | 21 | 0.06 | 0.42 | 80.4 | 79.0 | 44.4 | 30.3 | 0.640 | 0.387 | -0.319 | 0.811 | -0.0 |
    | 22 | 0.13 | 0.13 | 72.9 | 60.8 | 42.8 | 22.2 | 0.580 | 0.075 | -0.498 | 0.904 | -0.1 |
    | 23 | 0.40 | 0.46 | 68.5 | 68.1 | 27.7 | 31.3 | 0.578 | -0.129 | -0.245 | 0.976 | -0.1 |
    | 24 | drifts -9.44% |  | 69.3 | 77.0 | 35.3 | 27.6 | 0.614 | 0.623 | 0.819 | 0.900 | 0.9 |
    | 25 | 0.19 | 0.64 | 83.8 | 72.4 | 39.1 | 29.4 | 0.616 | -0.423 | 0.042 | 0.940 | -0.0 |
    | 26 | 0.24 | 1.03 | 69.7 | 78.2 | 30.8 | 50.8 | 0.573 | -0.310 | 0.597 | 0.874 | -0.0 |
    | 27 | 0.12 | 0.79 | 69.3 | 81.0 | 25.2 | 40.5 | 0.629 | 0.146 | 0.166 | 0.881 | 0.0 |
    | 28 | 0.09 | 0.58 | 92.1 | 102.3 | 37.5 | 47.5 | 0.772 | -0.190 | -0.256 | 1.007 | -0.1 |
    | 29 | 0.02 | 0.58 | 85.8 | 86.8 | 38.9 | 39.0 | 0.690 | 0.034 | -0.111 | 0.826 | 0.0 |
    | 30 | 0.23 | 0.40 | 103.8 | 104.6 | 56.4 | 43.8 | 0.753 | 0.561 | -0.277 | 0.917 | -0.0 |

    24 read a figure, all within 2 deg (0.00 to 0.61), against 15 of 30 before the loops; no
    seed's pin clips (the smallest trough 22.2 uA, against six at zero in note 94). The six
    without a figure: seeds 1, 4 and 8 drift 1.09 to 1.34% across the window, just past the
    bench's 1%, with vk settled; seed 24 drifts 9.4% with its trims at 0.62 and 0.82, the largest
    of the 30; seed 19 runs under 7.1 MHz and holds 30 of the window's 32 cycles; seed 16 stopped
    at its initial point with a time step too small in ptat_bias's core. The trims spread over
    -0.42 to 0.62 (I) and -0.50 to 0.82 (Q), about 0.25 and 0.33 at one sigma, as the area draws
    of notes 83 and 84 predict; the pins' means now follow the one I_DC line (56 to 128 uA, their
    windows with them), and vref with it (0.52 to 0.90 V; its spread is now the line's, about
    14% at one sigma, where note 94 read 0.47 to 0.77 V). Every seed that reads a figure settles
    slowly: t_env1_us 3.5 to 11.7 us against 2.3 at the nominal tt, the amplitude loop's zero
    (62 kHz) taking up a start whose vk preset sits off the seed's own balance (vk 0.81 to
    1.01 V settled). start_m on the seed with the largest release offset is not shown.
    The seeds cost 81.3 run-folder minutes (at most 3.3 a seed, 60.6 in note 94), the whole
    .ci/run 167.2 CPU-minutes in 29 wall minutes, inside the budget of 200.
99. **The control nodes of CI's osc runs of commit 6240a53**, read over the window (the last
    4.5 us) unless named: vk a quiet level at 0.8774 / 0.9039 / 0.8709 V at tt / slow / fast,
    drifting 0.03 mV or less across it, with 1.13 / 1.96 / 1.40 mV p-p of 4*f0 ripple; vpk - vref
    -0.07 / -0.12 / -0.09 mV on average; vref 0.6198 / 0.6068 / 0.6421 V with 0.04 to 0.06 mV
    p-p; trim_i -0.005 / -0.040 / 0.021 and trim_q -0.013 / -0.008 / -0.012 with under 0.001 p-p
    (30 uV) of ripple. At the enable edge vk, still preset, swings to 1.62 / 1.63 / 1.57 V for
    about 0.1 us while the rails start (1.64 / 1.65 / 1.60 V in note 95). The trims dip to -0.12
    to -0.25 while vbr rises through the transmission gate's dead band (1.2 to 1.4 us), are back
    at zero within 0.2 us, read 0.00 to -0.02 at the release, and then move only as the loops
    take up each corner's own balance. The bias rails and the state nodes are not
    saved in osc and were not read in these runs.
100. **The other failures met while building notes 96 to 98**, each with its fix:
    - centre's base-current replica first had its collector on the follower's Vgs alone: V_CE
      1.718 V at slow (vce bench, row 1.5 V); it now sits under a vcas1 cascode (1.427 V at slow
      is peak_det's follower again).
    - The model bench's integrator decks stopped with a time step too small at 1.6 us (on pgd,
      then ncd): the ideal servo's error came in on a linear ramp whose corner the new cells'
      release made stiff; it now comes in on a raised cosine, as the cell benches' does (note 89).
      Their nref stand-in rises with the other rails.
    - integ_ni's new ports did not fit its spines (the script stops: spines reach the rows), and
      a 0.5 um pitch broke M4.b (0.21 um spacing) at the via pads; the rows now start 1.8 um
      further right and the old spines keep their places (note 97 for what the repitching did to
      the damping).
    - The vce deck asked for xdut.xinv.vbr, now a port net: benches/vce.sp is rewritten by
      gen_npn_probe.py for the top level as it stands (make vce-deck).
    - In CI's run of commit a68f532 the planted swap_pins no longer applied (its hunk held the
      top level's old lines), and ref_slip read no value: its drifting window made fft.py exit
      with the trim (-0.689) on stderr only. The patch is rewritten on the new top level, and a
      failed window now prints its DC figures and trims (note 96).
    - With the N copies at the ends of both cells' N rows, THD of Q read 1.007% at fast (osc, the
      tree before they moved beside their cascodes; 0.846% now).

101. **The re-enable inside the late disable.** pin_spike's re-enable after 0.2 us low read
    155 uA at tt (bound 140). Measured first on a scratch copy (the enable deck's last transient
    at tt, with iref, nref, vcas0, each window's local pr and a zero-volt source in each
    integrator's iref lead saved): en falls at 8.0 us, vcas0 dropped at once and ptat_bias's pr
    was pulled to vdd at once, and while vcas0 was down the two cells pushed 4 to 8 uA each into
    iref through their precharge switches, against xmis1's I_B. At the re-enable (8.2 us) enbi cut
    xmis1 while the push went on until vcas0 rose about 0.1 us later: iref stood 17 mV high
    (0.744 V against 0.727), the line's pr 50 mV low, nref at 0.897 V against 0.820, vcas0 at
    1.61 V against 1.30 and each window's local pr 110 to 130 mV low, and the pins reached 155 uA
    at 8.335 us. Tried first: pr alone released with the late disable (dlb): the line stood about
    1.5 times high through the late disable, and the pins reached 179 uA. Built: vcas0 and pr now
    fall with the late disable (dl, dlb), and nref goes to vss at once through a switch on enbi
    (xmdnf), so each window's local I_DC diode goes off through its N copy while every cascode
    rail holds. On scratch copies of this tree (servo_ota's wire loads not yet in), `signoff sim`
    of enable read pin_spike_ratio 0.864 / 0.871 / 0.892 at tt / slow / fast (1.106 / 0.955 /
    1.274 before), the 0.2 us re-enable 120.6 / 121.7 / 125.2 uA, every other edge 118 to 126 uA,
    pin_reen_dc_ratio 1.018 / 0.938 / 0.999. What it costs: inside the late disable iref now sags
    to 0.548 V for about 0.1 us at tt (the state caps follow iref through the precharge while the
    cells' drive decays), and the pins fall over about 0.1 us after en falls (55 uA 40 ns after
    the edge, 9 uA at 0.1 us) where they fell at once. xmis1 no longer shapes the re-enable (iref's
    sag read 0.547 V with its sink, 0.549 V with it held off); removed with xmis3, the power-up
    operating point failed with a time step too small at the initial point in the core at tt and
    at fast, so it stays.
102. **servo_ota's wire loads: the fit missed a lead, not the Rz string's pole.** Measured first on the model bench's own servo_ota deck with note 91's loads on servo_ota
    (`signoff sim` of model at tt / slow / fast, which stopped at the fit; the other blocks as in
    commit 1740e0a). The old fit, PI and one pole read where the excess
    phase reaches -45 deg, missed by 15.1 / 23.7 / 8.3%, each at 2 MHz, the band's top. Over its
    PI part (fitted from 10 to 200 kHz) the transfer stays within 1.6% of unity in the band, and
    its phase at 2 MHz reads -1.6 / +2.5 / -5.4 deg, where the unloaded cell's read -7.7 deg at
    tt. Above the band it peaks at 2.28 / 2.64 / 1.76 times the band's gain at 10 / 8.9 /
    11.2 MHz, where the unloaded cell's read 1.01. The single pole was read inside that peak
    (11.0 / 10.1 / 11.1 MHz) and lagged about 10 deg at 2 MHz. The same deck at tt with the loads
    on one group of nets at a time (scratch copies of its cells):
    - the Rz string's nine joints alone: a miss of 6.3%, and a lead of 1.1 deg and a gain 0.7%
      higher at 1.6 MHz. That is a zero, not a pole: an RC line driven from out with Cc's
      current taken at m reads Rz*(1 + s*Rz*C/6), near 70 MHz for 27 fF, and the new fit puts
      that case's lead at 72 MHz;
    - sa and sb alone (18 fF each): a miss of 11.8%, a lead of 3.4 deg at 1 MHz and 8.9 deg at
      2.5 MHz, a zero near 17 MHz. The capacitance at the pair's sources bypasses Rd, so Gm
      rises at MHz towards the pair's own gm;
    - every load but the joints: 11.3%; every load but sa and sb: 4.8%; x1, out and m alone:
      5.4%; y alone: 3.0%.

    The lead lifts m6's loop, which closes through Rz and cz at MHz, into the peak near f0.
    Built: the model's servo is now Gm*(Rz + 1/(s*Cc))*(1 + s/wl)/(1 + s/(q_vk*wv) + (s/wv)^2):
    a lead f_lead and vk's pole pair f_vk, q_vk. The pair's first state is vk itself. The first
    form of the model took vk as an algebraic node on the pair's two states plus the lead, and at
    fast its run stopped at the enable edge (time step too small on implicit_equation_0 at
    1.0005 us). The old model with the same parameters, and the pair alone, ran.
    fit_blocks.py reads the pair where the phase over the PI part and the lead reaches -90 deg,
    with q_vk the gain there. It then fits the lead and the PI part with that pair by least
    squares from 10 kHz to 50 MHz, a point above the band weighing (2 MHz/f)^2 as the loop's gain
    falls there, and goes round until both hold. In the band it reads:
    - 3.1 / 4.0 / 2.2% at tt / slow / fast: f_lead 29.2 / 13.6 / 113 MHz, f_vk 12.8 / 10.6 /
      14.9 MHz, q_vk 1.80 / 1.96 / 1.30;
    - 1.4% on the unloaded cell at tt, with no lead (f_lead at 100 GHz, the search's top);
    - 2.0% on servo_rz with the joints' lines taken out.

    What the fit leaves out: at 40 MHz, near 4*f0, the model's servo passes only 0.51 to 0.59 of
    the deck's gain. The pair falls as 1/f^2 there, where the cell falls more slowly. Near 10 MHz
    the model reaches 0.78 / 0.96 / 0.79 of the cell's peak.

    With the loads on servo_ota (benches/wire_loads.py, CELLS), against CI's run of commit
    6240a53:
    - model: freq_err_pct 0.379 / 0.893 / 0.349% (0.38 / 0.86 / 0.35), model_settle 5.44 us at
      tt, loop overshoot 16.5 / 14.0 / 21.2%. The runs' ptat_bias was note 101's; a copy with commit 1740e0a's other blocks read the same to within
      0.001 of a percent;
    - servo_ac: servo_pm 69.04 / 70.69 / 67.19 deg (68.4 / 69.7 / 66.8), servo_fc 218.1 / 212.7
      / 230.2 kHz;
    - osc at tt: env_settle 3.03 us (2.28), THD of I 0.485% (0.489), quad 0.122 deg (0.120),
      vk_ripple 1.99 mV p-p (1.14);
    - osc at slow and fast (on a copy with commit 1740e0a's other blocks): env_settle 5.63 /
      4.72 us (6.01 / 5.07), THD of I 0.152 / 0.792% (0.149 / 0.795), quad 0.055 / 0.418 deg
      (0.059 / 0.416), vk_ripple 3.84 / 2.20 mV p-p (1.97 / 1.40).

    The model's overshoot at fast was 21.3% on commit 1740e0a as it stands, so it is not from
    this change.

    vk's ripple is now mostly at f0, not at 4*f0. Read from osc's window: vk carries 0.86 /
    1.91 mV at f0 at tt / slow and 0.22 mV at 4*f0. vpk carries 0.66 / 1.72 mV at f0, which the
    servo's peak near f0 now passes at about twice its band gain. The model's vpk has no f0 term,
    so the model does not show that ripple.

    servo_rz: the planted patch replaces the string with one unit but leaves cw_z1 to cw_z9, so
    nine nodes float. The servo deck's operating point then fails (singular matrix at xsa.z1,
    vk_op 0.47 V, vin_op -0.40 V), and the fit with it. With those nine lines also taken out by
    the patch, the model bench reads model_settle 23.86 us at tt against 10, and the fault is
    caught.
103. **The pin cascode: a wider one tried and not kept.** With the pins held at 1.0 V, the fast
    corner read THD of Q 0.994% and of I 0.885% (`signoff sim` of osc at fast with --at
    vload=1.0 on the tree of note 101), against 0.846 / 0.795% at its own 1.6 V. Each
    integrator's x8 output sits under one cascode xmnoc on vcas0, 16/0.5, at the density of the
    pin diode's cascode xmndc (2/0.5 at an eighth of the current). On the schematic cells
    (`signoff sim --schematic` of osc, servo_ota's wire loads in), THD of I / Q against xmnoc's
    width:

    | xmnoc | tt | slow | fast at 1.0 V | peak of I at tt |
    |---|---|---|---|---|
    | 16 um | 0.339 / 0.369% | 0.307 / 0.230% | 0.697 / 0.781% | 41.55 uA |
    | 32 um | 0.145 / 0.123% | 0.288 / 0.304% | 0.603 / 0.330% | 42.58 uA |
    | 64 um | 0.249 / 0.163% | | | 43.22 uA |

    Drawn at 32 um (its second half at the end of integ_ni's N row and in integ_inv's N-row
    tail), the core read THD of I / Q 0.414 / 0.332% at tt (0.485 / 0.549% at 16 um), but
    1.022 / 0.506% at fast (row 1%) and 0.967 / 0.489% at fast with the pins at 1.0 V, with the
    peaks up to 44.66 / 45.16 uA at fast (42.7 before; row 46). The peak's rise is the mirror's
    ratio, not headroom: at half xmndc's density the wider cascode holds no (the x8 copies'
    drains) a Vgs difference above nna (the diode's drain), and on 0.5 um devices that V_DS
    difference lifts the copy, more at the crest than at the trough: at fast with the pins at
    1.0 V, pin I's mean rose 2.8% (78.69 against 76.55 uA) and its peak 4.9% (44.42 against 42.34). THD's
    minimum near 32 um at tt is that error cancelling part of the core's own, which does not
    hold at fast. Reverted to 16 um. What 1.0 V costs at fast is the cascode's own margin:
    it stays saturated while vload exceeds vcas0 - Vt, whatever its width, and at fast that
    leaves about 0.1 V; a gate for the output cascodes below vcas0 is the move, not built, and
    THD at fast with the pins at 1.0 V stays a thin margin (the rows thd_i_fast_1v0 and
    thd_q_fast_1v0). The cell benches on the 32 um drawings read integ_ni's damping 0.344 / 0.354
    / 0.276 deg and integ_inv's ugf 9.277 / 7.635 / 11.78 MHz at tt / slow / fast; under KLU
    integ_inv_gain stopped with a time step too small at tt on each of three drawings of the
    second half (in the tail, beside the first half, as two wider fingers), and read on the
    sparse solver.
104. **The DC-level budget with the centring loops closed (review row W1).** `make budget` (every
    run `signoff sim signoff/budget.toml budget --corner tt`: tt, 2.75 V, 27 C, the six schematic
    cells, 1 ns step, KLU). The nominal run, the 111 single-device cases and the HBT, MOS and R/C
    families ran on commit 1740e0a's cells with servo_ota's wire loads (as commit f4fc1b2 has them)
    and commit 1740e0a's ptat_bias (`xmdc0 vcas0 enbi`); the all-drawn family read the tree at its
    own run: ptat_bias as note 101 has it (`xmdc0 vcas0 dl`, xmdnf) and both pin cascodes at note
    103's 32 um trial. A nominal run on note 101's ptat_bias read the same DC figures to five digits
    (pins 77.064 / 78.292 uA, centring errors 0.816 / -0.760%). benches/budget_cases.py copies the
    six cells, drops the removed xqref and xqr0, and adds centre's devices (the base-current
    replica; each loop's pair, tails and mirrors through a renamed copy of centre_gm that only that
    loop calls), the nref line (ptat_bias's xmpr, xmpn, xmnf, each cell's xmref, peak_det's xmr0),
    ptat_bias's xqr (now the whole I_DC line's copy of iamp) and peak_det's xqvb. budget.sp saves
    the trims as osc.sp writes them; budget.py adds each state's centring error (its mean less I_DC
    of its own cell, in % of that I_DC) and each trim's mean and drift across the window.
    - Nominal: pin means 77.06 / 78.29 uA, settled half swings 41.49 / 41.52 uA, windows 155.4 /
      155.4 uA (I_DC 9.847 uA in each cell, k8 7.891); states 9.927 / 9.772 uA, centring errors
      +0.82 / -0.76% (opposite signs, as one DC error on both trims' loads gives); troughs 0.474 /
      0.458 and headroom 0.458 / 0.473 of the cell's own I_DC; trims 0.015 / 0.004, moving under
      0.001 across the window; vref 0.620 V with vpk 16 mV under it at 8 us, vbb 1.001, vk 0.830 V;
      release offsets -5.2 / -1.5%, m_first 0.556. f0 9.54 MHz.
    - What now sets each mean against its window (one sigma, % of I_DC, I / Q): 8.9 / 9.0, from
      three groups. The pin diode xmnd, 6.3 / 6.3: the detector copies hang on its gate, so its own
      draw moves every copy that the loop reads against the pin's window. The det copies, 4.7 / 4.8:
      xmnk and xmnb 3.2 each (each carries half of the loop's reading), xmpd and xmpk 0.9, xmba and
      xmbb 0.26. centre itself, 4.2 / 4.2: the output mirror xmoa / xmob 2.3 each, the input diodes
      xmla / xmlb 1.6, the P mirror xmpm / xmpo 0.9, the pair and its tails 0.3, the base-current
      replica under 0.2; at 0.25 to 0.5 uA these run near weak inversion, and a few nA of output
      error stand tens of mV of the midpoints' difference against 0.55 uS. The windows' own sources
      (xmsa, xmsb, xmrd) give 0.36, the nref copies 0.06, the x8 output nothing (it moves k8, 0.78%
      a device and 2.2% for the eight, and so the pin's mean, not the state), every npn13G2 together
      0.55 / 0.23: the loops take up 9.6 to 9.9% of trim for each loop device, and the trims spread
      29 / 32% at one sigma (ln 0.29 / 0.32; ln 1.16 / 1.29 at 4 sigma, against the ln 0.32 to ln
      3.1 that review row V2 sized the trim for). The review's 8.7% holds; centre's mirrors are a
      third share it did not list.
    - The margins, in % of each cell's own I_DC (the architecture's 0.2*I_DC under 2*I_DC of its own
      cell): troughs 12.6 / 12.3 and headroom 8.9 / 8.9 at one sigma by the rows, against at most
      6.85 / 6.45 and 6.45 / 6.83 at 4 sigma from the nominal margins. The trough carries more than
      the head: xmnd's draw moves the mean (6.3) and, through the same copies, the detector's gain
      and so the swing (2.8), both the trough's way (8.9 on it, 3.9 on the head). The rest is the
      swing: the loops' npn13G2 4.9 / 4.5 (xqc 2.0 / 2.9, xq1, xqb, xq2, xqx, xqo 1.2 to 1.6: the
      four crests share one hold, so the larger state sets the servo and the I/Q swing ratio follows
      the loops' areas), the I_DC line 2.3 / 1.7, peak_det and servo_ota 0.8. In % of the nominal 10
      uA (note 86's reading) troughs 13.0 / 12.9 and headroom 10.1 / 9.9: the I_DC line, iamp's
      diode xqin and its copy xqr as single units, moves every window by 18 / 20% a device (27%
      together), vref by 60.5 of its 61.4 mV and the pins' DC by 14%. It cancels in the margins'
      ratios but sets the pins' DC and swing: the pins' settled half swing spreads 8.4 uA at one
      sigma (10.5% of 80 uA, 7.2 of it the line's), 20% of its 41.5 uA, where row peak_i allows 34
      to 46 uA.
    - Family seeds (10 each, signoff's seeds 1 to 10), one sigma against the rows' root sums (10
      seeds leave about 24% of uncertainty on a sigma):

      | figure (one sigma) | rows, all | all drawn | HBT only | rows, HBT | MOS only | rows, MOS | R, C only |
      |---|---|---|---|---|---|---|---|
      | centring error I / Q, % of I_DC | 8.9 / 9.0 | 7.3 / 9.2 | 0.70 / 0.57 | 0.55 / 0.23 | 7.6 / 7.9 | 8.9 / 9.0 | 0.29 / 0.20 |
      | half swing I (state) | 10.8 | 19.7 (14.4) | 8.8 | 10.3 | 2.3 | 3.3 | 0.18 |
      | window I | 27.7 | 50.3 (32.0) | 24.5 | 27.4 | 3.3 | 4.2 | 0.02 |
      | trough I / Q, own I_DC | 12.6 / 12.3 | 15.4 / 14.8 | 4.4 / 3.8 | 5.5 / 4.8 | 9.0 / 9.1 | 11.3 / 11.3 | 0.28 / 0.30 |
      | headroom I / Q, own I_DC | 8.9 / 8.9 | 8.0 / 11.8 | 3.9 / 3.6 | 5.1 / 5.0 | 6.8 / 7.0 | 7.2 / 7.3 | 0.39 / 0.23 |
      | trim I / Q, % (ln x 100) | 29.1 / 32.3 | 27.7 / 24.7 | 23.7 / 28.0 | 27.5 / 30.7 | 8.8 / 10.1 | 9.5 / 10.0 | 0.29 / 0.20 |
      | vref, mV | 61 | 103 (65) | 56 | 61 | 9.0 | 9.5 | 1.3 |
      | vk, mV | 52 | 100 | 18 | 13 | 64 | 50 | 0.8 |
      | release offset I / Q, held | 50 / 39 | 42 / 40 | 24 / 31 | 43 / 38 | 19 / 10 | 27 / 8.8 | 0.27 / 0.17 |
      | m_first | 0.556 nominal | 0.59 to 3.01 | 0.63 to 1.95 | | 0.55 to 0.81 | | 0.55 to 0.56 |

      (In brackets: without seed 3.) The MOS seeds, the kit's own draw with W, L and mobility, read
      the centring error at 0.86 / 0.88 times the series-source rows. The all-drawn seed 3 runs its
      I_DC line at 1.64 times (16.15 uA): a probe run of that seed with only ptat_bias drawn read
      xqin at 9.97 uA under a Vbe 8 mV over the nominal and xqr at 16.16 uA, areas about 0.73 and
      1.20 (3.5 sigma on the ratio). It is the seed that read 128 uA pins in note 98: ptat_bias's
      draws come first in every all-drawn netlist. Seeds 8 to 10 of the all-drawn family still drift
      1.9 to 3.0% at 8 us, read as they stand.
    - Sizes, from the rows (each share by 1/sqrt(k) for k times a MOS device's area at its W/L, or k
      units of an npn13G2): resizing one group alone reaches nothing. With the devices on ng (xmnd,
      xmnk, xmnb, and the P mirror and 2*I_DC sources with them) and centre's mirrors each at 9
      times their area, the worst margin in own I_DC stands at 0.99 of its allowance (4 and 4: 1.17;
      16 and 4: 0.96); with every loop npn13G2 split into 4 units, 4 and 4 reach 1.00 and 9 and 4
      reach 0.81. In um: xmnd, xmnk and xmnb 6/1.5 from 2/0.5, xmpd and xmpk 12/1.5 from 4/0.5 (xmba
      and xmbb as drawn read the same, 0.99); centre's xmla / xmlb 6/12, xmoa / xmob 3/12, xmpm /
      xmpo 6/12. The margins in the nominal's 10 uA also need the I_DC line split: 16 units each of
      xqin and xqr, the loops' npn13G2 in 4 and 9 / 9 on ng and centre reach 0.78. Checked on
      scratch copies (`signoff sim` of the budget bench): xmnd at 6/1.5 moved by one sigma (2.33 mV)
      moved the centring error by 1.67 points and the trough by 2.4, against 2.09 and 2.9 from its
      row scaled; with the three at 6/1.5 and the x8 output left at 2/0.5 k8 read 10.0 and the pins
      98 uA, so the x8 output goes to 6/1.5 with them (k8 7.95, pins 78.1 / 78.6 uA, centring errors
      0.25 / -0.38%, troughs 0.469 / 0.462 of own I_DC, f0 9.56 MHz). What the sizes cost, not
      measured on quad, THD or env_settle: ng's gate area from 11 to 99 um2 a cell behind the 2*I_B
      follower; centre's mirrors at 9 times took m_first from 0.556 to 0.660 and the held offsets to
      -1.9 / +4.7% (the ng resize alone left m_first at 0.555). A lower gm/Id in centre's mirrors
      (longer, narrower, or degenerated) buys the same share for less area; it was not run.
    - Not changed by the loops: the held offsets, 50 / 39% at one sigma (the loops' npn13G2 42 / 38,
      integ_inv's release timer xmrel 25 on I's), and m_first, 0.59 to 3.01 over the all-drawn seeds
      (R28).
    Failed: three runs of the x8-resized copy with centre's xmoa moved by a source (1.17 and 1.2 mV
    in one loop's copy of centre_gm, 1.17 mV in centre_gm itself) stopped at the initial operating
    point (gmin and source stepping failed, then a time step too small), where the same copy without
    the source ran; the 20 loop cases on the drawn sizes all ran. Not traced.
    Cost: 152 runs (the nominal, 111 cases, 40 seeds), 138.5 run-folder minutes, 1.27 at most, three
    at a time beside other sessions' runs; ten checks on scratch copies and eleven 2.5 us probe runs
    of seed 3, about 15 run-folder minutes more.
    Not measured: the shares at other corners and on the drawn integrators; each x8 output apart
    (one run, counted eight times); the moves' own cost on quad, THD, env_settle and start_m.
105. **The centring transconductor's input range (review row W4).** benches/blocks/centre_tb.sp
    (`make blocks`; `signoff sim signoff/block_centre.toml centre_tb`) holds both vbt at their vbr
    and ramps I's midpoint pair over its whole possible range, 0.395 V -+ 0.79 V/2 a side (each
    tap carries R/2 of a det copy of 0 to 2*I_DC), in 20 us. At tt / slow / fast: Gm 0.50 / 0.36
    / 0.75 uS (the 1.6 Mohm of rhigh degeneration moves +45 / -37% at its corners; note 96's tau
    with it and with V_T, about 0.68 / 0.74 / 0.57 us, the det strings' R taken as nominal); within 10% of that line from -0.72 to +0.79 V, from
    -0.77 V to past +0.79 V, and from -0.57 to +0.62 V, so only at fast does a mean error past
    about 72% of I_DC slew instead of settle; Q's output with its pair at zero difference, the
    replica's feed for qt's base in it, -15.9 / -12.9 / -16.9 nA.
106. **The cascodes over ng's copies at half their copies' density.** Read on the runs of note
    103: at fast the pin's copies' drains (no in each cell, saved in scratch runs of osc at fast)
    swing 0.29 to 0.42 V against nna's 0.31 to 0.43 V, 12 to 28 mV under it (more at 1.0 V, where
    the cascode's V_DS is smaller), and the x8 copies, 2/0.5 at 15 uA each at the crest, run
    near the edge of saturation there. A wider xmnoc alone (note 103) lifted no but not nna.
    Built: every N cascode over one of ng's copies (xmndc over the pin diode, xmnkc and xmnbc over
    the det copies, xmnoc over the x8 output) at half its copy's density, 4/0.5 and 32/0.5, so
    that every copy's drain sits alike and about 60 mV higher; xmnoc's second half is drawn at the
    end of integ_ni's N row and in integ_inv's N-row tail, the others grew in place. `signoff
    sim` of osc on the drawn core, against the same tree with the old cascodes (THD of I / Q,
    peaks of I / Q, quad, env_settle):

    | corner | old cascodes | all at half density | xmndc and xmnoc only (note 103's step) |
    |---|---|---|---|
    | tt | 0.485 / 0.549%, 41.87 / 42.33 uA, 0.122 deg, 3.03 us | 0.381 / 0.470%, 42.31 / 42.70 uA, 0.093 deg, 1.33 us | 0.361 / 0.486%, 42.92 / 43.36 uA, 0.010 deg, 3.45 us |
    | slow | 0.152 / 0.166%, 41.33 / 41.76 uA, 0.055 deg, 5.63 us | 0.143 / 0.150%, 41.83 / 42.20 uA, 0.199 deg, 5.25 us | |
    | fast | 0.792 / 0.843%, 42.71 / 43.23 uA, 0.418 deg, 4.72 us | 0.725 / 0.760%, 43.31 / 43.69 uA, 0.083 deg, 5.51 us | 0.713 / 0.807%, 44.66 / 45.10 uA, 0.206 deg, 4.99 us |
    | fast at 1.0 V | 0.883 / 0.992%, 42.34 / 42.86 uA, 0.406 deg | 0.737 / 0.814%, 43.09 / 43.47 uA, 0.073 deg | 0.728 / 0.867%, 44.42 / 44.87 uA, 0.216 deg |

    (the old cascodes at slow: THD of I, quad and env_settle from note 102's run on the same
    blocks, THD of Q and the peaks from CI's run of commit 6240a53). With the
    det copies' cascodes left at their old density the peaks rose 2.5% at tt and 4.6% at fast:
    the det copies then sat at a lower V_DS than the pin diode, read low, and the servo raised the
    states; with them moved too the peaks rise 1.0 to 1.8%. The cell benches read integ_ni's
    damping 0.348 / 0.356 / 0.271 deg at tt / slow / fast and integ_inv's ugf 9.078 / 7.546 /
    11.25 MHz. integ_inv_gain now runs on the sparse solver: under KLU it stopped with a time step
    too small at every corner in ptat_bias's vcas1 diode near the enb edge on this drawing (and at
    tt on each of note 103's three), where on commit 1740e0a's drawing both solvers read the same.
107. **What holds the six seeds without a figure.** Single-seed runs of osc at tt: a run folder of
    `signoff sim` with the kit's mismatch sections and `.option seed=K` in its deck, one ngspice
    run a seed, on commit 1740e0a's ptat_bias and servo_ota (drawn integrators extracted); on
    that base the nominal reads CI's row of commit 6240a53 and seeds 1, 4, 8, 19 and 24 read note
    98's rows to the digits given there. Scratch changes were made in each copy's netlist; a draw
    was cut by a series gate source of a fraction of its delvto, so that every other draw stays.
    - The slow tail of every seed is the amplitude loop's slow pole, the servo's zero, tau about
      Rz*Cc = 2.7 us (fits 2.2 to 3.2 us), with a residue that grows with delta, the settled vk
      less its preset (0.878 to 0.900 V over the seeds). delta spreads 54 mV at one sigma over
      CI's seeds (note 83's rows: 51 mV), mostly the damping current into c1 from q2's source
      and sink (integ_inv's xmpo and xmn2): xmn2's draw cut to a third moved vk by -50 / -11 /
      -33 mV on seeds 8 / 24 / 4 against -52 / -11 / -34 from its row. The window drifts about
      0.01% per mV of delta, so a clean start passes up to about 100 mV. Seed 8 (delta +119 mV)
      reads quad 0.314 deg with xmn2's draw halved (delta +82 mV). The loop cannot go much
      faster: servo_pm's 65 deg allows the zero near 77 kHz (an estimate from the phase budget,
      not run). Resized at 8/4 and 16/4, xmn2 and xmpo moved seed 8's balance by about 0.4 V
      (their L against their references' 2 um), so a resize needs xmds retrimmed; not run.
    - The hold: while held, the states' imbalance runs through the precharge switches into
      iref, iamp's own diode, and so moves the whole I_DC line until the release: iref -15.7 /
      -13.7 / +12.5 mV in the hold on seeds 1 / 8 / 24, the line at 0.55 / 0.59 / 1.62 of its
      running value, and every rail steps at the release. Seed 1 collapses to 4 uA after it and
      drifts -1.34%; seed 24 latches both states (pin I at 137 uA, pin Q at zero) from 2.5 to 7.6
      us while the trims wind to -5.45 and +3.74, and drifts -9.4%. With an ideal unity buffer
      between iref and both precharge switches seed 1 reads 0.116 deg and seed 24's windup goes
      (drift -1.16%); with a replica hold in each cell (a 4-unit npn13G2 diode fed 4*I_DC from
      the cell's own line) seed 1 reads 0.114 deg and seed 24 0.399 deg. Both moved the nominal
      start: t_env1 5.36 us with the ideal buffer (the start opens at 44.9 uA against 41.9: the
      kick was sized on the old hold), 3.55 us at best with the replica.
    - The start: the trims start at zero, so each state's mean starts off its window's centre
      by its seed's trim, and the max-of-four crest detector reads the offset as amplitude: vpk
      - vref +100 to +220 mV for 0.2 to 0.5 us on seeds 1, 4, 8 and 24, the servo throws vk 60
      to 150 mV up, and the oscillation is damped down first.
    - Seed 4 (drift +1.17%): a clean hold and delta -21 mV, but a 23% dip at the start and a tail
      of 5.8 us; quasi-statically its plant limits its own amplitude (vk down 16.8 mV raised ln A
      by 0.080), which puts the slow pole near 6.2 to 6.8 us. Neither the buffer nor the replica
      helps; which device limits it is not shown.
    - Seed 19 (6.787 MHz): the npn13G2 area draws, 10% a sigma per instance whatever Nx: all HBT
      draws alone read 6.948 MHz; integ_ni's alone -17.7%, integ_inv's -9.0%; f0 follows the area
      of integ_ni's E+ follower xqx as A^0.5 (8.52 MHz with its draw alone), and its I_Q copy xqo
      and integ_inv's level shift xq2 carry most of the rest. ln f0 spreads about 0.14 to 0.18
      at one sigma over the seeds run; only separate units in parallel would narrow it.
    - Seed 16: the transient's operating point at t = 0 (vdd at 0 V, 10 uA into iamp) fails with
      singular matrices and a time step too small, with selft=0 on every extracted npn13G2 too;
      with iamp ramped with the supply (a stimulus changed in that one run, not in the bench) it
      reads 0.524 deg.
    - R28 on the seed with the largest release offset, seed 24 (trims 0.62 / 0.82, the largest of
      the 30): the settle bench at tt on its draw, the same way, on the tree of note 101: start_m
      0.792 and the envelopes not settled at 11 us (47.5 / 31.2 uA); seed 26 (trims -0.31 / 0.60)
      0.630, settled at 3.1 us; the nominal draw 0.548, 1.24 us.
108. **A buffered hold level in ptat_bias (the hold of note 107).** iref was iamp's own diode
    (xqin, strapped to the port by xrst), and the Q unit xqr on it sets the whole I_DC line, so
    the held states' imbalance ran through both precharge switches into the line. Built, in
    ptat_bias only, with the same ports: xqr's base is on the diode (iamp), and iref is the
    output of a hold buffer that copies the diode's Vbe:
    - a P pair 8/8 in strong inversion (14 uS, 0.4 mV of draw a side) on an 8/2 tail at I_B, a
      long N mirror (2/8 under wide-swing cascodes on vcas0) into hb, 0.6 pF on hb the dominant
      pole (about 3 MHz of unity gain);
    - an N follower 40/1 from hb onto hx at 4*I_B over a 16/2 sink on nc: it sinks up to 31 uA,
      about three times the largest held imbalance of note 107's seeds (-4.5 to +6.2 uA); the
      state caps (4.76 pF behind a 2 kohm switch each) sit on its 1 kohm;
    - a handover at enb's fall: until then a 1/0.5 switch holds iref on the diode, as xrst did,
      and the buffer settles on hx alone; then a 20/0.5 switch joins hx to iref and the pair
      senses iref itself, so the switch's 0.3 kohm is inside the loop. The states sit on the
      buffer for the last 0.4 us of the hold; the enable edge and the late disable see the diode;
    - xmhb 0.3% wider than xmha (8.025 against 8 um), which cancels the -0.87 mV that the pair's
      unequal V_DS left (hac sits 0.6 V under hb);
    - disabled, hb, hx, the tail and the mirror go to vss and iref is strapped to the diode.
    The loop's budget at tt: gm1 14 uS; the output impedance is the follower's 1 kohm over the
    first stage's gain, 31.6 ohm measured, so 10 uA of imbalance leaves 0.3 mV (1.2% on the held
    states); slew at hb I_B into 0.6 pF, about 13 V/us; it draws 39 uA (osc's idd 0.491 mA at
    tt against 0.452). A block deck (ptat_bias under its block bench's gate loads, two 4.76 pF
    caps behind 1/0.5 switches, +-5 uA steps of held imbalance into each, then the switches
    open and a 1 uA step into iref alone), at tt / slow / fast: offset iref - iamp -0.005 /
    -0.36 / +0.06 mV; output impedance 31.6 / 19.5 / 43.0 ohm; within 1 mV of final 299 / 371 /
    249 ns after a 10 uA sink step; the I_DC copy moves 0.0005 / 0.008 / 0.001% across +-10 uA;
    disabled, 0.07 / 0.7 / 4.5 nA. With the caps a 10 ns step crosses its final value once.
    Failed on the way: a Miller two-stage rang for 0.8 us on the caps' 9.5 pF; the follower over
    a plain N mirror read -1.5 mV and 114 ohm (the mirror's V_DS differed by the follower's
    V_GS); the buffer on iref from the enable pulled iref 130 mV under the diode for 0.4 us
    while hb rose from off (pins 145 / 157 uA at tt, pin_spike's bound 140), hence the handover;
    hb and hx held on the diode while disabled failed ptat_bias_tb's disabled operating point at
    fast, so they go to vss. On the whole circuit (`signoff sim` at one corner, this tree without
    notes 107 and 108's texts): osc tt quad 0.069 deg, env_settle 2.08 us (1.33 on the diode),
    THD 0.384 / 0.470%; osc slow quad 0.179 deg, env_settle 6.40 us (5.25); osc fast quad 0.122
    deg, env_settle 5.26 us (5.51); settle slow 1.833 us, start_m 0.579 (1.601, 0.532);
    pin_spike 0.899 / 0.904 / 0.899 and pin_restart 0.995 / 0.935 / 0.987 at tt / slow / fast.
    What it costs is the start: the line no longer sags 1 to 3% through the release, so vref no
    longer sits 10 mV low there, the first cycles open about 10% high, and the amplitude loop's
    slow zero takes the overshoot up; the kick (xckick), sized on the old hold, would need about
    16% less charge (an estimate from the start's amplitude, not run). On single seeds (note 107's
    method, on this tree's draws, where seeds 1 and 24 read on the diode too): the line in the
    hold at 0.479 / 1.472 of its running value on the diode and 1.001 / 1.000 with the buffer
    just before the release; with the committed draws kept, quad 0.231 / 0.492 deg (0.206 / 0.479
    on the diode). Until enb falls the states still sit on the diode (seed 1's line 21 to 34 mV
    low from 1.5 to 1.7 us), and at the handover seed 1's iref dipped 61 mV and was back within
    0.6 mV 0.05 us before the release: a handover on its own delay soon after nc rises would give
    the buffer more of the hold; not built.
109. **The 30 seeds with the hold buffer: the second attempt on this revision.** `signoff sim` of
    osc at tt with --samples 30 (drawn integrators extracted, every schematic block with its wire
    loads), once on commit 20d280f (notes 101 to 107: the late disable, servo_ota's loads, the
    cascodes at half density) and once on that tree with note 108's hold buffer; the tables are
    benches/seeds_table.py's (`make seeds-table RUN=...`). Every netlist change redraws the later
    devices, so a seed number names another sample on each tree; the two runs compare as 30
    draws each, not seed by seed. With the buffer:

    | seed | quad (deg) | THD of I (%) | mean I | mean Q | trough I | trough Q | vref (V) | trim_i | trim_q | vk (V) | vk's drift (mV/us) |
    |---|---|---|---|---|---|---|---|---|---|---|---|
    | 1 | 0.10 | 0.65 | 62.8 | 55.4 | 35.0 | 19.3 | 0.548 | -0.307 | 0.377 | 0.900 | -0.0 |
    | 2 | 0.30 | 0.60 | 61.3 | 62.3 | 37.1 | 29.4 | 0.525 | 0.624 | -0.054 | 0.855 | 0.0 |
    | 3 | 0.53 | 0.49 | 115.9 | 112.0 | 56.6 | 53.0 | 0.770 | -0.472 | 0.702 | 0.816 | -0.0 |
    | 4 | 0.08 | 0.45 | 64.7 | 61.8 | 33.7 | 26.3 | 0.554 | -0.488 | -0.036 | 0.883 | -0.0 |
    | 5 | 0.06 | 0.40 | 94.8 | 91.2 | 44.0 | 47.4 | 0.630 | 0.094 | 0.112 | 0.899 | 0.0 |
    | 6 | 0.36 | 0.37 | 88.5 | 79.5 | 54.3 | 33.2 | 0.595 | 0.304 | 0.057 | 0.805 | 0.0 |
    | 7 | 0.02 | 0.65 | 78.3 | 78.6 | 42.4 | 28.1 | 0.644 | 0.214 | 0.360 | 0.839 | 0.0 |
    | 8 | 0.09 | 1.06 | 68.4 | 67.7 | 33.1 | 29.6 | 0.556 | -0.119 | 0.088 | 0.842 | 0.0 |
    | 9 | 0.11 | 0.95 | 67.2 | 73.8 | 28.7 | 34.8 | 0.574 | 0.273 | -0.039 | 0.865 | 0.0 |
    | 10 | 0.17 | 0.32 | 81.7 | 84.1 | 31.3 | 44.7 | 0.646 | -0.275 | -0.283 | 0.893 | -0.0 |
    | 11 | 0.00 | 0.19 | 79.0 | 63.3 | 36.3 | 23.1 | 0.606 | -0.254 | -0.109 | 0.909 | -0.1 |
    | 12 | 0.27 | 0.36 | 98.7 | 94.3 | 50.6 | 47.9 | 0.667 | 0.127 | -0.555 | 0.964 | 0.5 |
    | 13 | 0.12 | 0.79 | 63.2 | 65.4 | 25.7 | 29.2 | 0.578 | 0.425 | -0.008 | 0.930 | 0.0 |
    | 14 | drifts -1.12% |  | 68.6 | 58.7 | 32.8 | 23.4 | 0.543 | -0.285 | -0.048 | 1.008 | -0.1 |
    | 15 | 0.08 | 0.87 | 76.8 | 71.5 | 37.9 | 38.8 | 0.549 | -0.434 | 0.017 | 0.903 | -0.0 |
    | 16 | 0.14 | 0.60 | 56.4 | 65.0 | 24.1 | 30.3 | 0.540 | -0.250 | 0.058 | 0.850 | -0.0 |
    | 17 | 0.03 | 0.58 | 91.6 | 87.0 | 37.0 | 36.8 | 0.722 | 0.206 | 0.252 | 0.935 | -0.0 |
    | 18 | 0.07 | 0.47 | 60.0 | 64.6 | 29.6 | 30.9 | 0.526 | -0.063 | -0.429 | 0.875 | -0.0 |
    | 19 | 31 cycles |  | 101.0 | 93.0 | 53.3 | 36.0 | 0.746 | -0.273 | -0.524 | 0.762 | 0.1 |
    | 20 | 0.18 | 0.65 | 73.3 | 81.4 | 42.3 | 35.5 | 0.616 | 0.412 | -0.386 | 0.962 | -0.0 |
    | 21 | 29 cycles |  | 85.4 | 80.0 | 42.9 | 32.8 | 0.610 | -0.068 | -0.418 | 0.714 | 0.0 |
    | 22 | 0.28 | 0.85 | 72.7 | 70.3 | 37.3 | 28.1 | 0.594 | 0.366 | -0.136 | 0.817 | 0.0 |
    | 23 | 0.10 | 0.45 | 75.2 | 83.5 | 34.7 | 39.7 | 0.605 | 0.093 | 0.254 | 0.903 | 0.0 |
    | 24 | 0.12 | 0.79 | 56.2 | 58.7 | 27.7 | 23.0 | 0.517 | 0.277 | 0.327 | 0.860 | -0.0 |
    | 25 | 0.07 | 0.42 | 88.1 | 91.5 | 40.6 | 45.7 | 0.646 | 0.039 | -0.338 | 0.852 | 0.0 |
    | 26 | 0.05 | 0.49 | 83.3 | 90.4 | 32.7 | 40.8 | 0.688 | -0.075 | -0.505 | 0.813 | 0.0 |
    | 27 | 0.09 | 0.38 | 83.4 | 81.8 | 48.5 | 27.7 | 0.711 | 0.521 | -0.858 | 0.883 | -0.0 |
    | 28 | 0.10 | 0.78 | 89.0 | 97.1 | 39.1 | 34.7 | 0.730 | 0.429 | -0.210 | 0.933 | -0.0 |
    | 29 | 0.62 | 0.70 | 75.5 | 76.6 | 46.0 | 30.0 | 0.637 | 0.608 | -0.500 | 0.789 | 0.1 |
    | 30 | 0.03 | 0.56 | 84.6 | 97.1 | 32.0 | 43.1 | 0.721 | 0.327 | -0.321 | 0.861 | 0.0 |

    CI's run of commit f0f5395 (this tree, clean clone) read the same 30 rows to the digit.
    27 read a figure, all within 2 deg (0.00 to 0.62); seed 14 drifts -1.12% with vk settled at
    1.008 V (note 107's delta); seeds 19 and 21 run too slowly for the window's 32 cycles (31 and 29,
    vk 0.762 and 0.714 V, f0 under 7.1 MHz); none stopped at its initial point. On commit 20d280f
    (the diode), 22 read a figure, all within 2 deg (0.00 to 0.36), and eight none: seed 8 collapses
    (trough I 0.2 uA, drift -154%, vk falling 50 mV/us), seeds 9, 15, 23 and 26 drift 1.07 to
    3.67%, seed 30 holds 29 cycles, and seeds 11 and 20 stopped at their initial point:

    | seed | quad (deg) | THD of I (%) | mean I | mean Q | trough I | trough Q | vref (V) | trim_i | trim_q | vk (V) | vk's drift (mV/us) |
    |---|---|---|---|---|---|---|---|---|---|---|---|
    | 8 | drifts -154.17% |  | 63.7 | 68.2 | 0.2 | 17.4 | 0.583 | -0.507 | -0.578 | 1.013 | -49.6 |
    | 9 | drifts 2.69% |  | 91.0 | 79.7 | 47.0 | 43.6 | 0.605 | -0.373 | 0.881 | 0.710 | -5.7 |
    | 11 | stopped: time step too small at the initial point |  |  |  |  |  |  |  |  |  |  |
    | 15 | drifts 2.18% |  | 72.7 | 68.2 | 39.3 | 39.2 | 0.526 | -0.098 | 0.616 | 0.795 | -0.6 |
    | 20 | stopped: time step too small at the initial point |  |  |  |  |  |  |  |  |  |  |
    | 23 | drifts 1.07% |  | 59.2 | 73.4 | 22.9 | 36.8 | 0.572 | 0.122 | 0.254 | 0.846 | -0.2 |
    | 26 | drifts -3.67% |  | 75.4 | 62.0 | 24.1 | 28.7 | 0.571 | -0.381 | -0.595 | 1.098 | 11.9 |
    | 30 | 29 cycles |  | 99.1 | 108.8 | 56.6 | 47.7 | 0.751 | 0.014 | -0.215 | 0.872 | -0.0 |

    The pins' means still follow the single-unit I_DC line (55 to 116 uA with the buffer, 56 to
    137 uA without, note 104), the trims spread 0.33 / 0.34 at one sigma with the buffer, and the
    smallest trough of a seed that reads a figure is 19.3 uA.
110. **CI's run of commit f0f5395, and its control nodes.** The clean clone's `.ci/run` (empty
    HOME, the 8-core machine idle but for it): 131 tests passed, integ_ni and integ_inv SIGNOFF
    PASS, the macro SIGNOFF FAIL in 30 wall minutes and 177.3 CPU-minutes. The model bench stopped
    at tt and slow: its integ_inv deck stopped with a time step too small at 1.09 us (tt, in the pin
    follower xqh) and 1.60 us (slow), near the enb edge, as integ_inv_gain had under KLU on the
    drawing of note 106, so the model's four rows read no value and servo_rz, judged on
    model_settle, could catch nothing. The model bench's integ_inv decks now run on the sparse
    solver; `signoff sim` of model at tt / slow / fast then read freq_err_pct 0.344 / 0.015 /
    1.331%, model_settle 5.41 / 1.20 / 6.05 us, loop_overshoot 15.9 / 13.0 / 21.5%, and the model's
    vk 0.948 V at tt. Every other row read as the README gives it; the spec check's other miss was
    quad_mismatch (note 109's seeds, the same to the digit), and the faults check's no_kick.
    Control nodes of its osc runs, over the window unless named (osc saves vk, vpk, vref and the
    trims; the bias rails and the state nodes are not saved there and were not read): vk a quiet
    level at 0.8802 / 0.9036 / 0.8782 V at tt / slow / fast, drifting 0.011 mV/us or less, with
    2.02 / 3.91 / 2.16 mV p-p of ripple (mostly at f0 since servo_ota's wire loads, note 102);
    vpk - vref -0.09 / -0.14 / -0.09 mV on average; vref 0.6198 / 0.6068 / 0.6421 V; trims -0.005
    / -0.040 / 0.019 (I) and -0.014 / -0.008 / -0.012 (Q). At the enable edge vk, still preset,
    swings to 1.90 / 1.88 / 1.84 V and stays above 1.0 V for 0.10 to 0.13 us while the rails start
    (1.62 V in note 99), and is at 0.886 / 0.914 / 0.872 V by 2.3 us; the trims dip to -0.14 to
    -0.19 while vbr rises through the transmission gate's dead band and are back by the release;
    vpk - vref peaks at 27 to 38 mV after the release.
111. **CI's run of commit 3e781d1.** The clean clone's `.ci/run` (empty HOME, the 8-core machine
    idle but for it): rc 0, 131 tests passed, integ_ni and integ_inv SIGNOFF PASS, the macro
    SIGNOFF OPEN, its only misses quad_mismatch (note 109's 30 rows to the digit) and the fault
    no_kick; servo_rz was caught again, and the model's rows read what note 110 gives. It printed
    39 wall minutes and 244.6 CPU-minutes against the budget of 200. By run folder
    (../shared/tools/run-minutes): osc's 30 seeds 116.0 (at most 4.8 a seed), osc's five corner
    and load-range runs 29.4 (8.8 at most, fast at 1.0 V), enable 21.0, tempco 15.2, loopstep
    10.6, startup 9.3, vce 8.9, the faults' runs 10.4, settle 2.9; 223.8 in all, the rest the
    tests, the drawings and the model bench. The same 30 seeds cost 77.9 run-folder minutes in
    `signoff sim` four at a time beside another four (note 109), and 81.3 in CI's run of commit
    6240a53 on the circuit before notes 101 to 108. Why CI's seeds now cost half as much again is
    not traced; the budget is not met on this commit.

## CI's time, the power-up and the supply

112. **What a seed costs, alone and beside seven others.** On the tree of commit c55ac6c (the
    circuit of commit f0f5395), on this project's 8-core host, idle but for the runs named:
    `signoff sim signoff/evlogq.toml osc --corner tt --samples 0 -j 1` ran the nominal draw and
    the two load-range copies one at a time, 108 s each from ngspice's start to its last file,
    5.6 CPU-minutes for the three (user and system time); `--samples 6 -j 8` ran the nominal
    draw and six seeds beside each other, 112 to 122 s each (the nominal 121 s). Beside seven
    others a run costs 4 to 13% more than alone, not half as much again. The same deck run by
    ngspice with `rusage all` takes 17,869 accepted time points (the 1 ns largest step sets
    them, 17.5 us over 1 ns) and 256 rejected, 3.2 Newton iterations a point, and spends 80% of
    its time loading the matrix, that is evaluating the devices: a run costs its length over
    its step times the devices' evaluation. Two solver settings were read on the same deck,
    four runs side by side: reltol 3e-4 in place of 1e-4 took 6% fewer iterations and read
    every figure to four digits at tt and slow (quad 0.06927 against 0.06926 deg at tt, 0.17974
    against 0.17972 at slow); method=trap took 5% fewer and read THD of I 0.351% against gear's
    0.384% and the frequency 0.07% higher, another integration error, not a saving. Neither is
    taken: 6% does not move the budget.
    What a seed costs grows with what else the host runs. In a whole `signoff run` of the
    macro on this host (the tree of commit 492dfa4, six runs at a time beside another worker's
    two), the 30 seeds took 2.13 to 2.58 minutes each from ngspice's start to their last file,
    1.2 to 1.4 times a run alone, where beside seven other seeds they took 1.04 to 1.13 times:
    the eight cores of this kind of host share their caches and memory (and, under the
    hypervisor, perhaps their physical cores), and the seeds then run beside the slow and fast
    corners' heavier runs. That is the rise of note 111 (116 against 77.9 run-folder minutes for
    the same seeds in `signoff run` and in `signoff sim`); the earlier counting from run.sp is
    not it, since run.sp and run.log are written together in this signoff's run folders. How
    much the rise is on another host is that host's; it is not measured here.
    Hosts of this kind differ by more than the 1.5 times the plan assumed: osc at tt costs 1.8
    CPU-minutes alone here, 5.3 on the host of the plan's fifth review and about 4.8 a seed beside
    seven others on the host of the README's run of commit 3e781d1. .ci/run therefore prints its
    CPU-minutes also in units of the run's longest seed: the budget, 130 CPU-minutes where the
    longest seed costs 4.8 and 200 where it costs 6.7, is about 27 of them.
113. **The seeds at a coarser step.** The seed runs judge quadrature alone (the row
    quad_mismatch), so the step they need is the one that holds quad. The osc deck that
    `signoff sim` writes for a seed was run by ngspice with its seed and its largest step set by
    hand, on the nominal draw and the five seeds with the largest errors in note 109's table,
    four runs side by side, and read by benches/fft.py as signoff would:

    | draw | quad at 1 ns (deg) | at 2 ns | at 3 ns | CPU at 1 / 2 / 3 ns (s) |
    |---|---|---|---|---|
    | nominal | 0.06926 | 0.06106 (-0.008) | 0.03735 (-0.032) | 114.6 / 72.8 / 53.1 |
    | 29 | 0.62324 | 0.61015 (-0.013) | 0.57373 (-0.050) | 114.1 / 74.4 / 55.5 |
    | 3 | 0.52612 | 0.52399 (-0.002) | 0.51585 (-0.010) | 109.2 / 74.5 / 50.3 |
    | 6 | 0.35604 | 0.34728 (-0.009) | 0.32228 (-0.034) | 104.0 / 69.6 / 49.6 |
    | 2 | 0.30469 | 0.29286 (-0.012) | 0.25998 (-0.045) | 107.7 / 69.3 / 52.8 |
    | 22 | 0.27744 | 0.27428 (-0.003) | 0.26303 (-0.014) | 102.0 / 66.7 / 47.7 |

    At 2 ns every draw reads quad within 0.013 deg of 1 ns, at 0.65 of the CPU time; at 3 ns the
    error reaches 0.050 deg. The coarser step reads low, never high, on these six draws. The
    other figures move more (THD of I on the nominal draw 0.384 / 0.538 / 0.812%, gear's error;
    the frequency -0.27% at 2 ns; env_settle 2.08 / 4.75 us), so only the quadrature row can run
    so. The osc runs of the seeds would cost 30 x 0.35 of a seed less, about 10 seed-units of
    the budget's 27. The row is locked: it would need the seeds run with the osc deck's
    parameter tmax at 2 ns (`at = {tmax = 2e-9}` on quad_mismatch), which only the
    specification's owner can set. The seeds therefore still run at 1 ns.
114. **osc's own step against 0.25 ns, on this circuit.** The osc decks that `signoff sim` wrote
    for the nominal draw at each corner (tree of commit c55ac6c), run by ngspice with the
    largest step set to 0.25 ns, against the bench's own step (1 ns at tt and slow, 0.4 ns at
    fast), read by benches/fft.py:

    | corner | THD of I, own step / 0.25 ns (%) | THD of Q (%) | a tenth of the margin | quad (deg) | frequency (MHz) |
    |---|---|---|---|---|---|
    | tt | 0.3844 / 0.3446 (+0.040) | 0.4697 / 0.4277 (+0.042) | 0.062 / 0.053 | 0.0693 / 0.0703 | 9.4246 / 9.4325 |
    | slow | 0.1412 / 0.1610 (-0.020) | 0.1495 / 0.1524 (-0.003) | 0.086 / 0.085 | 0.1797 / 0.1802 | 7.8795 / 7.8841 |
    | fast | 0.7276 / 0.7228 (+0.005) | 0.7604 / 0.7551 (+0.005) | 0.027 / 0.024 | 0.1227 / 0.1226 | 11.4448 / 11.4463 |

    Every THD reads within a tenth of its corner's margin of the 0.25 ns figure, so the plan's
    condition on osc's step holds at each corner on this circuit, and the row osc_step_tt (note
    79: 0.055% high at tt on the circuit before the centring loops) is off the pending list.
    The runs at 0.25 ns cost 7.0 CPU-minutes each here, against 1.8 at 1 ns.
115. **Trials that stood beside devices, kept here.** integ_ni's start kick: a kick from a rail
    edge (vdd/100 through a capacitor) started the pins at 45 to 57 uA at tt and near m = 0.7
    at -40 C, which the V_T-sized kick of 4·nf·V_T·ln 8 across four R_B units replaced; with
    the kick cap at exactly a twelfth of C2 + C_k (0.4 pF) the pins started 11% low at tt and
    slow, hence 0.43 pF. The nn floor follower xmfl at 1/0.5 um leaked 38 nA at fast at the
    normal crest (note 49's 1/2 um leaks 3.5 nA). integ_inv's I_B/4 source xmds went from 5%
    over to 2.5% under and then 10% under I_B/4 (notes 29, 35 and 40).
116. **The supply step and the I_DC line's cap.** loopstep now steps vdd once settled after its
    iamp step: at 14 us, by +0.1 V in 10 ns at tt and slow and -0.1 V at fast, and reads each
    pin's envelope against its mean over the run's last 1 us, to 20 us; the project row
    supply_step bounds the larger deviation at 8%. On commit c55ac6c the step read 17.8% at tt
    and 18.1% at slow (`signoff sim` of scratch copies of the deck), back within 1% after 3.3 and
    4.1 us; commit c39f899 read 5.7% and 0.75 us at tt on the same reading. Measured as plants at
    tt, one block at a time on its own stepped supply with its pg and pc following that supply:
    ptat_bias carried -14.8 points, integ_ni -4.1, integ_inv -2.2, servo_ota -1.7 and centre
    +2.1. With every block stepped and nref alone taken from a second ptat_bias on a steady
    supply, -17.5% became -4.0%. pr lags vdd by 6.9 mV at the end of the edge (tau about 13 ns),
    xmpn copies the lag into nref's diode, and the diode passed that charge within a fifth of a
    period to every window and to the replica (vref +6.7 mV): both states took the same kick,
    where the windows of commit c39f899 hung on iamp's diode with no P mirror between. Built:
    5 pF from nref to vss (xcnf), which spreads that charge over about a period with the diode's
    16 kohm and holds the line's impedance at f0 under the diode's. loopstep on the drawn core
    reads supply_dev_pct 5.31 / 2.98 / 2.69% at tt / slow / fast, back within 1% after 0.83 /
    3.39 / 0.13 us, and loop_overshoot 0.333 / 4.85 / 1.04% (0.308 / 4.38 / 0.928 before); osc
    at tt reads quad 0.090 deg, THD 0.388 / 0.470%, peaks 42.32 / 42.69 uA; servo_ac is
    unchanged (`signoff sim` of each on the branch's tree, one corner a run).
    - What the cap costs is the start: nref slews for about 0.4 us at the enable edge, and
      env_settle reads 5.27 us at tt (2.08 before) and 6.66 us at slow (6.40), because the
      start's tail sags to -1.5% where it sagged to -0.9%, just outside the 1% band.
    - Tried first: P cascodes on pc over xmpn and xmp0, so that their Cgd and drain junctions
      leave pr and nref. That cut ptat_bias's share only from 14.8 to 10.1 points; with the cap
      they added little (2.42 / 4.99% against 2.86 / 5.31) and lowered the peaks 1.2%.
    - A series rhigh between the diode and the copies' gates, 0.5 Mohm to 30 kohm with 0.2 to
      5 pF, spread the charge further (-2.4% with 0.5 Mohm and 0.2 pF) but left the port soft at
      f0: quad read 0.30 / 0.14 / 0.10 deg at 0.2 / 1.5 / 5 pF, against 0.069 on the diode.
    - 2.5 pF read 4.99 / 6.06%, back after 2.3 us.
    - centre's trims still take +0.013 ln each from the step, through the lag of centre_gm's
      P-mirror diodes pm and fd into vbt; that sets the 3.4 us at slow, and is not fixed.
    - A single step lands at one phase of the oscillation, and a kick's effect on the envelope
      depends on that phase (review P10): the row reads one phase a corner.
117. **A supply-good level in the enable receiver (the tied power-up), first attempt.** A 100 us
    supply ramp from 0 V with en tied to vdd (a scratch copy of startup's case a, 2 ns largest
    step, the tree of commit c55ac6c) read the pins over R15's bound from vdd 1.956 to 2.399 V
    at slow (155.1 uA at 2.112 V against 140.4) and from 1.853 to 2.364 V at tt (155.9 uA at
    2.080 V): the bias runs from about 1.4 V, the pins sit at 145 to 150 uA DC while the stack
    is starved, vk winds down to 0.28 V, and the oscillation then starts at m about 1. en
    stepped at a fixed low supply read the plant: the edge stays under the bound from about
    2.33 V at slow, 2.1 V at tt and 2.15 V at fast; below that the loop does not hold the
    amplitude (vk climbing to 1.3 to 1.45 V at 1.8 to 2.0 V). Built, in ptat_bias only: inv2 is
    nor(enr, ub) and a third inverter gives enbi, so a bad supply holds the macro exactly as en
    low does and it starts through the late disable and enb's delay; ub comes from a P pair that
    compares a 1.03 Mohm rhigh divider of vdd with one npn13G2 diode at about 2 uA, gated off by
    en, with 4.4% of hysteresis from a switch across the divider's foot. On ptat_bias alone the
    level is on at 2.435 / 2.174 / 1.864 V and off at 2.332 / 2.068 / 1.757 V at slow / tt /
    fast, 10.8 mV at one sigma at slow (the diode's area draw 6.1 mV, xrub1 5.4, xrua 3.8, the
    mirror 3.4 and the pair 2.5 a device, one device at a time on the block bench), so at
    3 sigma the on-level stays 33 mV under 2.5 V and the off-level 36 mV under 2.4 V. A 0.1 V
    step down from each corner's supply leaves the level alone. startup's new case c (a 30 us
    tied ramp, run to 44 us at a 10 ns largest step; 2 ns read 0.9064 against 0.9026 at slow)
    reads pin_ramp_ratio 0.902 / 0.903 / 1.098 at tt / slow / fast, against 1.062 / 1.080 /
    1.061 on the old receiver (old slow at a 2 ns step: at 10 ns it stopped with a time step too
    small at 24.6 us). Fast still fails: a Vbe level falls about 3.9 mV/K, so the one that fits
    slow's window releases fast at 1.86 V, under the 2.15 V that it needs there, and the loop
    winds up and restarts at 3.0 V with the pins at 154 uA. A flat level needs a PTAT term; one
    from a delta-Vbe pair carries about 2% of the level at one sigma under the kit's 10% area
    draw; a weak-inversion MOS offset in the comparator read 2.84 / 2.78 / 2.73 V on the block
    bench at its first sizes, flat within 0.11 V, with 0.51 us from en to enx, and was not built.
    What the level costs: idd at tt 0.503 mA (0.491), and 0.11 us from en to enx, which moves
    env_settle at tt to 2.153 us (2.08) and pin_restart to 0.979 (0.995); enable at slow and fast
    read pin_spike 0.904 / 0.896 and pin_restart 0.973 / 1.009 (`signoff sim` of each on the
    branch's tree, one corner a run).
118. **CI's time bench by bench, and the second band's budget (review R29, R35).** Run-folder
    minutes of the clean clone's `.ci/run` of commit 34dfc43 on this project's 8-core host, idle
    but for it (from ngspice's start to each run's last file; the model bench from its command's
    start), and what each bench would cost in the second band as the plan builds it. The band-2
    column assumes the band's runs stepped by points per period (2 ns where band 1 steps 1 ns)
    over twice the length, which costs what band 1 costs, since a run's cost follows its time
    points (note 112); it is an estimate, the band is not built.

    | bench | runs a band | band 1 (minutes) | longest | band 2 as planned | lever |
    |---|---|---|---|---|---|
    | osc, seeds | 30 (band 2: 10) | 74.1 | 2.8 | 24.7 | 2 ns for the seeds reads quad within 0.013 deg at 0.65 of the time (note 113): 48.2 and 16.1, if the locked row runs them so |
    | osc, corners and load range | 5 | 18.3 | 6.1 (fast, 0.4 ns) | 18.3 | points per period |
    | startup | 3 | 15.1 | 5.2 | 0 | the bias core does not depend on the band: run once |
    | enable | 3 | 13.2 | 5.3 | 0 | run once; its four transients end 2 us after their last event |
    | tempco | 3 | 9.6 | 3.4 | 9.6 | points per period; each run already ends 6.5 us after en |
    | faults | 5 | 10.2 | 2.2 | 0 | the faults stay on band 1's shortest benches |
    | loopstep | 3 | 8.5 | 3.1 | 8.5 | ends 6 us after the supply step |
    | model | 3 | 5.5 | 1.9 | about 2 | one more transistor frequency run and model run a corner |
    | vce | 3 | 5.1 | 1.8 | 5.1 | the V_CE rows in the band |
    | settle | 1 | 1.7 | 1.7 | 1.7 | |
    | servo_ac | 3 | 0.0 | 0.0 | 0.1 | |
    | all | 62 | 161.3 | | about 70 | |

    .ci/run printed 168.5 CPU-minutes in 26 wall minutes, and its longest seed took 2.75
    minutes, so the run cost 61.3 seed-units against the 27 that the budget allows (130
    CPU-minutes where the longest seed costs 4.8, 200 where it costs 6.7). The unit moves with
    the host's load: the run of commit e501ac9, with up to three other runs beside it, read 152.9
    CPU-minutes and a longest seed of 3.83, 39.9 units. Both bands would cost about 240
    CPU-minutes on this host, about 88 units. The benches already end a few us after their
    events, every fault runs on the shortest bench whose row it fails (osc at tt for swap_pins and
    ref_slip, settle at slow for no_kick and long_release, the model bench at tt for servo_rz),
    and no run costs over 6.1 minutes here (15 would be the limit). The seeds are 74 of the 161
    minutes. With them at 2 ns the first band would still cost about 142 CPU-minutes here, about
    52 units, and both bands, with the second band's 10 seeds at 4 ns, about 205, about 75:
    neither fits the budget with the levers measured, so ci_cpu stays pending with these
    figures, and the second band needs fewer runs a band, not only cheaper ones.
119. **The supply-good level, second and third attempts, and why none landed.** Both were built
    in ptat_bias's enable receiver on branches of the tree and read on `signoff sim` of startup,
    one corner a run. Second: the first attempt's comparator with a PTAT offset from a 16:1 P
    pair and a 1:32 N mirror in weak inversion, so that the level falls 1.3 mV/K where Vbe times a
    ratio fell 3.9, with 0.6 pF on the diode for a 0.10 us delay from en: on at 2.339 / 2.429 /
    2.246 V and off at 2.207 / 2.299 / 2.115 V at tt / slow / fast on ptat_bias alone (15.4 mV at
    one sigma at slow, one device at a time), pin_ramp_ratio 0.901 / 0.902 / 0.905, bias_start
    0.878 / 1.068 / 0.745 us, pin_spike 0.901 / 0.905 / 0.897. Third: a second comparator ANDed
    with the first, whose level is Vbe plus a delta-Vbe term (a Q unit at four times the current
    density of an Nx = 8 unit, two diodes in series), so the higher level wins at each corner:
    on at 2.423 / 2.437 / 2.480 V, pin_ramp_ratio 0.901 / 0.906 / 0.940, 35 to 55 mV at one sigma
    from the two NPN area draws; it traced the fast corner's need to integ_inv's damping tail
    xmdt, in triode at 1.95 V (0.11 V across it), so the loop cannot damp there. Neither landed:
    with either comparator no DC operating point of ptat_bias with en high at the full supply
    converges at the slow corner (ptat_bias alone, gmin stepping, source stepping and the
    transient operating point all fail with NaN), so the model bench's ptat_bias deck, which
    starts from that point, and its servo_ota deck, which runs `op` on it, stop at slow and fast
    (the whole `signoff run` of commit 492dfa4 with the first attempt, build/full1). With the
    comparator's output forced low, or its tail held off, the operating point converges; with
    ideal resistors in place of the rhigh divider, the diode replaced by a source, the hysteresis
    switch held off, .nodeset on every node of the comparator or without noopiter, it still
    fails. A user's bench that runs an operating point with the macro enabled would stop the
    same way, so the receiver stays without a level and pin_ramp stays pending with its three
    attempts.
120. **The I_DC line's cap at the enable edge, and the cap joined once the rails run.** The
    whole `signoff run` of commit 492dfa4 (build/full1) read npn_vce_max 1.725 / 1.624 / 1.728 V
    at tt / slow / fast against 1.5, at integ_ni's pin follower xqh 0.5 us after en: with 5 pF on
    nref the line slewed for about 0.4 us, while vcas1 held xqh's collector at 1.71 V and its
    emitter (the pin mirror's gate ng) still sat at vss. pin_ramp at tt read 1.135 there, a spike
    in the precharge before enb falls. Tried on scratch trees, `signoff sim` one corner a run:
    2.5 pF on vcas1 behind its 150 kohm took V_CE back (1.369 / 1.348 / 1.254 V) but read
    pin_spike 1.003 at fast (the 0.2 us re-enable, 143.3 uA against 142.9); 1.25 pF read 1.124
    (the first edge, 159.7 uA); 2.5 pF on nref with 1.25 pF on vcas1 read 156 uA on the 0.2 us
    re-enable. Built: the cap charges on a replica diode with its own 60/2 copy of pr while the
    rails start, is joined to nref by a 4/0.5 switch once rdb rises, and the replica is then cut,
    so the line keeps one copy's charge and one diode and rises as fast as before at every enable
    edge; vcas1 keeps its 45 ns filter. Joined without cutting the replica (two copies and two
    diodes on the line), the filter's time constant halved and supply_dev_pct read 7.03% at tt.
    With the replica cut: supply_dev_pct 5.60% at tt, loop_overshoot 0.347%, npn_vce_max 1.298 V
    at fast, osc at tt quad 0.089 deg and env_settle 4.75 us.
121. **The second attempt's operating point, mended in part.** A fixed shunt from every node to
    vss (`.option gshunt`, what one gmin step adds) read the second attempt's path at slow: from
    1e-5 to 1e-7 S the loaded divider tap sagged, the pair read a bad supply and held the core
    off, where the cell without the level runs its core from 1e-5 S on; at 1e-8 S the pair read
    good and the core had to start in one step, and the solution ran to NaN. Neither the
    comparator's gain nor the hysteresis switch was the cause (a gain of 5 from ug to ub still
    failed). Tried on a branch: the pair's diode-side gate through 2 Mohm of rhigh (no DC
    current), so that under gmin it sags more than the tap, and a pull-up on ug from a node hung
    on vdd through 2 Mohm, which carries no current in any state of the circuit and acts only on
    the solver's early gmin steps. With both, the operating point with en high converged at tt,
    slow and fast, the levels moved at most 10 mV (on 2.346 / 2.439 / 2.250 V at tt / slow /
    fast), and, joined with note 120's line on the tree of commit e501ac9, startup read
    pin_ramp_ratio 0.886 / 0.900 / 0.877 and bias_start 0.899 / 1.093 / 0.762 us, vce at fast
    1.239 V, and the model bench passed at slow (freq_err_pct 0.126%) and, with its ptat_bias
    deck's supply ramped from 0 V, at tt (0.281%). It did not land: the model bench's ptat_bias
    deck still stopped at fast, at the operating point at t = 0 (vdd at 0 V with iamp sourced)
    and, with iamp ramped too, at the run at 27 C; and the disabled operating point at the full
    supply with en low or at 0.3·vdd fails at tt (as on commit c55ac6c's cell, where inv1's weak
    pull-up lets enr sag under gmin). A pull-up that only the solver sees is also a device at
    the wrong depth: a comparator whose operating point converges by construction is the move,
    not built.
122. **The 30 seeds on this netlist.** Every netlist change redraws the seeds, so the draws of
    note 109 are not these. CI's run of commit e501ac9 (the joined I_DC line of note 120, the
    receiver without a supply-good level) reads all 30 within 2 deg, 0.009 to 0.593 deg, every
    seed settled in osc's window, f0 7.33 to 11.81 MHz (seed 5 at 7.33 MHz holds exactly the
    window's 32 cycles), env_settle 4.97 to 11.53 us; the table is scripts/seeds_table.py's:

    | seed | quad (deg) | THD of I (%) | mean I | mean Q | trough I | trough Q | vref (V) | trim_i | trim_q | vk (V) | vk's drift (mV/us) |
    |---|---|---|---|---|---|---|---|---|---|---|---|
    | 1 | 0.01 | 0.61 | 63.4 | 66.6 | 33.2 | 34.0 | 0.537 | 0.148 | 0.081 | 0.948 | -0.1 |
    | 2 | 0.08 | 1.21 | 60.6 | 60.9 | 27.2 | 24.4 | 0.538 | -0.140 | -0.308 | 0.911 | -0.1 |
    | 3 | 0.21 | 0.97 | 110.4 | 113.5 | 46.9 | 51.2 | 0.779 | -0.752 | -0.344 | 0.782 | -0.1 |
    | 4 | 0.07 | 0.83 | 59.3 | 66.8 | 24.1 | 26.8 | 0.560 | 0.111 | -0.142 | 0.757 | 0.0 |
    | 5 | 0.10 | 0.40 | 92.4 | 88.7 | 49.8 | 39.8 | 0.655 | -0.231 | 0.232 | 0.859 | -0.0 |
    | 6 | 0.36 | 0.39 | 80.6 | 72.9 | 45.3 | 33.7 | 0.591 | 0.275 | 0.086 | 0.888 | 0.0 |
    | 7 | 0.03 | 0.81 | 77.8 | 72.8 | 35.5 | 28.1 | 0.649 | -0.058 | 0.373 | 0.927 | -0.0 |
    | 8 | 0.24 | 0.21 | 74.6 | 72.1 | 40.3 | 36.2 | 0.556 | 0.014 | -0.123 | 0.921 | -0.0 |
    | 9 | 0.07 | 0.54 | 70.6 | 74.4 | 31.2 | 40.1 | 0.568 | -0.470 | 0.099 | 0.809 | -0.0 |
    | 10 | 0.13 | 0.57 | 91.2 | 72.4 | 43.5 | 32.1 | 0.647 | -0.163 | -0.168 | 0.859 | 0.0 |
    | 11 | 0.59 | 0.53 | 70.1 | 75.8 | 36.9 | 34.1 | 0.591 | 0.269 | 0.076 | 0.960 | -0.1 |
    | 12 | 0.32 | 0.57 | 83.6 | 94.2 | 35.0 | 42.7 | 0.662 | -0.101 | 0.476 | 0.931 | 0.0 |
    | 13 | 0.01 | 0.81 | 76.6 | 64.3 | 35.6 | 33.7 | 0.585 | 0.355 | 0.284 | 0.791 | 0.1 |
    | 14 | 0.03 | 0.49 | 54.7 | 52.3 | 30.5 | 19.8 | 0.551 | 0.045 | 0.104 | 0.880 | -0.0 |
    | 15 | 0.13 | 0.48 | 66.5 | 70.4 | 34.3 | 32.5 | 0.543 | -0.112 | -0.161 | 0.907 | -0.0 |
    | 16 | 0.12 | 0.24 | 69.1 | 72.7 | 43.6 | 35.6 | 0.543 | 0.108 | -0.480 | 0.891 | -0.1 |
    | 17 | 0.06 | 0.71 | 87.0 | 99.8 | 32.8 | 51.1 | 0.714 | -0.081 | -0.316 | 0.915 | 0.0 |
    | 18 | 0.01 | 0.72 | 51.3 | 61.5 | 23.5 | 36.6 | 0.500 | 0.104 | 0.588 | 0.941 | -0.0 |
    | 19 | 0.43 | 0.41 | 99.4 | 94.5 | 45.1 | 49.4 | 0.702 | 0.281 | 0.299 | 0.963 | -0.0 |
    | 20 | 0.24 | 0.52 | 74.4 | 72.2 | 33.4 | 29.5 | 0.611 | 0.138 | 0.264 | 0.892 | -0.0 |
    | 21 | 0.10 | 0.48 | 97.8 | 80.6 | 53.4 | 33.9 | 0.616 | -0.344 | -0.636 | 0.825 | -0.0 |
    | 22 | 0.08 | 0.70 | 73.7 | 75.8 | 31.9 | 34.3 | 0.605 | -0.243 | 0.269 | 0.934 | -0.0 |
    | 23 | 0.03 | 0.62 | 63.5 | 63.2 | 30.9 | 26.3 | 0.599 | 0.104 | -0.059 | 0.883 | 0.0 |
    | 24 | 0.21 | 0.80 | 52.0 | 69.5 | 18.9 | 48.1 | 0.511 | -0.640 | -0.108 | 1.038 | -0.1 |
    | 25 | 0.11 | 0.19 | 90.5 | 85.5 | 47.3 | 36.8 | 0.665 | -0.110 | -0.493 | 0.857 | -0.0 |
    | 26 | 0.05 | 0.33 | 78.3 | 89.1 | 29.6 | 46.4 | 0.677 | -0.056 | 0.308 | 0.755 | 0.0 |
    | 27 | 0.30 | 0.78 | 85.8 | 104.8 | 31.0 | 56.9 | 0.716 | 0.343 | 0.160 | 0.860 | 0.0 |
    | 28 | 0.17 | 0.56 | 93.0 | 99.9 | 38.7 | 68.7 | 0.715 | -0.730 | 0.065 | 0.783 | -0.2 |
    | 29 | 0.18 | 0.70 | 73.4 | 85.8 | 32.5 | 42.3 | 0.637 | 0.489 | -0.005 | 0.824 | 0.0 |
    | 30 | 0.01 | 0.26 | 93.5 | 80.0 | 35.4 | 38.8 | 0.714 | -0.157 | -0.286 | 0.834 | 0.0 |

    The pins' means run from 51.3 to 113.5 uA and the smallest trough is 18.9 uA (seed 24, I);
    vref 0.500 to 0.779 V; the trims reach -0.752 (seed 3) and 0.588 (seed 18); vk settles at
    0.755 to 1.038 V, drifting at most 0.2 mV/us. THD of I reaches 1.21% on seed 2, which no row
    judges under mismatch. quad_mismatch is met on these draws; its margin in cycles (seed 5) and
    the spreads are the plan's fifth revision's work.
123. **The control nodes of CI's runs of commit e501ac9.** osc, over its window (13 to 17.5 us):
    vk a quiet level at 0.8793 / 0.9032 / 0.8749 V at tt / slow / fast, drifting 0.003 mV/us or
    less, with 2.01 / 3.84 / 2.21 mV p-p about its drift; vpk - vref -0.05 / -0.03 / -0.08 mV on
    average; vref 0.6198 / 0.6068 / 0.6421 V; trims -0.005 / -0.040 / 0.019 (I) and -0.013 /
    -0.007 / -0.011 (Q). At the enable edge vk, still preset, swings to 1.90 / 1.88 / 1.84 V as
    before (note 110) and is at 0.932 / 0.913 / 0.926 V by 2.3 us (0.886 / 0.914 / 0.872 V in
    note 110); vpk - vref peaks at 107 / 79 / 103 mV between 2 and 8 us, against 27 to 38 mV
    before the I_DC line's cap: the join of note 120 moves the line, and the detector reads that
    as amplitude for a while, which is the longer start of env_settle (4.75 / 6.19 / 5.63 us).
    loopstep, after the supply step at 14 us: vk moves +17.3 / +18.3 / -16.6 mV and is back to
    within 0.2 mV by 20 us; vpk - vref peaks at 20.5 / 30.7 / 10.8 mV; vref moves under 0.5 mV.
    The bias rails and the state nodes are not saved by osc or loopstep and were not read in
    these runs; they were read in the supply step's plant runs of note 116.

## vk's balance, the window and the start under mismatch

124. **What spreads vk's balance, and the stacks that match it (review R31).** Each from `signoff
    sim` of osc at tt with `--schematic` (every block on its schematic, so that a scratch change
    in a cell's netlist needs no drawing), on copies of the tree of commit 987f93e; vk is
    fft.py's vk_mean_v over the window. A block's share: `mm_ok=0` on every kit device but
    those of one block or device family, 10 seeds each. vk spread 49 mV at one sigma over 30
    seeds with every device's draw (60 mV over the first 10); with only integ_inv's MOS drawn from the kit's mismatch 53.8
    mV, only ptat_bias's MOS 17.8, only the HBTs 10.8, only integ_ni's MOS 5.2, only peak_det's,
    servo_ota's and centre's MOS 0.9, only the resistors and caps 0.8. Inside integ_inv, with
    only one group's draw: the damping set (q2's source xmpo and sink xmn2, the tail xmdt, the
    pair, the mirror xmdd/xmdo and xmds) 59.8 mV; the local I_DC line 0.6, the input and
    reference stacks 0.3, the pin stage and detector copies 3.8. A run of 30 seeds with the
    damping set alone left out read 44 mV, but one seed of it (22) sat at 1.038 V; without it
    the spread is about 19 mV (1.48 times the median absolute deviation), as the shares add.
    Single-device steps at tt, a 10 mV source in series with one gate, against the nominal vk
    of 0.8333 V: xmn2 -17.9 mV of vk per mV, xmpo -13.6, the mirror's output -5.3, xmdt +3.4,
    xmds -3.1. Times each device's threshold sigma (the kit's 7 / 4.5 mV um over sqrt(W*L)):
    xmn2 44 mV, xmpo 15, the mirror 13 (both its sides), xmds 7, xmdt 5, the pair 3; and nc's
    diode in ptat_bias, which every N copy of I_B follows, about 22. So each of these devices
    is now a series stack of devices 2 um long, the length of its reference diode, which keeps
    W/L and the copy's ratio and grows the area: xmn2 four 16/2 in series (16 times), xmpo two
    16/2 (4 times), xmdt two 8/2, the mirror two 8/4 a side, xmds two 3.6/2 (each 4 times),
    and nc's four diode units each two 8/2 (4 times). A stack of L = 4 um devices in place of
    the 2 um would move the copy's ratio: note 107 read 0.4 V of vk from 8/4 and 16/4. On the
    schematic the stacks read the nominal vk at 0.7982 V (-35 mV) and, on the drawn core, 0.8869
    V against 0.879 (+8 mV, osc at tt on the drawing of note 125), so xmds is left as it was.
    With the stacks, only integ_inv's MOS draws read 18.5 mV and only ptat_bias's 8.2 (10 seeds
    each); every draw on the schematic 33.3 mV over 30 seeds (29.5 mV over the 20 that
    settled in the window). On the schematic 10 of those 30 seeds drift 1.2 to 42% across the
    window (6 of 30 before the stacks, seeds drawn anew): their envelope first collapses while
    the trims converge (seed 14 to 1.6 uA at 4.5 us, with vpk - vref at -163 mV and vk falling
    to 0.675 V), and seed 13 swings between 32 and 53 uA with a period of about 8 us to the
    end of the run. The drawn core's own seeds are in note 126.
125. **integ_inv's matched damping devices drawn (the stacks of note 124).** A band between the
    npn row and the N band holds three groups, each with a dummy of its unit at each end (gate,
    drain, source and body on the group's rail; LVS drops them as shorted devices): q2's N sink
    (eight 8/2 units, stack levels 1-2-3-4-4-3-2-1), the damping mirror (eight 4/4 units, xmdd
    against xmdo ABAB-BABA, levels a-a-b-b-b-b-a-a, its output units on c1's trunk, then xmn2c)
    and xmds (four units ABBA, their width one number in the script). The tail's four 4/2 units
    stand beside the damping pair in the npn row, and q2's P source's four 8/2 units with xmpoc
    in their own well in the N band. The mirror's dd, ddm and dom are drawn by hand on metal3
    over the group: ddm and dom of one length (8.77 and 8.53 fF extracted), and dd leaves the
    group once, upward from between its middle gates. Led downward, past the output drains, dd's
    exit put 5.9 to 6.3 fF between c1 and dd, against 0.90 fF upward (0.58 fF on the drawing
    before). The first DRC failed M3.c1 and V2.c1: the hand vias sat 0.05 um off the drain
    strips at the router's stub x; on the strips' centre lines with 0.05 um end caps they pass.
    The cell is 118.9 × 137.1 um (16,301 um², was 13,667) with 1,130 fF of wiring; c1 carries
    75.1 fF (67.5 before), 58.0 fF of it to the rails (41.0) and 17.2 fF to other nets (26.5).
    `signoff run signoff/integ_inv.toml` on the drawing of commit 2ea3379: SIGNOFF PASS, ugf
    9.042 / 7.744 / 11.15 MHz at tt / slow / fast. osc at tt on the same tree (the window of
    commit 987f93e): f0 9.428 MHz, THD 0.324 / 0.490%, quad 0.184 deg, peaks 42.08 / 42.90 uA,
    vk 0.8869 V (5.3 mV above nc) with 1.84 mV p-p, env_settle 4.18 us; the rails from a copy
    of that deck with more nodes saved: pg 1.7305, nc 0.8816, vcas0 1.3048, iref 0.7266 and
    nref 0.8196 V, c1 and c2 within 0.705 to 0.738 V, all steady in the window. The fault
    long_release's drawing hunk was rewritten on the new N band (its old context, the 2/4
    mirror fingers, is gone); the patched copy draws and passes LVS.
126. **The 30 seeds on the matched stacks (review R31, R33).** CI's run of commit ef412d3 (a clean
    clone's `.ci/run`, empty HOME, this project's 8-core host with up to four runs of the design
    beside it), osc at tt with the kit's mismatch sections, the window 5.9 us from 12 us after
    en; the table is scripts/seeds_table.py's (`make seeds-table`). The same draws, read by
    `signoff sim` of osc at tt on the tree of commit 97e57e4 with the window from 11 us after
    en to 17.9 us, read 21 of 30: seeds 7, 8 and 15 drifted 1.07 to 1.43% there, on the slow
    pole's tail, and read a figure 1 us later.

    | seed | quad (deg) | THD of I (%) | mean I | mean Q | trough I | trough Q | vref (V) | trim_i | trim_q | vk (V) | vk's drift (mV/us) |
    |---|---|---|---|---|---|---|---|---|---|---|---|
    | 1 | 0.17 | 0.36 | 63.6 | 56.3 | 35.5 | 22.2 | 0.548 | 0.083 | 0.144 | 0.931 | -0.0 |
    | 2 | drifts -1.46% |  | 69.9 | 71.1 | 32.4 | 39.6 | 0.545 | -0.603 | -0.313 | 0.939 | 0.1 |
    | 3 | 0.21 | 0.57 | 107.7 | 98.2 | 59.6 | 38.3 | 0.791 | 0.179 | 0.167 | 0.899 | -0.0 |
    | 4 | 0.09 | 1.13 | 65.0 | 64.9 | 32.9 | 28.4 | 0.558 | 0.224 | 0.770 | 0.895 | -0.0 |
    | 5 | 0.05 | 0.64 | 87.0 | 101.8 | 46.2 | 56.5 | 0.641 | 0.093 | 0.091 | 0.850 | 0.0 |
    | 6 | 0.20 | 0.60 | 74.9 | 78.9 | 36.3 | 35.1 | 0.611 | 0.268 | 0.434 | 0.918 | -0.0 |
    | 7 | 0.11 | 0.27 | 86.7 | 83.1 | 49.1 | 37.6 | 0.627 | 0.144 | -0.528 | 0.875 | -0.0 |
    | 8 | 0.39 | 1.00 | 52.6 | 67.7 | 18.1 | 35.0 | 0.550 | -0.193 | -0.303 | 0.863 | -0.0 |
    | 9 | 0.06 | 0.47 | 68.0 | 75.0 | 31.4 | 35.4 | 0.578 | -0.155 | 0.200 | 0.851 | -0.0 |
    | 10 | 0.14 | 0.47 | 80.2 | 77.8 | 40.7 | 31.8 | 0.646 | 0.302 | 0.055 | 0.867 | -0.0 |
    | 11 | drifts -1.75% |  | 75.5 | 65.3 | 50.1 | 23.7 | 0.603 | -0.106 | -0.584 | 0.871 | -0.1 |
    | 12 | 0.09 | 0.75 | 81.9 | 84.0 | 50.1 | 31.8 | 0.659 | 0.662 | 0.041 | 0.885 | 0.0 |
    | 13 | 0.04 | 0.86 | 66.0 | 67.6 | 24.9 | 30.0 | 0.590 | -0.533 | 0.216 | 0.890 | -0.0 |
    | 14 | 0.74 | 1.08 | 55.7 | 64.7 | 20.7 | 37.7 | 0.547 | -0.201 | -0.233 | 0.875 | -0.0 |
    | 15 | 0.04 | 0.59 | 60.8 | 65.3 | 37.2 | 30.2 | 0.533 | 0.389 | -0.222 | 0.926 | -0.1 |
    | 16 | drifts 88.73% |  | 73.7 | 56.7 | 19.8 | 9.1 | 0.564 | -0.176 | -0.475 | 1.046 | 38.2 |
    | 17 | 0.29 | 0.53 | 89.1 | 88.3 | 35.8 | 38.5 | 0.727 | 0.062 | 0.186 | 0.864 | -0.1 |
    | 18 | 0.44 | 0.48 | 59.5 | 60.3 | 27.8 | 27.7 | 0.522 | -0.236 | -0.628 | 0.878 | -0.0 |
    | 19 | 0.21 | 0.58 | 89.3 | 103.6 | 36.2 | 45.9 | 0.723 | 0.151 | 0.316 | 0.890 | -0.0 |
    | 20 | drifts -18.18% |  | 78.0 | 82.4 | 21.2 | 48.8 | 0.614 | -0.881 | 0.407 | 0.879 | -0.9 |
    | 21 | drifts -15.61% |  | 78.8 | 94.2 | 24.9 | 59.5 | 0.612 | -0.749 | 0.166 | 0.843 | -0.6 |
    | 22 | 0.26 | 0.96 | 74.9 | 79.1 | 37.7 | 34.5 | 0.607 | 0.645 | 0.150 | 0.907 | 0.0 |
    | 23 | 0.16 | 0.13 | 79.7 | 67.4 | 41.5 | 32.8 | 0.597 | -0.141 | -0.275 | 0.883 | 0.0 |
    | 24 | 0.02 | 0.94 | 64.9 | 58.3 | 32.7 | 24.0 | 0.524 | 0.073 | 0.413 | 0.873 | 0.1 |
    | 25 | 0.28 | 0.12 | 99.8 | 94.7 | 48.8 | 54.5 | 0.656 | -0.039 | -0.213 | 0.854 | 0.0 |
    | 26 | 0.40 | 0.76 | 83.1 | 92.8 | 37.5 | 42.1 | 0.683 | 0.349 | -0.358 | 0.866 | 0.1 |
    | 27 | drifts -11.48% |  | 97.4 | 99.6 | 44.4 | 32.5 | 0.715 | -0.074 | -0.807 | 0.836 | -0.4 |
    | 28 | 0.22 | 1.11 | 98.1 | 99.1 | 39.4 | 45.0 | 0.731 | 0.274 | 0.566 | 0.943 | 0.0 |
    | 29 | 0.45 | 0.87 | 73.9 | 75.5 | 33.6 | 36.9 | 0.628 | -0.277 | -0.353 | 0.868 | -0.0 |
    | 30 | 0.34 | 0.64 | 86.1 | 90.5 | 33.7 | 39.6 | 0.703 | -0.097 | 0.044 | 0.862 | -0.0 |

    24 of 30 read a figure, all within 0.736 deg (seed 14), so quad_mismatch fails on time: seeds
    2 and 11 on the slow tail (-1.46 / -1.75% across the window; vk settled 0.939 / 0.871 V),
    seeds 20, 21 and 27 on the start (note 127: a state clipped at zero while its trim winds up;
    each recovers some 8 us after en and is still on the slow pole's tail in the window, -18.2 /
    -15.6 / -11.5%), and seed 16 on a limit cycle of the amplitude loop: its envelope swings
    between about 20 and 54 uA with vk between 0.89 and 1.05 V, a period of about 10 us, to the
    run's end, with Q's trough at 9.1 uA at the crest of the cycle. vk spreads 32 mV at one sigma
    over all 30 (0.837 to 0.973 V), 25.5 mV over the 24 that settle; the draws before the
    stacks read 67 mV (note 122). On the draws before, the same window read two of note 122's
    seeds drifting (9 and 28, -1.17 / -1.83%, fft.py on CI's osc.txt of commit bb642ec over
    11.6 to 17.5 us), so the window's length alone costs seeds on the tail. Note 122's draws had
    no clipped start and these have three; whether the stacks raise that rate (nc and pg carry, by an estimate from the added gate area,
    about 0.9 pF more gate, and the mirror's dd four times its area) or these draws are the
    rarer ones is not shown by 30 against 30. The spreads over these seeds are the datasheet's
    table (`make spreads`).
127. **The start on the seeds with the largest trims (review R28, R32), not yet mended.** Neither
    of R32's two moves is built: a centring phase in the hold needs each cell's precharge
    current sensed on its own, where both cells' precharge switches now run into the one
    buffered iref; a detector that reads at most 1% of amplitude for a 0.3·I_DC move of a mean
    (about 0.6 of a state's swing) with a 0.6 us time constant needs about 1/60 of that move,
    where the single 0.59 us coupling passes about a third, and a first-order coupling short
    enough for 1/60 (about 10 ns) would cut f0 itself. On this netlist's draws the seeds with
    the largest converged trims are 20 (trim_i -0.878, trim_q +0.405), 27 (-0.074, -0.807) and
    4 (+0.224, +0.770) in CI's osc runs. The settle bench on each draw (signoff's settle deck of
    the tree of commit ef412d3 at tt, and the same deck with the slow corner's models, each with
    the kit's mismatch sections and `.option seed=K`, one ngspice run a seed; the run of seed 20
    at tt in the same way reproduced CI's osc figures of seed 20 to the digit):
    - seed 20: start_m 0.512 at tt, the envelope not within 10% by 11 us (35.0 / 21.1 uA at the
      end); at slow the oscillation is dead at 11 us (pin I under two cycles in the run's last
      2 us). In osc at tt its trim_i winds to -3.93 by 1 us after en and -9.57 by 2 us while
      pin I sits at 159 uA (state I at zero) and Q at zero, vk at 1.08 V and vpk - vref at
      +331 and then +158 mV: the detector reads the clipped states' offsets as amplitude, the
      servo holds the damping up, and the oscillation restarts only about 8 us after en;
    - seed 27: start_m 0.839 at tt (still settling at 11 us: 58.2 / 73.0 uA) and 0.546 at slow,
      where the envelope moves by 107% over the last three periods;
    - seed 4: start_m 0.762 at tt and 0.700 at slow.
    A plant run for the next attempt: CI's osc decks of seeds 16, 20, 21 and 27 with an ideal
    clamp across each centring trim (a behavioural current of 0.1 mA/V beyond +-40 mV of vbt -
    vbr, about +-1.5 ln units, in scratch copies of the run folders; not the design) read the
    window's drift -4.48 / -6.15% on seeds 20 / 21 (-18.2 / -15.6% without it), and no change on
    seeds 27 (-11.48%; its trims stay inside the clamp) and 16 (the limit cycle, 88.7%): bounding
    the windup shortens the dead start but leaves the slow tail behind it, so a clamp alone does
    not restore those seeds.
    The nominal draw reads start_m 0.559 at tt (`signoff sim` of settle at tt on the same tree)
    and 0.556 at slow, the row's corner (CI's run of commit ef412d3). start_m stays pending with these figures, with the clipped state's
    recovery (the damping's range and the servo's rate against the growth of a seed with one
    state at zero), which no block or loop bench has shown yet.
128. **CI's time on the matched stacks and the longer window.** The clean clone's `.ci/run` of
    commit cc082d4 on this project's 8-core host, idle but for it, printed 193.3 CPU-minutes
    (168.5 for commit 34dfc43, note 118) and 31 wall minutes. Its run-folder minutes
    (read with the run-minutes tool), bench by bench, against note 118's: osc's 30 seeds 86.7
    (74.1), longest 3.6; osc at the corners and the load range 21.6 (18.3), longest 6.6 (fast,
    0.4 ns); startup 15.5 (15.1); enable 13.8 (13.2); tempco 11.1 (9.6); loopstep 8.0 (8.5); vce
    4.9 (5.1); the faults 11.7 (10.2); settle 1.5; in all 174.8 (161). osc runs 18.9 us against
    17.5 (8% more time points) and integ_inv's extracted netlist carries 113 MOS devices against
    83 (the stacks' units and their dummies; the dummies are evaluated too); together they are
    most of the 16 minutes that osc's runs gained. It is under 200 on this host and over it on
    one 1.5 times slower, so ci_cpu stays pending with these figures.
129. **osc's window from 11 us again, for CI's time.** The clean clone's `.ci/run` of commit
    d5931d4, the same work as commit cc082d4's (documents only between them), printed 204.7
    CPU-minutes against 193.3, with every bench's run-folder minutes 5 to 15% over cc082d4's
    (185.5 in all against 174.8): this host's speed moves by that much from run to run, and a
    run over 200 does not land. The window now starts 11 us after en, 5 us after the slowest
    corner's settling (6.03 us at fast), and the run ends at 17.9 us: CI's run of commit ce5fa80
    printed 176.7 CPU-minutes (157.3 run-folder minutes) and 29 wall minutes, rc 0, SIGNOFF
    OPEN. Its figures move in the fourth digit from cc082d4's, but env_settle at fast (5.94 us
    against 6.03). quad_mismatch reads 21 of 30 seeds (0.017 to 0.735 deg): seeds 7, 8 and 15,
    settled 1 us later, drift -1.37 / -1.07 / -1.43% here on the slow tail, with note 126's
    six. vk spreads 30 mV at one sigma over the 30 seeds (0.837 to 0.949 V).
130. **The second pilot band, built.** A pin band (low: the first band, high: the second) with a
    receiver like en's, band_sel, drives bsw, the gate of every bank switch: bsw = band or dl,
    ptat_bias's core-off signal, so every ground-side plate sits at vss while the core is off
    and, in the first band, the banks open as soon as en starts the core (note 132). Each
    capacitor of the loop gets an equal bank: C1 and C2 (cap_cmim 56.3 and 53.9 um on 160/0.45
    ground-side switches of 16 fingers, 11 ohm at fast), integ_ni's kick cap (17 um, its far
    plate joined to kk through a 4/0.45), peak_det's hold (1.3 pF, 4/0.45 to vss) and its
    filter (0.3 pF, 1/0.45), servo_ota's Cc and cz (5.2 pF and 20 fF, each through a
    transmission gate in series on the m side, away from the integrating node x1). The banks
    are drawn with the integrators (a helper's drawing, note 131), the band receiver is not.
    In the first band the open banks hang about 130 fF on each state through their far plates
    (p1 136 fF, p2 132 fF extracted), and C1 and C2 were drawn smaller for it (55.45 and 53.05
    um for 56.3 and 53.9: 55.7 and 53.3 read 9.35 MHz at tt, 55.2 and 52.8 read 9.51). The
    band ratio on the drawn core is 1.965 at tt (9.430 against 4.798 MHz, `signoff sim` of osc
    at tt, commit 34f7f2f), within the 1.883 to 2.02 that the first band's span over
    corners and temperature (7.58 to 11.77 MHz) leaves for 3.75 to 6.25 MHz. The plant bench
    in the second band (schematic, tt) reads dsigma/dvk -5.637e6 1/(V*s), 0.506 of the first
    band's, so servo_ac's second band takes 0.506 of each corner's plant gain, twice the
    detector's lag and f0 over 1.95: fc 110.4 kHz and pm 68.9 deg at tt on the schematic
    against 218.8 kHz and 69.0 deg in the first band. The second band's plant balances lower
    (vk 0.859 against 0.886 V at tt on the drawn core, 0.901 against 0.917 at slow, 0.830
    against 0.872 at fast): at half the frequency the integrators' excess phase gives less
    growth, so the loop starts off its balance and its slow pole, Rz times the doubled Cc
    (5.4 us), leaves a long tail: env_settle 12.85 us at tt. servo_ota's m6 gains a bsw-switched
    unit in the second band that lowers the preset (note 134).
131. **The second band's banks drawn (a helper's drawing).** Each bank sits beside its state cap
    with the top plates joined on TopMetal1 (integ_inv 5.6 um across C1's trunk gap at C1's tab,
    integ_ni 1.2 um), each 160/0.45 switch (16 fingers of 10/0.45 in a guard ring) wired by
    hand: its inner strips (p1, p2) up through via3 and via4 arrays into the bank's bottom
    plate, its outer strips and ring (vss) into the fixed cap's bottom plate and onto vss's
    trunk, about 0.9 ohm from bank plate to vss in integ_inv and 1.0 ohm to C2's plate in
    integ_ni (estimates from 88 mohm a square and 9 ohm a cut; the extraction is capacitance
    only). C1 and C2 keep their right edges, so the state's trunk and spine stay where they
    were; a keep-out over the gap beside c1's trunk moved the damping tail's trunk away (the
    first drawing put 1.5 fF between c1 and dt). The kick cap's bank sits beside the kick cap
    and its switch in the gap above them, each reaching c2 and kk on its own wires, so the
    fault no_kick still takes out the kick cap alone. Extracted, other than the cap_cmim
    devices: c1 85.6 fF of wiring (75.1 before the banks), c2 63.6 (50.2), p1 136.0, p2 132.1
    and kb 10.4 fF to AC ground. integ_ni is 232.96 × 77.80 um and integ_inv 149.87 × 137.05 um:
    the core is 38,664 um² (0.0387 mm², under the specification's 0.04 mm²); the banks took
    8,572 um² against the plan's 6,400. `signoff run` of each cell: SIGNOFF PASS. Not done: the
    vss spine and trunk stay 0.3 and 0.24 um wide, and the damping pair's source nodes dsa and
    dsb now couple by 14 fF (1.65 before; both DC nodes of one matched pair).
132. **The banks held in until enb fell delayed the start by 0.5 us.** With bsw = band or enb,
    the first band's banks stayed on the states while the macro came up, and iamp's 10 uA,
    which precharges both states through their switches on iref, charged twice the
    capacitance: the states reached their hold level 0.6 us later, and enb, which waits on the
    rails, fell at 2.52 us in place of 2.05 at slow (settle on the drawn core, a helper's tree
    of commit 623c57f). bsw is now band or dl, ptat_bias's core-off signal (a port now): the
    first band's banks open as soon as en starts the core, and every plate still sits at vss
    while the core is off. enb then falls at 2.25 us and settle reads 2.63 us at slow. The
    second band still charges both states and banks from iamp (its own start is longer).
133. **pre's route around the bank released integ_inv late.** With the banks drawn, env_settle
    read 6.58 / 7.99 / 6.76 us at tt / slow / fast (4.18 / 4.83 / 5.94 before; the row is 7),
    in the first band, where the banks are open. The banks were not the cause: the drawn run
    with the bank caps taken out of the extracted netlist read 6.42 us at tt, and the run
    with peak_det's and servo_ota's banks taken out 6.90. The extracted netlists' capacitance
    pair by pair, before and after, gave integ_inv's pre 47.5 fF to vss against 19.6 (its
    route to the trunk now passes the bank), on the 0.6 pF whose I_B/4 sink times the release:
    integ_inv's state was released about 18 ns after integ_ni's kick, so the first cycles
    started smaller and the loop overshot from below (the envelope 1.4% over its final value at
    6 us). The same netlist with integ_inv's xcpre at 19.53 um read 4.65 us; the cells now draw
    it 19.5 um where integ_ni's is 20, and C1 and C2 at 55.45 and 53.05 um: osc at tt on the
    drawn core 9.430 MHz, env_settle 4.62 us, settle at slow 1.88 us (commit 34f7f2f).
134. **The second band's preset.** In the second band the drawn core balances with vk 27 mV
    lower than in the first at tt (0.859 against 0.886 V), 16 mV at slow and 42 mV at fast:
    the integrators' excess phase gives growth that falls faster than the damping input's
    range at half the frequency. servo_ota presets vk at m6's Vgs on I_B whatever the band, so
    the second band starts off its balance and the integral path, twice as slow there, leaves
    a long tail: env_settle 12.85 us at tt against the row's 14. A bsw-switched unit beside m6
    lowers the preset in the second band (its Vgs on I_B: 4.8 against 4 um lowers it 26 / 21 /
    35 mV at tt / slow / fast, single-device operating points). osc in the second band,
    `signoff sim` one corner a run: with 0.8 um, env_settle 10.77 / 15.36 / 9.43 us; with
    0.6 um, 9.10 us at tt and 15.36 at slow. At slow the envelope overshoots to 42.6 uA at 7.5
    us and falls to 40.4 uA by 25 us while vk moves by a few mV at most, the same with either unit,
    so the preset does not set that tail; what does is not found. 0.6 um stands.
135. **The model and its bench in both bands (a helper's first cut).** models/evlogq.va takes
    the macro's band pin (vdd vss en band iamp ioi ioq), read against vdd/2 by a comparison: a
    smooth receiver coupled every capacitor to the band pin and vdd by vanishing derivatives and
    stalled the model at fast. In the second band C1 and C2 (C2's bank with the kick cap's),
    the hold, the filter and Cc each gain their bank; the detector's lag and droop scale with
    the hold's and filter's capacitance. benches/model.py reads each bank from the cells in
    the netlist (a cap_cmim on c1, c2, vh, vpk or x1 whose far plate meets only MOS switches on
    bsw or bswb) at the kit's capacitance at the corner, runs the block decks with bsw at vdd,
    and the model and the transistors in the band that SIGNOFF_BAND names, every time after en
    doubled at twice the step; one model line holds both bands. `signoff sim` of model on the
    schematic, commit b3331fc (a copy of the configuration with band_sel in the model bench's
    cells, which the tree then lacked): freq_err_pct 2.143 / 0.847 at tt in the first / second
    band, 2.272 / 0.805 at slow, 11.48 / 1.792 at fast; at tt t_env10 5.44 / 11.54 us and the
    loop overshoot 19.89 / 20.25%. The first band reads as before the band (19.91% overshoot
    then). The 11.48% at fast on the schematic is integ_inv's model deck: after its drive
    starts, the deck's servo lets the state's DC run away (on the schematic at tt the pin's mean
    over 8 falls from 9.9 to 4.9 uA and its trough reaches 0 by 7 us; at fast the mean reaches
    0), so the deck reads the unit-gain frequency and phase low (9.19 MHz at tt against 9.45 to
    9.63 over earlier 1 us windows; 9.08 against integ_ni's 11.65 at fast). Three times the
    deck servo's proportional gain held the mean within 2 uA and read -0.38 / -0.19 / -0.78% in
    the first band, but the model's own run in the second band at tt then passed 300 s: the
    model's start-up edges stall on small changes of step or parameters, so that deck change is
    not taken. model_balance, on the schematic: osc at tt reads vk 0.7986 / 0.7910 V in the
    first / second band, the model 0.8081 / 0.7845 with the decks as committed and 0.8795 with
    integ_inv's phase read on a steady state; the plant bench's slope (about -1.12e7 1/(V*s))
    is 1.7 times the model's -gd/(2*C1*nf*V_T) with integ_inv_gd's DC gd, and the loop's slope
    and balance imply 0.92 deg of excess phase against the decks' 1.55. What sets either is not
    found; model_balance stays pending.
136. **The two-band CPU budget (review R29), from the first band's measured minutes, before the second band's rows ran.** What
    each bench costs a band, in CPU-minutes on this project's 8-core host: the first band's from
    the run folders of the clean clone's `.ci/run` of commit e86ecbc (171.4 CPU-minutes printed,
    154.4 in run folders, the rest the tests, the drawing and the model bench), the second
    band's scaled by each run's time points against the first's, since a run's cost follows its
    points (note 112), and checked against `signoff sim` of osc at tt on the schematic in both
    bands (2.1 against 2.5 minutes, tree of commit 6e5c098). The second band runs every time
    after en doubled at twice the step (0.8 ns at fast, 2 ns elsewhere), so a run holds the
    first band's points, but vce (1 ns in both: at 2 ns the first band stopped at slow, note 88)
    and bandchange (1 ns, one run holds both bands).

    | bench | runs, first band | first band | runs, second band | second band (estimate) | lever taken |
    |---|---|---|---|---|---|
    | osc, 30 seeds / 10 seeds | 30 | 74.4 | 10 | 24.1 | points per period; 10 seeds, not 30 |
    | osc, corners and load range | 5 | 19.3 | 5 | 18.7 | points per period |
    | startup | 3 | 14.8 | 0 | 0 | the bias core does not depend on the band: run once |
    | enable | 3 | 13.0 | 0 | 0 | run once; bandpin holds the band pin's levels |
    | tempco | 3 | 10.1 | 3 | 9.4 | points per period |
    | loopstep | 3 | 8.1 | 3 | 5.5 | the second band ends at the supply step (a first-band row) |
    | faults | 4 | 8.0 | 0 | 0 | the faults stay on the first band's benches |
    | vce | 3 | 5.0 | 3 | 8.5 | none: 1 ns |
    | settle | 1 | 1.8 | 1 | 1.7 | |
    | servo_ac | 3 | 0.1 | 3 | 0.1 | |
    | model | 3 | about 5 | 1 | about 3 | model_freq_band2 at tt only |
    | bandpin | 0 | 0 | 4 | about 4 | short runs: 6 us after en (12 us) |
    | bandchange | 0 | 0 | 4 | about 13 | tt and slow, each way |
    | tests, drawing, LVS | | about 12 | | 0 | |
    | all | 58 | 171.4 | 40 | about 88 | |

    Both bands would print about 260 CPU-minutes on this host, against CI's 200, and about 390
    on a host 1.5 times slower; no single run passes 6.1 minutes here (15 is the limit). The
    levers of R29 are taken where they apply: the second band is stepped by points per period,
    the benches that do not hang on the band (startup, enable and the faults) run once, and
    every run already ends a few us after its last event (osc's window ends 33 periods of the
    slowest seed after the slowest corner's settling). A stop a set number of cycles after the
    envelope settles would cut osc's runs only where they settle early, which the window's
    start, set by the slowest seed (review R34), does not allow. The seeds, 98 of the 260
    minutes, stay at 1 ns: the locked row quad_mismatch runs them at the osc deck's own step
    (note 113). So the second band's rows stand in signoff/band2.toml, which includes the first
    band's configuration, and run by `make band2` (about 260 CPU-minutes, about 40 wall minutes
    with eight runs at a time), whose results are recorded below; CI runs the first band alone,
    and pilot_band_2 and ci_cpu stay pending with these minutes. No row, seed, corner or fault is
    dropped.
137. **A review of the second band's plan, and what the runs say.** One helper read only the
    specification, the architecture and the band's plan as it was being built (bsw = band or
    enb at that time) and hunted faults with numbers; single-device scratch decks, no macro run.
    Its findings, each with the run that answers it here:
    - The preset is the same in both bands but the balance is not, since the integrators'
      excess-phase growth falls as w0² and the damping input's range as w0: estimated 120 mV of
      vk for 2 deg of excess phase. Measured on the drawn core: 27 / 16 / 42 mV at tt / slow /
      fast (note 134), and the second band's m6 unit takes most of it at tt.
    - The first band's slow corner has about 1% of frequency to spare, and the open bank's far
      plate (switch drain about 74 fF, the bottom plate about 29 fF, its wiring) takes it unless
      C1 and C2 are drawn smaller by what extraction reads: they are (note 130), and the first
      band reads 9.430 MHz at tt as before the banks.
    - With the banks in while disabled the precharge charges twice the capacitance in the same
      time: it did, through iamp's 10 uA, and delayed the start by 0.5 us (note 132); the banks
      now open when the core starts.
    - loopstep's 0.5 us iamp edge displaces a lossless loop off centre by |G(f0)|, five times
      more at 3.9 MHz than at 7.6 MHz: estimated 24 to 28.5% overshoot against 25. The edge is
      twice as long in the second band (the bench scales every time), and loop_overshoot_band2
      reads as note 138 gives.
    - A band change while running steps the states by up to 1 V_T from the switches' charge and
      halves Cc's voltage: the bandchange bench reads the recovery (note 138).
    - Not found: the floating plates' loss (0.012 deg) and leak (2.4 nA against 16), the
      switches' resistance (14.6 ohm, 0.073 deg), the transmission gates (at most 2.7 kohm), the
      loop's phase margin (every element scales by 2), the kick (2.6% large in the second
      band), the driver's edges (1.3 and 2.6 ns) and the supply current.
138. **Both bands, `make band2` (signoff run of signoff/band2.toml) on commit a6b0cdf.** On this
    project's 8-core host, eight runs at a time: 43.5 wall minutes, 287 CPU-minutes (user and
    system time of make), 306 run-folder minutes, of which the second band's runs took 106.5
    and the first band's 199.4 (note 136 estimated 88 and 171 for CI's quieter host: runs here
    ran beside seven heavy others, note 112). Verdict SIGNOFF FAIL; what failed, each with its
    cause:
    - The model bench: its runs stopped at the en edge at tt ("timestep too small" on the
      model's implicit equation) and ran past 300 s at slow, at fast and in the second band, on
      the two-band model of note 135 with the drawn core's parameters. The model and its bench
      are back to the first band's (the tree before the band, with the band pin tied low in the
      transistor deck and bsw low in the block decks): `signoff sim` of model on commit 2141b7b
      reads freq_err_pct 0.46 / 0.50 / 0.39% at tt / slow / fast, model_settle 6.83 / 6.03 /
      7.16 us and the loop overshoot 18.35 / 13.71 / 24.69%. In the second band model.py prints
      no figure: its model is pending, and so is the fault servo_rz's second run there.
    - long_release's patch no longer applied (its cells hunk's context held xcpre); the fault
      patches are rewritten on the cells and drawings as they now stand.
    - supply_step 8.168% at slow against 8 (6.398 at tt, 2.398 at fast; 5.36 / 2.57 / 3.07 on
      the tree before the band, CI's run of commit e86ecbc, and 5.36 at slow again on that tree
      here). The same run's extracted netlist with the banks taken out read 8.06%, with
      peak_det's and servo_ota's banks and m6's unit taken out 8.51%, with the damping pair's
      and tail's couplings to vdd set back to the old drawing's 8.61%, so none of those is the
      cause (see note 139).
    - As before: pin_ramp 1.067 to 1.079, quad_mismatch 27 of 30 seeds with a figure (the three
      others on the slow tail), the fault no_kick.
    - env_settle_band2 15.36 us at slow against 14 (note 134).
    Every other row of both bands is met at each of its corners on the drawn core. The second
    band (tt / slow / fast): freq 4.798 / 4.011 / 5.821 MHz; drift over temperature 2.04 / 2.36 /
    1.87%, lowest 3.853 MHz (slow) and highest 5.994 MHz (fast) over -40 to 105 C; THD of I
    0.213 / 0.183 / 0.409% and of Q 0.339 / 0.115 / 0.504%; quad 0.118 / 0.078 / 0.157 deg;
    peaks 40.74 / 40.49 / 41.56 uA (I) and 41.29 / 41.05 / 42.16 uA (Q); env_settle 9.10 /
    15.36 / 6.85 us; vk ripple 1.34 / 1.64 / 1.38 mV; loop overshoot 3.41 / 3.31 / 6.61%;
    servo_pm 68.9 / 70.3 / 67.4 deg and servo_fc 110.5 / 107.9 / 116.7 kHz; trims within
    0.036; V_CE 0.349 to 1.391 V, reverse V_EB 0.509 V at fast; settle 2.18 us and start_m 0.544
    at slow; idd 0.490 mA at tt; the load range's other ends (fast at 1.0 V, slow at 1.6 V)
    THD at most 0.556%, quad at most 0.152 deg, peaks 40.61 to 41.95 uA. quad_mismatch_band2:
    all 10 seeds read, 0.017 to 0.298 deg. The band pin: 7.901 / 11.388 MHz at 0.3·vdd and
    4.010 / 5.814 MHz at 0.7·vdd at slow / fast, 0.17 and 0.19 uA at most while disabled with
    the pin at either level. A band change while enabled: into the second band the envelope is
    within 10% of its final value 0.96 / 1.15 us after the move at tt / slow (its lowest 0.94 /
    0.97 of final), into the first 1.12 / 2.11 us (lowest 0.51 / 0.88); neither state dies or
    clips. The first band on the same run: freq 9.430 / 7.906 / 11.410 MHz, env_settle 4.62 /
    5.53 / 6.10 us, settle 1.88 us and start_m 0.560 at slow, freq_low_temp 7.604 MHz at slow.
    The run-folder minutes a bench, first band / second band: osc's seeds 106.1 (30) / 29.2
    (10), osc at the corners and ends 24.8 / 21.1, tempco 14.8 / 12.1, loopstep 8.2 / 7.0, vce
    5.2 / 9.4, settle 1.9 / 2.0, servo_ac 0.1 / 0.1, the model 9.0 / 6.1 (failed runs), startup
    14.9 and enable 14.4 (first band only), bandchange 14.3 and bandpin 5.2 (second band only),
    the faults 6.5.
139. **The supply step on the drawn banks (supply_step, not mended).** make band2's run of commit
    a6b0cdf read supply_step 8.168% at slow (6.398 at tt, 2.398 at fast) against the row's 8;
    the tree before the band reads 5.36% at slow on this host (`signoff sim` of loopstep at
    slow, commit e86ecbc). After the 0.1 V step at 14 us pin I's envelope jumps from 47.00 to
    about 49.4 uA within 0.2 us, dips to 45.7 at 16 us and settles at 46.71 by 19 us. The same
    run's deck and extracted netlist, run by ngspice with one part changed at a time: the banks'
    caps out of both integrators 8.06%; peak_det's and servo_ota's banks, their switches and
    m6's second-band unit out 8.51%; the damping pair's source nodes and tail set back to the
    old drawing's couplings to vdd (dsa 0.91, dsb 0.26, dt 6.31, dtm 5.62 fF; dsa to dsb 1.65)
    8.61%; integ_inv's xcpre at 20 um 8.32%; the extracted integ_inv of the drawing before the
    banks in place of the new one 5.54%; the extracted integ_ni before the banks in place of the
    new one 2.68%. So the charges the step puts on the two states partly cancel (note 116's
    shares were of both signs), and the redrawn integ_ni moved its share, not through the banks
    nor through a coupling to vdd that the extraction lists as changed (its couplings to vdd
    moved by under 0.3 fF each); which net carries it is not found. supply_step stays pending
    with these figures; the next step is integ_ni's nets one at a time against the old drawing.
140. **CI's run of commit 12d204a, the first band with the banks drawn.** The clean clone's
    `.ci/run` (empty HOME, shared/ beside it, this project's 8-core host idle but for it): rc 0,
    167 tests passed, integ_ni and integ_inv SIGNOFF PASS, the macro SIGNOFF OPEN with its misses
    quad_mismatch, supply_step, pin_ramp and the fault no_kick, all pending; swap_pins,
    long_release, ref_slip and servo_rz caught. It printed 30 wall minutes, 191.8 CPU-minutes
    and 55.3 units of its longest seed (3.47 minutes); its run folders hold 173.8 minutes (157.3
    for commit ce5fa80): osc's 30 seeds 87.0 (74.4), osc at the corners and ends 21.6 (19.3),
    startup 14.8, enable 13.3, tempco 13.1 (10.1), loopstep 8.5, vce 5.5, the faults 8.1,
    settle 1.7. The banks' switches and floating plates are new nodes in every run, and the seeds
    ran about a fifth longer each. Read on the control nodes at tt: vk a quiet level from about
    5 us (0.886 V), vpk on vref (0.620 V), both trims settled by 5 us, vdd's current flat; vk
    rises to 1.6 V at the enable edge as before. The 30 seeds read one by one (`make
    seeds-table`): 27 read a figure, 0.000 to 0.651 deg; seed 14's vk still swings between 0.59
    and 0.85 V in the window (trims -0.66 / 0.88), seed 18's envelope nearly dies from 7 to 9 us
    on a start with trim_q at -1.31, then recovers, and seed 27 is on the slow tail, its
    envelope still rising near 28 uA; troughs 20.7 to 58.6 uA, vref 0.524 to 0.776 V; vk spreads
    34 mV at one sigma over the 29 seeds that settle. The first band's figures match make
    band2's run of commit a6b0cdf (note 138) to the last digit at the corners, as they should:
    the commits between change only the model bench, comments, the fault patches and documents.
141. **CI's run of commit 4e0968c: the same work over 200 CPU-minutes.** The clean clone's
    `.ci/run` of commit 4e0968c (comments, documents and the fault patches' context lines after
    commit 12d204a) on the same host, idle but for it: rc 0, 167 tests passed, the same verdicts,
    misses and caught faults, 33 wall minutes and 212.3 CPU-minutes against 191.8, its longest
    seed 4.05 minutes against 3.47 (52.4 units against 55.3), every bench's run-folder minutes
    10 to 27% up with the same figures (startup 17.1 against 14.8, osc's seeds 94.0 against
    87.0; 192.6 in all against 173.8). The host's speed moves by that much from run to run (note
    129), and this tree sits at the budget's edge: the band's two 160 um switches are drawn as 16
    fingers of 10 um and extracted as 32 MOS devices (integ_inv 129 MOS, 113 before; integ_ni
    104), each evaluated in every run though open in the first band. Drawn as 4 fingers of 40 um
    they would be 8 devices; that redraw, with its LVS and a run of both bands, is the next
    lever, and ci_cpu stays pending with both runs' figures.
    The clean clone's run of commit 457e5b6 (integ_ni.tcl's pads reading through layrects; the
    generated cells the same but for Magic's timestamps) printed rc 0, 167 tests passed, the
    same verdicts and misses, 29 wall minutes and 183.8 CPU-minutes, its longest seed 3.23
    minutes: three runs of one circuit at 191.8, 212.3 and 183.8.

## The forced-state bench (review R36, R44)

142. **Each state forced to either end of its window: no case comes back (R36's latch).**
    benches/force.sp (commit 8ee9f21) starts the macro as osc.sp does and, from 8 us after en,
    forces each state for 3 us in turn, I to zero, I to its window's top, Q to zero, Q to its
    top, with 12 us of recovery after each (69 us, 2 ns largest step); a force is a bench
    current out of or into c1 or c2 on 10 ns edges. benches/force.py reads pin I's envelope
    cycle by cycle against its value before the first force and prints each case's time to
    within 10% of it (the segment's 12 us where it does not come back) and force_recover_us. The
    sizes, from 12.6 us runs of one force from 9 us (`signoff sim ... force --at a_XX=...` with
    the other forces past the end), held at every corner: a state held when its pin stayed
    within 5% of its window (2*I_DC) of its end for the force. I to zero: 100 uA let pin I sag
    6.2% of its window off its top at tt, 150 uA 4.9% at fast in the sweep and 6.1% in the whole
    run, 200 uA 2.7 / 3.5 / 3.7% at tt / slow / fast in the whole run. I to the top: 0.5 to 3 uA
    only grow the swing to both rails (pins 0 to 158 uA), 4 uA holds at tt, 5 uA at every
    corner. Q to the top: 4 uA grows the swing at tt, 5 uA holds at every corner. Q to zero: 400
    uA leaves pin Q at 136.5 uA at tt (with I past its top integ_ni's E+ term, I_B*I_I/I_Q,
    pushes into c2), 800 uA holds at every corner. `signoff sim signoff/evlogq.toml force
    --corner C --samples 0` on commit 8ee9f21's tree: force_recover_us 12 at tt, slow and fast,
    every case 12 (the row: 10), each case "dead" (no whole cycle over 1 uA in its segment's
    last 0.7 to 6.0 us) but i_top at fast, whose envelope ends at 165% of final. Only the first
    case is forced on the settled loop: after it the macro sits in a slow relaxation (at tt the
    pins swing rail to rail over about 13 us), its trims at -12 to -41 ln units, and each later
    case reads env_before_pct 0 to 4. At the end of I's force to zero: trim_i +3.46 / +2.99 /
    +3.93, trim_q -3.10 / -2.72 / -3.58, vk 0.660 / 0.766 / 0.558 V, vpk - vref -245 / -257 /
    -201 mV at tt / slow / fast: no qt saturates (base currents under 21 nA), and the trims wind
    at the centring Gm's full output, 10 pF times their slope 0.31 and 0.34 uA at tt, 0.23 and
    0.25 at slow, 0.42 and 0.47 at fast. After the removal I overshoots past its top (pin I at 0
    from 0.1 us at tt and slow, 10 to 17 uA at fast), integ_inv's qt saturates (base current up
    to 7.5 / 5.3 / 7.3 uA within 2 us, integ_ni's 14.5 / 0.02 / 17.8 uA) and trim_q falls to
    -18.2 / -21.5 / -9.7 by 2 us. Cost: 4.6 / 4.6 / 4.9 CPU-minutes (run-minutes on each run
    folder; ngspice's own analysis time 274 / 273 / 294 s), two runs at a time. The mechanism,
    each force alone from the settled loop (the same deck with `--at t_XX=9u --at tstop=24u`,
    the other forces past the end), read over 0.3 to 1 us into the force at tt / slow / fast. Q
    to its top: integ_ni's qt draws 6.7 / 5.7 / 3.1 uA of base current out of vbti (10.3 / 7.9 /
    12.3 uA at most), which 10 pF times trim_i's slope matches (-6.8 uA at tt); its collector ct
    sits at 0.04 / 0.05 / 0.03 V, nn at 0.05 / 0.06 / 0.05 V, 10 mV over ct, so xmfl does not
    hold nn near a threshold under vcas1, and x at 0.020 / 0.025 / 0.016 V: qt and qc are
    saturated. trim_i reaches -23.6 / -34.5 / -15.6 ln units at the removal (vbt 0.52 to 0.70 V
    under vbr), and I's node c1 is at 0.01 V (I at zero); integ_inv's qt draws under 0.2 uA. I
    to its top: Q follows past its top within 0.1 us and both qt saturate alike (5.3 / 5.3 / 3.6
    uA out of vbti, 5.9 / 5.7 / 4.1 uA out of vbtq; ct, nn 0.03 to 0.06 V, x 0.014 to 0.024 V),
    both trims at -15.6 to -36.2 at the removal. vk 0.58 to 0.78 V and vpk - vref -259 to +11 mV
    at the removals. Neither comes back within 12 us at any corner: after the removal the base
    currents fall to about 0.4 uA and less, and the trims return only at the Gm's slew (trim_i
    -23.6 to -14.8 over 11.5 us at tt). Q to zero at tt: no qt saturates while forced (under 52
    nA), the trims wind to -2.2 / -3.5 on the Gm, and after the removal Q overshoots past its
    top and integ_ni's qt draws up to 9.7 uA: the same latch. So R36 holds as written, with both
    cells: a state past its window's top saturates its cell's qt, whose base current winds that
    cell's trim, and a state forced to zero lands there too through its overshoot at the
    removal. No fix is built here: the row force_recover stands in signoff/pending until centre
    and the start are redesigned.

## The start under mismatch: the hold, the trims' clamps and the centring phase

143. **The I_DC line dipped at the handover to the running states.** Read on a debug deck of
    osc's start (the pins, nref, ptat_bias's nrc, pr, iamp, iref, rd and rdb saved, 1 ns steps,
    `signoff sim` at tt on the tree of commit 7233aac): at enb's fall nref fell from 0.8185 to
    0.7607 V within 0.1 us and came back by 0.35 us, the windows' 2*I_DC with it, so both pins
    dipped to 40 and 14 uA from 77 uA through the hold, the dip of the nominal draw that the
    architecture's sixth revision reads. Cause: the replica diode that charges the line's 5 pF
    while the rails rise was cut by xmns with its gate on rd, the slow ramp, while xmnj joins the
    cap to nref on rdb, its squared edge; for about 0.15 us the line had one 60/2 copy and two
    diodes. Fix: xmns on enb, which falls one inverter after rdb. After it nref dips 6 mV, and
    the pins dip to 56 and 47 uA for about 50 ns (ptat_bias's own hold-buffer handover, iref
    +5.7 mV, is what is left). osc at tt on that tree with this fix alone reads every figure as
    before to the digit printed but t_env1_us, 3.33 us against 4.62, and startup at tt passes
    (pin_ramp_ratio 1.067, t_bias_us 0.876). Taken back: in a clean clone's .ci/run of commit
    d1febc8 the model bench's own ptat_bias deck found no operating point with it (timestep too
    small on the core's xq2a at tt and slow), so model_freq, model_freq_ends, model_settle and
    model_loop_overshoot read no value and the fault servo_rz could not be judged; with xmns on
    rd again that deck runs (model at tt: freq_err_pct 0.523). The fix waits for an operating
    point of that deck that holds with the replica cut on enb.
144. **The trims' clamps (review R43).** Each trim, vbt - vbr of one cell, is watched by two npn
    pairs of one unit and eight (Nx=1 and Nx=8 instances), bases on vbt and vbr, which carry equal
    currents at +ln 8 or -ln 8 = 2.08 ln units at any temperature; the threshold's spread is that
    of the two area draws, 0.14 ln units at one sigma, 5.5 sigma from the 1.31 ln units that the
    largest seed needs. Past its threshold a pair's excess current, copied 16 times, drives vbt
    back: 8 uA per ln unit and 16 uA at most on I_B/8 tails; below it the pairs' base currents,
    2 to 4 nA, are the clamps' whole draw. Two forms failed first. With the positive pair's excess
    into one N diode, the diode's node stands on the eight units' collector, about 0.6 V, over the
    diode's threshold, and its copy sank from the trim while nothing was tripped. With two diodes
    in series the eight units saturated there (vce at fast: vce_min_on_v 0.008 V). Built: the
    positive excess from a P diode folded through an N mirror, as the negative one sources
    straight into vbt, so every clamp npn stands under a vcas1 cascode at about 0.7 to 1 V of
    V_CE. `signoff sim` on the tree of commit d1febc8 (with note 143's fix): osc at tt 9.435 MHz, THD 0.312 /
    0.476%, quad 0.248 deg, t_env1_us 2.37, trims -0.015 / -0.017, idd 0.494 mA; osc at fast
    11.416 MHz, THD 0.626 / 0.772%, quad 0.418 deg, t_env1_us 4.58, trims -0.005 / -0.014; vce at
    fast vce_max_v 1.25, vce_min_on_v 0.346, veb_rev_max_v 0.519. scripts/gen_npn_probe.py now
    also walks the subcircuits that a cell places, so the vce bench would watch the clamp npn in
    centre_gm. Taken back: the clean clone's .ci/run of commit d1febc8 read the macro dead at the
    end of startup's case c (the 30 us supply ramp with en tied to vdd: pin I swings 7e-5 uA at
    tt), so bias_start and pin_ramp read no value at any corner; startup at tt with note 143's fix
    and no clamps passes, and with the clamps' outputs switched off until run it still fails, so
    the clamps' pairs or tails hold the start during the slow ramp by a path not yet found. The
    clamps wait for that path; attempt 1 of the row start_trims' clamp part.
145. **The forced-state bench with the clamps.** force on the tree of commit d1febc8 (force.py with the
    window before the first force ending a period before it, since the sliding mean of the last
    half period saw the force and one run read a 47% spread there): I forced to zero comes back
    within 10% 10.10 us after the removal (12, dead, without the clamps, note 142), its trims
    ending the force at +1.78 and -1.78 ln units, held by the clamps where the Gm had wound them.
    I forced to its window's top does not come back: both qt saturate, 14.0 and 14.7 uA of base
    current at the end of the force (21 uA at most), over the clamps' 16 uA, and both trims reach
    -19.9 ln units (vbt 0.92 V against vbr 1.45 V). Q's two cases are forced on that dead loop.
    At slow and fast I to zero comes back in 7.72 and 7.91 us (trims +2.93 / -2.71 and +2.42 /
    -2.32 at the force's end), and I to its top does not (trims -31 and -11.6). So the clamps
    bound the windup that the centring Gm drives, and they do not hold a saturated qt's base
    current: no state may draw from its trim (R36's first requirement), which the cells' own
    devices must give, and which is not built (note 147). With the clamps taken back (note 144)
    the row reads note 142's figures.
146. **The centring phase in the hold, first cut, not landed (review R32, R42).** Built on a
    copy of centre over the cells of commit e3cc771 (build/ scratch files, not committed) and read
    at tt on the debug deck of note 143, then osc at tt. Each cell is
    held on its own line (its iref port): a copy of ptat_bias's hold buffer (OTA on iamp's diode,
    N follower at 4*I_B over a sink on nc), whose follower current, less the sink, is the current
    that the cell pushes into its held state; a quarter of it, against I_B from pg, is fed to that
    cell's own trim while a timer (0.46 pF on an I_B/4 sink, a replica of the cells' own) runs from
    enb's fall to about 0.1 us before the release, with the run-mode Gm's inputs shorted. Failures
    met and mended on the way: shorted to the line while enb is high, the buffer's own loop had no
    gain and ran the line up, so it settles on its follower alone and hands over at enb's fall, as
    ptat_bias's does; on ptat_bias's iref the lines took that buffer's handover glitch (+13 mV), so
    they hold on iamp; a 40/0.5 handover switch put 40 mV on the lines at the edge, a 4/0.5 one the
    size of the switch it replaces 3 mV; the sense mirror's diode was wired with its lower device
    on vcas0, a fixed source, so the loop ran the wrong way and the trims to -19 ln units. The cut
    that works: the trims converge within 0.2 us of enb's fall, the pins stand at 73 to 75 uA
    through the rest of the hold (a dip to 58 uA for 0.15 us at the handover), and the release
    comes 0.1 us after the phase. But the hold's null is not the running loop's balance: at the
    nominal draw trim_q ends the phase at -0.142 against -0.017 in the window (trim_i -0.037
    against -0.013). Of it, 0.04 to 0.06 ln units is the pedestal's error (the cells still push
    0.3 and 0.5 uA at the null, read on 0 V sources in a copy of the run folder); the rest is Q
    held 13% over integ_inv's window centre, the held level not being the window's. Released
    there, the means move 13% after the release, the max-of-four hold reads it as amplitude, and
    osc at tt reads t_env1_us 7.04 (2.69 without the phase) and idd 0.601 mA. A second cut, each
    held state set on its own window by a degenerated pair on its det midpoints (a still state
    reads V(tib) - V(ti) = R*(I - I_DC) exactly) into the buffer, needed 2 pF on the buffer's gate
    for that loop's gain of 30, and with it the buffer settling alone while enb is high was 0.1 V
    short at the handover: both states fell to the bottom of their windows. Not landed; what it
    needs next: the window loop on its own small capacitor with the iamp loop kept at 0.6 pF, the
    pedestal's sink and source from one rail, and the trims' null checked against the window
    balance on the seeds before the release is moved. Attempt 1 of the row start_trims' part 2.
147. **A follower between the trim and qt's base, not kept (the plan review's C1).** Built, on
    a scratch copy of centre over the cells of commit e3cc771 and read by `signoff sim` at tt: the
    trim cap from t to vbr, vbt driven by a P source follower on t in its own well at 2.5*I_B
    (cascoded for vbt's 0.76 V under vdd at slow), zeroed by making the follower a diode on its
    own current with vbt on vbr, its drain released late (after its gate leaves the zeroing
    switch: drawn on the same edge, t fell 0.38 V at the release and the start died). osc at tt:
    9.48 to 9.50 MHz, THD 0.39 / 0.54%, quad 0.23 to 0.29 deg, vk 0.903 to 0.906 V and t_env1_us
    5.8 to 6.7, against 9.434 MHz, 0.305 / 0.475%, 0.22 deg, 0.884 V and 2.69 us with the clamps
    on vbt itself; a 5 pF and then a 20 pF cap from vbt to vbr did not take the frequency, THD or
    vk back (9.479 MHz, 0.392 / 0.541%), so it is the follower's own response in qt's base loop,
    not vbt's impedance at f0. And it does not hold a saturated qt: past the follower's 20 uA the
    base current pulls vbt down (trims -3.6 to -19 ln units in the start runs where a state
    clipped). The fix that R36 asks, no draw from a trim by a state at its window's end, is left
    to the cells: nn's floor or qt's collector held so that qt stays out of saturation (the plan
    review's C2), which redraws integ_ni and integ_inv.
148. **The plan's review, and what the runs say.** One helper read only the specification, the
    architecture and the plan of notes 144, 146 and 147 (the centring phase on per-cell buffers,
    the comparator clamps, the follower), by hand and with the plan's own equations integrated,
    and broke it in eight findings. F1: with a bare follower the held lines' 6.3 kohm couples the
    two cells' pushes (k = 1.7 to 2.1) and slows the phase's slowest mode 4 to 5 times; built with
    the OTA loop, as it proposed. F2: switching the lines back to iref before the release moves the
    states by the buffers' offset; built with the lines on their buffers to the release. F3: the
    pedestal's mirror errors put about 9% of I_DC on the null at 2% a mirror; read 0.04 to 0.06 ln
    units at the nominal draw. F4: the held level is not the window's centre, so a 3-sigma seed's
    first crest reaches the window's top; read 13% at the nominal draw for Q (note 146). F5: a
    switched comparator clamp relaxes across the trim's range; built proportional, as it proposed.
    F6: the follower's headroom and base current; built as a P follower, as it proposed, and not
    kept (note 147). F7: nothing holds Cc during a force; not built. F8: the forced-state bench's
    CPU time; about 4.6 CPU-minutes a corner (note 142).
149. **CI's run of commit 0151dc3, and the 30 seeds at the 2 ns step read from the en edge.** The
    clean clone's `.ci/run` (empty HOME, shared/ beside it, this project's 8-core host idle but for
    it): rc 0, 184 tests passed, integ_ni and integ_inv SIGNOFF PASS, the macro SIGNOFF OPEN with
    quad_mismatch, supply_step (8.168% at slow), pin_ramp (1.067 / 1.079 / 1.071), force_recover
    (12 us at every corner) and the fault no_kick open, every other row met with the README's
    figures; 27 wall minutes and 170.0 CPU-minutes. Run-folder minutes (the run-minutes tool):
    osc's 30 seeds 52.4 (86.7 at 1 ns in note 128), osc at the corners and the load range 19.4,
    startup 16.1, force 14.4, enable 13.2, tempco 10.5, loopstep 9.9, vce 5.4, the faults 8.1,
    settle 2.1, 151.4 in all. The seeds are the draws of commit 54c59cf's netlist (no cell changed
    since), now at quad_mismatch's locked 2 ns step: 27 of 30 read a figure, 0.012 to 0.652 deg
    (median 0.209), the same three without one as at 1 ns. Each seed's osc.txt read from the en
    edge in 0.2 us blocks (a scratch reader, not committed): seed 14 is dead from the release
    (trim_i to -9.8 ln units, trim_q to +4.0, vk up to 1.25 V) until about 13 us after en and reads
    27 cycles in the window; seed 18 is dead from about 1.5 us after en (trim_q to -1.92, vk 0.62
    to 1.25 V, the pins to 200 uA) and drifts -26% across the window; seed 27 settles within 1%
    only 12.8 us after en (drift 2.30%). Of the 27 that read, the envelope after 2 us from en dips
    under 0.3 of its final value on seed 21 (0.26) and to 0.32 to 0.5 on seeds 4, 6, 16, 20 and 27,
    and the pins reach 181 uA (seed 21); 14 are within 1% of final only after 8 us and 4 only after
    10 us. The spreads (`make spreads`): f0 6.73 to 13.37 MHz (sigma of ln f0 0.140), half swings
    27.6 to 62.8 uA (I) and 25.9 to 61.4 uA (Q), Q/I 0.752 to 1.439, THD of I up to 1.08% and of Q
    up to 1.47%, vk 0.552 to 0.938 V (0.069 V at one sigma with the two dead seeds). scripts/
    seeds_table.py and spreads.py read the seeds' folders at the row's step (tt_tmax_2n_sample_K),
    and .ci/run's scaled figure counts in those seeds: the longest took 1.98 minutes, so this run
    cost 85.7 of them, where 200 CPU-minutes are about 100. A second draw, `make seeds BENCH=osc
    SEED=2` on commit 0151dc3's tree (samples 20001 to 20030, `.option seed=20000+k`, osc at tt at
    2 ns, build/seeds_osc_2), each seed read alike: 26 of 30 read a figure, all within 2 deg
    (0.005 to 1.105 deg); the four without one fail on time: 20001's envelope nearly dies after
    the release (0.02 of final 2 us after en, vk 0.68 to 1.11 V, trim_q to -0.71) and is within 1%
    only 14.6 us after en (-12.0% across the window), 20010 (0.24 of final, -2.55%), 20003 (0.20,
    -1.75%) and 20027 (+2.10%, a span of 2.10%) settle on the slow tail. None is dead at the
    window, three dip under 0.3 of final after the release, and the pins reach 199 uA (20002).
    The hold on commit 6e71612's run (the same cells), each of the 30 seeds read from 0.7 to 1.3 us
    after en: it does not hold. Pin Q falls to 0 to 4 uA on 17 seeds and pin I to 1 to 16 uA on
    six, at the handover of note 143; seed 18's pins pulse 0 to 120 uA, and seed 14 holds pin I at
    1.4 to 27 uA, state I near its window's top before the release. The control nodes of that
    run's osc at tt, slow and fast: from 6 us after en vk stands within 1.5 mV of 0.886 / 0.917 /
    0.869 V, vpk - vref within +-4 mV, vref at 0.620 / 0.607 / 0.643 V and the trims within 0.01
    ln units; between the release and 3 us vpk - vref swings -109 to +102 mV at tt (-77 to +84 at
    slow, -18 to +49 at fast) and vk 0.81 to 0.96 V. The bias rails of the start (nref, pr, iamp,
    iref, pg, nc) were read on the debug deck of note 143 on these cells.

## Lean drawings, the supply step and the loop's gain on transistors (review R38)

150. **The supply step reads where in the cycle it lands, not a net of integ_ni (supply_step,
    review P10).** loopstep at slow (`signoff sim`, no samples) read supply_dev_pct 8.168% on
    commit aef87de and 5.36% on commit e86ecbc, the tree before the banks. integ_ni's extracted
    subcircuits of the two runs, pair by pair: 21 pairs differ, none of them on vdd, pr, pc, pg,
    nn, ct, x, r1, vbr, vbt, detb or fb (each of those pairs the same to the digit); c2 to vss
    +6.03 fF (31.22 against 25.20), kk to vss +3.22, pre to vss +0.50, c2 to pre +0.31, c2 to kk
    +0.13, kk to pre +0.06, and 13 pairs of the new nets p2, bsw and kb (p2 to vss 58.9 fF, bsw
    to vss 22.8, bsw to p2 7.6, kb to vss 5.0, c2 to p2 4.8); the devices differ in C2 (53.05 um
    against 53.9) and the banks. Copies of commit aef87de's run folder, run by ngspice alone
    (one thread) and read by benches/loopstep.py: every capacitor of integ_ni set to the old
    drawing's (the new nets' dropped) 6.44%, the old drawing's extracted integ_ni in place of the
    new 2.676% (note 139's 2.68). Each moved the frequency (7.907 MHz over 12.5 to 14 us on
    commit aef87de, 7.967 and 7.900 on the two), so the step, about 103 cycles after en, landed
    elsewhere in the cycle: 0.594 cycles after pin I's rising mean crossing on commit aef87de,
    0.296 and 0.087 on the two, 0.946 on commit e86ecbc (7.884 MHz). The same two with t_vs
    moved so that the step lands at 0.594 (+37.4 and +64.2 ns, the run's end with it) read 8.192
    and 8.181%: all the changed pairs and devices together carry 0.02 points at one phase, so no
    half of them was bisected further. Nothing in the drawing is changed.
    - Commit aef87de's deck with t_vs moved by eighths of the period, slow, the step's place in
      cycles and supply_dev_pct: 0.094 2.974, 0.219 5.893, 0.345 6.810, 0.470 7.484, 0.594
      8.168 (the row's run), 0.719 4.777, 0.844 4.267, 0.946 5.368. The two hybrids fall on it
      (6.44 at 0.296 against 6.45 between its points; 2.676 at 0.087 against 2.974 at 0.094),
      and so does commit e86ecbc's 5.36 at 0.946.
    - Commit e86ecbc's deck the same way: 0.072 2.787, 0.196 5.998, 0.321 6.603, 0.446 7.839,
      0.571 8.738, 0.696 6.473, 0.821 3.378, 0.946 5.360 (the row's run): the tree before the
      banks misses the row at its worst phase by more than commit aef87de does.
    - Commit aef87de at tt (eighths of 106.0 ns): 0.034 2.728, 0.158 4.454, 0.284 5.799, 0.409
      6.805, 0.534 6.398 (the row's run), 0.658 4.654, 0.784 2.858, 0.908 4.954; at fast (vdd
      down, eighths of 87.6 ns): 0.005 4.092, 0.130 2.398 (the row's run), 0.256 4.400, 0.380
      5.251, 0.506 5.751, 0.630 3.762, 0.755 2.908, 0.880 5.633.
    - Within 0.6 us of the step the envelope jumps by -5.4 to +8.7% of its final value with the
      phase (pin I, slow, either tree), over a later dip of -0.8 to -2.2% that keeps its sign; a
      0.3% change of frequency moves the row's one reading by a factor of three. The worst of
      eight phases reads 8.17 / 6.81 / 5.75% at slow / tt / fast (slow's between 0.47 and 0.72
      not resolved). What a mend must lower is the charge the step puts on the two states (note
      116's shares, review P12), not one net's coupling, and the row reads it only at more
      phases (P10). 32 runs of 2.6 to 3.4 CPU-minutes each, 94.7 in all, beside the four
      `signoff sim` runs (3.5, 3.1, 2.9 and 3.0 CPU-minutes at slow, slow on e86ecbc, tt, fast).
151. **The running amplitude loop's gain and phase margin on the whole macro (review R38).**
    benches/loopgain.sp places the macro's leaf cells as top/evlogq.spice does, but for one split:
    servo_ota's output (vka, side a) and integ_inv's damping input (vkb, side b) are two nets with a
    bench source between them, v(vkb) - v(vka) = v_inj. Started as osc.sp is (supply ramp with en
    low, en at 1 us, both pins at vload, no .ic); from 7 us after en the injection rises over 2 us
    on a raised cosine to five tones of 1 mV each at 0.15, 0.25, 0.35, 0.45 and 0.55 MHz, odd
    multiples of a 50 kHz base (Schroeder's phases, 2.67 mV peak), and the read window is the run's
    last 20 us, from 13 us after en. benches/loopgain.py fits each side over the window,
    Hann-weighted least squares on a constant, a line and every harmonic of 50 kHz to 1.2 MHz, and
    reads T = -A/B at each tone, the crossover where |T| falls through 1 (log interpolation between
    the bracketing tones) and 180 + arg T there; it refuses a record whose envelope of pin I spans
    over 1% across the last 1 us before the injection, or whose tones hold under 95% of v_inj's
    power. A rectangular window read the slow corner's 150 kHz tone 3.3 deg off: the loop's slow
    tail in the window has curvature that a line does not take out, 0.11 mV at 50 kHz in the
    rectangular fit against 0.009 mV Hann-weighted. `signoff sim signoff/evlogq.toml loopgain
    --corner C --samples 0 --out build/lg1_C` on commit 02f03ad's tree (the drawn core: integ_ni and
    integ_inv extracted, capacitance only, the other five blocks their schematics; the cells of
    commit aef87de), 1 ns largest step:
    | corner | loop_fc_khz | loop_pm_deg | abs(T) at 0.15 / 0.25 / 0.35 / 0.45 / 0.55 MHz | arg T (deg) | CPU-min |
    |---|---|---|---|---|---|
    | tt | 302.0 | 64.22 | 2.214 / 1.242 / 0.844 / 0.638 / 0.513 | -119.5 / -115.9 / -115.7 / -116.1 / -117.4 | 5.2 |
    | slow | 276.7 | 61.92 | 2.038 / 1.122 / 0.765 / 0.586 / 0.476 | -122.1 / -118.5 / -117.1 / -117.7 / -119.4 | 4.7 |
    | fast | 339.5 | 66.06 | 2.467 / 1.392 / 0.968 / 0.736 / 0.591 | -119.6 / -114.2 / -113.9 / -115.1 / -116.8 | 4.8 |
    loop_fc is met at every corner; loop_pm is unmet at tt (64.22 deg) and slow (61.92), met at fast
    (66.06). servo_ac on the same tree reads servo_pm 69.0 / 70.6 / 67.2 deg and servo_fc 218.8 /
    213.4 / 231.0 kHz at tt / slow / fast at 0.7 times its typed-in plant gain; its loop a divided
    by 0.7, the typed-in plant at 1.0 times, crosses at 306.2 / 299.7 / 321.9 kHz with 71.2 / 72.1 /
    70.0 deg. Against that, the running loop's |T| over the five tones is 0.94 to 1.02 / 0.89 to
    0.97 / 1.03 to 1.06 times the model's, close to kint, and its phase lags the model's by 3.7 to
    7.6 / 8.8 to 10.0 / 0.0 to 7.2 deg, rising with frequency at tt and fast and flat at slow: the
    typed-in plant and detector miss 4 to 10 deg of lag at the crossover (the margin 7.0 / 10.1 /
    4.0 deg under the model's at 1.0 times), which is R38's point. Which block holds that lag is not
    read here (the centring loops, whose 0.62 us lies on the same time scale (R37), the detector's
    response beyond its 50 ns lag and T/8, or the plant's own phase). The checks, each one run: the
    2 ns step (commit 9b27ac1, build/lg_C) read 299.1 / 274.5 / 334.5 kHz and 63.38 / 61.34 / 64.39
    deg, 0.9, 0.6 and 1.7 deg under 1 ns; 0.5 ns (`--at tmax=0.5n`) read 302.6 kHz and 64.29 deg at
    tt, 340.8 kHz and 66.30 deg at fast, so the deck steps at 1 ns, which still reads 0.07 and 0.24
    deg low there (10.1 and 9.3 CPU-minutes at 0.5 ns). Linearity at tt (commit 9b27ac1, 2 ns, `--at
    vinj=2m`): 299.08 kHz and 63.39 deg against 299.12 and 63.38 at 1 mV, every tone's |T| within
    0.02% and arg T within 0.01 deg; the envelope's peak-to-peak in the window 5.77% against 2.88%,
    and the largest second-order product on side a (an even harmonic of 50 kHz) 0.005 mV against the
    tones' 0.57 to 1.17 mV at 1 mV, 0.016 mV at 2 mV. The window 10 us later at fast (2 ns, `--at
    t_read=24u`, 44 us): 334.52 kHz and 64.397 deg against 334.54 and 64.392, so neither the
    injection's start nor the loop's tail reaches the window (4.8 CPU-minutes). The waveforms (vk on
    both sides, vpk - vref, pin I's envelope cycle by cycle; scratch plots, not committed): before
    the injection vk is one net, within a band of 3.2 / 4.9 / 3.2 mV (its 4*f0 ripple and what is
    left of its drift) about 0.885 / 0.916 / 0.869 V, vpk - vref within -2.7 to +1.7 mV at tt, and
    the envelope spans 0.05 / 0.43 / 0.43% over the last 1 us; at fast it is still falling on the
    loop's tail (43.82 to 43.29 uA from 5 to 7 us after en, 43.03 uA in the window), at slow it
    stands 0.4% above its window mean. With the tones on, vk moves about +-4 mV on either side,
    vpk - vref -5.6 to +5.3 mV at tt (-7.5 to +7.7 at slow), and the envelope 2.8 / 3.3 / 2.4%
    p-p about a mean within 0.6% of its value before; vpk - vref averages -0.05 / +0.01 / -0.09 mV
    over the window. The bench adds about 15 CPU-minutes to a whole run (three corners at 1 ns).
    tests/test_loopgain.py (11 tests) writes records from a known T at each tone with a 40 MHz
    ripple, the carrier and a drift; copies of the script with T = +A/B, with T = -B/A and with the
    base doubled each failed the three known cases.
152. **servo_ac's kint, tdet and f0 from decks run at the corner.** servo_ac.sp typed the plant's
    gain kint (3.92e6 / 3.13e6 / 2.46e6 V/s per V at slow / tt / fast), the detector's lag tdet
    (60 / 50 / 40 ns) and f0 (7.9 / 9.5 / 11.5 MHz), the figures of note 57, so no change in the
    integrators or the detector moved servo_pm or servo_fc. servo_ac is now a command bench
    (benches/servo_ac_run.py, cells ptat_bias, integ_inv, integ_ni, peak_det and servo_ota) that
    runs, each in its own folder of the run, the plant deck (benches/plant.sp, four 6 us
    transients at dvk = -40, -13, +13 and +40 mV; plant.py's sigma_at_40 and its straight-line
    fit give dsigma_dvk, and f0 is pin I's frequency over the second half of the two inner runs),
    peak_det's block deck (benches/blocks/peak_det_tb.sp, its band pins at vdd in the second band),
    and servo_ac.sp with kint = -dsigma_dvk times the detector's gain, tdet and f0 as .param lines
    above it; the deck sets none of the three, and a run without them stops on an undefined
    parameter. The block deck's gain_v_per_lna is its slope per uA times 5 uA, the bench's
    nominal crest, where the detector balanced when note 57 read it (4.985 uA at tt, note 54); since
    the replica offset's retrim to 0.43R (note 62) it balances at 5.378 / 5.454 / 5.362 uA (tt /
    slow / fast), so gain_v_per_lna reads 7% under the gain at the balance, where the servo holds
    the detector. With it (commit 779f779) kint read 2.879e6 / 3.576e6 / 2.305e6 and servo_fc
    202.5 / 195.7 / 217.7 kHz, under the row's 200 at slow. The bench takes the slope
    (gain_mv_per_ua) times the balance (a_bal_ua): 0.2843 / 0.3212 / 0.2464 V per unit of ln A
    against note 57's 0.281 / 0.316 / 0.242, and the model bench's one-detector deck reads
    0.2830 / 0.3171 / 0.2472 at its own balance. tdet is lag_ns, the larger of the time constants
    after the +-2% steps; the model deck's lag, which carries the refresh's mean delay of T/8,
    less T/8 reads 52.89 / 62.89 / 45.20 ns. `signoff sim signoff/evlogq.toml servo_ac --corner C
    --samples 0` on commit a156e2a (integ_ni and integ_inv extracted, the other cells from their
    schematics; build/sa_tt, sa_slow, sa_fast, sa_band2_tt):

    | figure | tt | slow | fast | tt, second band |
    |---|---|---|---|---|
    | dsigma_dvk, 1/(V·s) (note 57, integrated schematic) | -1.089e7 (-1.115e7) | -1.214e7 (-1.241e7) | -1.003e7 (-1.017e7) | -5.635e6 (-5.637e6) |
    | dvk_bal, mV | 4.46 | 1.54 | 15.68 | -30.06 |
    | detector gain at balance, V per ln A (typed) | 0.2843 (0.281) | 0.3212 (0.316) | 0.2464 (0.242) | 0.2844 |
    | kint, V/s per V (typed) | 3.097e6 (3.13e6) | 3.901e6 (3.92e6) | 2.472e6 (2.46e6) | 1.603e6 (1.584e6) |
    | tdet, ns (typed) | 52.18 (50) | 61.88 (60) | 42.20 (40) | 99.05 (100) |
    | f0, MHz (typed) | 9.457 (9.5) | 7.919 (7.9) | 11.43 (11.5) | 4.856 (4.872) |
    | servo_pm, deg (README) | 68.74 (69.0) | 70.46 (70.6) | 67.05 (67.2) | 69.07 (68.9) |
    | servo_fc, kHz (README) | 216.6 (218.8) | 212.4 (213.4) | 232.0 (231.0) | 111.7 (110.5) |
    | CPU-minutes: plant, block deck | 5.51, 1.84 | 6.02, 2.27 | 5.23, 1.94 | 5.32, 2.07 |

    The plant reads 1.4 to 2.3% under note 57's, which was read on the integrated schematic
    before the drawing; the lags read about 2 ns over the typed round figures. CPU-minutes are the
    decks' own (user and system time of each ngspice, in cpu.txt of the run folder); the
    run-minutes tool reads nothing in a command bench's folder, which holds no run.sp. servo_ac
    cost 0.1 CPU-minutes over CI's three corners as a deck (note 60) and now costs 7.2 to 8.3 a
    corner, about 23 over the three. A cheaper plant read: two runs at dvk = -40 and +40 mV of 3.5 us each. A copy of
    the plant deck with tp at 3.5 us and the two inner runs taken out (ngspice on build/sa_tt's
    header and cells of commit 779f779) cost 2.19 CPU-minutes and read dsigma_dvk -1.089e7 (the
    four-run fit's, to the digits), dvk_bal 4.24 mV (4.46) and f0 over 2.5 to 3.5 us 9.461 MHz
    (9.457). The four 6 us runs cut at 3.5 us give the outer pair -1.215e7 at slow (+0.1%) and
    -1.006e7 at fast (+0.3%); the inner pair reads -1.068e7 / -1.273e7 / -0.942e7 at full
    length (2 to 6% off), and at slow the states release 2.56 us into the run, so 3.5 us leaves
    the fit its 0.5 us. The model bench's one-detector deck (benches/model/peak_det.sp through
    fit_blocks.peak_det) costs 0.12 CPU-minutes against 1.8 to 2.3 and reads the gain within
    1.3% and tdet within 1.6% (7.1% at fast) of the block deck's; at fast 3 ns of tdet moves the
    phase at the crossover by 0.25 deg. Both together would cost about 2.3 CPU-minutes a corner.
    On the schematic cells (`signoff sim signoff/loop.toml servo_ac --corner tt`, the bench of
    `make loop`, commit 187e54d) the same bench read dsigma_dvk -1.133e7, dvk_bal -79.1 mV, f0
    9.738 MHz, kint 3.223e6, servo_pm 69.11 deg and servo_fc 224.7 kHz in 5.5 CPU-minutes.
153. **The band's switches in fewer fingers; xmn2's units left as they were.** The second band's
    160/0.45 switches were drawn as 16 fingers of 10 um and extracted as 16 MOS devices each,
    every one evaluated at every time point of every run though open in the first band. Now
    integ_inv's xms1 is 4 fingers of 40 um, still under the bank's bottom plate (its vss strap
    run kept 4.65 um tall), and integ_ni's xms2 8 fingers of 20 um, in the room below the bank
    beside the precharge cap, its gate bar where it was (4 fingers of 40 um would not fit there
    upright). Extracted: integ_inv 149 devices (161 before), integ_ni 116 (124); DRC and LVS
    clean (`signoff run` of each cell's configuration, drc, lvs and pex). The same junction
    width on p1 and p2. osc at tt on the netlist with both switches so drawn, run by ngspice in
    a copy of `signoff sim`'s folder on this tree: 9.4319 MHz, THD 0.321 / 0.488%, quad 0.183 deg,
    t_env1_us 4.624, vk 0.8857 V, the figures of the drawing before to the third digit. Two runs
    of osc at tt started together on an 8-core host shared with other runs, one on the netlist
    before and one with the 24 switch devices merged into their new finger counts, took 198 and
    186 CPU-seconds (6% less); CI's minutes bench by bench are in the note of CI's run below.
    xmn2, q2's four-level N sink, drawn as four 16/2 units in place of eight 8/2 (the same W/L and
    area, 145 devices) moved the plant's balance: osc at tt read vk 0.8595 V against 0.8857,
    THD 0.350 / 0.504% and t_env1_us 7.48 against the row's 7. The taller units move every band
    above them; the extraction then gives c1 5.2 fF more to n2c (the cascode's source, 7.35
    against 2.18 fF), 4.7 fF less to vdd and 3.6 fF less to vss: a few fF at c1 move vk's balance
    by tens of mV, as note 51 found. The eight units stay; the stacks are not drawn leaner.
154. **The running loop's lag: the centring loops hold about 2 deg of it.** loopgain on the tree
    with the lean switches (note 153; `signoff sim signoff/evlogq.toml loopgain --corner C
    --samples 0`, build/lg_C, commit ea781d3's tree): 302.01 kHz and 64.21 deg at tt, 276.71 kHz
    and 61.92 deg at slow, note 151's figures to the second digit; 4.6 CPU-minutes at tt. The same
    decks run by ngspice in copies of those folders with the trims held at zero (each integrator's
    vbt tied to its vbr, as the plant bench ties them, and centre's outputs on nodes of their
    own; build/lgx/nocentre_C): 297.4 kHz and 66.06 deg at tt, 274.2 kHz and 64.36 deg at slow,
    arg T 0.6 to 1.7 deg less lagging at every tone. So the centring loops, whose time constant
    lies on the amplitude loop's (R37), take about 2 deg of margin, and 2 to 8 deg of lag against
    servo_ac's typed-in plant and detector remain with the trims held: the plant deck reads the
    envelope's growth rate at fixed vk, and the detector's block deck its response to steps of
    the crest, and neither reads their phase at 0.3 MHz. No servo change is built: arg T is flat
    within 1 deg from 0.25 to 0.55 MHz at each corner, so a lower crossover gains nothing, and a
    lower zero (Cc larger) lengthens the tail Rz·Cc that env_settle and quad_mismatch's seeds read
    (R45). loop_pm stays pending at tt and slow with these figures. servo_ac as built (note 152)
    with the plant's two outer runs of 3.5 us (plant.sp's outer = 1) at tt on this tree: servo_pm
    68.74 deg, servo_fc 216.5 kHz, kint 3.095e6, tdet 52.18 ns, f0 9.459 MHz, dsigma_dvk
    -1.089e7, the four-run figures but for dvk_bal (4.24 against 4.46 mV); 1.52 CPU-minutes of
    plant and 1.79 of the detector's block deck (build/sa_tt).
155. **A lead in servo_ota for the plant's own lag: loop_pm met, the model's servo fit broken; taken back.** The records of
    note 154's loopgain runs, taken apart at each tone (a scratch reader of loopgain.txt: pin I's
    envelope cycle by cycle, its tone components E beside those of vk's two sides and of
    vpk - vref, each by loopgain.py's Hann-weighted fit): the detector's D/E reads 0.288 / 0.324 V
    per unit of ln A at tt / slow, its block deck's gain, with 3.4 to 12.7 deg of lag at 0.15 to
    0.55 MHz at tt (-6.7 deg at 0.3 MHz, 62 ns, its block lag and T/8); the servo's A/D is
    servo_ac's H within 1.2 deg; the plant's E/B has |dsigma/dvk| 1.00 to 1.10e7 / 1.06 to
    1.18e7 1/(V*s), the plant deck's, but lags an integrator by 3.7 to 7.3 deg at tt and 7.6 to
    9.7 deg at slow (3.4 to 6.3 and 6.3 to 7.4 with the trims held at zero). servo_ac's typed-in
    plant is an integrator, so its margin misses that lag; the lag is not a delay (it does not
    grow with frequency) and which part of the plant holds it is not read. The servo takes it
    back with a lead: 1 pF of cap_cmim across xrd2, one of the four units of Rd, so that Gm rises
    by about a quarter of Rd's share above about 0.2 MHz. servo_ac.sp on build/sa_tt's header
    and cells with the lead across one unit (ngspice, scratch copies): C = 1 / 2 / 3 pF moved H's
    phase at 0.3 MHz by +5.3 / +6.1 / +5.4 deg and its gain by +5.7 / +13 / +18%, H at 40 MHz by
    under 0.1 dB; 1 pF taken. `signoff sim signoff/evlogq.toml C --samples 0` with the lead on
    commit f9a5940's tree: loopgain at tt / slow / fast 316.3 / 299.4 / 347.5 kHz and 68.95 /
    67.63 / 69.48 deg (build/lead_lg_C), against 64.21 / 61.92 / 66.06; servo_ac at slow servo_pm
    76.51 deg, servo_fc 228.4 kHz (70.46 and 212.4 before); osc at tt 9.4323 MHz, THD 0.321 /
    0.488%, quad 0.183 deg, t_env1_us 5.05 (4.62 before), vk 0.8857 V, vk_pp 2.08 mV (2.27). The
    clean clone's `.ci/run` of commit efbde59 (the lead, empty HOME, shared/ beside it, this 8-core
    host idle but for it): rc 1, SIGNOFF FAIL. Every row on the transistors was met but the
    pending ones (quad_mismatch 24 of 30 seeds, pin_ramp, force_recover): loop_pm 68.95 / 67.63 /
    69.48 deg, loop_fc 316.3 / 299.4 / 347.5 kHz, servo_pm 73.57 / 76.51 / 69.94 deg, servo_fc
    223.4 / 228.4 / 235.2 kHz, env_settle 5.05 / 5.65 / 6.10 us, vk_ripple 2.08 / 3.51 / 2.28 mV,
    loop_overshoot 0.32 / 1.80 / 3.64%, start_m 0.565, and supply_step 6.27 / 7.86 / 2.94%, under
    8 at slow on the phase where the step now lands (note 150). But the model bench stopped at
    every corner: its fit of servo_ota's transfer (fit_blocks.servo_fit: a PI part, one lead zero
    and vk's pole pair) leaves 8.5% of error in the loop's band against its 5%, since the lead is
    a zero and a pole inside that band, so model_freq, model_freq_ends, model_settle and
    model_loop_overshoot read no figure and the fault servo_rz, judged on model_settle, caught
    nothing. It printed 30 wall minutes and 191.0 CPU-minutes. The lead is taken back, and
    loop_pm stays pending at tt and slow: the next step is the model's servo with the lead's pair
    (a zero and a pole in the Verilog-A model's servo and in servo_fit), then the lead again.
156. **CI's runs of commits f9a5940, efbde59 and ae7e5ec: the lean switches, the new benches
    and their minutes.** Each a clean clone's `.ci/run` with an empty HOME and shared/ beside it
    on this project's 8-core host. Commit f9a5940 (the lean switches, loopgain and servo_ac from
    benches; started while loopgain, servo_ac and osc runs of note 155 ran beside it): rc 0, 210
    tests passed, integ_ni and integ_inv SIGNOFF PASS, the macro SIGNOFF OPEN with its misses
    quad_mismatch, supply_step (8.015% at slow), pin_ramp, force_recover, loop_pm (64.21 / 61.92
    deg at tt / slow) and the fault no_kick, all pending; swap_pins, long_release, ref_slip and
    servo_rz caught; 35 wall minutes, 208.3 CPU-minutes, the longest seed 3.72 minutes (200.6
    run-folder minutes). Commit efbde59 (the same with note 155's lead), the host idle but for
    it: rc 1 on the model bench's servo fit (note 155), 30 wall minutes, 191.0 CPU-minutes, the
    longest seed 2.17 minutes. Its run-folder minutes bench by bench, against commit 0151dc3's
    idle run (note 149; the switches in 16 fingers, no loopgain, servo_ac a deck): osc's 30 seeds
    52.7 (52.4), osc at the corners and ends 19.1 (19.4), startup 15.8 (16.1), enable 14.3
    (13.2), force 13.9 (14.4), loopgain 13.9 (new), tempco 10.4 (10.5), loopstep 8.3 (9.9), vce
    6.2 (5.4), the faults 7.4 (8.1), settle 1.7 (2.1); 163.9 in all (151.4), and servo_ac's
    plant and detector decks about 10 more over the three corners (3.3 at tt, note 154), which the
    run-minutes tool does not read in a command bench's folder. So the 24 switch devices fewer
    (6% on note 153's paired osc runs) do not show through the host's own spread of about 10%
    from run to run (notes 129 and 141); the new benches cost about 24 CPU-minutes, and the run
    stands 9 under CI's 200. Commit ae7e5ec (commit f9a5940's circuit and benches, the lead
    taken back; the host idle but for it): rc 0, 210 tests passed, the same verdicts, misses and
    caught faults, every figure of spec/values.csv the same as commit f9a5940's run to the last
    digit; 28 wall minutes, 182.1 CPU-minutes, the longest seed 1.72 minutes, so 106.1 units of
    it against .ci/run's 100 (the seeds ran faster than the rest of the run on this host). Its
    run-folder minutes: osc's 30 seeds 46.2, osc at the corners and ends 18.3, force 14.5,
    loopgain 14.2, startup 14.1, enable 14.0, tempco 9.1, loopstep 7.9, vce 5.2, the faults 8.4,
    settle 1.6; 153.3 in all, 139.1 without loopgain against 151.4 on commit 0151dc3. Its osc at
    tt, slow and fast read on the control nodes from the en edge: vk jumps to 1.87 / 0.99 / 1.79 V
    within 0.3 us of en (as in note 149), swings 0.81 to 0.96 V between 1 and 2 us at tt with
    vpk - vref -109 to +102 mV, and from 6 us after en stands within 3 mV of 0.886 / 0.917 /
    0.869 V with vpk - vref within -2 to +4 mV, vref flat at 0.620 / 0.607 / 0.643 V and both
    trims within 0.001 ln units of their final values. The clean clone's run of commit ed72308
    (ae7e5ec with text only changed), the host idle but for it: rc 0, 210 tests passed, the same
    verdicts and misses, spec/values.csv the same to the last digit; 30 wall minutes, 194.3
    CPU-minutes, the longest seed 1.97 minutes, 98.8 units: the same work 7% dearer than an hour
    before on the same host.
    The 30 seeds of commit f9a5940's netlist, read one by one from the en edge (`make seeds-table`
    on that run's folder and a scratch reader of each osc.txt in 0.2 us blocks): every netlist
    change redraws the seeds, and this draw has no seed dead at the window. 23 read a figure,
    0.02 to 0.54 deg. Seed 3's envelope falls to 0.03 of its final value after the release (trim_i
    to -0.85 ln units, vk 0.68 to 1.13 V) and is within 1% only 14.6 us after en (-12.7% across the
    window); seed 12 is within 1% 16.6 us after en (-30.0%, vk still falling 23.7 mV/us); seeds 8,
    13, 21, 24 and 29 drift 1.1 to 2.6% on the slow tail. After the release the envelope dips
    under 0.3 of final on seeds 3 (0.03), 23 (0.15), 8 and 21 (0.24), 26 (0.25), 24 (0.26) and 2
    (0.30); the pins reach 206 uA (seed 23); the trims stay within -0.97 to +0.87 ln units.
    The hold, read on every seed of commit 569e001's run (the same netlist) from 0.7 to 1.3 us
    after en, does not hold, as on note 149's draw: pin Q falls under 5 uA on 15 seeds and pin I
    under 17 uA on nine (seeds 3, 4 and 24 take both pins to zero), and on 19 seeds a pin moves
    by over 60 uA through it (note 143's handover dip; its fix was taken back).

157. **The model's servo with the lead's doublet; the lead back in servo_ota (loop_pm, attempt 2).**
    Note 155's lead (1 pF of cap_cmim across xrd2, one of Rd's four units) bypasses a quarter
    of Rd above about 0.4 MHz, so Gm gains a zero and a pole: with the unit's R and the cap C,
    Gm(s) = Gm*(1 + s*R*C)/(1 + s*(3/4)*R*C), a doublet whose pole sits 4/3 above its zero,
    inside the loop's band. The model's servo had a PI part, one lead zero and vk's pole pair,
    so its fit left 8.5% of error in the band (note 155). The model's servo now carries the
    doublet on Gm, vk = vk_preset + Gm*D(s)*(Rz + 1/(s*Cc))*(vpk - vref) with
    D(s) = (1 + s/w_dz)/(1 + s/w_dp), one state (a pole at f_dp on vpk, taken back by the ratio),
    and fit_blocks.servo_fit fits f_dz within 100 kHz to the band's 2 MHz top and f_dp/f_dz
    within 1 to 4 (a ratio of 1 is no doublet; a lag doublet is not in the form, so a servo that
    lags inside the band still fails the fit: a new misfit case in tests/cases/servo_fit.json),
    by a grid of the doublet and then each of f_lead, f_dz and the ratio in turn. On servo_ota's
    block deck with the lead (`signoff sim signoff/evlogq.toml model --samples 0` at each corner
    on this tree, build/mdl2_CORNER): the fit's largest error in the band 1.24 / 1.74 / 1.11% at
    tt / slow / fast against 5%; f_dz 395.3 / 248.8 / 710.5 kHz, f_dp 481.4 / 309.9 / 826.3 kHz
    (ratio 1.22 / 1.25 / 1.16, under the 4/3 of a lumped unit, as rhigh's own capacitance takes
    part of the bypass), gm 1.208 / 0.880 / 1.304 uS, rz 495.9 / 536.8 / 457.1 kohm, f_vk
    10.15 / 8.77 / 10.89 MHz, q_vk 1.76 / 1.85 / 1.58. The three transfers without the lead in
    the test cases still fit with the doublet at a ratio of 1.

    At fast the model's run then stopped at the en edge (over its 300 s, at 1.0 to 1.3 us;
    ngspice of the model deck alone, the corner's parameters). Swapping the fast parameters
    for tt's a group at a time, the run went through with tt's integrator phases, gains or bias,
    and stopped with tt's servo, detector, pair or doublet, so it followed no one block. The
    cause is integ_inv's tap: k_inv = tan(phi_inv)/(w0*tau_t) with w0 floored at 1 rad/s, so
    while I_B comes up from zero the tap's exponent runs to 3.5e7 per volt of c2's move, a stiff
    equation on held states (integ_ni's tau_ni = tan(phi_ni)/w0 alike). Both now take w0 no lower
    than at a tenth of I_B, which changes nothing once I_B is up: at tt and slow the rows read the
    same figures to the third digit as before the floor. The two-band model of note 138 stopped
    at the en edge as well, which this may be; it was not run again. The model's defaults are the
    block decks' readings at tt on this tree (build/mdl_tt): phi_inv 2.539 deg (1.065 in the file
    before, a reading of the schematic era), vk0 0.790 V, gd 1.922 uA/V, det_gain 0.283 V, f_vk
    10.15 MHz.

    The model bench on this tree: model_freq 0.476 / 0.539 / 0.388% at tt / slow / fast (0.474 /
    0.536 / 0.384 without the lead, CI's run of commit ae7e5ec), model_settle 6.93 / 6.03 / 7.33 us
    (6.83 / 5.77 / 7.24), loop_overshoot_pct 16.52 / 11.2 / 23.41% (18.39 / 13.78 / 24.33), the
    model's vk 1.009 / 0.966 / 1.005 V as before the lead (the transistors' 0.886 / 0.917 / 0.869:
    model_balance). The fault servo_rz on a patched copy at tt: gm*rz a thirtieth of the cell's,
    the doublet at 603 and 1245 kHz, the envelope between about 29 and 75 uA for the whole run,
    model_settle 23.87 us against 10, caught. The transistors with the lead are note 155's circuit
    (CI's run of commit efbde59): loop_pm 68.95 / 67.63 / 69.48 deg, loop_fc 316.3 / 299.4 /
    347.5 kHz, every locked row met but the pending ones; supply_step 6.27 / 7.86 / 2.94%, met at
    the row's phase. loopstep at slow on this tree reads 7.855% (build/ls_slow), and with the
    supply step moved by eighths of the period (T = 126.4 ns at slow; ngspice of copies of that
    run's deck with t_vs later by k*T/8, loopstep.py on each) 3.627 / 5.003 / 4.858 / 3.614 /
    6.059 / 7.164 / 7.823% at k = 1 to 7: at most 7.855% over the eight phases at slow, against
    2.97 to 8.17% without the lead (note 150). The lead's margin damps what the step kicks, at
    every phase, so supply_step comes off the pending list; its phase at tt and fast was not swept
    on this tree (at most 6.81 and 5.75% without the lead). About 2.6 CPU-minutes a phase.
    In the second band, loopgain with the lead (`signoff sim design/band2.toml loopgain --corner C
    --at band=1 --samples 0` on commit 9540562's cells): loop_pm_band2 72.27 / 72.00 / 71.93 deg
    and loop_fc_band2 162.9 / 155.9 / 177.1 kHz at tt / slow / fast, met (68.74 deg and 159.8 kHz
    at tt before the lead, note 154).

## The sign-off configurations: CI's and the design runs'

158. **signoff/ holds what CI runs, design/ the design runs; the second band at tt in CI; start and
    enable at slow in the second band (review R39, R46).** What moved: loop.toml, budget.toml,
    block_centre.toml, block_loss.toml, block_peak_det.toml, block_ptat_bias.toml and band2.toml
    from signoff/ to design/, with make loop, plant-seeds, blocks, budget and band2 unchanged in
    name and effect (the Makefile, scripts/budget_cases.py, the README, the datasheet, the review
    table and the pending rows name the new paths; the notes before this one name the paths as they
    were run). signoff/ keeps evlogq.toml, integ_ni.toml, integ_inv.toml, the locked
    evlogq.limits.toml and pending. signoff serves a configuration outside signoff/: the project's
    root is where it is started, a configuration's name is its file's (band2), and the pending list
    is read at the root (signoff/pending) wherever the configuration is. Checked from the root:
    `signoff sim design/band2.toml startup --corner slow --samples 0 --at band=1` on commit
    b6f17cb's tree with band2.toml moved (below); and on the tree of commit 45c92c1 `signoff
    validate design/band2.toml`, `signoff run design/band2.toml --only lock`, passed, and `signoff
    run design/band2.toml --only =spec --items=model_freq_band2 -j 1` (the item filter that
    signoff's own fault runs use, so that one row runs), which printed that row's miss with the
    reason of band2:spec:model_freq_band2 as open and the check OPEN, not FAIL. `--only faults` was
    started and stopped: with spec not in the same run it first runs the whole spec on a clean copy
    to compare with, make band2's cost.
    CI's configuration, signoff/evlogq.toml, gains the second band's rows at tt on osc, the band pin
    high: freq_band2_tt (moved from band2.toml), thd_i_band2_tt, thd_q_band2_tt, quad_band2_tt,
    peak_i_band2_tt, peak_q_band2_tt and env_settle_band2_tt, with band2.toml's limits. Since an
    included file's rows can't be overridden, band2.toml's rows of the same figures (freq_band2,
    thd_i_band2, thd_q_band2, quad_band2, peak_i_band2, peak_q_band2, env_settle_band2) now run at
    slow and fast only, so make band2 runs each second-band row at each corner it ran before, once,
    and CI runs the tt ones once; the other rows on the same osc run at tt (idd_band2,
    vk_ripple_band2, the trims) stay in band2.toml, judged by the same run there. The run CI now
    adds, `signoff sim signoff/evlogq.toml osc --corner tt --samples 0 --at band=1` on commit
    b6f17cb (drawn integ_ni and integ_inv extracted, the other blocks schematic): 2.6 minutes from
    ngspice's start to its last file (155 s, one thread, this 8-core host loaded at about 3 by other
    work, three other runs of this note beside it for its first 17 s), about 1.4% of CI's 182.1 to
    194.3 CPU-minutes (note 156). It reads 4.798 MHz, THD 0.213 / 0.339%, quad 0.118 deg, peaks
    40.74 / 41.29 uA, env_settle 8.89 us (9.10 on commit a6b0cdf, note 138), vk ripple 1.34 mV, idd
    0.490 mA and trims -0.010 / -0.005: every new row met. (A `--corner tt` run also starts the load
    range's variants at tt: those two runs were stopped, and no row of CI runs them.)
    make band2 gains startup and enable once at slow with the band pin high (review R39), rows
    pin_spike_band2, pin_restart_band2 and bias_start_band2 with the first band's figures and
    limits. Both benches take the band pin. startup.sp needs no change: `signoff sim
    design/band2.toml startup --corner slow --samples 0 --at band=1` on commit b6f17cb reads
    t_bias_us 1.283 us (case b, the en edge; case a 0, the core's current within 0.02% of final from
    0.5 us after the ramp), well before the final-value window 4 to 5 us after t0, and case c's pins
    with I's AC peak at 40.75 uA over the run's last 2 us (44.9 at the ramp's end, settling);
    pin_ramp_ratio 1.081 (1.079 in the first band at slow in CI's run of commit f9a5940, pending
    pin_ramp; no second-band row); 4.2 run-folder minutes. enable.sp at the first band's times
    (`signoff sim design/band2.toml enable --corner slow --samples 0 --at band=1`, same tree) read
    pin_spike_ratio 0.882 and pin_reen_dc_ratio 0.923 in 3.9 minutes, but a copy of that run's deck
    with the pins written out (ngspice in a scratch folder) shows the windows reading the second
    band's start at another phase: the legal high's AC peak over 6 to 8 us after the edge is 42.64
    uA, the start's overshoot, against 40.84 at 15 us, so the bound was 1.3% loose; and each
    restart's mean 1.5 to 2 us after a re-enable (72.8 uA) falls on the release itself, pin I's mean
    79.6 uA over the next 0.5 us. Each edge's largest pin current (124.8 to 125.1 uA) came 1 to 2 us
    after it, inside its window, and none larger after (at most 123.6 uA up to 6 us after the last
    re-enable). So enable.sp now doubles, with the band pin high, every wait after an edge and every
    window, as loopstep.sp does, and keeps the times en stays low (1, 0.2, 3 us): `signoff sim
    design/band2.toml enable --corner slow --samples 0 --at band=1` on commit 45c92c1 (enable.sp as
    committed there, the cells of b6f17cb) reads pin_spike_ratio 0.891 (the largest pin current
    125.07 uA over a bound of 140.36), pin_reen_dc_ratio 1.005 and the AC peak 41.24 uA, in 6.5
    minutes; with bias_start 1.283 us, all three new rows met, so no new pending row. In the first
    band the new deck reads what the old one read at slow (`signoff sim signoff/evlogq.toml enable
    --corner slow --samples 0` on that tree against commit b6f17cb's deck run by ngspice in a
    scratch folder on the same run's header and cells): every figure that a row judges the same to
    the last digit (pin_spike_ratio 0.9052794, pin_reen_dc_ratio 0.9658939, peak_en07_ua 41.80698,
    idd_dis_ua 0.007065893), and pin_reen02_ua and pin_reen3_ua, which no row judges, 0.008 and
    0.001 uA apart (the edges' times now sums of parameters). make band2 costs about 10.7
    CPU-minutes more for the two runs.

## The model in both bands, and its balance

159. **The model in both bands, and where its balance sat off the transistors' (model_balance,
    model_freq_band2).** Every figure below is from `signoff sim` of one bench at one corner
    (`--samples 0`) on the drawn core (integ_ni and integ_inv extracted, the other blocks from
    their schematics), first band unless named; the second band's runs are `signoff sim
    signoff/band2.toml model --at band=1`. The transistors' vk is CI's osc of commit f9a5940
    (0.886 / 0.917 / 0.869 V at tt / slow / fast), the plant's the servo_ac bench's.
    - The two-band model (commit 80f2237). Note 135's model and bench, taken back in commit
      2738f1d, are back on note 157's integrators' taps (w0 no lower than at a tenth of I_B):
      the band pin (vdd vss en band iamp ioi ioq), each bank's capacitance from the cells at the
      corner, the block decks with bsw high and the transistor deck with the band pin high in
      the second band, one model line for both. Nothing of it stalled: at tt in the second band
      model_freq_band2 reads 0.060% (f_model 4.7949 against f_tr 4.7978 MHz), t_env10 12.73 us,
      the loop overshoot 21.77%, the model's vk 0.973 V; the first band reads model_freq 0.476 /
      0.539 / 0.388%, model_settle 6.93 / 6.03 / 7.33 us, loop overshoot 16.51 / 11.15 / 23.53%
      and vk 1.009 / 0.966 / 1.005 V at tt / slow / fast, note 157's figures; servo_rz on a
      patched copy at tt 23.87 us, caught. The stall of note 138 was the integ_inv tap's
      stiffness that note 157 found.
    - What the block decks read wrong, found by reading each deck's waveforms at tt. (1)
      integ_inv_gd read vk0 and gd while its servo still rang after the release and after the
      step (vk swinging 0.77 to 0.80 V over the window before the step): run to 12 us with the
      step at 7 us, vk settles within 0.1 mV by 5 us and 4 us after the step at each corner and
      in the second band, and reads vk0 0.7737 V (0.7898 in the ringing) and a move of -41.65
      mV (-56.85), so gd 2.623 uA/V (1.922); slow -32.43 mV (-33.40), fast -53.12 mV (-84.10).
      It is linear: steps of -0.45 and -0.9 uA move vk by +124.5 and +249.3 mV at tt, -41.5 mV
      per +0.15 uA as the step itself (-52.86 at fast, -32.45 at slow), up to vk0 + 317 mV.
      (2) integ_inv's phase was fitted over a mean that drifted 2 uA in the read window (the
      deck's servo at 100 kHz): 2.539 deg plain,
      2.173 beside a straight line; with the servo at 300 kHz the mean drifts 0.5 uA and reads
      2.320 / 2.238 (500 kHz: 2.320 / 2.203). (3) integ_ni's phase was read against the drive,
      two diodes upstream of integ_ni's input (the drive's log on n1 and its follower in q2's
      place): 0.671 deg against the drive, 0.377 against V(n1), 0.071 against V(in). (4) The
      decks' bias stand-ins: pg and nc were diodes on an ideal I_B and pc sat at vdd - 1.45 V,
      1.7 mV, 0.7 mV and 142 mV off the running loop's rails at tt (pg 1.7305, pc 1.4421, nc
      0.8816 V, read in the loop deck below); with the rails at ptat_bias's levels integ_inv's
      unit-gain frequency reads 9.337 MHz (9.249). The I_DC line stays a diode on the drive's
      10 uA: ptat_bias's deck reads nref 0.8137 V where the loop sits at 0.8196, and on that
      level integ_inv's deck lost its state (its I_DC 4% off the drive's).
    - The transistors' own balance. The plant (servo_ac at tt) reads dsigma/dvk -10.89 per V.us
      and its balance at nc + 4.24 mV, 0.886 V; the model's own slope gd/(2*C1*nf*V_T) was
      -7.67 with the ringing gd and is -10.54 with the settled one. A new deck,
      benches/model/loop_phase.sp (the plant's loop, vk held at nc - 50, + 4 and + 50 mV, a 0 V
      source between integ_ni's copy and integ_inv's input), with loop_phase.py (each signal
      fitted as a line plus e^(sigma*t) times a sine, so that a growing run reads its phases as
      a steady one) reads each integrator's excess phase in the running loop. At tt, over the
      runs at + 4 and + 50 mV (37.7 and 23.6 uA of envelope): integ_inv from the copy to c1
      -0.492 and -1.484 deg, to ab 0.031 and -0.962, that is 21.58 deg/V of damping against the
      model's 20.36 (gd 2.641 uA/V at 9.444 MHz); integ_ni from ab to the copy -0.001 and
      -0.006 deg; c1 to ab 0.523 deg, where integ_inv's deck, its out unloaded, reads 0.330.
      Carried to the deck's vk0 along that line, integ_inv's c1 reads 1.924 deg against its
      deck's 1.925 (the stand-ins of (4) as they were). What the decks still leave out, at tt:
      integ_ni's input on ab (0.19 deg), and the damping 6% steeper at f0 than at DC. With all
      of ptat_bias's rails held by ideal sources at the loop's own means the loop's excess moves
      0.07 / 0.06 / 0.08 deg at tt / slow / fast (their ripple, 0.6 to 4 mV p-p on pg, 3 to 8 on
      pc, 9 to 13 on vcas0, does not set the balance), and with the decks' stand-ins of (4) in
      their place it reads 0.19 / -0.15 / 0.41 deg less (their levels do); with integ_inv's
      input driven by an ideal copy of integ_ni's current, 0.003 deg at tt and 0.001 at fast.
    - The drive's frequency. The AC decks drove at 9.6 MHz at every corner. At fast, with vk at
      nc + 4 mV, integ_inv's deck (its input DC lowered 0.384 uA so that its servo holds vk at
      0.8602 V) read -0.802 deg from the copy to c1, where the loop with integ_ni's input
      behind an ideal follower of ab (so ab unloaded, as in the deck) reads -0.306; driven at
      the loop's 11.399 MHz the deck reads -0.302 there, and c1 to out 0.182 against that
      loop's 0.192. The follower itself takes 0.19 deg of the loop's excess at tt and 0.21 at
      fast (c1 to ab 0.523 and 0.515 loaded, 0.196 and 0.192 behind it): integ_ni's input on ab.
    - The mend, three commits, the model's vk at tt / slow / fast after each against the
      transistors' 0.886 / 0.917 / 0.869 V: integ_inv_gd read over 6 to 7 and 11 to 12 us
      (refusing a window whose halves differ by more than 5% of the move), integ_inv's deck
      servo at 300 kHz and its fits beside a straight line, integ_ni's phase against V(in)
      (commit f061792: 0.888 / 0.937 / 0.840 V); the integrator decks' pg, pc and nc at the
      levels ptat_bias's deck reads, pg_1, pc_1 and nc_1 (99f0bc5: 0.886 / 0.915 / 0.845 V;
      model_freq 0.110 / 0.035 / 0.174%); integ_inv's and integ_ni's decks driven at the
      transistors' frequency, the transistors run first, the decks to 8.4 us for 20 whole cycles
      at slow (77ec6ab: 0.884 / 0.912 / 0.871 V). On commit 77ec6ab: model_freq 0.094 / 0.029
      / 0.194% (f_model 9.4426 / 7.9104 / 11.421 against 9.4337 / 7.9127 / 11.399 MHz),
      model_settle 1.40 / 1.33 / 1.43 us (t_env1 5.74 / 2.46 / 6.51), the loop overshoot 12.51 /
      10.92 / 17.03%; the decks' vk0 0.7798 / 0.8383 / 0.7247 V, gd 2.640 / 2.193 / 3.158 uA/V,
      phi_inv 2.026 / 1.850 / 2.131 deg, phi_ni 0.080 / 0.042 / 0.183 deg. The second band:
      model_freq_band2 0.451% at tt (f_model 4.8195 against 4.7978 MHz; 0.344 / 0.682% at slow
      / fast), vk 0.848 V against the plant's balance there, nc - 29.23 mV = 0.852 V (servo_ac
      --at band=1 at tt, dsigma/dvk -5.703 per V.us). The model's settling after en is now near its
      preset, so t_env10 falls from 6.93 to 1.40 us at tt; the loop overshoot after the iamp
      step (12.5% at tt against the transistors' 0.32% in loopstep) did not move with the
      balance, and what sets it is not found.
    - What the decks still leave out: integ_ni's input on ab (about 0.2 deg of the loop's
      excess), and the damping 6 to 9% steeper at f0 than at DC (21.58 / 28.27 / 17.28 deg/V
      in the loop against the model's 20.36 / 26.00 / 15.97); at the balance the two offset
      to within 6 mV at each corner.
    - servo_rz. With the balance right, the fault's envelope is a limit cycle of about 8 us
      (crests 38.2 to 47.4 uA from 3 to 25 us about a final 41.8 uA), and model_settle reads
      5.63 us on a patched copy of commit 77ec6ab at tt (5.53 on 99f0bc5, 12.47 on f061792):
      within the row's 10 us, so the fault no longer fails it. The transistors agree: osc at tt
      on a patched copy of 99f0bc5 reads a limit cycle of about 8 us and 8% (crests 38.0 to
      45.7 uA from 3 to 17 us, no settled window), so a 10% band cannot catch this fault on
      either. model_loop_overshoot reads no figure under it (the envelope still drifts at the
      run's end), so that row fails.
    - Pending: model_balance and band2:spec:model_freq_band2 come off the list, both met.

## The cells' comments and the README's results

160. **What the cells' comments and the README's Results section held.** The comments of
    cells/band_sel, centre, integ_inv, integ_ni, peak_det and ptat_bias are now labels, port
    lists and one or two lines of sizing reason beside the devices; no device line changed. The
    trials and figures that they carried up to commit b6f17cb stand below, cell by cell, where
    no earlier note held them, each beside the note that it belongs with. The comments named no
    run for these figures; each is given as the comment gave it.
    - band_sel (notes 130 and 132): the receiver's crowbar bound, well under 1 uA, is judged at
      band = 0.3·vdd at the fast corner, 0.9 V at 3.0 V, ff, 105 C, as en's in ptat_bias. bsw
      follows dl, so each ground-side plate sits at vss while the macro is off, where its
      switch's junction is unbiased; the driver (8/0.5 and 4/0.5) moves its 0.9 pF of gates in
      about 10 ns, long before the states' precharge is done.
    - centre (notes 96, 97 and 100): qt's base current, each trim's one DC load, is about 14 nA
      at tt and 7 to 20 nA over -40 to 105 C; against the built loop's 0.55 uS it stood 25 mV of
      the midpoints' difference, 3% of I_DC on the mean (note 97's 62 mV and 8% were on the
      first cut's 0.23 uS), hence the base-current replica. Under its vcas1 cascode the
      replica's collector sits at about 0.6 V of V_CE; the follower's Vgs alone set it over 1.5
      V (note 100: 1.718 V at slow). The trims run about 0.1 us after the states' release, so
      that the first cycles' start transient is not integrated; held, vbt's wiring cannot pull
      a trim across the rails' rise, nor the held states' offsets charge it (note 97's free
      trims). The zeroing switch is a transmission gate because vbr runs from about 0.5 V while
      the rails rise, where the P half is off, to 1.5 V and more, where the N half is off.
    - integ_inv (notes 1, 25, 26, 29, 35, 40, 43, 49, 56, 115, 124, 130, 133 and 153): 5 pF of
      state cap gave 9.1 MHz at tt; 4.76 pF puts f0 5% above that, so that the slow process at
      105 C stays above 7.5 MHz. The open bank hangs about 0.13 pF on c1 through its far plate
      p1 (its switch's drain and the plate's wiring) and c1's own wiring 10 fF more; 55.45 um in
      place of 56.3 takes both back (note 130: 55.7 read 9.35 and 55.2 read 9.51 MHz; note 133:
      9.430 MHz at tt on the drawn core). The bank at the fixed cap's own size, against the
      state node's whole capacitance, gives the band ratio 1.965 at tt on the drawn core (note
      130). The bank switch, 160/0.45 in 4 fingers (note 153): 11 ohm at fast (17.7 ohm for 100
      um at 105 C), a loss angle of R_on/13.6 kohm, 0.05 deg. q2's N sink as four 16/2 in
      series draws 0.62 mV a sigma; the stacks, each device's mV of vk per mV of threshold
      (xmn2 17.9, xmpo 13.6, the damping mirror 5.3, the tail 3.4, xmds 3.1) and the sizes
      before them (a 4/2 tail, 4/4 mirror units, a 1.8/2 xmds) are note 124's. An N copy
      sinking from detb would need detb above about 0.5 V at slow, over its trough at balance
      (0.36 to 0.43 V, note 56). xcpre at 19.5 um: note 133 (pre's route past the bank, 47.5
      against 19.6 fF; env_settle 6.58 against 4.18 us at tt). The other history that the
      comments held: the mirror on the state node that cost 13% of frequency (note 1), the
      I_B/4 source cut while disabled (note 25), the squared release (note 26), the P diode in
      the pin's path that doubled the pins' HD2 (note 43), the nn floor's leak of 0.4 nA at tt
      and 3.5 nA at fast (note 49) and xmds 10% under I_B/4 (notes 29, 35, 40 and 115).
    - integ_ni (notes 26, 115 and 130): through 4 R_B alone the kick cap was a lossy shunt on
      c2 at f0, the envelope decaying at -0.8e6 1/s; with kk held at vss through xmkz's 0.3
      kohm the loss is 0.02e6 1/s. In the first band the kick cap's bank floats behind its
      switch's junction and is never kicked. The kick cap's 0.43 pF is note 115's.
    - peak_det (notes 53, 54, 88, 91 and 93): an rppd Rb's own well capacitance took 9% of the
      base AC at f0, a share that moved with f·R·C and the balance with it (note 54: 61.8
      against 67.3 kohm per A), hence rhigh; the 7/8 tap keeps the gain near 0.29 V per unit of
      ln A. The output filter (50 kohm, 0.3 pF, 15 ns) takes the hold's 4·f0 ripple down about
      three times, where a hold three times larger would add 80 ns of lag (note 53 for the
      single hold). Without the I_B/4 bleed, cf floated to vcas1 - Vt over vh at vss, 1.54 V of
      V_CE at slow (note 88: 1.542 V); without the I_B/2 bleed, cr did, 1.60 V at slow 0.45 us
      after en (note 93). vref from R·I_pd sat at 0.40 V and followed I_pd 2.9 times over; from
      vbb = Vbe + 0.25 V (1.0 V at tt) it sits near 0.62 V (note 88). With a lower replica
      offset the target falls under the release's own amplitude and the envelope settles
      slowly at slow (note 91). With the replica at 0.65 times the crest current the detector
      drifted -53 uV/K at tt; at I_B·0.6, 2.4 times the crest current, V_T·ln of the ratio
      rises 75 uV/K and cancels it from -40 to 105 C (note 54).
    - ptat_bias (notes 2, 13, 32, 33, 93, 101, 107, 108, 116, 120 and 124): no NPN here dissipates
      over 20 uW, under 0.3 K with the kit's rth. At en = 0.3·vdd (0.9 V at 3.0 V, ff, 105 C)
      inv1's nmos is half on; inv1 still slews its gate loads in tens of ns. Fed to the switches
      straight, ek's slow fall switched the core off over 80 ns, and the run at fast stopped
      with a time step too small, hence its two inverters. With vcas0 and the I_DC line dropped
      at once at en's fall, the cells' state nodes pushed up to 2·I_B into iref through the
      precharge until vcas0 rose, and the line overshot the windows by half (note 101's
      re-enable). xmis1 moves the re-enable little with the rails held (note 101). The hold
      buffer (note 108): sensing hx at enb's fall, hb travelled from off to 1.6 V with the sink
      on and iref sank 130 mV for 0.4 us, hence the handover; xmhb's 0.3% cancels -0.9 mV
      (-0.87); hb and hx tied to the diode failed the disabled operating point at fast; the held
      imbalance reaches -4.5 to +6.2 uA under mismatch (note 107) and the state caps (4.76 pF
      behind 2 kohm each) sit on the follower's 1 kohm. The I_DC P mirror: vcas1 sits only 0.2
      V under vdd at slow (0.54 + Vbe 0.81 + Vgs 1.05 with body effect, at 2.5 V), and l = 2 um
      keeps the copy error over V_DS of 0.2 to 1.1 V to about 1%. The line cap (notes 116 and
      120): pr lags vdd by a few mV for about 15 ns; inside a fifth of a period that charge
      kicked both states, 18% on the envelopes after a 0.1 V step in 10 ns; on nref from the
      start the cap made the line slew for 0.4 us at every enable edge, with the pin followers'
      collectors at 1.7 V. vcas0: I_DC is flat over temperature and R0 moves -10 / +10% over
      the res corners. R1 (note 93): vcas1 rises 58 mV at fast and 28 mV at tt against an R1 of
      1.05·R0 alone, and stays put at slow; integ_inv's xqh had 0.281 V of V_CE at fast before
      it. vcas1's 150 kohm: up first, vcas1 let the pin stages' copies draw current while their
      vcas0 cascodes were still off, and the pin diodes overshot in a 10 ns spike to 134 uA at
      tt (note 33, with nc's four units and the 2.1 times). The nc diode's units: 17.9 mV of vk
      per mV of its threshold through integ_inv's q2 sink (note 124). The clamp xmncl (note 32):
      it leaks 50 nA at fast, which still flows in the diode. enb's delay: released with the
      rails still settling, the hold took up the rails' overshoot, vpk 0.7 V above vref at slow
      and the servo at full damping for 6 us (note 13).
    - The README's Results section now holds its two tables and one line on the CI run of commit
      f9a5940 that made the first. The rest of its text stands here or where it points. The
      figures are the drawn core's in the first band (the band pin low): integ_ni and integ_inv
      from their extracted layouts, with the second band's banks drawn and open, the other
      blocks from their schematics, all with estimated wire loads (notes 91 and 102), the banks'
      switches in fewer fingers (note 153); quad_mismatch's seeds run at its locked 2 ns step;
      the rows of each drawn cell alone come from `signoff run signoff/integ_ni.toml` and
      `signoff run signoff/integ_inv.toml` in the same run, and the model's rows from its model
      bench (models/evlogq.va against the transistors, each from its own block decks and run);
      osc steps at 1 ns at tt and slow and 0.4 ns at fast (note 64). The corners are the
      datasheet's (section 3, Pins and operating conditions). osc also prints each pin's mean
      and trough, vref's and vk's means, Q's swing over I's and the two converged trims; a run
      whose window fails prints only those and its cycle count, so that the trim rows still
      judge it. The planted faults and the rows that each must fail stand in signoff/evlogq.toml
      and signoff/integ_ni.toml, each described in its patch's first lines; no_kick no longer
      fails settle, since the faster loop grows the oscillation from the release itself, and
      stands pending as a listed miss, long_release its successor (note 77); swap_pins is judged
      on quad at tt alone (note 92). The second band's rows are in signoff/band2.toml, run by
      `make band2` and not by CI, since both bands cost about 260 CPU-minutes on this host
      against CI's 200 (pending pilot_band_2 and ci_cpu, note 136); `make band2` on commit
      a6b0cdf (both bands, 287 CPU-minutes, 43.5 wall minutes, note 138) met every second-band
      row at each of its corners on the drawn core but env_settle_band2 at slow (15.36 us
      against 14) and model_freq_band2 (the model holds the first band only). CI's runs of
      commits ae7e5ec and ed72308, with their verdicts, minutes and units, are note 156's; the
      earlier runs bench by bench are notes 149 and 156. Where each figure got where it is:
      notes 52 to 62 for the four-phase detector, 63 to 69 for CI's time and the mismatch runs,
      82 to 95 for the operating points under mismatch, 96 to 98 for the centring loops and the
      one I_DC line, 101 to 110 for the re-enable, the wire loads, the budget's rerun, the pin
      stage, the seeds' causes and the hold buffer, 112 to 123 for CI's time, the supply step and
      the supply-good level's attempts, 124 to 129 for vk's balance, the matched stacks, the
      seeds and the start, 130 to 140 for the second band, 142 to 149 for the forced states, the
      trims' clamps and the centring phase in the hold, 150 to 156 for the supply step's phase,
      the running loop's gain, servo_ac's plant from benches and the lean switches.

## The supply-good level, fourth attempt

161. **A supply-good level with one operating point; the disabled operating point at 27 C
    (pin_ramp, attempt 4, not landed).** Built in ptat_bias's enable receiver (commits e7e7cd1,
    278761a and 9ae9e21 on branch ramp): a third inverter gives ens, enbi at full drive; the
    second attempt's comparator (a 1.2 Mohm rhigh divider of vdd against one Q-unit diode fed
    from the divider's top through 0.54 Mohm, with the PTAT offset of a 64/0.5 against 4/0.5 P
    pair and a 2/2 into 64/2 N mirror in weak inversion, note 119) without its hysteresis switch, its output ug into an N
    stage on a 1/20 pull-up, since ug swings only to the pair's tail, under vdd (an inverter
    there drew 30 uA of crowbar at fast), and an inverter to sg. sg low holds rd up through a 1/0.5
    P device over rd's I_B/4 sink, so enb, and with it every other block, waits for the supply,
    while the core, the late disable and dl never see the level. With en low, ens switches off
    the divider's top and the tail and takes ug, the tail and the mirror to vss.

    Why it has one operating point: from vdd to sg each node is a single-valued, monotone
    function of the nodes before it (us is vdd through a switch, ut a tap of us, ux the one
    crossing of a diode's rising current with a resistor's falling one, um and ug the outputs of
    a pair and mirror whose currents each rise or fall with their inputs, ub an N stage on a
    fixed load, sg an inverter), and nothing after sg feeds back into the chain: there is no
    hysteresis and no path from sg, rd or enb back to it. sg drives rd alone; rd, rdb and enb
    drive the hold buffer's handover and the line cap's switches, none of which feeds the core,
    ek or dl. So the operating point with en high is the core's problem of the cell without a
    level, with a feedforward tail that has one solution at every vdd. The second and third
    attempts gated enx, so the solver had to start the core in one step at the gmin or source
    step where the comparator turned (note 121); this level holds nothing that the core needs.
    A rising and a falling supply cross the same level, and the start's own delay is its filter:
    rd's fall through 0.6 pF, about 0.5 us after sg rises. Without hysteresis, a supply that
    sags at the release through a source impedance can cross the level again (review P4); no
    bench feeds vdd through one.

    The level, from a dc sweep of vdd with en tied on ptat_bias alone (the corner's models, the
    project's spice options): sg and enb turn at 2.317 / 2.422 / 2.212 V at tt / slow / fast
    (within 1 mV of each other; Rb 389 um, tuned from 376.7 um, 2.492 V at slow, and 397 um,
    2.392 V), 0.22 V above the 2.1 V that an enable edge needs at tt, 0.09 V above slow's 2.33
    V and 0.06 V above fast's 2.15 V (note 117), and 0.078 V under slow's 2.5 V supply. The
    comparator is the second attempt's less its hysteresis switch, whose mismatch read 15.4 mV at
    one sigma at slow one device at a time (note 119); it was not read again. The level draws
    16.8 / 12.3 / 23.0 uA more with en high at tt / slow / fast (ptat_bias alone, op: 155.0 /
    121.5 / 199.6 uA against 138.2 / 109.2 / 176.6).

    `signoff sim` one bench at one corner, `--samples 0`, on commit 9ae9e21 (build/ramp_BENCH_C):

    | bench | rows | tt | slow | fast |
    |---|---|---|---|---|
    | startup | pin_ramp_ratio | 0.8911 | 0.9168 | 0.8805 |
    | startup | bias_start (us) | 0.8991 | 1.157 | 0.7429 |
    | enable | idd_disabled (uA) | 0.00719 | 0.00787 | 0.0275 |
    | enable | en_low (uA at 0.3·vdd) | 0.0652 | 0.0165 | 0.185 |
    | enable | en_high (uA) | 42.11 | 41.76 | 43.47 |
    | enable | iamp_disabled (V) | 0.726 | 0.810 | 0.622 |
    | enable | pin_spike | 0.9003 | 0.9114 | 0.8513 |
    | enable | pin_restart | 1.0035 | 0.9367 | 0.9956 |
    | vce | npn_vce_max, npn_vce_min, npn_veb_rev (V) | 1.373, 0.4149, 0.2488 | 1.415, 0.4473, 0.2033 | 1.302, 0.3465, 0.508 |
    | model | model_freq, model_settle, loop_overshoot | stops at ptat_bias's deck | 0.53%, 6.027 us, 11.15% | stops at ptat_bias's deck |

    pin_ramp's largest pin current sits at 125.2 / 128.6 / 124.9 uA (bound 140.5 / 140.2 /
    141.9), reached at vdd 2.448 / 2.500 / 2.554 V, after the release, against 1.067 / 1.079 /
    1.069 on the receiver without a level (the README's run). Commit e7e7cd1 (the same level,
    rd's sink through a switch on sg) read 0.8913 / 0.9173 / 0.8808 and bias_start 0.9006 /
    1.160 / 0.7443 us, and enable at tt on commit 278761a read pin_spike 0.9004 and
    pin_restart 1.0027. osc at tt on commit 9ae9e21 reads freq 9.4323 MHz, thd_i 0.321%, thd_q
    0.488%, quad 0.183 deg, env_settle 5.052 us, vk_ripple 2.08 mV and idd 0.507 mA, against
    9.4323 MHz, 0.321%, 0.488%, 0.183 deg, 5.049 us, 2.08 mV and 0.490 mA on the receiver
    without a level (the same run on the tree of the branch's last commit, whose cells are
    commit 9540562's, build/ramp_osc_tt_base).

    The model bench at tt and fast stops in its ptat_bias deck, at the operating point with en
    low at the full supply before the transient at 27 C (tt's first, fast's third, with the
    deck's nodesets); at tt the second, at -40 C, then stops the same way. That operating point
    fails on the receiver without a level too: gmin stepping, true gmin stepping and source
    stepping all fail at 27 C at tt and fast, and the deck runs only because ngspice's transient
    operating point, started after them, lands. With the level it does not land: it stops at
    its initial time point (trouble named on xqud, or on xqr or xq2a as the circuit is varied),
    with KLU reporting a singular matrix at an internal node of xrud or xrc1. Started alone
    (`optran 0 0 0 100n 10u 0`, no stepping before it) it lands on both cells, so it is what the
    failed stepping leaves behind that stops it. ptat_bias alone, op at the full supply, the
    corner's models and options, no nodesets (commit 9ae9e21 against the receiver without a
    level): en high converges at tt, slow and fast on both; en low fails at tt on both, and with
    the level also at slow; en at 0.3·vdd fails at tt on both, and with the level also at fast;
    en low with the model deck's nodesets fails at tt on both, and with the level also at slow
    and fast. Without KLU the disabled op at tt converges on both. A fresh op at each `.option
    gshunt` from 1e-3 to 1e-13 S converges on both cells at tt with en low, and fails at 1e-14 S
    and at 0: what stops the last step is nodes that only off devices hold with the core off,
    whose voltage moves as the shunt falls (from 1e-11 to 1e-13 S: pa 0.08 to 2.67 V, pb, pna
    to pne 0.05 to 0.67 V, sua and sub as pa, eka, npm and rdn; and the model deck's own lpa,
    between its P unit and P cascode, with pg and pc both at vdd). rd's sink through a switch
    added one more (rdg, named singular), taken out in commit 278761a.

    Tried on scratch copies of the cell, each on the model bench's ptat_bias and servo_ota decks
    at tt, slow and fast (ngspice of the two decks alone on the bench's cells, 30 s a set; PB
    lands or stops at tt / slow / fast, SO the servo_ota deck): commit e7e7cd1 PB stop / lands /
    stop, SO lands at all three; us and ux too to vss with en low (commit 278761a) PB the same, SO
    stops at slow (its op with vdif = 0.6 V); only um to vss (commit 9ae9e21) PB the same, SO
    lands at all three; the Q unit swapped for an ideal diode PB stop / lands / lands; the
    reference on the core's vb in place of its own Q unit (no new NPN) PB lands at tt, stops at
    fast; an N diode as the reference (not usable: its threshold moves the level the wrong way
    at both ends) lands at tt, stops at fast; iamp's diode as the reference PB stop / stop /
    lands, SO stops at slow; ux without its 0.6 pF PB stop at tt, lands at fast; switches on
    dl or dlb that hold pa, pb, pna to pne, sua, sub, eka, rdn and n1 with the core off (one on
    npm drew 107 uA through xmps): the disabled op of ptat_bias alone at tt converges without
    nodesets, PB lands at tt and slow and stops at fast at 105 and 27 C, SO stops at tt. With
    `.option rshunt=1e12` the receiver without a level lands every deck at every corner (tt
    without the transient operating point); with the level (commit 9ae9e21) PB lands at tt and
    slow and stops at fast at 105 and 27 C. So no variant ran every deck at every corner, and
    which one lands where follows no part of the circuit: the disabled operating point at 27 C
    is not reached by construction on either cell, and the level moves which corner the
    transient fallback saves. It did not land: the cell on branch ramp's last commit is the
    receiver without a level, and pin_ramp stays pending with this attempt's figures. What
    would land it is a disabled state in which every node keeps a DC path with the core off,
    the cascoded loads of the other blocks and of the benches among them (pc at vdd leaves each
    P unit's drain held by off devices only), so that the disabled operating point converges in
    gmin stepping rather than through the transient fallback; not built.

## The amplitude loop's budget (review R45)

162. **Every time constant of the start and the loop, and the window's start against the tail.**
    The figures of the first band on this tree (servo_ota with its lead): the transistors' loop
    from loopgain in CI's run of commit efbde59 (the same circuit, note 157), the servo's and
    detector's from the model bench's block decks at each corner (build/mdl2_CORNER, note 157),
    the rest from the notes named. At tt / slow / fast:

    | time constant | tt | slow | fast | from |
    |---|---|---|---|---|
    | crossover of the running loop, 1/(2*pi*loop_fc) | 0.503 us (316.3 kHz) | 0.532 us (299.4 kHz) | 0.458 us (347.5 kHz) | loopgain, note 155 |
    | phase margin of the running loop | 68.95 deg | 67.63 deg | 69.48 deg | loopgain, note 155 |
    | the servo's zero, Rz*Cc | 2.585 us (61.6 kHz) | 3.077 us (51.7 kHz) | 2.146 us (74.2 kHz) | servo_ota deck: rz 495.9 / 536.8 / 457.1 kohm, Cc 5.213 / 5.732 / 4.694 pF |
    | the lead's doublet on Gm, zero / pole | 395 / 481 kHz | 249 / 310 kHz | 710 / 826 kHz | servo_ota deck, note 157 |
    | vk's pole pair | 10.15 MHz, q 1.76 | 8.77 MHz, q 1.85 | 10.89 MHz, q 1.58 | servo_ota deck |
    | the detector's lag (hold and T/8 refresh) | 66.1 ns | 78.4 ns | 56.1 ns | peak_det deck |
    | the detector's bleed on a falling crest | 0.534 V/us | 0.361 V/us | 0.701 V/us | peak_det deck |
    | the detector's coupling to the means, 1 pF * 592 kohm | 0.59 us | | | review R37 |
    | the centring loops after the release, C_t*nf*V_T/(Gm*0.79 V) | 0.62 us | | | note 96 (centre's first cut) |
    | the centring loops while held | held at zero until about 0.1 us after the release; no centring in the hold (R42, pending start_trims) | | | note 96 |
    | the release after en (enb's delay and the release ramp) | about 1.4 us | | | osc at tt, note 156 |

    The crossover, the detector's coupling and the centring loops lie within 0.5 to 0.62 us of one
    another at tt (R37): a mean's move after the release reaches the detector as amplitude on the
    loop's own time scale. The tail that sets when a seed is settled is the servo's zero: Cc must
    travel each seed's balance offset, and the envelope's error, about 0.59% per mV of Cc's
    distance (review R44), decays with Rz*Cc. The window opens 11 us after en (osc's window, 5.9
    us long; the locked row). A seed of 3 sigma is within 1% by t_rel + Rz*Cc*ln(0.59%/mV *
    3*sigma_vk / 1%): with sigma_vk 34 mV (vk_balance, CI's run of commit 12d204a) that is 1.4 +
    10.6 = 12.0 us at tt, 1.4 + 12.6 = 14.0 us at slow and 1.4 + 8.8 = 10.2 us at fast, and with
    the architecture's 25 mV 11.2 / 13.1 / 9.5 us. So at tt and slow a 3-sigma seed of vk's
    balance is not within 1% at the window's start on this loop, even at 25 mV, and the seeds
    that fail quad_mismatch on time (note 156) are the slow tail's, as R45 found. What would meet
    it is a faster tail with the margin held: a zero at about 1.5 times the frequency (Rz*Cc near
    1.7 us at tt) with the lead's phase kept, or a large-signal path in the servo; neither is
    built. The lead of note 157 leaves Rz*Cc as it was.

## A faster tail: the lead across two units and a smaller Cc (review R45)

163. **The servo's zero 1.5 times faster with the margin held.** Note 162's budget put a 3-sigma
    seed of vk's balance 1% off at the window's start at tt and slow, on the servo's zero, Rz*Cc.
    A faster zero costs phase at the crossover (the PI part's lag atan(f_z/f_c)), so the lead
    grows to pay for it: 1 pF across two of Rd's four units (xcl from d1 to d3), a doublet an
    octave wide in place of a third of one, and Cc and its second-band bank 48.1 um square in
    place of 58.9 (2/3 of the area), so Rz*Cc falls from 2.585 to 1.709 us at tt. Probes on
    scratch copies of commit f331d05's tree, `signoff sim` one bench a corner: the two-unit lead
    with Cc kept read loopgain at slow 72.01 deg and 402.8 kHz; with Cc at 2/3 (the first band's
    only) 68.34 deg and 410.4 kHz, osc at tt env_settle 4.84 us and vk_ripple 2.43 mV, at slow
    5.53 us and 3.83 mV, and its 30 seeds at tt (osc at the 2 ns step, that netlist's draw, each
    read from the en edge) 27 of 30: seeds 3 and 23 dip to 0.01 and 0.10 of final after the
    release and are within 1% 14.4 and 12.2 us after en, seed 12 at 14.0 us; the five that read
    no figure on the slow tail in CI's run of commit f9a5940 (8, 13, 21, 24 and 29) are within
    1% 6.4 to 10.4 us after en there.

    Built (both bands' Cc at 48.1 um, the wire loads rewritten), this tree's runs at tt / slow /
    fast: loopgain loop_pm 71.76 / 68.35 / 71.98 deg, loop_fc 405.9 / 409.7 / 408.7 kHz; servo_ac
    servo_pm 75.64 / 70.18 / 71.50 deg, servo_fc 278.2 / 316.4 / 265.6 kHz; loopstep's
    loop_overshoot 0.546 / 1.90 / 5.09% and supply_step 6.242 / 7.751 / 2.95%, and at slow over
    the eight phases of note 157 (T = 126.4 ns) 3.997 / 4.732 / 4.882 / 3.405 / 5.928 / 6.961 /
    7.469% at k = 1 to 7, so at most 7.751%; settle at slow 2.868 us, start_m 0.568; the model
    bench (fit error in the band 1.52 / 2.44 / 1.67%, doublet ratio 1.67 / 1.80 / 1.51)
    model_freq 0.474 / 0.529 / 0.389%, model_settle 5.66 / 5.01 / 5.75 us, model_loop_overshoot
    15.79% at tt (24.92% at fast, where no row reads it); the fault servo_rz on a patched copy at
    tt model_settle 18.97 us against 10, caught. In the second band, osc at slow with the band pin
    high (`signoff sim design/band2.toml osc --corner slow --at band=1 --samples 0`):
    env_settle_band2 12.61 us against 14 (15.36 on commit a6b0cdf, note 134: the slow pole was
    Rz times the doubled Cc), 4.011 MHz, THD 0.180 / 0.114%, quad 0.079 deg, so that row comes
    off the pending list. The budget of note 162 on this tree:

    | time constant | tt | slow | fast |
    |---|---|---|---|
    | crossover of the running loop | 0.392 us (405.9 kHz) | 0.388 us (409.7 kHz) | 0.389 us (408.7 kHz) |
    | the servo's zero, Rz*Cc | 1.709 us (93.1 kHz) | 1.957 us (81.3 kHz) | 1.444 us (110.2 kHz) |
    | Cc at the corner | 3.478 pF | 3.824 pF | 3.132 pF |
    | the doublet on Gm, zero / pole | 216 / 360 kHz | 127 / 229 kHz | 401 / 606 kHz |
    | vk's pole pair | 10.77 MHz, q 1.20 | 9.84 MHz, q 1.24 | 10.89 MHz, q 1.29 |
    | the window's start for a 3-sigma seed, sigma_vk 34 mV | 8.4 us | 9.4 us | 7.3 us |

    (the detector's lag, its coupling and the centring loops as note 162 gives them). Every
    corner now lies under osc's 11 us, with 1.6 us to spare at slow. The seeds that die or dip
    after the release (3, 12, 23 on the probe's draw) are the start's (start_trims), not the tail's.

## The fault servo_rz on the merged tree

164. **servo_rz judged on the transistors' settling at tt.** On the tree that joins note 159's
    model balance and note 163's servo (commit e9fb807), the model bench at tt / slow / fast
    reads model_freq 0.111 / 0.045 / 0.173%, model_settle 1.29 / 1.33 / 1.96 us and
    model_loop_overshoot 11.52 / 8.77 / 17.97% (`signoff sim` one corner a run). With the fault
    (servo_ota's Rz one unit, a patched copy, model and osc at tt) the model reads model_settle
    4.25 us, within its 10 us, since its limit cycle of about 9% stays inside the row's 10% band
    (note 159), and model_loop_overshoot reads no figure; osc on the transistors reads the
    envelope of I drifting -3.46% and spanning 6.49% across its window, not settled, so no
    t_env1_us (on the final tree, commit 24fce1a, the model reads model_freq 0.096 / 0.019 /
    0.193%, model_settle 1.29 / 1.33 / 1.43 us and vk 0.884 / 0.912 / 0.871 V in CI's run, and
    CI's fault run reads osc unsettled, caught: note 165). The fault now names the row env_settle_tt, env_settle at tt alone (one osc run,
    as quad_tt carries swap_pins), which the unsettled window fails; the model's rows judge the
    model, not this fault. The model bench's fault run (about 5 CPU-minutes) gives way to one osc
    run at tt (about 2.5).

## CI on this tree

165. **CI's runs of commits f947f40 and 24fce1a.** Each a clean clone's `.ci/run` with an empty
    HOME and shared/ beside it, on this project's 8-core host. Commit 24fce1a (the tip of the
    code, the host idle but for it): rc 0, 240 tests passed, integ_ni and integ_inv SIGNOFF PASS,
    the macro SIGNOFF OPEN with 57 of 60 spec items met; its misses quad_mismatch (27 of 30
    seeds), pin_ramp (1.067 / 1.079 / 1.071) and force_recover (12 us at slow and fast; at tt the
    run stopped at 13.4 us on ngspice's timestep too small in ptat_bias's xq2a while a state was
    forced, so no figure) and the fault no_kick, all pending; swap_pins, long_release, ref_slip
    and servo_rz (now on env_settle_tt, note 164) caught. 29 wall minutes, 188.6 CPU-minutes,
    the longest seed 1.85 minutes, 101.9 seed units. Run-folder minutes (the run-minutes tool):
    osc's seeds 49.0, osc 21.7 (six runs: the corners, the load range's ends and the second band
    at tt), startup 14.7, enable 14.3, loopgain 13.1, force 10.7, tempco 10.1, loopstep 8.6, vce
    5.0, the faults 11.1, settle 1.7: 160.0, and the command benches model and servo_ac besides.
    Commit f947f40 (the same circuit; the model's decks before note 159's last commit; a
    helper's model runs and merges ran beside it for its first 10 minutes): the same figures on
    every row but the model's, 35 wall minutes, 225.5 CPU-minutes and 3.23 minutes for its
    longest seed (osc's seeds 68.0 run-folder minutes against 49.0), so a run beside others is
    no measure of the budget. The model's rows on 24fce1a: model_freq 0.096% at tt,
    model_freq_ends 0.019 / 0.193% at slow / fast, model_settle 1.29 us, model_loop_overshoot
    11.49% (the transistors' loopstep 0.546 / 1.90 / 5.09%: pending model_overshoot). Every
    other figure is the README's table. The 30 seeds, each read from the en edge (a reader of
    osc.txt: the envelope in 0.2 us blocks against the mean of the last 2 us): 27 read
    quad within 0.024 to 0.741 deg; seeds 3, 12 and 23 are within 1% of final only 14.4, 14.0
    and 12.2 us after en, seeds 3 and 23 after dipping to 0.01 and 0.10 of final after the
    release (their windows drift -17.2%, -9.8% and +2.9%); seven dip under 0.3 of final after the
    release (3, 23, 10 at 0.19, 21 and 26 at 0.21, 2 at 0.26, 24 at 0.28), the start's R36 and
    R42, not the tail's; no seed is dead at its window. `make spreads` on the run: f0 7.69 to
    11.59 MHz (ln f0 0.104 at one sigma), the half swing of I 19.8 to 60.6 uA, Q's swing over
    I's 0.737 to 1.849, vk 0.811 to 0.955 V (35 mV at one sigma), all 30 seeds' loops settled.
    The hold on this draw (CI's run of commit 24fce1a, each seed's osc.txt from the pins' rise, 0.45
    to 1.35 us after en, to 1.3 us after en): pin Q falls under 5 uA on 14 seeds (3, 4, 9, 10, 13,
    16, 17, 18, 20, 23, 24, 26, 29, 30) and pin I under 17 uA on nine (2, 3, 4, 9, 10, 15, 18, 23,
    24), seeds 3, 4, 23 and 24 both under 5 uA, as on note 156's draw: the hold still does not
    hold (start_trims). Each seed's mean and trough over the window (osc's post): means 52.1 to
    106.3 uA (I) and 57.3 to 109.2 (Q), troughs 17.9 to 56.1 and 25.5 to 63.4 uA, no pin at zero.
    osc's control nodes in the run of commit 24fce1a (osc.txt at each corner): vk's mean 0.884 /
    0.915 / 0.869 V from 3 to 6 us after en and 0.886 / 0.917 / 0.869 V over the window, within
    2.5 mV of it from 3 us on, its window p-p 2.4 / 3.8 / 2.4 mV (the 4*f0 refresh); vpk - vref
    over the window -0.1 / +0.1 / -0.1 mV; vref 0.620 / 0.607 / 0.643 V, 0.12 to 0.14 mV p-p. The
    bias rails are not in osc's record.
    Not run on this tree: make band2 whole (its rows read one `signoff sim` a corner where notes
    157, 158, 159 and 163 name them), make seeds-band2, a second seed draw.

## What the documents claim of loop_overshoot and of a start with en high

166. **loop_overshoot is read against an envelope still relaxing.** loopstep.py takes the
    envelope's final value as its mean over the 2 us before the supply step, 4 to 6 us after the
    iamp edge (8 to 12 us in the second band), and the envelope still falls there from its peak
    towards its settled value. The row's 25% holds on either reading, but the figure is an
    overshoot past that mean, not past the settled envelope, and model_overshoot compares the
    model with it. The datasheet's and the README's rows, the model section and the pending row
    now say so; no bench changed. The same pass narrows section 3's start with en tied to vdd and
    the breakdown table to what the benches ran: at the slow corner a start with en high on a
    rising supply can leave a state at its window's end (the next note), and npn_vce_max reads
    the states that the vce bench reaches with en rising after vdd.

## A power-up with en tied to vdd

167. **The release timer started released on a tied power-up.** enb, the internal enable that
    holds every block, falls once rd has been pulled from vdd to the inverter's threshold by an
    I_B/4 sink cascoded on vcas0 and nc. rd's 0.6 pF hung from vss, and only xmrdu (on while en is
    low) charged it. With en tied to vdd, xmrdu is never on, so rd started at 0 V on every supply
    ramp and enb was low from the moment the inverters ran: the states were never precharged or
    kicked, and centre's release timer, which follows enb, left both trims integrating from the
    start while the supply was still under the states' headroom. A state then reached its window's
    end, the centring loops wound both trims far off (-35 to -44 ln units), and a state at its
    window's end draws its trim through qt's base (R36). Fix: xcrd hangs from vdd, so rd rises with
    the supply on any ramp and enb stays high until 0.5 us after nc and vcas0 are up, as after an
    en edge; with vdd settled the timer's discharge is the same as before.

    The ramp bench (new, benches/ramp.sp: vdd from 0 V over tramp with en = v(vdd), both pins at
    vload, read to 30 us after the ramp; row ramp_settle, the time from the ramp's end until both
    envelopes stay within 10% of final, at most 10 us, the worst of five ramps at slow), `signoff
    sim` of ramp at slow, one run a ramp: before, on commit 739f5b9's cells with the bench added;
    the fix, on the cells of commit 4da61f2:

    | tramp | 0.1 us | 1 us | 3 us | 5 us | 7 us |
    |---|---|---|---|---|---|
    | before, 2 ns step (us) | 18.07 | 21.67 | dead | dead | 10.0 |
    | the fix, 2 ns step (us) | 2.91 | 2.50 | 1.85 | 0.34 | 1.93 |
    | the fix, 4 ns step (us) | 2.95 | 2.54 | 1.95 | 1.08 | 2.05 |
    | the fix, 5 ns step (us) | 3.08 | 2.67 | 2.12 | 1.41 | 2.16 |

    Before the fix the trims reached 11.8 and 14.7 ln units on the 0.1 and 1 us ramps, and on the
    3 and 5 us ramps pin I had no cycle in the run's last 2 us. After it the largest trim after
    the ramp is 0.128 (0.1 us ramp), and the final envelopes, vk (0.917 V) and the trims (-0.036,
    -0.010) are osc's at slow. On the 5 us ramp enb now follows vdd from about 1.6 us, falls at
    4.0 us with vdd near 2.05 V, and the oscillation is up by 4.6 us; on the 0.1 us ramp enb falls
    at 1.35 us and the start is an en edge's (settle at slow reads 2.84 us from the edge). The
    bench steps at 4 ns, 32 points a period at slow: nearly every step is at the bound, so the run costs
    in proportion to 1/tmax (655 CPU-s for the five ramps against 1,145 at 2 ns), the worst ramp
    reads 1.4% over the 2 ns reference and vk 3.4 mV under it; at 5 ns the worst reads 6% over and
    vk 7 mV under for 11% less time, so 4 ns is kept. The 5 us ramp's figure moves most with the
    step (0.34 to 1.41 us), since its envelope hovers at the band's edge; the worst ramp is the
    0.1 us one at every step.

    The largest V_CE through the 5 us tied ramp is read on the vce bench (the generated deck takes
    tramp: vdd ramped over it with en following, disabled at 10 us; row npn_vce_max_ramp at slow):
    1.398 V, against 1.77 V on integ_ni's pin follower xqh in the stuck state before the fix, and
    vce's own run at slow reads 1.420 V. Each at one corner, `signoff sim` on this tree: the model
    bench model_freq 0.103 / 0.013 / 0.203% at tt / slow / fast, model_settle 1.29 / 1.33 / 1.43
    us, model_loop_overshoot 11.6 / 9.0 / 18.1%; startup bias_start 0.899 / 1.132 / 0.743 us and
    pin_ramp 1.056 / 1.054 / 1.073 (the largest pin current at vdd 1.92 / 2.01 / 1.96 V: the
    30 us ramp releases the states near 1.9 V, still starved, so the pins' overshoot stays; pending
    pin_ramp); settle at slow 2.838 us, start_m 0.568; loopstep loop_overshoot 2.00 / 5.10% and
    supply_step 4.05 / 5.75% at slow / fast. supply_step at slow read 7.751% on the tree before
    the fix (the same run on a copy of commit 739f5b9), and the fix moves where the step lands:
    the benches' own power-up with en low (vdd over 0.5 us) is held now too. On the old cell
    xmrdu could not charge rd until vdd passed its threshold, so enb sat low while vdd rose to
    about 1.5 V (0.3 us into the ramp at slow) and the blocks came out of that ramp from another
    state; on the new one enb follows vdd (0.93 V at 0.2 us). After the en edge vcas0 then comes
    up 31 ns earlier at slow (1.545 against 1.576 us from t = 0, en at 1 us; a 1 fF cap from rd to
    vdd added to the old cell moves nothing), enb falls 31 ns earlier, and the oscillation's
    phase at the step moves by about 80 degrees; the eight phases of note 163
    read 3.41 to 7.75%, so the row's worst phase is not changed by this, only the phase it reads.

    A supply dip with en high is not mended: the dip does not pass through the disabled state, so
    nothing holds the states while vdd is low. A probe at tt (a scratch deck, not committed: en
    edge at 1 us, vdd to 1.8 V in 10 ns at 8 us for 1 us, 4 ns step) read both envelopes within
    10% 2.96 us after vdd returns on the cells of commit 4da61f2 and 10.7 us on those of commit
    739f5b9 (trim_i -3.6 during the dip); the same
    probe at 2 ns on the new cell sent trim_i to -2.1, so where in the cycle the dip lands sets
    what it does. rd is pulled to -0.48 V by the dip and kicked to +0.85 V at the return, under
    rdb's threshold, so nothing switches (review P9, still open).

    CI's run of commit 4da61f2, a clean clone's `.ci/run` with an empty HOME and shared/ beside it,
    the host idle but for it: rc 0, 250 tests passed, integ_ni and integ_inv SIGNOFF PASS, the
    macro SIGNOFF OPEN with 59 of 62 spec items met, its misses quad_mismatch (27 of 30 seeds),
    pin_ramp (1.056 / 1.054 / 1.073) and force_recover (12 us at every corner; at tt too, where
    the run of commit f947f40 stopped on a time step too small) and the fault no_kick, all
    pending, and swap_pins, long_release, ref_slip and servo_rz caught. ramp_settle 2.95 / 2.537
    / 1.952 / 1.081 / 2.048 us on the 0.1 / 1 / 3 / 5 / 7 us ramps, npn_vce_max_ramp 1.398 V
    (xni.xqh). Every other row reads within a few tenths of a percent of the run of commit 24fce1a
    but the phase-bound ones: supply_step 4.505 / 4.045 / 5.754% at tt / slow / fast (6.242 /
    7.751 / 2.95), loop_overshoot 0.598 / 2.004 / 5.095% (0.546 / 1.90 / 5.09), pin_restart at
    slow 0.972 (0.966), pin_spike at slow 0.920 (0.918), and npn_veb_rev 0.525 V at tt (0.249,
    xinv.xqh 0.24 us after en, under the 0.531 V that the row holds at fast); env_settle 4.80 /
    5.37 / 5.37 us, bias_start 0.899 / 1.132 / 0.743 us, model_freq 0.103 / 0.013 / 0.203%. The
    30 seeds read as on the draw of note 165 (the same draws: the netlist change adds no device),
    each from the en edge in 0.2 us blocks against the mean of the last 2 us: seeds 3 and 23 dip
    to 0.01 and 0.11 of final after the release and are within 1% 14.5 and 12.3 us after en, seed
    12 at 16.7 us; 27 read quad within 0.024 to 0.741 deg, f0 7.69 to 11.59 MHz, THD of I 0.19 to
    1.41%, vk 0.811 to 0.955 V (`make spreads`). 47 wall minutes and 313.1 CPU-minutes, the longest
    seed 3.03 minutes, 103.2 seed units: every bench ran about 1.5 times as long as in the run of
    commit 24fce1a (osc's seeds 72.9 run-folder minutes against 49.0), the ramp bench 14.2 and
    vce's tied-ramp run about 2.7 of them (pending ci_cpu). The clean clone's run of commit cdea3e3
    (the tip: text, and envelope.py's shared function returning exactly what it returned before)
    read every row of spec/values.csv as that of commit 4da61f2, rc 0, and printed 52 wall
    minutes, 345.7 CPU-minutes and 112.7 seed units (its longest seed 3.07 minutes). osc's control nodes in that run (osc.txt
    at each corner, the window): vk 0.886 / 0.917 / 0.869 V at tt / slow / fast, 2.39 / 3.81 /
    2.35 mV p-p (the 4*f0 refresh), vpk - vref -0.04 / +0.09 / -0.09 mV, vref 0.620 / 0.607 /
    0.643 V at 0.12 to 0.14 mV p-p. In the ramp runs at 2 ns (plots of the 0.1 and 5 us ramps at
    slow, not committed) enb rises with vdd and falls once, the rails follow vdd up and hold once
    it settles, vk settles at 0.917 V after one overshoot at the release, and no trim passes 0.13
    ln units. CI's own ramp runs (4 ns, ramp.txt of each) read the same: enb falls once, at 1.38 /
    1.87 / 2.86 / 4.10 / 5.43 us on the 0.1 / 1 / 3 / 5 / 7 us ramps; from 5 us after the ramp nc
    0.914 V (0.6 mV p-p), vcas0 1.448 V (10 mV p-p at f0), vcas1 2.393 V (5 mV p-p), vk 0.914 V (3
    to 5 mV p-p), vref 0.607 V, vpk - vref within 0.62 mV (the 7 us ramp's, still settling), and
    no trim past 0.128 after the ramp. osc does not save the bias rails.

    The 30 seeds of that run one by one from the en edge (osc.txt of each; the hold 0.45 to 1.3 us
    after en, the start 1.5 to 11 us after it, envelopes in 0.2 us blocks; post.log's figures):
    through the hold pin Q falls under 5 uA on 15 seeds (1, 3, 4, 9, 10, 13, 16, 17, 18, 20, 23,
    24, 26, 29, 30) and pin I under 17 uA on 13 (2, 3, 4, 9, 10, 13, 15, 18, 20, 23, 24, 26, 29),
    as on note 165's draw (the hold still does not hold, start_trims). After the release a pin
    falls under 7 uA on nine seeds whose window then reads a figure (to zero: I on 2 and 15, Q on
    1, 4, 10 and 18; under 7 uA: I on 11 and 18, Q on 15, 17 and 30) and on seeds 3 and 12, so
    the start clips under mismatch even where the window reads (pending start_trims). In the window: f0
    7.69 to 11.59 MHz, THD of I 0.19 to 1.41% (over 1% on 9, 10, 13, 19, 20, 26, 27 and 29) and
    of Q 0.16 to 2.85% (over 1% on 1, 10, 13, 19, 26 and 29), half swings 19.8 to 60.6 uA (I) and
    30.8 to 62.1 uA (Q), means 52.1 to 106.3 and 57.3 to 109.2 uA, troughs 17.9 to 56.1 and 25.5
    to 63.4 uA, trims -0.90 to 0.57 and -1.06 to 0.86, vk 0.811 to 0.955 V with 2.1 to 27 mV p-p.
    THD is judged at the corners, not under mismatch; quad_mismatch and start_trims stay pending.

168. **Every bench's operating point at slow lands only through ngspice's transient fallback.**
    Each bench of the macro starts at t = 0 with vdd at 0 V and iamp sourced. At slow (-40 C)
    dynamic and true gmin stepping and source stepping all fail, ngspice naming peak_det's rel
    (the release timer's node: at vdd = 0 V it is held only by its 0.43 pF and two off devices,
    xmpu and xmpd, so it has no DC path), and the transient operating point lands; at tt and fast
    gmin stepping converges (CI's run of commit 4da61f2, every run.log at slow: enable, force,
    loopgain, loopstep, osc, ramp, settle, startup, tempco and vce). Which conductance differs at
    -40 C was not read. It is harmless to the runs: with en low the power-up pulls rel to vdd
    through xmpu once enb is high, and with en tied to vdd the release timer now holds enb high
    from the ramp's start too, so no bench's state after the power-up follows the value that the
    operating point gives rel. A DC path on rel (a leak to vss) would load the timer, and is not
    built. Some seeds' runs at tt name other nodes in failed gmin steps (vbtq, xni.ng, xinv.x)
    before dynamic gmin stepping converges, and tempco names xinv.dss at tt and fast the same way.

## A tied power-up at the fast corner, and the supply-good level on the core's vb

169. **A start with en tied to vdd at the fast corner: the states released near 1.5 V.** The
    release timer (note 167) starts its 0.5 us once nc and vcas0 are up, and at fast they are up
    while vdd is still near 1 V, so on the 5 us tied ramp enb fell with vdd near 1.5 V, far under
    the 2.15 V that the states' damping tail needs there (note 117). The centring loops then wound
    both trims to -13 ln units within 0.3 us of the release (a state at its window's end draws
    its trim through its saturated qt, R36), and the pins fell into a relaxation of about 11 us,
    each in turn near 0 or near 155 uA, with no 10 MHz cycle. ramp_settle and npn_vce_max_ramp
    ran at slow alone, where the rails come up latest, so no row saw it.

    The rows first (commit of the bench, on the cells of commit 4da61f2): the ramp bench at tt,
    slow and fast over the same five ramps, each run read to 30 us after the ramp; ramp.py now
    prints osc's window figures over the run's last 5.9 us (benches/fft.py's window_figures,
    shared), and the rows ramp_freq, ramp_quad, ramp_peak_i and ramp_peak_q hold the main job's
    limits there; npn_vce_max_ramp at every corner. A dead pin no longer ends the post with no
    figure: ramp_settle then reads none, and the window prints its cycle count and DC figures, as
    osc's does. `signoff sim` on those cells at fast (build/ copy of the tree with the old
    ptat_bias): the 5 us ramp reads no cycle in the window, both trims at -18.3 and -21.9 at the
    end (window means -20.3, -19.5), vk 0.37 V, pin means 95 and 125 uA with troughs at 0, and
    every ramp row reads no value; the 7 us ramp stops at 3.86 us on a time step too small (xq2a,
    ngspice's default trtol); vce's 5 us tied run reads 1.664 V (npn_vce_max_ramp missed) and a
    smallest settled V_CE of 0.006 V. On the same cells the run at fast with the bench of commit
    4da61f2 read pin I dead in the last 2 us.

170. **The supply-good level, fifth attempt: the fourth's comparator on the core's vb, and the
    model bench's ptat_bias deck from a power-up (pin_ramp, attempt 5, landed).** The level of
    note 161 (a divider of vdd in rhigh against a Vbe plus a PTAT offset, feedforward, no
    hysteresis; sg low holds rd up through xmrds) is put back in ptat_bias with rd's cap still on
    vdd, so a tied start is held from the ramp's start until the supply passes the level and
    0.5 us after. Two changes from note 161:

    - Its own reference Q unit is gone. With the model bench's ptat_bias deck started from vdd =
      0 V (below), that unit's node, fed through a lone 0.57 Mohm from us, stopped the operating
      point at -40 C at every corner (singular matrix at xrud's internal node, then the transient
      operating point failed on xqud; taking xqud out alone converged). The pair's reference gate
      is now the core's vb, Q1's Vbe at I_B, so the level adds no NPN. Before the core runs, vb is
      at vss and sg reads good, but rd's sink waits for nc and vcas0, which come up after vb.
      Q1 runs at 7.8 uA against the old unit's 2 to 3 uA, so Rb goes from 389 to 412 um.
    - The model bench's ptat_bias deck ramps vdd from 0 V over 0.5 us with en low, as every
      bench of the macro does, in place of a DC supply and nodesets: the disabled operating point
      at the full supply has nodes that only off devices hold (note 161), and stepping did not
      reach it. With the old unit on this deck the OP failed at -40 C; with vb, every temperature
      of the deck lands at tt, slow and fast, reading I_B 7.8095 / 5.5104 / 10.907 uA at the
      corner's own temperature (7.8095 / 5.5101 / 10.907 on the receiver without a level, the
      same deck).

    The level, from a 60 us tied ramp of ptat_bias alone on the model deck's loads (the corner's
    models, 20 ns step), vdd where sg last rises / where enb falls:

    | corner | -40 C | 27 C | 105 C |
    |---|---|---|---|
    | tt | 2.397 / 2.426 | 2.322 / 2.345 | 2.240 / 2.259 |
    | slow (ss, 2.5 V) | 2.400 / 2.434 | 2.333 / 2.361 | 2.259 / 2.282 |
    | fast (ff, 3.0 V) | 2.397 / 2.421 | 2.316 / 2.336 | 2.228 / 2.244 |

    It moves little with process and falls about 1.2 mV/K; at the sign-off corners it sits 0.07
    V over slow's 2.33 V need, 0.08 V over fast's 2.15 V and 0.10 V under slow's 2.5 V supply.
    On every one of these ramps enb falls once, at the level (it is high from about 0.6 V of the
    ramp; sg toggles below 1.2 V, where rd's sink is not yet on). The comparator's mismatch was
    not read on this variant (15.4 mV at one sigma on note 119's, with its hysteresis switch).

    `signoff sim`, one bench at one corner, `--samples 0`, on the tree of commit c3d9513 (tt /
    slow / fast; CI's run of that commit read the same figures):
    startup pin_ramp 0.8933 / 0.9166 / 0.8731 (largest pin current at vdd 2.42 / 2.50 / 2.57 V,
    after the release) and bias_start 0.9025 / 1.244 / 0.7463 us; enable pin_spike 0.906 / 0.916 /
    0.854, pin_restart 0.998 / 0.959 / 0.996, idd_disabled 0.0065 / 0.0071 / 0.027 uA, en_low 0.065
    / 0.016 / 0.185 uA, en_high 42.16 / 41.73 / 43.28 uA, iamp_disabled 0.726 / 0.810 / 0.622 V; the
    model bench model_freq 0.105 / 0.0016 / 0.203%, model_settle 1.29 / 1.33 / 1.43 us,
    model_loop_overshoot 11.5 / 9.1 / 18.1%; vce's 5 us tied run 1.361 / 1.370 / 1.266 V; osc at
    fast 11.41 MHz, THD 0.6429 / 0.7775%, quad 0.358 deg, peaks 43.03 / 43.88 uA, as in CI's run
    of commit 4da61f2. The ramp bench (4 ns, trtol 3, note 171), every ramp met:

    | ramp_settle (us) | 0.1 us | 1 us | 3 us | 5 us | 7 us |
    |---|---|---|---|---|---|
    | tt | 2.767 | 2.331 | 1.959 | 1.778 | 1.493 |
    | slow | 3.019 | 2.605 | 2.415 | 2.331 | 2.250 |
    | fast | 2.438 | 2.001 | 1.632 | 0.954 | 0.332 |

    In the window, at every ramp: 9.320 / 7.839 / 11.23 MHz, quad 0.267 / 0.135 / 0.481 deg, peaks
    42.07 to 42.08 and 42.78 to 42.79 / 41.50 to 41.52 and 42.25 to 42.27 / 42.98 to 43.02 and
    43.83 to 43.86 uA, vk 0.877 / 0.913 / 0.855 V, no trim past 0.154 after the ramp. On the 5 us
    ramp at fast (the case of note 169) enb is high from the ramp's start, falls at 4.4 us with vdd
    near 2.6 V, the pins sit at the precharge (about 80 uA) until then, both trims stay within
    0.06 ln units, and vk settles to a quiet 0.85 V by 6 us; vpk meets vref and stays.

171. **The ramp bench's step: THD needs osc's, and a 4 ns step needs a tighter truncation
    bound.** The ramp bench steps at 4 ns (note 167). On the 7 us tied ramp at fast, the window
    at 4 ns reads 11.20 MHz, THD 1.64 / 1.87%, quad 0.516 deg and peaks 43.06 / 43.95 uA; the same
    run at osc's 0.4 ns reads 11.42 MHz, 0.643 / 0.778%, 0.360 deg and 43.04 / 43.88 uA, osc's own
    figures at fast (11.41 MHz, 0.643 / 0.778%, 0.358 deg, 43.03 / 43.88 uA), for 21.7 run-folder
    minutes against 3.1. So frequency, quadrature and peaks read at 4 ns within 2%, 0.16 deg and
    0.2% of osc's step, and THD does not: gear's damping at 25 points a period makes the servo
    drive harder. CI keeps the start and those four rows at 4 ns; the THD rows, and the four again
    at osc's step, stand in design/ramp_fine.toml (the deck's fine = 1: 0.4 ns at fast, 1 ns at tt
    and slow), run by make ramp-fine, 152 run-folder minutes for the fifteen runs (14.5 to 17.9 a
    run at fast, 6.6 to 8.0 at tt and slow) against about 42 at 4 ns, more than CI's run can
    carry (pending ramp_thd). make ramp-fine on the cells of commit c3d9513 (before xcua, note 172),
    every row met, on each of the five ramps: THD 0.3219 / 0.4885% at tt, 0.2599 / 0.1875% at
    slow, 0.6434 / 0.7780% at fast (osc's own 0.3217 / 0.4883, 0.2594 / 0.1874 and 0.6429 /
    0.7775% in CI's run of commit 4da61f2); 9.438 / 7.911 / 11.42 MHz; quad 0.183 / 0.092 / 0.360
    deg; peaks 42.10, 42.87 / 41.63, 42.37 / 43.03, 43.88 uA; ramp_settle at that step at most
    2.456 / 2.977 / 1.952 us. So after every tied ramp the macro ends in osc's state at every
    corner, and the 4 ns rows' frequency reads 1.3 / 0.9 / 1.7% low against it. method = trap at 4 ns read 11.37 MHz and THD 0.77 /
    0.97%, closer but not osc's, and was not kept.

    At 4 ns the 0.1 us ramp at tt stopped at 1.0335 us on a time step too small (xq3, the core's
    pc leg), at the release, where enb falls in about 8 ns and the cells' load on pg steps by 20
    mV; at 5 ns it stopped at the same time (xq2a), and at 2 ns it ran. The receiver without a
    level ran that case at 4 ns, and on it the 7 us ramp at fast stopped at 3.86 us the same way
    (note 169), so it is a 4 ns step landing on a fast edge, not the level. A scratch copy of the
    deck to 1.2 us: itl4 40 or 100, maxord 2, abstol 1e-13 and xmu 0.4 each stop at the same
    point; trtol 3 or 1 and vntol 1e-7 run. The bench takes trtol 3 (ngspice's is 7): the
    truncation bound shrinks the step at such edges and leaves the rest at the 4 ns bound, so
    its runs cost the same (2.3 to 3.0 run-folder minutes against 2.8 to 3.2 at tt, slow and fast
    on the 0.1 us ramp), and the figures move little (fast 0.1 us: ramp_settle 2.438 against 2.485
    us, 11.23 against 11.20 MHz, THD 1.50 against 1.64% at 4 ns; slow 0.1 us: 3.019 both).

172. **The level's divider lagged the core's vb at the enable edge.** CI's run of commit c3d9513
    (a clean clone's `.ci/run`, 45 wall minutes, 296.4 CPU-minutes, longest seed 2.45 minutes, so
    121.0 seed units) stopped on servo_ac at slow: the plant deck's outer run at dvk = -0.04 read
    "the envelope leaves 15 to 60 uA within 0.5 us", its fit stretch past the run's 3.5 us end.
    The plant deck (the loop without its servo and centre, vk from the bench) released the states
    0.22 us later than on the receiver without a level (enb falls at 2.166 against about 1.95 us
    after en at 1 us). Read on the deck with enb, sg's nodes, rd and vcas0 saved: after en, us
    steps to vdd at once but ut, the divider's tap on the 64/0.5 pair's gate, follows with
    about 0.1 us of RC (1.08 V at 1.2 us, 1.13 at 1.3, 1.146 final), while vb is up at 1.1 us;
    at slow ut ends only 46 mV over the level's threshold, so ug stayed low until about 1.5 us,
    sg held rd up, and the timer, whose own start (vcas0) came at 1.3 us on this lighter deck,
    waited for it. In the macro vcas0 comes up at about 1.55 us, after sg, so osc, settle and
    loopstep read as before, but bias_start at slow read 1.244 us against 1.132 without the level
    (note 170). The fourth attempt's own Q unit trailed ut on its 0.6 pF (note 161); the core's
    vb does not. CI's run of commit c3d9513 otherwise met every row but the pending ones, the
    mismatch seeds redrawn by the netlist's change: 27 of 30 read a figure, all within 0.640 deg,
    seeds 10, 12 and 30 none.

    First fix (commit 00b78ea), not kept: xcua, 0.2 pF of cap_cmim across Ra, so ut stepped with
    us to about 1.5 V and decayed onto its DC value from above; on the plant deck at slow enb fell
    at 1.948 us, and `signoff sim` met servo_ac at every corner (servo_pm 75.64 / 70.18 / 71.51
    deg, servo_fc 278.1 / 316.4 / 265.8 kHz; 75.64 / 70.20 / 71.50 and 278.2 / 316.1 / 265.6
    without a level, CI's run of commit 4da61f2), bias_start 1.135 us at slow and the ramp rows.
    CI's run of that commit (43 wall minutes, 280.7 CPU-minutes, 109.4 seed units) then stopped
    the model bench at slow: the servo_ota deck's first operating point (ptat_bias running, en
    high at the full supply) failed gmin and source stepping and the transient fallback. On that
    deck alone an ideal 0.2 pF converges and the kit's cap_cmim either way round does not, so it
    is the model's 55 mohm series node between two high-impedance nodes; the kit's cap also draws
    its own area mismatch, which redrew the seeds (6 of 30 without a figure), and it lifted ut on
    a tied ramp (npn_vce_max_ramp 1.312 / 1.352 / 1.105 V).

    Kept: the divider at half its lengths (Ra 243, Rb 206 um, about 0.63 Mohm, 2 uA more at slow),
    which with the rhigh's own distributed capacitance makes ut about four times faster and adds
    no node. On the plant deck at slow ut reads 1.099 V 0.1 us after en and 1.139 at 0.15 (1.145
    final), ug is high by 1.1 us, and enb falls at 1.948 us, as with xcua; the servo_ota deck's
    operating point at slow converges. The level on the 60 us ramp of note 170: 2.402 / 2.325 /
    2.234 V at slow -40 C / tt 27 C / fast 105 C (sg), 1 to 8 mV over the longer divider's.
    `signoff sim` on this tree: the model bench met at tt / slow / fast (model_freq 0.105 /
    0.014 / 0.203%, model_settle 1.29 / 1.33 / 1.43 us, model_loop_overshoot 11.7 / 9.0 /
    18.1%); ramp_settle 0.955 us on the 5 us ramp at fast, 3.011 on the 0.1 us ramp at slow,
    2.766 on the 0.1 us ramp at tt, the window's rows met; servo_ac at slow 70.18 deg and 316.4 kHz;
    startup at slow bias_start 1.135 us and pin_ramp 0.918.

173. **CI's run of commit 74ede17, and make ramp-fine on its cells.** A clean clone's `.ci/run`
    with an empty HOME and shared/ beside it, the host idle but for it: rc 0, 250 tests passed,
    integ_ni and integ_inv SIGNOFF PASS, the macro SIGNOFF OPEN with 64 of 66 spec items met, its
    misses quad_mismatch and force_recover (12 us at every corner) and the fault no_kick, all
    pending; swap_pins, long_release, ref_slip and servo_rz caught. 48 wall minutes, 322.2
    CPU-minutes, longest seed 2.22 minutes (145.4 seed units); of 282.9 run-folder minutes the
    ramp bench's fifteen runs took 41.1. Every ramp row met: ramp_settle at most 2.766 / 3.011 /
    2.438 us at tt / slow / fast; pin_ramp 0.898 / 0.918 / 0.880 (largest pin current at vdd 2.43
    / 2.50 / 2.57 V); npn_vce_max_ramp 1.298 / 1.352 / 1.261 V (xni.xqh); bias_start 0.903 /
    1.135 / 0.746 us; servo_pm 75.64 / 70.18 / 71.51 deg; model_freq 0.105 / 0.014 / 0.203%.
    Against CI's run of commit 4da61f2 (no level) the rows that moved: idd 0.505 mA at tt
    (0.490; the level's divider, pair and N stage), loop_overshoot 0.453 / 1.97 / 5.10% and
    supply_step 3.86 / 3.15 / 5.68% (where the step lands in the cycle moved again), pin_restart
    0.993 / 0.967 / 0.996, integ_inv's ugf at slow 7.715 MHz (7.755); osc's frequency, THD,
    quadrature, peaks, env_settle and the trims read as before to the last digit shown or within
    0.003 us. The 30 seeds (a new draw: the level's devices): 27 read a figure, 0.002 to 0.640
    deg; 10, 12 and 30 drift -4.76, -1.03 and -2.70% across the window. Read one by one from the
    en edge (osc.txt of each): through the hold pin Q falls under 5 uA on 16 seeds and pin I under
    17 uA on 12, and after the release a pin falls under 7 uA on seeds 1, 6, 17, 22, 23 and 28
    (both pins on 6, 17 and 22), all of them seeds whose window reads a figure, so the start still
    clips under mismatch (start_trims); vk ends 0.803 to 0.960 V with 2 to 30 mV p-p over the
    last microsecond, THD of I over 1% on 4 seeds and of Q on 8 (at most 1.18 and 2.04%).
    Control nodes of CI's ramp runs, read on the 0.1 us ramp at slow and the 5 us ramp at fast:
    enb high from the ramp's start and falling once (1.5 us and 4.4 us), the pins held at the
    precharge until then, both trims within 0.13 ln units during the start and settled to osc's
    values, vpk onto vref, vk a quiet DC level from about 4 us after the release; at slow vk
    steps to 1.9 V for about 0.1 us as the rails start, inside the hold, before any state is
    released. make ramp-fine on these cells: every row met on every ramp, THD 0.3219 / 0.4886%,
    0.2599 / 0.1875%, 0.6435 / 0.7781% at tt / slow / fast, 9.438 / 7.911 / 11.42 MHz, quad at most
    0.183 / 0.092 / 0.360 deg, ramp_settle at that step at most 2.456 / 2.907 / 1.952 us, 146.0
    run-folder minutes. CI's run of commit 1edccb7, the documents brought to these runs: rc 0,
    every figure of spec/values.csv the same as above, 50 wall minutes, 333.9 CPU-minutes, 108.9
    seed units (its longest seed 3.07 minutes).

174. **What CI's run of commit 1edccb7 leaves on operating points, the seeds and vk at the edge.**
    signoff notes that an operating point converged only by ngspice's transient fallback on
    these benches, each read in its run.log:
    - The macro at slow (enable, force, loopgain, loopstep, osc, ramp, settle, startup, tempco,
      vce): every one names peak_det's rel, as in note 168, which says why it is harmless; the
      level's nodes are never named. At tt and fast gmin stepping converges.
    - integ_ni_damp and integ_inv_gain, the drawn cells' own benches, at every corner:
      integ_inv_gain names ui with bef's branch, and integ_ni_damp names xni.ng (xni.pre at
      slow). ui is the bench's own loop integrator, a 1 F cap fed by a behavioural current source,
      with no DC path by construction. Its drive is zero until the loop starts (its source is v(e),
      which is zero before 2.6 us), so the value the fallback gives it does not enter the run.
      xni.ng and xni.pre are held only by off devices at vdd = 0 V, where every bench starts, like
      peak_det's rel. Both benches are unchanged by this issue; their figures are CI's as before.
    The 30 seeds read one by one for every figure (post.log of each; the hold and release of note
    173): f0 8.37 to 11.92 MHz, every seed that reads inside 7.5 to 12.5; half swings 25.7 to
    62.8 uA (I) and 31.4 to 68.6 uA (Q). A half swing falls under 34 uA on seeds 5, 6, 7, 9, 13,
    15, 16, 21, 22 and 29, and over 46 uA on 1, 2, 3, 14, 19, 20, 23, 26, 27 and 28, so 19 of the
    27 that read lie outside the corners' peak rows (judged at the corners only; the spread is the
    single I_DC line's, pending operating_points). THD over 1%: I on 8, 14, 24 and 29; Q on 7, 9,
    13, 15, 17, 21, 24 and 29 (at most 1.18 and 2.04%). Means 58.0 to 116.9 and 59.4 to 121.6 uA,
    troughs 28.0 to 55.6 and 27.6 to 57.8 uA over the window. The three that read no figure hold
    their DC figures: seed 10's Q trough is 31.2 uA with trim_q -0.78.
    vk in osc at tt, slow and fast steps to 1.82 to 1.90 V within 0.5 us of en, as the rails
    start with the states held, and moves within 0.74 to 1.01 V from 0.5 to 4 us after en. osc at
    tt on the receiver without the level (a copy of the tree with commit 4da61f2's ptat_bias)
    reads the same 1.895 V at 1.30 us, so it is not the level's. From 4 us after en vk is a quiet
    DC level (0.883 to 0.887 V at tt) and vpk stays within 7 mV of vref.
