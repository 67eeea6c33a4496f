evlogq design review table
==========================

Each finding of the design reviews, with its severity, the fix built into the circuit or the
reason there is none, and the test or run that covers it. Findings R1 to R9 come from the review
of the plan, R10 to R16 from the review of the first cut, R17 to R21 from the review of the rows
added after it, C1 to C3 from a second review of the plan, and L1 to L13 from the review of the
second amplitude loop's plan (held after that loop was first built; nothing was simulated for
it). M1 and M2 were found by reading the mismatch seeds' runs, not by a review (design notes 47,
49 and 50). R22 to R25 come from the review of the amplitude loop's third revision (the
four-phase detector), held on the plan before it was built; D1 and D2 were found on the block
benches of that revision (design notes 53 and 56), and D3 in the mismatch runs of the plant and
the macro (design notes 65 and 67). D4 to D7 were found while the Verilog-A model, its planted
faults and the datasheet were built (design notes 73 and 77, and the runs each row names). R26 to R30 come from the review of the fourth revision (operating points under mismatch), held on the plan and the circuit as built; V1 to V9 from the review of the fifth revision's draft (centring loops, design note 87), held on the draft before anything of it was built; W1 to W11 from the review of its second draft (exponential trims in series with qt's base, one I_DC line, design note 96), held on that draft and the cells before it, before it was built. R31 to R35 come from the review of the plan's fifth revision (start and balance under mismatch, CI's time); R31 to R34 are not built yet. R36 to R41 come from a review of the design as built at commit 54c59cf and R42 to R51 from the review of the plan's sixth revision that answers them (R47 to R51 weigh the split units of that revision, which are not built); the plan of the first part built here (design notes 144 to 147) was reviewed again by hand before it was built (design note 148). P1 to P12 come from a review of the sixth revision's first part (a supply-good level in the enable receiver and the supply step), done by hand on the specification, the plan, ptat_bias as it stood and the kit's model cards; it was held while the first cut of that part was being built, so its findings reached the build only after that cut. S1 was found by running a power-up with en tied to vdd on supply ramps of 0.1 to 7 us at the slow corner, not by a review (design note 167). The result column quotes the bench runs named in the README unless it names another run; every unmet row stands in signoff/pending with its reason.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run, and result
   * - R1
     - x_Q = (B/s)·x_I: a figure written as \|phase(Q) − phase(I) − 90\| reads 180° at every corner.
     - fails quad
     - I = cos, Q = sin, Q lags I; quad_err_deg = \|phase(I) − phase(Q) − 90°\| from the fundamentals; the signed phase is printed too.
     - row quad (osc, every corner), quad_mismatch; fault swap_pins must fail spec:quad; tests/test_posts.py reads 180° for swapped synthetic pins. On the drawn core with the four-phase detector quad met at every corner (0.481 / 0.176 / 1.031 deg at tt / slow / fast); swap_pins judged at every corner (see the README's CI run).
   * - R2
     - Base currents of the state copies damp the integrators: 80 uA of copies would cost 1.2 to 1.6°.
     - fails quad
     - The core runs at I_DC = iamp (m = 0.5); two Q-unit copies on c2; each pin has its own ×8 MOS stage fed from qt's collector.
     - signoff/integ_ni.toml, row damping ≤ 0.5° on integ_ni alone (benches/integ_ni_damp.sp). met on the extracted layout (signed 0.242 / 0.201 / 0.240 deg at tt / slow / fast with the floor of design note 49; 0.226 / 0.185 / 0.222 before it) on the bench as ramped in design note 45; its earlier operating point, which ngspice found only by its transient fallback, had read 0.094 / 0.216 / 0.288.
   * - R3
     - Without iref the held amplitude becomes c·I_B − 80 uA: 5.6 uA at slow, 85 uA at fast.
     - fails peak
     - peak_det takes iref; its replica offset is a copy of I_DC through a fraction of the detector's own resistor.
     - rows peak_i, peak_q at every corner. met on the drawn core: 40.17 / 40.15 uA at tt, 40.06 / 40.13 at slow, 40.77 / 40.65 at fast (replica offset 0.43R, design note 62).
   * - R4
     - A preset far from balance overshoots past m = 0.71 before the servo acts, and a wound-up servo takes 5 to 10 us to recover.
     - fails settle
     - The states are released at the final amplitude (c1 on iref, c2 kicked by nf·V_T·ln 2 through a cap ratio, the kick driven from I_B across 4 R_B); the servo is preset where the damping current is zero and released with the states; clamps from out to x. The one-sided fast path is not built (its first cut drove a relaxation cycle).
     - row settle (slow); project row start_m ≤ 0.65 (settle, slow); fault no_kick must fail spec:settle. settle met at slow (1.55 us) and start_m met (0.549) on the drawn core with the four-phase detector and the servo of design note 57. no_kick (the kick cap left out of the schematic and the drawing) is not caught: the faster loop grows the oscillation from the release itself (6.28 us at slow), and it stands pending as a listed miss; its successor long_release (integ_inv's release 8 us late at slow) fails spec:settle at 10.94 us in CI's run of commit 4476466 (design note 77). open for the start kick itself.
   * - R5
     - A follower with its collector on vdd sees V_CE 2.3 V at fast; NPNs stacked one Vbe up saturate under a single cascode.
     - fails breakdown
     - vcas0 and vcas1 = vcas0 + Vbe from replicas, both to vss while disabled; every collector cascoded or held at one Vbe.
     - vce bench (generated from the cells): npn_vce_max ≤ 1.5 V and npn_vce_min ≥ 0.3 V at every corner (since D6), npn_veb_rev ≤ 1.2 V (fast). met on the drawn core (vce_max 1.357 / 1.424 / 1.228 V, vce_min_on 0.410 / 0.447 / 0.338 V at tt / slow / fast, veb 0.408 V at fast; CI's run of commit 51f8807).
   * - R6
     - At 3.0 V a legal low of 0.9 V turns an NMOS switch on; nothing pulls a node to vss without an inverted enable.
     - fails enable
     - Enable receiver in ptat_bias: two inverters, the first long and weak, switching near vdd/2.
     - enable bench: rows en_low (0.3·vdd, vdd current ≤ 1 uA) and en_high (0.7·vdd, pin I 34 to 46 uA), slow and fast. met: en_low 0.0089 / 0.166 uA and en_high 39.9 / 41.2 uA at slow / fast on the drawn core with the four-phase detector (48.6 uA at fast before it, the envelope still falling from its start overshoot).
   * - R7
     - A DC replica at the bleed current reads the follower crest 7 to 10% high.
     - fails peak
     - The replica follower runs near the detector follower's crest current, from nc; the replica offset is trimmed in the macro (design note 30).
     - rows peak_i, peak_q; peak_det's block bench prints the balance at 7.5, 10 and 12.5 MHz. peak rows met at every corner on the drawn core (R3); the four-phase detector's balance moves by about ±1.5% over 7.5 to 12.5 MHz on its block bench (design note 54), which no row holds.
   * - R8
     - A cascoded PMOS mirror between the taps costs 0.8° at 10 MHz.
     - fails quad
     - No mirror between c1 and c2: q2 (an NPN diode on c1) drives qx; the E− term is a translinear cross-over; the pin stages are identical.
     - row quad at every corner; integ_ni's damping row. quad met at tt on the drawn core (0.825 deg); integ_ni's damping met on its layout.
   * - R9
     - With the iamp device switched off the bench's source drives the pin to an absurd voltage.
     - fails disabled state
     - iamp always sees its Q-unit diode (it is iref); the disable switches sit after it.
     - enable bench: rows idd_disabled ≤ 1 uA and iamp_disabled ≤ 1.2 V, every corner. met at every corner on the drawn core (disabled vdd current at most 0.0063 uA, v(iamp) 0.62 to 0.81 V).
   * - R10
     - vk swings 0.2 to 1.6 V at 14 MHz: the Miller resistor closes a resistive loop around the second stage with x's own capacitance as its second pole.
     - fails THD, settle
     - 0.17 pF across Rz makes that loop capacitive above 1 MHz; the servo's gain at f0 is −15 to −20 dB.
     - servo_ota's ac bench with its real load (project row servo_pm ≥ 65°); control nodes of every whole-loop run read as DC levels (vk ripple 1 to 1.3 mV p-p on osc at tt and fast). servo_pm met (65.9 to 72.4 deg with servo_ota's first stage of design note 50); vk a quiet DC level on every whole-loop run read (0.9 mV p-p on osc at tt, drawn core).
   * - R11
     - No designed crossover or phase margin; the envelope overshot to m = 0.87 and settle missed 10 us at slow.
     - fails settle
     - Loop budget from measured plant, detector and servo gains (design notes 22 to 30); start at the final amplitude.
     - rows settle, loop_overshoot, start_m; servo_pm. met: settle 1.55 us and start_m 0.549 at slow; loop_overshoot 5.35 / 2.94 / 3.54% at tt / slow / fast on the drawn core (no figure at tt before the four-phase detector).
   * - R12
     - At fast the loop's own loss exceeded the growth side of the damping range and the oscillation died.
     - fails every osc row at fast
     - The loss was the lead resistor on C1 (design note 22), removed; the damping input is symmetric, ±I_B/4, centred where servo_ota presets vk.
     - plant bench (benches/plant.sp) at tt, slow, fast and plant_preset over 10 seeds; every osc row at fast. On the drawn core with the four-phase detector every osc row is met at fast (11.545 MHz, THD 0.882 / 0.687%, quad 1.03 deg, the envelope within 1% by 6.1 us); the plant's gain per V of vk is −1.24e7 / −1.12e7 / −1.02e7 1/(V·s) at slow / tt / fast on the schematic (design note 57).
   * - R13
     - The detector held DC plus peak, so a 4% copy error moved the amplitude 12% and a 30% one stopped the oscillation.
     - fails peak, quad_mismatch
     - peak_det reads the AC crest of the I copy only, AC-coupled; Q carries an identical load.
     - peak_det's block bench: reading shift for +4% copy DC and for Q 4% larger; quad_mismatch on 30 seeds. four-phase detector: 0.007 / 0.015 / 0.023% for a 4% DC error on one copy; the Q pair 4% high reads 2.2% over I (D1); quad_mismatch pending (design note 58).
   * - R14
     - Two instances named xmpd in each integrator.
     - fails LVS
     - Unique names (the precharge release sink is xmrel).
     - the before-stop check of duplicate names in cells/; signoff's lvs on the drawn cells. no duplicate instance name in cells/; lvs matches integ_ni and integ_inv.
   * - R15
     - The pins spike to 2 to 2.7 times their DC at the enable edge.
     - risk for the laser bias
     - nc driven by four P units, vcas1 trails vcas0 through 150 kohm, a clamp across the nc cascodes, the damping input's source cut while the states are held, servo_ota's preset on a local copy of nc (design notes 25, 27, 32, 33). A re-enable after 1 us low drove pin I to 404 / 793 / 177 uA at tt / slow / fast: ptat_bias now disables late, so each integrator's local I_DC diode and its pin stage are emptied before the next enable, with an I_B sink on iref through the late disable (design note 93); vcas0 and the I_DC line now fall with the late disable and nref at once (design note 101).
     - enable bench, first enable and re-enables after 1, 0.2 and 3 us low: project rows pin_spike (enable.pin_spike_ratio <= 1) and pin_restart (enable.pin_reen_dc_ratio >= 0.9), every corner. pin_spike_ratio 0.899 / 0.904 / 0.899 and pin_reen_dc_ratio 0.995 / 0.935 / 0.987 at tt / slow / fast (CI's run of commit f0f5395): the re-enable after 0.2 us low, inside the late disable, now finds vcas0 and the I_DC line at their levels, since only nref drops at once (design note 101). met. A power-up with en tied to vdd: startup's case c (a 30 us tied ramp), project row pin_ramp (the largest pin current over the same bound, every corner), 1.062 / 1.080 / 1.061 at tt / slow / fast without a supply-good level (design note 117); with the fifth attempt's level (the core's vb against a divider of vdd and a PTAT offset, holding rd) 0.898 / 0.918 / 0.880 (CI's run of commit 74ede17, design notes 170 and 172). met.
   * - R16
     - At the slow process and supply the frequency is under 7.5 MHz over most of the temperature range.
     - fails freq
     - C1 and C2 cut to 4.76 pF, 5% above the first cut's frequency.
     - tempco bench prints f_min_mhz and f_max_mhz; project rows freq_low_temp ≥ 7.5 MHz and freq_high_temp ≤ 12.5 MHz at every corner. met on the drawn core: 7.66 to 11.81 MHz over every process corner and temperature.
   * - R17
     - A fast iamp step knocks the oscillation off centre by an amount that depends on its phase.
     - fails loop_overshoot
     - The row's 0.5 us raised-cosine edge; the envelope is read from one period after the edge.
     - row loop_overshoot (loopstep bench, the step 7 us after en); tests/test_loopstep.py reads the same synthetic step at two start phases a quarter period apart within 3 points. met at every corner on the drawn core (5.35 / 2.94 / 3.54%); test passes.
   * - R18
     - 25% overshoot is about 60° of phase margin, not 45°.
     - fails loop_overshoot
     - Designed for 65° at 0.7 of the corner's plant gain, the detector's lag included.
     - servo_pm (servo_ac bench) and loop_overshoot. servo_pm 68.4 / 69.7 / 66.9 deg at tt / slow / fast with the detector's lag and T/8 delay (R24); loop_overshoot as R17.
   * - R19
     - "Supply up" had no instant on a slow ramp.
     - row undefined
     - t0 is the end of the 10 us ramp (en tied high) or en crossing vdd/2 on a 10 ns edge; the figure is the last time the delta-Vbe resistor's current is more than 2% from its mean over t0 + 4 to 5 us.
     - row bias_start (startup bench, every corner); tests/test_startup.py. bias_start 0.28 to 0.33 us at every corner; tests pass.
   * - R20
     - I² + Q² is ripple-free only with the copies' DC removed exactly.
     - fails peak, quad_mismatch
     - The detector reads AC-coupled crests, not I² + Q²: one copy's in the second loop, those of I, −I, Q and −Q in the third revision (design note 53).
     - peak_det's block bench prints the ripple and both sensitivities. four-phase detector: ripple ±0.38 / 0.28 / 0.51% at 10 MHz (tt / slow / fast), bound ±1.5%; vk's ripple in the macro 1.11 / 1.87 / 1.26 mV p-p (row vk_ripple).
   * - R21
     - CI cannot meet 30 minutes at the first cut's bench lengths.
     - CI time
     - osc measures the last 4.5 us (at least 32 cycles) and fails unless the envelope is settled within 1% there; runs start from a 1 us idle; tempco, loopstep and startup end a few us after their events.
     - .ci/run's time in the README; each bench's CPU-minutes in the design notes. CI's runs of commits 2b0bf5e and c6a2547, the same simulations: 35 and 37 wall minutes, 194.5 and 208.8 CPU-minutes against 200, after the KLU solver and shorter cell, tempco and enable runs (design notes 63, 66 and 69); the 30 seeds cost 105 to 116. With the model bench and two more planted faults, CI's runs of commits 059c277 and 4476466: 40 and 38 wall minutes, 220.1 and 213.0 CPU-minutes (design note 79). Not met (pending as ci_cpu); the aim of 30 wall minutes is not met.
   * - C1
     - The detector measures DC plus peak, so copy errors reach the amplitude three times over.
     - fails peak, quad_mismatch
     - As R13: the copy's voltage is AC-coupled to the follower on a DC bias shared with the replica, whose offset is the wanted AC peak only.
     - as R13. as R13.
   * - C2
     - Frequency can fall below 7.5 MHz at the slow process and 105 C with every row passing.
     - fails freq
     - As R16.
     - as R16. as R16.
   * - C3
     - The I pin tapped before an output mirror would put the mirror's lag into the quadrature error.
     - note
     - Already handled by the topology: the I to Q path has no mirror (q2, an NPN diode on c1, drives integ_ni's follower), and both pins are taken identically from their states' qt collectors through identical stages.
     - row quad at every corner. met on the drawn core: 0.481 / 0.176 / 1.031 deg at tt / slow / fast.
   * - L1
     - The servo's preset leaves the plant's offset (−0.35e6 1/s at tt) to a slow integrator: settle at slow would take 17 to 23 us.
     - fails settle
     - The damping input is centred on the measured balance (its I_B/4 source trimmed, xmn2 cascoded; design notes 29 and 35).
     - row settle at slow. settle met at slow (1.55 us). With the four-phase detector the osc rows read a figure at every corner; the preset is set 8 mV lower (design note 61), the envelope within 1% by 2.3 / 6.4 / 6.1 us at tt / slow / fast.
   * - L2
     - A plant offset spread of ±0.7e6 1/s at one sigma is 1.5 times the crossover, so mismatch seeds decay or clip for tens of us.
     - fails quad_mismatch
     - Not fixed: it needs a smaller spread at the source (q2's I_B source and sink on c1) or a faster detector than the ripple limit allows.
     - row quad_mismatch. pending (design note 58).
   * - L3
     - If c2 carried a source and sink pair like c1, its mismatch would be damping in integ_ni and cost up to 2.8° at the worst of 30 seeds.
     - conditional
     - Not applicable: c2 carries no constant source or sink (its E+ and E− terms are translinear), so mismatch moves integ_ni's gain and DC level only.
     - integ_ni's damping row; quad_mismatch where seeds settle. integ_ni's damping met on its layout (0.451 / 0.429 / 0.438 deg, D2); quad met at every corner (R1).
   * - L4
     - A kick from a rail edge is fixed by vdd while the amplitude it sets depends on V_T: m = 0.70 to 0.77 at −40 C.
     - fails start_m
     - The kick is I_B across 4 R_B through a 1:12 cap ratio, nf·V_T·ln 2 at every corner (design note 26 and integ_ni).
     - row start_m at slow; settle. met.
   * - L5
     - A kick that lands before the precharge switch lets go is drained through it in about 13 ns.
     - risk
     - The kick is driven one gate delay after the switch's own edge (prk after prs).
     - settle and osc at every corner. met on the drawn core: settle 1.55 us at slow, every osc row at every corner.
   * - L6
     - The phase margins cannot be reproduced from the plan's loop elements by hand (63° at 0.7× gain).
     - risk
     - None beyond the bench: servo_ota's ac bench with its real load is the figure the row holds.
     - row servo_pm. met (65.9 to 72.4 deg).
   * - L7
     - The AC coupling delays vpk, not vref, on an iamp step, a false error pulse.
     - risk for loop_overshoot
     - A matched replica filter was tried and taken back (design note 31); the overshoot's cause was xmn2's V_DS (note 35).
     - row loop_overshoot. met at every corner on the drawn core (5.35 / 2.94 / 3.54%).
   * - L8
     - The loopstep bench ends too soon after its event to see the final value.
     - risk
     - The step comes 10 us after enable and the run ends 10 us after it; the post script fails if the envelope still drifts by more than 10% of the change.
     - row loop_overshoot; tests/test_loopstep.py. met at every corner (R17); test passes.
   * - L9
     - The detector's gain rests on an uncontrolled ratio (0.75 R).
     - risk for peak
     - The replica offset is trimmed in the macro (design note 30).
     - rows peak_i, peak_q. met at every corner (R3).
   * - L10
     - The crest current is 7.4 to 9.4 times the bleed, so a replica at 5.5 times reads 3% of amplitude off.
     - note
     - The replica's sink is set on the block bench for a balance at 5 uA.
     - peak_det_tb. the four-phase detector's balance 4.985 / 4.991 / 4.998 uA at tt / slow / fast; 0.43R in the macro for its copies (design note 62).
   * - L11
     - The plan's own ripple, ±1.6% at fast, misses ±1.5%.
     - note
     - Not fixed; no row holds it.
     - peak_det_tb prints it. the four-phase detector's ripple is ±0.38 / 0.28 / 0.51% at 10 MHz; met.
   * - L12
     - "enb falls once the rails are up" could deadlock or release early.
     - risk
     - enb waits for nc and vcas0 through a cascoded delay sink (design note 32); no gate on itself.
     - startup bench, every corner. met.
   * - L13
     - At slow the damping input's tail keeps about 0.45 V, under the 0.5 V of the headroom budget.
     - note
     - Not checked apart; the rows that depend on it are met at slow.
     - osc, settle at slow. settle met; osc at slow met on the drawn core (THD 0.185 / 0.151%).
   * - M1
     - A state that runs past 2·I_DC turns the pin stage's N diode off; nn falls until xmtc and qt saturate, and both states stay at zero (seeds 2 and 13 of quad_mismatch).
     - fails quad_mismatch
     - A follower from vdd on vcas1 holds nn near a threshold under vcas1 in each cell; at the normal crest it leaks 0.4 nA at tt and 3.5 nA at fast (design note 49).
     - debug runs of seed 2 of the osc deck with the floor: the core clips and lives, nn and ct over 0.91 and 0.89 V. quad_mismatch pending (the loop does not settle under mismatch).
   * - M2
     - servo_ota's first stage, I_B/4 tails over a Gm of 0.16 uS, has an input offset of about 0.2 V at one sigma of mismatch, more than the detector's reading of a factor of 2 in amplitude; under 0.3 V of vpk a load error overruns it and vk runs the wrong way.
     - fails quad_mismatch, peak
     - Tails of about I_B/20, the pair and load scaled to keep their densities (design note 50): about 30 mV over 8 seeds; the tenth-size variant (13 mV) missed servo_pm at fast.
     - servo_ota's operating point in unity feedback over seeds 1 to 8 (design note 50); servo_pm on servo_ac 67.4 / 72.4 / 65.9 deg at tt / slow / fast. quad_mismatch pending.
   * - R22
     - A 3-sigma seed of 0.75e6 1/s overshoots past m = 0.65: the type-2 loop's first excursion is about 0.8·sigma_off/w_c, 0.45 in ln A at 0.7 times the plant gain.
     - fails quad_mismatch, start_m
     - The loop four times faster (crossover over 200 kHz at 0.7 times, design note 57). The plant's spread, 0.54e6 1/s at one sigma, is not reduced: a bias of q2 from one P line at 40 times a unit's area read 0.2e6 on the schematic but slowed pg's settling so that integ_inv's own bench failed, and was not kept (design note 58).
     - plant_preset over 10 seeds (row plant_spread in design/loop.toml, make plant-seeds); quad_mismatch's 30 seeds; start_m at slow. start_m met (0.549); quad_mismatch pending: in CI's runs of commits 0b7dc3a and 2b0bf5e 18 of 30 seeds read a figure (15 within 2 deg), three clip (4.1 to 12.4 deg) and 12 read none. A third fix, q2's bias from a local P line, cut q2's share of the spread from 108 to 32 nA on the schematic but left the spread at 0.36e6 to 0.51e6 and was not kept (design note 67, D3).
   * - R23
     - With the zero at 50 kHz and the crossover at 282 kHz the slow pole sits near 65 kHz (2.4 us), so a seed past about 0.65 sigma still drifts over 1% across a window that ends 12 us after en.
     - fails quad_mismatch
     - osc runs 17.5 us, its window from 12 us after en; the corners balance near the preset (m6 of design note 61).
     - row env_settle (osc.t_env1_us ≤ 7 us, every corner) and quad_mismatch. env_settle met (2.29 / 6.41 / 6.09 us at tt / slow / fast); 8 of 30 seeds still drift across the window (pending).
   * - R24
     - 65 degrees at 0.7 times the plant gain left 56 at 1.4 times with a 0.1 us lag, the T/8 delay and vk's pole at 2 MHz.
     - fails loop_overshoot
     - servo_ac carries the detector's measured lag (60 / 50 / 40 ns at slow / tt / fast, bound 70), its T/8 refresh delay as a lossless line and vk's pole (12 MHz); the margin is taken at 0.7 and 1.4 times.
     - rows servo_pm and servo_fc (servo_ac, every corner) and loop_overshoot. servo_pm 68.4 / 69.7 / 66.9 deg, servo_fc 217.6 / 212.2 / 229.8 kHz, loop_overshoot 5.35 / 2.94 / 3.54%: met.
   * - R25
     - 10 mV p-p of vk at 4·f0 gives 0.16% HD4 at slow.
     - fails thd
     - vk's pole at 12 MHz; servo_ac prints vk's ripple for 3% p-p on vpk (2.0 / 2.6 / 3.2 mV at slow / tt / fast).
     - row vk_ripple (osc.vk_pp_mv ≤ 6 mV, every corner) and the THD rows. vk_ripple 1.11 / 1.87 / 1.26 mV p-p, THD met at every corner (0.882% of I at fast is the highest).
   * - D1
     - The four-phase detector reads the larger of its two pairs: with the Q pair 4% high it reads 2.2% over I, where the second loop's requirement was at most 1% for a 4% I/Q mismatch.
     - note
     - Not fixed: the revision's own requirement, within 1.5% of the larger amplitude with the Q pair 3% low, is met (−1.39 / −1.34 / −1.43% at tt / slow / fast, peak_det_tb); the 1% requirement of the second loop is not met.
     - peak_det_tb at each corner (design notes 53 and 54). open for the 1% requirement.
   * - D2
     - Drawn with the −I copy, integ_ni's damping on its own bench rose from 0.24 to 0.45 deg at every corner, against the row's 0.5.
     - risk
     - Not fixed; neither the new devices alone nor the new wiring alone explains it (design note 56).
     - signoff/integ_ni.toml, row damping: met, 0.451 / 0.429 / 0.438 deg at tt / slow / fast. open (cause).
   * - D3
     - Under mismatch the kit draws each npn13G2's area with 10% sigma whatever its Nx; in the translinear loops that moves each state's DC level (pin mean 54 to 136 uA over 10 seeds against 79 nominal, f0 7.4 to 10.7 MHz), and with the MOS constant currents on c1 it spreads the plant's growth rate at the preset by 0.6e6 1/s at one sigma, past the damping input's range in some seeds.
     - fails quad_mismatch
     - Not fixed. q2's source and sink from a local P line cut their share from 108 to 32 nA at one sigma on the schematic, but the spread stayed at 0.36e6 to 0.51e6 and the balance moved 12.8 mV at fast; not kept (design note 67, the third attempt). The HBT part is not reached by any MOS sizing.
     - plant_preset over 10 seeds with one device family's mismatch at a time (design note 67); quad_mismatch's 30 seeds (design note 65). open.
   * - D4
     - The block decks read integ_inv 1.02 deg and integ_ni 0.70 deg of excess phase at tt, both growing the loop, but the loop of transistors balances 13 mV of vk above integ_inv's own balance, about a sixth of what those phases take in the model: the model, built from the blocks, settles with vk at 0.941 V against the transistors' 0.870 V.
     - note
     - Not fixed: the cause (the loads on ab and ba, the copies' DC) is not found. The model's figures after en (within 1% 9.5 us after en at tt, against the transistors' 2.3 us) are the model's; its frequency and the servo's transfer do not hang on the balance (design note 73).
     - model bench at tt (model.vk_v against osc's vk); rows model_freq, model_settle, model_loop_overshoot. open (cause).
   * - D5
     - The settle bench ends 11 us after en and takes its final value from its last 3 us: it cannot read more than about 10.94 us, reads an envelope stuck far from 40 uA as settled when it varies less than 10% in that window, and reads no figure for a dead oscillator.
     - risk
     - Fixed: the final value is the envelope's mean over its last three periods, a pin is settled at the end only when its envelope moves by at most 1% there and ends within 34 to 46 uA, and otherwise t_settle_us is the whole span; a dead oscillator prints no figure (design note 90).
     - tests/test_posts.py (settle cases: a known time, a late settle, stuck, growing, dead, both orders, garbled); long_release reads the whole span, 11 us, on the patched copy (signoff sim of settle at slow). met.
   * - D6
     - Two breakdown and headroom readings fall at corners their rows do not judge: V_CE of xpk.xqr reaches 1.600 V at slow about 1 us after en (settling to 0.97 V), over the 1.5 V budget that npn_vce_max holds at fast; and the smallest V_CE while enabled reads 0.281 V at fast (xinv.xqh), under the 0.3 V that npn_vce_min holds at slow.
     - risk
     - Fixed: I_B/2 bleed on the replica's collector cr, I_B/4 on the followers' collector cf, and ptat_bias's R1 carries I_DC + I_B/4 so that vcas1 rises with temperature at fast (design notes 88 and 93); the rows npn_vce_max and npn_vce_min now hold at every corner.
     - vce bench at every corner (rows npn_vce_max and npn_vce_min at tt, slow and fast): vce_max 1.357 / 1.424 / 1.228 V, vce_min_on 0.410 / 0.447 / 0.338 V at tt / slow / fast (CI's run of commit 51f8807). met.
   * - D7
     - ptat_bias, peak_det and servo_ota are simulated as schematics with no junction areas on their MOS devices and no estimate of wiring capacitance, where the specification asks schematics to carry junction areas and estimated wire loads.
     - risk
     - Partly fixed: the kit's sg13_hv wrappers compute the MOS junction areas wherever as is 0; ptat_bias and peak_det now carry 3 fF a net plus 3 fF a device terminal to vss, a fit over the extracted integrators' 133 signal nets (design note 91), and the replica offset went from 0.43R to 0.425R for the detector's loss to them. servo_ota carries them too since the model's servo carries the lead they add and vk's pole pair (design note 102). The routes between blocks at the top level are not estimated.
     - tests/test_generated.py (the lines are what scripts/wire_loads.py writes); every row of the macro on the blocks with their wire loads (the README's CI run). open for the routes between blocks (no top level is drawn).
   * - R26
     - The servo holds the largest detector copy's crest against peak_det's own HBT copy of iref, while each window is 2·I_DC from its own cell's copy, and each copy passes 2/0.5 um mirrors: the settled seeds' half swings run 28.9 to 53.5 uA, and with the mean at a 7.5% target the trough keeps only 0.04 to 0.13·I_DC at 4 sigma.
     - fails quad_mismatch
     - Partly built: peak_det's replica current and every window are 8/2 N copies of one I_DC line (nref), so the swing's reference follows the windows (design note 96); the det copies, the pin diode and the x8 output are not resized (W1).
     - osc prints trough_i_ua and trough_q_ua (tests/test_posts.py); quad_mismatch's 30 seeds in design note 98: no pin trough at zero (the smallest 22.2 uA), against six in note 94. open (the 4-sigma margins are not shown).
   * - R27
     - I's mean carries ten single-unit area draws and Q's twelve (32% at one sigma); one MOS copy of iref removes two; splitting needs about 15 units a device; a lower modulation index halves the detector's gain (servo_pm about 62 deg), doubles integ_ni's damping and lifts the crest past the design top.
     - fails quad_mismatch
     - The lower modulation index is not taken. The budget (design note 86) confirms the counts on the schematic: state means 29.7 / 32.5% at one sigma by the single-device rows, 23.7 / 28.1% over 10 seeds; splitting alone needs about 38 units a device (25 after MOS copies), a centring loop with MOS copies leaves 5.5%. The centring loops and the MOS copies are built (design notes 96 to 98): the converged trims over 30 seeds spread 0.28 / 0.33 at one sigma, what the loops take up, and the det copies' own mismatch (W1) is what is left on the means.
     - make budget (the single-device rows and the family seeds, design notes 82 to 86); servo_pm, integ_ni's damping and the V_CE rows as in the README. open.
   * - R28
     - The precharge holds each state at a copy of iref, not at its own balance, and a lossless loop keeps the offset as amplitude: a 3-sigma seed starts past m = 0.65.
     - fails start_m, quad_mismatch
     - Not fixed. The budget reads the held offsets at 45 / 17% of I_DC at one sigma (the other state's imbalance flows through the precharge switch while held, design note 85) and the start's m at 0.54 to 0.93 over 10 seeds; m <= 0.65 at 3 sigma needs 13.8 / 10%. The draft's hold in a damped free run (V6) meets neither 7 us nor 5%.
     - the budget's m_first over 10 seeds (design notes 85 and 104); start_m at slow on the nominal corner; the settle bench at tt on the draw of quad_mismatch's seed 24, the seed with the largest trims (0.62 / 0.82, so the largest offset at the release, where the trims start at zero): start_m 0.792 and the envelopes not settled at 11 us (47.5 / 31.2 uA), against 0.548 on the nominal draw (seed 26, trims -0.31 / 0.60: 0.630) (design note 107). open: the start at 3 sigma is past m = 0.65.
   * - R29
     - A second-band seed runs about 33 us against 17: both bands do not fit 200 CPU-minutes as planned.
     - fails CI's time
     - The two-band budget is written bench by bench from the first band's measured minutes (design note 136): the second band stepped by points per period, startup, enable and the faults run once, loopstep's second band ending at its supply step, 10 seeds in the band. Both bands still come to about 260 CPU-minutes on this host, so the second band's rows stand in design/band2.toml, run by make band2, and CI runs the first band with the second band's rows at tt on osc alone (pending pilot_band_2 and ci_cpu; design note 158).
     - make band2 on commit a6b0cdf: 287 CPU-minutes and 43.5 wall minutes for both bands, 106.5 run-folder minutes of them the second band's (design note 138). open: both bands do not fit CI's 200.
   * - R30
     - vbb = R·I_pd and vref = 1.43·vbb − Vbe, with I_pd from single HBT copies of iref: 0.16 V of vref at one sigma, and at 2.5 sigma low the replica follower cuts off; nominal vref is only 0.1 V above servo_ota's input floor.
     - fails quad_mismatch
     - vbb is a Q unit under one det-load unit on 2·I_B and I_pd (Vbe + 0.25 V, 1.0 V at tt) and the bases are preset on it, so vref = vbb + 0.425R·I_pd − Vbe carries only the replica offset's spread and sits near 0.6 V (design note 88); I_pd is still an HBT copy of iref, so the swing's share of R26 stays.
     - osc prints vref_v; quad_mismatch's 30 seeds in design note 94 (CI's run of commit 51f8807): vref 0.622 / 0.611 / 0.642 V at tt / slow / fast, 0.471 to 0.771 V over the seeds (0.072 V at one sigma). With the replica current from the one I_DC line (design note 98) the seeds read 0.516 to 0.899 V, 0.085 V at one sigma (other draws; 30 seeds leave about 13% of uncertainty on a sigma), inside servo_ota's input range on every seed. open: 75 mV at one sigma is not shown on these seeds, and the nominal level sits at 0.62 V, not 0.7 V.
   * - V1
     - Q's trim drawn from net ba centres the Q pin but leaves integ_inv's input diode q1 at k_inv·I_DC: with k = 0.6 its mean read 5.99 uA and its minimum 1.29 uA (a run of the reviewer's, ideal trim).
     - fails thd_q, quad_mismatch
     - Built otherwise: Q's trim scales integ_inv's E- term through qt's base, as a trim of its reference current does, and with the one I_DC line (nref) integ_inv's 2·I_DC and integ_ni's window come from copies of one diode, so q1 keeps about I_DC and no pedestal is drawn (design note 96).
     - quad_mismatch's 30 seeds (design note 98); the block bench at k = 0.6 and 0.45 is not built. open.
   * - V2
     - The trims' range at 4 sigma is log-normal and two-sided: I's reference current from 0.32 to 3.1·I_DC, Q's trim at ba from −2.15 to +0.88·I_DC; a one-signed trim serves about half the seeds.
     - risk
     - Built: the exponential trim of V3; ln 0.32 to ln 3.1 is -31 to +30 mV at 27 C, inside the transconductor's output range on vbt.
     - quad_mismatch's seeds print each trim (design note 98); no bench at K = 0.32 and 3.1. open.
   * - V3
     - With a linear trim the centring loop's gain scales with K: crossover 19 to 186 kHz over 4 sigma, a 3-sigma low seed takes about 25 us to centre, and the moving mean reaches the envelope through the detector's coupling, so osc would need about 24 us.
     - fails the 12 us settling on a 3-sigma seed; CPU
     - Built: the trim is a voltage in series with qt's base, E- times exp(dV/(nf·V_T)), measured at 27.1 mV a unit of ln on the schematic (design note 96); tau 0.62 us at tt.
     - osc at every corner and quad_mismatch's seeds (design note 98); .ci/run's CPU-minutes in the README. open for the emulated 3-sigma seed.
   * - V4
     - A two-Vbe vbb (vref = Vbe + 0.34 V) leaves the followers no V_CE at slow (an N cascode would need its gate at 2.46 to 2.52 V) and steps their bases by 0.75 V at the release.
     - fails V_CE, settle
     - Not taken as drafted: vbb is a Vbe plus 0.25 V, not two Vbe, and the bases are preset on it (design note 88); the followers' and the replica's collectors have bleeds so that their V_CE stays under 1.5 V at the start.
     - vce bench at every corner (1.42 V at slow, xpk.xqfi); settle at slow. met.
   * - V5
     - Copies matched to 1% force the pin diode and the x8 output to grow too: 2.3 pF on ng (13.5 deg of lag a pin), or 0.47 V of headroom at slow at a larger overdrive.
     - fails the pin-stage budget or headroom
     - Not built: size the det copies, the pin diode and the x8 output for about 3% (0.25 pF on ng, about 1.5 deg a pin, 0.08 deg between pins at 3 sigma).
     - a pin-stage AC bench over seeds; headroom and V_CE at slow. open.
   * - V6
     - A damped free run in the hold takes env_settle to 7.4 us at slow, its fixed offset carries 2.5% at one sigma, and without it converged trims still leave 14% of release offset from the iref precharge.
     - fails env_settle, start_m
     - No fix found inside the draft: the 1 us would have to come out of the enable sequence and the 2.5% into the release budget.
     - settle at slow with the free run; start_m on the worst seed. open.
   * - V7
     - The draft does not say what the trim capacitor does while the states are held, while disabled and at a re-enable.
     - risk
     - Fixed: a transmission gate holds each trim at zero while disabled and until just after the states' release (design note 96); the pair's tails are cut while enb is high.
     - the enable bench (first enable and re-enables after 1, 0.2 and 3 us) and idd_disabled at every corner (the README's CI run). met but for pin_spike at fast, which stands pending.
   * - V8
     - A centring loop takes up a DC slip such as Nx = 2 on integ_ni's qr1, which today fails thd_i and quad, so a planted DC fault is no longer caught; a state pinned at 0 or 2·I_DC runs the trim to its end.
     - risk
     - Built: osc prints trim_i and trim_q; rows trim_i and trim_q hold them within +-0.3 at every nominal corner, where the design's own balance sits, and trim_i_tt carries the fault.
     - fault ref_slip (integ_ni's r1 copy twice as wide) must fail spec:trim_i_tt (the README's CI run).
   * - V9
     - The draft's formula for the trim's ripple at f0 was wrong; the right one, m·(f_c/f0)·(f_p/f0), gives 0.009%, and only 3% of it damps integ_ni.
     - note
     - None needed: about 5e-6 rad in the tap-to-tap path.
     - none. closed.
   * - W1
     - The loops centre the detector copies, not the states: det and detb still pass 2/0.5 N and 4/0.5 P mirrors, so a centred mean still spreads about 8.7% of I_DC at one sigma (10.8% at -40 C), 35 to 43% at 4 sigma against the plan's 0.3·I_DC.
     - fails the 4-sigma window budget; risk for quad_mismatch
     - Not built: the sizes are known. make budget with the loops closed (design note 104) reads each mean against its window at 8.9 / 9.0% of I_DC at one sigma, from the pin diode xmnd (6.3), the det copies (4.7) and centre's own output mirrors (4.2); the 4-sigma margins need the devices on ng and centre's mirrors each at about 9 times their area (xmnd, xmnk, xmnb 6/1.5, xmpd and xmpk 12/1.5, the x8 output 6/1.5 with them; centre's mirrors 6/12, 3/12, 6/12), which took m_first from 0.556 to 0.660 on the schematic; quad, THD and env_settle with those sizes are not run.
     - make budget, one device at a time with the loops closed, and the family seeds (design note 104). open.
   * - W2
     - Nothing sets C_t's charge: a disabled operating point put the trim at -0.17 to -0.22 V, both states dead, and each re-enable moves the trim by the plates' parasitics (about 3 mV).
     - fails env_settle and settle if the operating point lands there
     - Fixed: a transmission gate holds vbt on vbr while disabled and until just after the states' release, so every enable starts at a trim of zero (design notes 96 and 97).
     - osc and settle at every corner from the first enable; enable bench (first enable and three re-enables). met.
   * - W3
     - One shared pr line would carry each cell's fold ripple into the other's window: -0.22 / -0.24 deg of quad at tt / fast (the reviewer's run).
     - risk
     - Not taken: each cell keeps its own P diode, fed by an N copy of the shared line nref, whose copies see the fold only through their vcas0 cascodes.
     - osc's quad at every corner (the README's CI run). met.
   * - W4
     - The transconductor's inputs, the det strings' midpoints at R·I_DC/2 (0.35 to 0.39 V), sit near the pair's 0.3 V floor; the floor is reached about 1.7 sigma low on I_DC at tt.
     - risk for quad_mismatch
     - Not changed: the pair's inputs are P devices in their own wells. Its block bench (benches/blocks/centre_tb.sp, design note 105) ramps one pair across its whole range about 0.395 V: the output stays within 10% of its line with one input down to 0.035 / 0.01 / 0.11 V at tt / slow / fast, and in single runs of the failing seeds at tt the settled inputs sit at 0.26 to 0.39 V.
     - centre_tb at every corner (make blocks): Gm 0.50 / 0.36 / 0.75 uS, linear within 10% from -0.72 to +0.79 V, -0.77 V to past +0.79 V, -0.57 to +0.62 V. met for the floor; at fast a mean error past about 72% of I_DC slews.
   * - W5
     - qt's base current is a DC load on C_t: 7 to 20 nA over temperature against Gm, 5 to 10% of I_DC on each mean.
     - risk
     - Fixed: a replica Q unit at I_DC under a vcas1 cascode feeds its base current into each vbt; the converged trims at the nominal corners read within 0.07 of zero.
     - osc's trim_i and trim_q at every corner (rows trim_i, trim_q). met.
   * - W6
     - The trims' f0 ripple in the tap-to-tap path: 0.08 deg at tt by hand, up to 0.25 deg at fast.
     - risk
     - Measured: 0.02 mV p-p on each trim at tt with C_t on vbt (1.6 kohm at f0), against 1.7 mV p-p (quad 1.97 deg) through a buffer (design note 97).
     - osc's quad at every corner. met.
   * - W7
     - The offset budget leaves out the output mirrors: about 18 mV more, 2.3% of I_DC.
     - note
     - Not sized: the output mirrors are 2/4 and 1/4 units. make budget (design note 104) reads centre's share of each mean's error at 4.2% of I_DC at one sigma (xmoa / xmob 2.3, xmla / xmlb 1.6, xmpm / xmpo 0.9, the pair and tails 0.3), a third share beside the pin diode and the det copies.
     - make budget, centre's devices one at a time (design note 104). open.
   * - W8
     - The tails turn on 0.4 us before the release and integrate the held states' error.
     - note
     - Fixed otherwise: the tails run from the enable and the trims are held at zero until just after the release (cut until the release, the mirrors' own start kicked the trims by 0.07, design note 97).
     - osc's trims after the release (design note 97). met.
   * - W9
     - The sense network takes 1.1% of each det string's AC, not 0.5%.
     - note
     - Measured: the pins' peaks rose about 2% (41.9 / 42.3 uA at tt against 41.3); inside peak_i's limits, the replica offset not retuned.
     - osc's peak_i and peak_q. met.
   * - W10
     - A new net named pr in ptat_bias would join its existing 60/2 line.
     - note
     - Avoided: the shared line is nref.
     - LVS of both drawn cells; osc. closed.
   * - W11
     - The two 10 pF hold caps are 13,333 um², about half the two drawn integrators.
     - note
     - Kept: a smaller C_t needs a smaller Gm, and the base-current and ripple terms grow with it.
     - none. closed.
   * - R31
     - Settling every seed by 6 us needs vk's balance within about 4 mV at one sigma against the servo's slow pole (Rz·Cc about 2.7 us); it spreads 54 mV.
     - fails quad_mismatch
     - Built in part: q2's source and sink, the damping tail, its mirror and xmds in integ_inv, and nc's diode units in ptat_bias, are series stacks of devices of their references' 2 um length, 4 to 16 times the area (design notes 124 and 125); osc's window stays late (12 us after en).
     - osc's vk_mean_v on each of the 30 seeds: 30 mV at one sigma (0.837 to 0.949 V) in CI's run of commit ce5fa80, 32 mV in the later window of commit ef412d3 (25.5 mV over the 24 that settle there), against 67 mV on the draws before; one block's draws at a time on the schematic: integ_inv's MOS 18.5 mV, HBTs 10.8, ptat_bias's MOS 8.2, integ_ni's MOS 5.2 (design notes 124 and 126). open (pending vk_balance).
   * - R32
     - The trims reach their balance about 0.6 us after the release, and the max-of-four hold reads a third of each mean's move as amplitude: vpk − vref up to +468 mV after the release.
     - fails start_m on a seed
     - Not built: no centring phase in the hold and no detector of the stated rejection; what each would need is in design note 127.
     - start_m on the seeds with the largest trims, the settle bench on each draw at tt / slow: seed 20 0.512 (its envelope not within 10% by 11 us) / dead at 11 us, seed 27 0.839 / 0.546, seed 4 0.762 / 0.700; three of CI's 30 osc seeds of commit ef412d3 fail their window on the start (design notes 126 and 127). open (pending start_trims).
   * - R33
     - 32 whole cycles need 33 periods, which 4.5 us holds only down to 7.33 MHz; the slowest of 30 seeds falls under 6.0 MHz about one time in six.
     - fails quad_mismatch
     - Fixed: osc's window is 5.9 us, 33 periods at 5.6 MHz, from 11 us after en to the run's end at 17.9 us; fft.py's too-few-cycles cases run at 5.3 MHz, under the window's 32 cycles (tests of the post scripts).
     - osc's cycle count on the slowest seed, CI's run of commit ef412d3: seed 5 at 6.99 MHz, the slowest of the 24 that read a figure, holds 40 whole cycles (32 needed), and seed 21, the slowest of all (its window drifts), 39. closed.
   * - R34
     - An earlier window leaves the slow corner no margin: the envelope settles 6.4 us after en.
     - margin
     - The window starts 11 us after en, 5 us after the slowest corner's settling (6.03 us at fast on this netlist), so the envelope's reference, the window's mean, lies after the tail; env_settle counts to that reference. A start at 12 us read three more seeds settled on the slow pole's tail (design note 126) and took CI's run over 200 CPU-minutes (design note 128).
     - env_settle and the spectral rows at slow, CI's run of commit ef412d3: env_settle 4.83 us at slow (4.18 / 6.03 us at tt / fast, limit 7), THD 0.258 / 0.187% and quad 0.092 deg at slow. closed.
   * - R35
     - osc's cost follows its length over its step, tempco already ends 6.5 us after en, and enable's and startup's lengths are set by their rows: shortening the benches takes .ci/run from 244.6 to about 194 CPU-minutes, and the second band to about 320, against 200.
     - fails CI's time
     - Traced: a run's cost is its time points times the devices' evaluation (80% of it in the matrix load), a seed costs 1.04 to 1.13 times a run alone beside seven other seeds and 1.2 to 1.4 times in a whole sign-off run beside the corners' heavier runs, which is note 111's rise (design note 112). Hosts differ by up to three times, so .ci/run also prints its cost in units of its longest seed. The seeds at a 2 ns step read quad within 0.013 deg of 1 ns at 0.65 of the CPU time (design note 113), which the locked row would have to set. The two-band table is design note 118.
     - .ci/run's printed CPU-minutes and seed units; design notes 112, 113 and 118. open (pending ci_cpu).
   * - R36
     - A state at its window's end latches the start dead: with Q past its window integ_ni's qt saturates and its base current winds trim_i down, which pushes Q further (seed 14: trim_i -9.7 ln units 2 us after en, dead until 13.5 us).
     - fails quad_mismatch, start_m
     - Not built. Built and taken back: each trim clamped at +-2.08 ln units, which left the macro dead after startup's 30 us tied ramp (design note 144), and a follower on qt's base (design note 147). The fix left is qt kept out of saturation in the drawn cells.
     - force at tt, slow and fast on this tree: force_recover_us 12 at every corner, qt's base current 3 to 12 uA out of the trim while Q is forced to its top (design note 142); with the clamps: I to zero back in 10.10 / 7.72 / 7.91 us, I to its top dead (14 to 21 uA of base current against the clamps' 16 uA, design note 145). open (pending force_recover, start_trims).
   * - R37
     - The amplitude loop (crossover about 0.72 us, Rz·Cc 2.68 us), the detector's coupling (0.59 us) and the centring loops (0.62 us) share one time scale, and the max-of-four hold reads a mean's move as amplitude.
     - fails quad_mismatch on the slow tail
     - Not built: neither a detector that rejects mean moves nor the centring done in the hold has landed; the hold's first cut moved the means 13% after the release at the nominal draw and slowed env_settle to 7.04 us at tt (design note 146).
     - none yet on the detector's response to a mean step. open (pending start_trims).
   * - R38
     - servo_ac types the plant's gain and the detector's lag by corner, so servo_pm and servo_fc cannot see the running loop.
     - margin
     - Built: servo_ac is a command bench that runs the plant deck (its two outer runs) and the detector's block deck at the corner and takes kint, tdet and f0 from them (design note 152); the loopgain bench reads the running loop on the whole macro from five 1 mV tones in series with vk (design note 151), with rows loop_pm (at least 65 deg) and loop_fc (at least 200 kHz) at every corner, and the same in the second band in make band2.
     - servo_ac at tt, slow and fast: servo_pm 68.74 / 70.46 / 67.05 deg, servo_fc 216.6 / 212.4 / 232.0 kHz (design note 152); loopgain: loop_fc 302.0 / 276.7 / 339.5 kHz, loop_pm 64.21 / 61.92 / 66.06 deg, unmet at tt and slow: the plant lags an integrator by 4 to 10 deg at the crossover, about 2 of them from the centring loops (design notes 154 and 155); with a lead of 1 pF across one of servo_ota's four Rd units, 316.3 / 299.4 / 347.5 kHz and 68.95 / 67.63 / 69.48 deg (CI's run of commit efbde59, design note 155); the model's servo then carries the lead's doublet, its fit within 1.24 / 1.74 / 1.11% in the loop's band, and the lead stands (design note 157). With the lead across two units and Cc at 2/3 (design note 163), CI's run of commit 24fce1a: loop_pm 71.76 / 68.35 / 71.98 deg, loop_fc 405.9 / 409.7 / 408.7 kHz, servo_pm 75.64 / 70.18 / 71.50 deg (design note 165). The second band with the lead: loop_pm_band2 72.27 / 72.00 / 71.93 deg, loop_fc_band2 162.9 / 155.9 / 177.1 kHz at tt / slow / fast (one `signoff sim` a corner, design note 157). closed.
   * - R39
     - The second band's seeds and start rows miss what fails in the first band.
     - margin
     - Built in part: rows pin_spike_band2, pin_restart_band2 and bias_start_band2 at slow with the band pin high in make band2 (design/band2.toml), enable's waits and windows doubled in the second band; not run: make seeds-band2's 30 seeds.
     - startup and enable at slow in the second band: bias_start 1.283 us, pin_spike 0.891, pin_restart 1.005, met (design note 158). open (pending pilot_band_2).
   * - R40
     - osc's settled test is a straight-line fit, so a limit cycle centred on the window fits no slope.
     - fails quad_mismatch by luck
     - Fixed: fft.py also reads the cycle amplitudes' span across the window, within 2% of their mean.
     - tests/test_posts.py: a 4% cosine envelope of 10 us centred on the window (drift 0.15%, span 4.83%) fails the window, a 1% one passes. closed.
   * - R41
     - Under mismatch f0, the swings and Q/I follow single-unit draws (about 13%, 14% and 19% at one sigma).
     - margin (beyond the specification)
     - Not built yet: no unit of the gain path, the pin stages or the I_DC line is split or enlarged for it.
     - the spreads over CI's 30 seeds of commit f947f40 (`make spreads`, the datasheet's table): f0 7.69 to 11.59 MHz (ln f0 0.104 at one sigma, 27 seeds read), the half swing of I 19.8 to 60.6 uA (9.7 at one sigma), Q's swing over I's 0.737 to 1.849 (0.259), THD of Q up to 2.85% and vk 0.811 to 0.955 V (35 mV at one sigma). open.
   * - R42
     - Neither release move alone lands near the balance without breaking another row: a centring phase of three trim time constants delays every start by 1.1 to 1.7 us.
     - fails env_settle
     - Built and not landed: a centring phase inside the existing hold (trims run at about 140 ns while held, no later release), which converged within 0.2 us of enb's fall but nulled each cell at a held level 13% off Q's window centre (design note 146).
     - osc at tt on the first cut: t_env1_us 7.04 against 2.69 without the phase (design note 146). open (pending start_trims).
   * - R43
     - A +-1.5 ln clamp sits 5 mV from a trim that the seeds need (1.31 ln units), and a junction clamp rises only 1.2 times over 5 mV.
     - fails start_m on a seed
     - Built and taken back: a pair of 1 and 8 npn units a direction, threshold +-ln 8 = +-2.08 ln units at any temperature, spread 0.14 ln at one sigma, the excess copied 16 times (8 uA per ln unit past the threshold), 2 to 4 nA of base current below it; with it the macro did not start after startup's 30 us tied ramp, by a path not yet found (design note 144).
     - force at tt: the trims held at +-1.78 ln units while I is forced to zero (design note 145); osc at tt and fast, vce at fast on that tree (design note 144); startup at tt: dead after case c. open (pending start_trims).
   * - R44
     - The forced-state row fails for as long as the latch lasts: Cc winds 80 to 92 mV/us while a state is forced.
     - fails force_recover
     - The force lasts 3 us and the row reads 10% by 10 us after it, at every corner (force.sp, force.py, row force_recover). Not built: servo_ota's integral held while a state sits at a window's end.
     - force at tt, slow and fast (design notes 142 and 145). open (pending force_recover).
   * - R45
     - Every seed within 1% by 8 us does not fit the servo's slow pole: a 3-sigma seed of vk's balance reaches 1% at 11.5 us.
     - fails quad_mismatch on the slow tail
     - The loop budget with every time constant is written, with the window's start against t_rel + Rz·Cc·ln(0.59%/mV·3·sigma_vk/1%): 12.0 / 14.0 / 10.2 us at tt / slow / fast with sigma_vk 34 mV, 11.2 / 13.1 / 9.5 at 25 mV, against osc's window at 11 us after en (design note 162). Built: the faster tail with the margin held, servo_ota's lead across two Rd units and Cc at 2/3 (Rz·Cc 1.709 / 1.957 / 1.444 us), which puts the 3-sigma seed's time at 8.4 / 9.4 / 7.3 us, loop_pm 71.76 / 68.35 / 71.98 deg (design note 163).
     - quad_mismatch's 30 seeds in CI's run (design note 149); loopgain and osc at each corner and the 30 seeds on a probe of the faster tail (design note 163). closed for the tail; the seeds that dip after the release are R36 and R42's (pending start_trims).
   * - R46
     - Both bands whole do not fit CI (about 265 CPU-minutes against 200).
     - fails CI's time
     - Built in part: quad_mismatch's seeds at the locked 2 ns step; signoff/ holds what CI runs, with the second band's rows at tt on osc in signoff/evlogq.toml, and the design configurations (band2.toml, loop.toml, budget.toml, block_*.toml) stand in design/ (design note 158).
     - .ci/run's printed minutes (design note 149); the second band's osc run at tt costs 2.6 CPU-minutes (design note 158); CI's run of commit 24fce1a, with it: 188.6 CPU-minutes, 29 wall minutes, 101.9 seed units (design note 165). open (pending ci_cpu, pilot_band_2).
   * - R47
     - fft.py reads 32 whole cycles; a 4.1 us window holds 32.4 periods at slow's 7.907 MHz and reads nothing at most phases; the second band's 8.2 us holds 32.9 at 4.011 MHz.
     - fails freq, THD, quad and peaks at slow
     - osc's window is 5.9 us from 11 us after en (11.8 us from 22 us in the second band), 33 periods down to 5.6 MHz.
     - osc at slow reads every figure (7.907 MHz, CI's run of commit 4da61f2); in the second band at slow one `signoff sim` of design/band2.toml's osc read 4.011 MHz (design note 163). met.
   * - R48
     - With qc in four units and the I_DC line in sixteen, iref copies a one-unit diode and holds both states at 0.25·I_DC, and the kick takes Q to 0.125·I_DC: a dead start.
     - fails settle under mismatch
     - Not built: the split units of the sixth revision are not built, so iref still copies a diode at qc's own density (pending operating_points).
     - none yet; the hold on the built cells is read seed by seed (pin Q under 5 uA through the hold on 15 seeds in CI's run of commit 4da61f2, design note 167; pending start_trims). open.
   * - R49
     - The delta-Vbe core's one unit against eight sets a floor of 0.051 on ln f0's spread, so ln f0 reads about 0.068 against the revision's 0.05.
     - margin (quad_mismatch's window)
     - Not built: the core is still one unit against eight separate units.
     - the spreads of quad_mismatch's 30 seeds: ln f0 0.104 at one sigma (`make spreads` on CI's run of commit 4da61f2). open.
   * - R50
     - The every-seed targets (the half swing within 34 to 46 uA, Q/I within 7%) do not follow from the revision's sizes: about 14% of seeds land over 46 uA and all 30 inside Q/I's band with probability 0.29.
     - margin
     - Not built; the spreads are given as figures at one sigma in the datasheet, with no every-seed goal.
     - the spreads table of the 30 seeds (half swing of I 19.8 to 60.6 uA, Q/I 0.737 to 1.849, CI's run of commit 4da61f2); not compared with make budget's prediction on this tree. open.
   * - R51
     - centre's mirrors at nine times their area slew for 0.6 to 1 us after the tails start, so the Gm is unbalanced at the trims' release: m_first 0.660 on the nominal draw (note 104's probe).
     - fails start_m
     - Not built: centre's mirrors are at their first area (pending operating_points), so the slew is not added.
     - settle's start_m at slow on the nominal draw, 0.568 (CI's run of commit 4da61f2); not run on the seed with the largest trims on this tree. open.
   * - P1
     - The headroom that binds at slow is vcas1's chain (regulation lost under about 2.46 V, R5's 0.3 V floor at about 2.31 V), not two Vbe and a cascoded P source (2.2 V): the window for the off level at slow is 0.19 V.
     - margin
     - The attempts set the level from the plant measured on the macro (an enable edge stays under R15's bound from 2.33 V at slow) rather than from a chain: on at 2.435 V and off at 2.332 V at slow in the first (design note 117). No level has landed (design note 119).
     - startup's pin_ramp at slow on each attempt's branch (design notes 117 and 119); the fourth attempt's level (note 161) was taken back for the model bench's ptat_bias deck. The fifth, the same comparator on the core's vb, turns at 2.402 V at slow (-40 C), 2.325 at tt and 2.234 at fast (105 C) on a tied ramp of ptat_bias alone (its divider at 243 / 206 um), 0.07 V over slow's 2.33 V need and 0.10 V under its 2.5 V supply; pin_ramp 0.898 / 0.918 / 0.880, and the model bench, now started from a power-up, met at every corner (CI's run of commit 74ede17, design notes 170 and 172). met at the corners; its mismatch not read (P3).
   * - P2
     - A divider against a Vbe carries Vbe's slope times about 3.2 (0.74 V over -40 to 105 C), so the level that fits slow releases the hot corners 0.2 to 0.3 V under their need.
     - fails pin_ramp at fast
     - Confirmed: the first attempt's level is 1.864 V at fast against the 2.15 V its damping tail needs, and pin_ramp reads 1.098 there (design note 117). The second attempt's PTAT offset and the third's second level fix the slope (0.905 and 0.940 at fast) but their operating point does not converge (design note 119).
     - startup's pin_ramp at every corner on each attempt's branch; the fifth attempt's level falls about 1.2 mV/K (2.40 V at -40 C to 2.23 V at 105 C, within 0.03 V across the corners' processes), 0.08 V over fast's 2.15 V need, pin_ramp 0.880 at fast (design notes 170 and 172). met.
   * - P3
     - The on level at slow sits near 2.5 V, and CI runs mismatch at tt alone, so a 3-sigma part may never start at slow.
     - fails rows on silicon
     - Budgeted one device at a time on the block bench at slow for the first two attempts: 10.8 and 15.4 mV at one sigma, the on level at most 2.475 V at 3 sigma (design notes 117 and 119).
     - the block bench's single-device runs; no seed run of a level at slow. open.
   * - P4
     - At the release the macro's current through the supply's source impedance drops vdd; past the hysteresis the macro toggles at the crossing.
     - margin
     - The attempts' hysteresis is 4.4 to 5.6% (0.10 to 0.13 V at slow); the macro's 0.5 mA through 100 ohm drops 50 mV. The benches feed vdd from an ideal source.
     - none yet (no bench has a source impedance on vdd). open.
   * - P5
     - Gating from the en pin breaks the disabled current at 0.3·vdd; a gated divider foot forward-biases or reverse-biases an NPN; a detector biased from I_B deadlocks.
     - fails idd_disabled, en_low, npn_veb_rev
     - In each attempt: gated by enr (inv1's output) on P devices at the top of each branch, the nodes pulled to vss while gated, biased from vdd through rhigh, not from the core (design note 117).
     - enable's idd_disabled and en_low at every corner on each attempt's branch; on the fifth attempt's (ens gates the divider's top and the tail, and takes ug, uc and um to vss) 0.0065 / 0.0071 / 0.027 uA and 0.065 / 0.016 / 0.185 uA at tt / slow / fast; npn_veb_rev on vce (design note 170). met.
   * - P6
     - The detector's NPN has no cascode rail while the macro is disabled, so its V_CE can reach vdd.
     - fails npn_vce_max
     - Every NPN of the attempts is a diode (V_CE = V_BE).
     - vce bench at slow and fast on the first attempt's branch (1.426 / 1.24 V); the fifth attempt's level has no NPN of its own (its reference is the core's Q1). met.
   * - P7
     - bias_start's 10 us ramp leaves the detector's delay and the whole core start about 2 us at slow.
     - fails bias_start
     - The attempts add 0.10 to 0.12 us from en to enx at slow; no filter on the output.
     - bias_start at every corner on each attempt's branch (at most 1.11 us); on the fifth attempt's 0.903 / 1.135 / 0.746 us at tt / slow / fast (CI's run of commit 74ede17; 1.244 at slow before its divider was shortened, design note 172). met.
   * - P8
     - A fast ramp passes the starved window in 1.6 us and can hide the fault; the row has no falling part.
     - margin
     - Case c ramps over 30 us (83 to 100 mV/us), which fails at every corner on the receiver without a level (1.062 / 1.080 / 1.061, design note 117). No falling ramp is run.
     - startup case c, every corner (the README's CI run). open for a falling ramp.
   * - P9
     - A brown-out does not pass through the disabled state: the late-disable timer ek drains through nc, which a collapsed core leaves at vss.
     - margin
     - Not built. With the release timer's capacitor on vdd (S1) a dip still does not pass through the disabled state: rd is pulled under vss and kicked back under rdb's threshold, so nothing holds the states while vdd is low.
     - no row; a probe of a dip to 1.8 V for 1 us at tt came back in 2.96 us on the new cell and 10.7 us on the old, and at a 2 ns step on the new cell sent trim_i to -2.1, so the outcome follows where in the cycle the dip lands (design note 167). open.
   * - P10
     - A single 10 ns supply step kicks the states at one phase, so its reading depends on where in the cycle it lands.
     - fails supply_step by luck
     - Not built: the row reads one step a corner (up at tt and slow, down at fast).
     - supply_step at every corner (design note 116); the step moved by eighths of the period reads 2.97 to 8.17% at slow, 2.73 to 6.81 at tt and 2.40 to 5.75 at fast, and 2.79 to 8.74 at slow on the tree before the banks, so the row's one phase passed or failed by where it landed (design note 150). With servo_ota's lead the eight phases at slow read 3.61 to 7.86% (design note 157); tt and fast not swept on that tree. The row still reads one phase a corner. open for a row that reads more phases.
   * - P11
     - A permanent step either moves loop_overshoot off its corner's supply or reads supply_step at the amplitude the iamp step left.
     - margin
     - The step comes after loop_overshoot's window, so loop_overshoot is read at the corner's supply; supply_step is read at iamp = 11 uA.
     - loopstep: overshoot_pct is read on data up to the supply step (tests/test_loopstep.py: the step leaves overshoot_pct as it was).
   * - P12
     - 8% allows about 2.7 fC a state node; each unit source on pg and the hold level's coupling to vdd exceed it as drawn.
     - fails supply_step
     - The plant runs found nref's share the largest (13.5 of 17.5 points at tt); 5 pF on the line, joined once the rails run, takes the step to 5.6% at tt (design notes 116 and 120); the other shares (integ_ni 4.1, integ_inv 2.2, servo_ota 1.7, centre 2.1 points) are not charge-balanced. The row is met at slow over eight phases with servo_ota's lead (at most 7.86%, design note 157), by the loop's damping, not by less charge.
     - supply_step at every corner (the README's CI run); loopstep at slow over eight phases (design note 157).
   * - S1
     - A power-up with en tied to vdd at slow: rd, the release timer's node, starts at 0 V on a 0.6 pF to vss that only xmrdu (on while en is low) charges, so enb is low from the start. The states are never precharged or kicked and the trims integrate while the supply is under the states' headroom; after 0.1, 1 and 7 us ramps the envelope is within 10% 18.1, 21.7 and 10.0 us after the ramp, after 3 and 5 us ramps the macro does not oscillate, both trims at -35 to -44 ln units and integ_ni's pin follower xqh at V_CE 1.77 V.
     - fails settle (a start with en high)
     - rd's 0.6 pF hangs from vdd, so the timer starts held on any supply ramp and enb falls 0.5 us after nc and vcas0 are up, as after an en edge (design note 167).
     - row ramp_settle (ramp bench, five tied ramps at slow, at most 10 us): 1.08 to 2.95 us after the fix, at most 2.95 on the 0.1 us ramp; row npn_vce_max_ramp (vce through a 5 us tied ramp at slow, at most 1.5 V): 1.398 V on xni.xqh (CI's run of commit 4da61f2). met; both rows now at every corner (S2).
   * - S2
     - A power-up with en tied to vdd at fast: the timer of S1 starts once nc and vcas0 are up, and at fast they are up while vdd is near 1 V, so the states are released at 1.15 to 1.7 V on ramps of 3 to 20 us, far under their headroom; the centring loops wind both trims, a state at its window's end draws its trim through its saturated qt (R36), and after the 5 and 7 us ramps the macro does not oscillate (a relaxation of about 11 us, each pin in turn near 0 or 155 uA), with integ_ni's pin follower xqh at V_CE 1.66 V.
     - fails freq (a start with en high at fast)
     - The supply-good level holds rd until vdd passes about 2.23 to 2.40 V (the fourth attempt's comparator on the core's vb, design notes 170 and 172), so every tied start is released above the states' headroom; the latch of R36 itself is not mended (pending force_recover).
     - the ramp bench at tt, slow and fast over five tied ramps, read to 30 us after each: rows ramp_settle, ramp_freq, ramp_quad, ramp_peak_i and ramp_peak_q in CI at its 4 ns step, ramp_thd_i and ramp_thd_q (and the four again) at osc's step in design/ramp_fine.toml (make ramp-fine; pending ramp_thd); npn_vce_max_ramp at every corner. On the cells before the level the 5 us ramp at fast read no cycle in its window and vce 1.664 V (design note 169); with it every ramp row is met at every corner, ramp_settle at most 3.011 us, and vce's tied run reads 1.298 / 1.352 / 1.261 V (CI's run of commit 74ede17). met.
